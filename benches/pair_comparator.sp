* pair_comparator: drain currents of the comparator's input pair at equal gate and drain voltages and the bias of bor33
* S sinks 150.09 nA, the NB mirror's OUT1, and the body is at 0 V. Both gates sit at VREF's 1.2297 V and both
* drains at CA's 2.1054 V, as bor33 at tt, 27 C and 3.3 V 600 us after a 10 us power-up
* (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)

xdut da db g g s 0 bor33_comparator_pair
vdd vdd 0 {vdd}
itail s 0 150.09n
vg g 0 1.2297
vda da 0 2.1054
vdb db 0 2.1054

.control
op
let ratio = i(vda) / i(vdb)
let vgs = v(g) - v(s)
echo "ratio = $&ratio"
echo "vgs = $&vgs"
.endc
.end
