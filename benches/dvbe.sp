* dvbe: delta VBE of the bipolar array at equal emitter currents

.param iunit = 0.3u
.param tiles = 1

xdut e1 e2 0 0 vdd bipolar_array
vdd vdd 0 {vdd}
iq1 0 e1 {iunit*tiles}
iq2 0 e2 {iunit*tiles}
btemp celsius 0 v = temper

.control
op
let vt = 1.380649e-23 * (v(celsius) + 273.15) / 1.602176634e-19
let ratio = (v(e1) - v(e2)) / (vt * ln(8))
let dvbe_mv = 1000 * (v(e1) - v(e2))
let vbe_q1 = v(e1)
echo "ratio = $&ratio"
echo "dvbe_mv = $&dvbe_mv"
echo "vbe_q1 = $&vbe_q1"
.endc
.end
