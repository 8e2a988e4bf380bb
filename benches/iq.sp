iq
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3)
.control
* the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach step 5u 2u 1u
  tran 0.5u 600u 0 $step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end
meas tran iavg avg i(vdd) from=550u to=600u
meas tran reset_v find v(rst) at=600u
let supply_ua = -iavg * 1e6
echo "supply_ua = $&supply_ua"
echo "released_v = $&reset_v"
if reset_v lt 1.65
  echo "Error: RESET_N is not released at 600 us, so the supply current is not that of normal operation"
end
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
