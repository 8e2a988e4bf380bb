startup
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 {vdd}
crst rst 0 1p
.ic v(xdut.vref)=0 v(xdut.x)=0 v(xdut.y)=0 v(xdut.pg)={vdd}
.control
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach step 500n 100n 20n
  tran 20n 200u 0 $step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end
meas tran m_vref find v(xdut.vref) at=200u
let vref_v = m_vref
* settled from the last instant at which VREF is more than 5 mV from its final value
let away = abs(v(xdut.vref) - m_vref) gt 0.005
let settle_us = vecmax(time * away) * 1e6
echo "vref_v = $&vref_v"
echo "settle_us = $&settle_us"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
