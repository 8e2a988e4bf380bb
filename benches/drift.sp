drift
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3 500u 3.3 510u 2.93 3.31m 2.65)

.control
let trips = vector(7)
let index = 0
let missing = 0
foreach celsius -40 -10 27 50 75 100 125
  option temp=$celsius
  * the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
  * solver there, so the run is repeated with a shorter largest step while Y is out of range
  foreach step 5u 2u 1u
    tran 0.1u 3.31m 0 $step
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
  meas tran m_start find rlow at=500u
  if m_start gt 0
    meas tran t_fall when rlow=0 fall=1 from=500u
  end
  if t_fall gt 0
    meas tran m_fall find v(vdd) at=t_fall
    let trips[$&index] = m_fall
    echo "at $celsius C: VBE $&m_vbe V, VREF $&m_vref V, falling trip $&m_fall V"
  else
    echo "at $celsius C: VBE $&m_vbe V, VREF $&m_vref V, no falling trip between 2.93 and 2.65 V"
    let missing = missing + 1
  end
  let index = index + 1
  if m_ymax gt 3.6
    echo "Error: the solution left the physical range at $celsius C (Y reached $&m_ymax V)"
  end
end

if missing gt 0
  echo "Error: $&missing temperatures gave no falling trip"
else
  let spread_mv = (vecmax(trips) - vecmin(trips)) * 1000
  let trip_ppm = spread_mv / (mean(trips) * 165) * 1000
  echo "spread_mv = $&spread_mv"
  echo "trip_ppm = $&trip_ppm"
end
.endc
.end
