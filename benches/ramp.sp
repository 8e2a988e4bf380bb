ramp
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
crst rst 0 {cload}

* the rise starts from the operating point at 0.1 V with the slope of a 0 to 3.3 V ramp of tramp, because at ff
* and 125 C the solver failed to converge below about 30 mV of supply and a run from 0 V took up to 150 s,
* and no device is near its threshold at 0.1 V
* the plateau covers the longest release delay with margin, and the run stops just below 0.8 V on the fall
vdd vdd 0 pwl(0 0.1 {tramp*3.2/3.3} 3.3 {tramp*3.2/3.3+500u} 3.3 {tramp*6.5/3.3+500u} 0)
vtramp ramp_time 0 {tramp}

.control
let tramp = @vtramp[dc]
let t_high = tramp * 3.2 / 3.3 + 500u
let t_rise08 = tramp * 0.7 / 3.3
let t_fall08 = t_high + tramp * 2.5 / 3.3
let t_stop = t_high + tramp * 2.6 / 3.3
let t_max = tramp / 500
if t_max lt 1u
  let t_max = 1u
end
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach divisor 1 4 16
  let step = t_max / $divisor
  tran 0.1u $&t_stop 0 $&step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end

* release on the rising ramp and plateau
let rising = (time ge t_rise08) * (time le t_high)
meas tran m_rise08 find v(rst) at=$&t_rise08
let released = vecmax(v(rst) * rising) gt 0.4
if m_rise08 gt 0.4
  echo "release_v = 0.8"
else
  if released
    meas tran t_release when v(rst)=0.4 rise=1 from=$&t_rise08 to=$&t_high
    meas tran m_release find v(vdd) at=t_release
    echo "release_v = $&m_release"
  else
    echo "Error: RESET_N has not released by the end of the plateau at 3.3 V"
  end
end

* highest RESET_N on the fall once it is low
* the window is built from samples because meas max from a crossing time can take the sample before the
* crossing, and samples outside it read 0 V, so a window spent below 0 V reads 0 V
let falling = (time ge t_high) * (time le t_fall08)
let low = (v(rst) lt 0.1) * falling
if vecmax(low) gt 0
  let after = (integ(low) gt 0) * falling
  let low_max_v = vecmax(v(rst) * after)
  echo "low_max_v = $&low_max_v"
else
  echo "Error: RESET_N has not fallen below 0.1 V while VDD is at or above 0.8 V"
end

if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
