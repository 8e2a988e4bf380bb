trip
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
* the fall runs at 20 mV/ms: the response delay lowered the trip by up to 1.0 mV at 50 mV/ms on SKY130 and
* 1.6 mV on SG13G2 (ss, -40 C), and by about 0.4 and 0.65 mV at 20 mV/ms, scaling with the slope
vdd vdd 0 pwl(0 0 10u 3.3 500u 3.3 520u 2.93 13.52m 2.67 14.52m 1.2 15.52m 2.7 22.52m 3.05)
.control
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range or the solver
* stopped short of the end
foreach step 5u 2u 1u 0.5u
  tran 0.2u 22.52m 0 $step
  meas tran m_ymax max v(xdut.y)
  let t_end = time[length(time) - 1]
  if m_ymax le 3.6 and t_end ge 22.52m
    break
  end
end
let half = v(vdd)/2
let rlow = v(rst) - half
let dgood = v(xdut.decision) - half
* a block that is not released when the falling ramp starts reads 3.3 V
let t_fall = -1
let t_dfall = -1
let t_drise = -1
let fall_v = 3.3
let decision_fall_v = 0
let rise_v = 0
let hysteresis_v = 0
meas tran m_start find rlow at=500u
if m_start gt 0
  meas tran t_fall when rlow=0 fall=1 from=500u to=14.52m
  if t_fall gt 0
    meas tran m_fall find v(vdd) at=t_fall
    let fall_v = m_fall
  end
end
meas tran t_dfall when dgood=0 fall=1 from=500u to=14.52m
meas tran t_drise when dgood=0 rise=1 from=14.52m
if t_dfall gt 0
  meas tran m_dfall find v(vdd) at=t_dfall
  let decision_fall_v = m_dfall
end
if t_drise gt 0
  meas tran m_drise find v(vdd) at=t_drise
  let rise_v = m_drise
end
if t_dfall gt 0 and t_drise gt 0
  let hysteresis_v = rise_v - decision_fall_v
end
* decision edges on each slow crossing
let on = dgood gt 0
let n = length(on)
let edge = abs(on[1,n-1] - on[0,n-2])
let tt = time[1,n-1]
let fw = edge * (tt gt 500u) * (tt lt 14.52m)
let rw = edge * (tt gt 14.52m)
let fall_edges = mean(fw) * length(fw)
let rise_edges = mean(rw) * length(rw)
echo "fall_v = $&fall_v"
echo "rise_v = $&rise_v"
echo "hysteresis_v = $&hysteresis_v"
echo "decision_fall_v = $&decision_fall_v"
echo "fall_edges = $&fall_edges"
echo "rise_edges = $&rise_edges"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
