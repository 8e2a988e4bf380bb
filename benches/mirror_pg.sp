* mirror_pg: output currents of the PG mirror against its 1:8:2:2 unit ratio at the bias of bor33
* IN carries 72.87 nA and the outputs sit at VREF, T and NB, as bor33 at tt, 27 C and 3.3 V 600 us after a
* 10 us power-up (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)

xdut in out1 out2 out3 vdd vdd bor33_pg_mirror
vdd vdd 0 {vdd}
vin in feed 0
iin feed 0 72.87n
vout1 out1 0 1.2298
vout2 out2 0 1.5533
vout3 out3 0 0.9019

.control
op
let ratio_out1 = i(vout1) / (8 * i(vin))
let ratio_out2 = i(vout2) / (2 * i(vin))
let ratio_out3 = i(vout3) / (2 * i(vin))
let vsg_in = v(vdd) - v(in)
echo "ratio_out1 = $&ratio_out1"
echo "ratio_out2 = $&ratio_out2"
echo "ratio_out3 = $&ratio_out3"
echo "vsg_in = $&vsg_in"
.endc
.end
