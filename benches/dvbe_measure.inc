* dvbe figures, shared by the decks of every array size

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
