* mirror_comparator_load: output current of the comparator's PMOS load against its 1:1 unit ratio at the bias of bor33
* IN carries 74.10 nA and the output sits at C1, as bor33 at tt, 27 C and 3.3 V 600 us after a 10 us
* power-up (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)

xdut in out1 vdd vdd bor33_comparator_load
vdd vdd 0 {vdd}
vin in feed 0
iin feed 0 74.10n
vout1 out1 0 0.4038

.control
op
let ratio_out1 = i(vout1) / i(vin)
let vsg_in = v(vdd) - v(in)
echo "ratio_out1 = $&ratio_out1"
echo "vsg_in = $&vsg_in"
.endc
.end
