release
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
crst rst 0 1p
* 500 us at 2.5 V: the SG13G2 core takes up to about 200 us to start at that supply
vdd vdd 0 pwl(0 0 10u 2.5 500u 2.5 501u 3.3)

.control
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach step 2u 1u 0.5u
  tran 0.1u 950u 0 $step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end

* settled low before the step
meas tran m_before find v(rst) at=500u
meas tran m_rel find v(xdut.rel) at=500u
if m_before gt 0.1
  echo "Error: RESET_N is at $&m_before V before the step, so it has not settled low"
end
if m_rel gt 0.1
  echo "Error: the release capacitor is at $&m_rel V before the step, so it has not settled"
end

* a release missing by the end of the run reads 450 us
let t_release = 950u
let rhigh = v(rst) - v(vdd) / 2
if vecmax(rhigh * (time gt 500u)) gt 0
  meas tran t_release when rhigh=0 rise=1 from=500u
end
let delay_us = (t_release - 500u) * 1e6
echo "delay_us = $&delay_us"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
