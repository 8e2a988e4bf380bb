delay
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3 600u 3.3 601u 2.5)
crst rst 0 {cload}
.control
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach step 1u 0.5u 0.2u
  tran 0.1u 620u 0 $step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end
let rlow = v(rst) - v(vdd)/2
meas tran before find v(rst) at=600u
if before lt 1.65
  echo "Error: RESET_N is not released before the step, so no delay can be taken"
end
* a response missing by the end of the run reads 20 us
let t_fall = 620u
meas tran t_fall when rlow=0 fall=1 from=600u
let fall_us = (t_fall - 600u) * 1e6
echo "fall_us = $&fall_us"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
