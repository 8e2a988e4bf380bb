* pair_a1: drain currents of A1's input pair at equal gate and drain voltages and the bias of bor33
* S is fed 148.85 nA, the PG mirror's OUT2, with the body on S. Both gates sit at X's 0.6481 V and both drains
* at 0.9750 V, midway between DX (0.9790 V) and O1 (0.9710 V), as bor33 at tt, 27 C and 3.3 V 600 us after a
* 10 us power-up (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)

xdut da db g g s s bor33_a1_pair
vdd vdd 0 {vdd}
itail vdd s 148.85n
vg g 0 0.6481
vda da 0 0.9750
vdb db 0 0.9750

.control
op
let ratio = i(vda) / i(vdb)
let vsg = v(s) - v(g)
echo "ratio = $&ratio"
echo "vsg = $&vsg"
.endc
.end
