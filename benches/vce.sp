vce
* Collector-emitter voltage of the npn13G2 units (SG13G2) during a 0 to 3.3 V power-up in 10 us and then at
* 3.3 V until the core has settled. Every unit runs as a diode with its collector on its base: the Q1 units have
* their collectors on X and the Q2 units on E2, every emitter is on VSS, and the dummies have all their pins on VSS.
* So VCE of a unit is its VBE, and the largest of them is the larger of v(xdut.x) and v(xdut.e2) over the run.
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3)
crst rst 0 1p
.control
tran 0.1u 300u 0 0.5u
let vce = v(xdut.x) * (v(xdut.x) ge v(xdut.e2)) + v(xdut.e2) * (v(xdut.e2) gt v(xdut.x))
meas tran m_ramp max vce from=0 to=10u
meas tran m_all max vce
meas tran m_steady find vce at=300u
let max_v = m_all
let ramp_max_v = m_ramp
let steady_v = m_steady
echo "max_v = $&max_v"
echo "ramp_max_v = $&ramp_max_v"
echo "steady_v = $&steady_v"
* the kit's poly resistor turns negative far beyond its rated voltage, so a solver that lands there has left the circuit
meas tran m_ymax max v(xdut.y)
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
