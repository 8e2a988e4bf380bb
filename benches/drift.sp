drift
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
* the fall from 2.89 to 2.74 V at 100 mV/ms reaches about 45 mV past the falling trips of both kits (2.784 to 2.841 V
* over every corner and temperature), and a trip above 2.88 V or below 2.74 V is an error
vdd vdd 0 pwl(0 0 10u 3.3 500u 3.3 510u 2.89 2.01m 2.74)

.control
let trips = vector(5)
let index = 0
let missing = 0
* five temperatures, the row's least, with 27 C kept because the trip peaks near it on SKY130
foreach celsius -40 -10 27 75 125
  option temp=$celsius
  * the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
  * solver there, so the run is repeated with a shorter largest step while Y is out of range
  foreach step 5u 2u 1u
    tran 0.1u 2.01m 0 $step
    meas tran m_ymax max v(xdut.y)
    if m_ymax le 3.6
      break
    end
  end

  * VBE of Q1 and VREF show that the models follow the temperature, except the poly resistors, whose body is
  * an expression resistor that ngspice does not scale with the model's tc1 and tc2
  meas tran m_vbe find v(xdut.x) at=500u
  meas tran m_vref find v(xdut.vref) at=500u

  let rlow = v(rst) - v(vdd) / 2
  let t_fall = -1
  let m_fall = 0
  meas tran m_start find rlow at=500u
  if m_start gt 0
    meas tran t_release when rlow=0 rise=1 from=10u to=500u
    meas tran t_fall when rlow=0 fall=1 from=500u
    if t_fall gt 0
      meas tran m_fall find v(vdd) at=t_fall
    end
  end

  if m_start le 0
    echo "Error: RESET_N is still low when the fall starts at $celsius C"
    let missing = missing + 1
  else
    let release_us = t_release * 1e6
    if t_fall le 0
      echo "Error: no falling trip between 2.89 and 2.74 V at $celsius C"
      let missing = missing + 1
    else
      if m_fall ge 2.88
        echo "Error: the falling trip at $celsius C is $&m_fall V, above the ramp"
        let missing = missing + 1
      else
        let trips[$&index] = m_fall
        echo "at $celsius C: released at $&release_us us, VBE $&m_vbe V, VREF $&m_vref V, falling trip $&m_fall V"
      end
    end
  end
  let index = index + 1
  if m_ymax gt 3.6
    echo "Error: the solution left the physical range at $celsius C (Y reached $&m_ymax V)"
  end
end

if missing gt 0
  echo "Error: no drift figure, $&missing temperatures failed"
else
  let spread_mv = (vecmax(trips) - vecmin(trips)) * 1000
  let trip_ppm = spread_mv / (mean(trips) * 165) * 1000
  echo "spread_mv = $&spread_mv"
  echo "trip_ppm = $&trip_ppm"
end
.endc
.end
