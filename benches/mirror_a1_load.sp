* mirror_a1_load: output current of A1's NMOS load against its 1:1 unit ratio at the bias of bor33
* IN carries 74.33 nA and the output sits at O1, as bor33 at tt, 27 C and 3.3 V 600 us after a 10 us
* power-up (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)

xdut in out1 0 0 bor33_a1_load
vdd vdd 0 {vdd}
iin vdd feed 74.33n
vin feed in 0
vout1 out1 0 0.9710

.control
op
let ratio_out1 = -i(vout1) / i(vin)
let vgs_in = v(in)
echo "ratio_out1 = $&ratio_out1"
echo "vgs_in = $&vgs_in"
.endc
.end
