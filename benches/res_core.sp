* res_core: resistances of R2X, R2Y and R1 in the core resistor array at the bias of bor33
* VREF at 1.2298 V, X and Y at 0.6481 V (A1 holds them within 0.05 mV) and E2 at 0.5936 V, as bor33 at tt, 27 C
* and 3.3 V 600 us after a 10 us power-up (build/sky130/netlist/bor33.spice in batch ngspice). Y feeds R2Y and R1
* through separate sources so that each current is read on its own.

* hand value of R2X at tt and 27 C, from the kit's combined models
*   parameters_res_nom.spice: sw_sky130_fd_pr__res_xhigh_po_rs = 2000 ohm/sq
*   models_resistors.spice, subcircuit sky130_fd_pr__res_xhigh_po: leff = l - 0.0592, weff = w - 0.056,
*   rbody0 = rs leff/weff, and rhead0 = 188.2/(weff + 1.41) for each of the two heads
* The drawn squares, 76.75/0.69 = 111.23, give 222.46 kohm a unit and a head at the drawn width 89.6 ohm, so
* 8 (222.46 + 2 x 0.0896) = 1781.1 kohm, 8.0 % under the simulated 1936.4 kohm (schematic) and 1936.0 kohm
* (extracted). The model's body is 56 nm narrower than drawn, 8.1 % of 0.69 um, and with leff/weff =
* 76.695/0.634 and rhead0 = 92.1 ohm the hand value is 8 (241.94 + 2 x 0.0921) = 1937.0 kohm, within 0.05 %.
* The behavioural body ignores tc1 and tc2, and its voltage terms move it by less than 0.05 % here.

xdut vref x vref ytop ybottom e2 0 bor33_core_resistors
vref vref 0 1.2298
vx x 0 0.6481
vytop ytop 0 0.6481
vybottom ybottom 0 0.6481
ve2 e2 0 0.5936

.control
op
let r2x = (v(vref) - v(x)) / i(vx)
let r2y = (v(vref) - v(ytop)) / i(vytop)
let r1 = (v(ybottom) - v(e2)) / i(ve2)
let r2x_kohm = r2x / 1e3
let r2y_kohm = r2y / 1e3
let r1_kohm = r1 / 1e3
let r2_match = r2x / r2y
let r2_r1 = ((r2x + r2y) / 2 / r1) / (8 / 0.75)
echo "r2x_kohm = $&r2x_kohm"
echo "r2y_kohm = $&r2y_kohm"
echo "r1_kohm = $&r1_kohm"
echo "r2_match = $&r2_match"
echo "r2_r1 = $&r2_r1"
.endc
.end
