* mirror_nb: output currents of the NB mirror against its 1:1:1:3 unit ratio at the bias of bor33
* IN carries 151.5 nA and OUT1 and OUT2 sit at CT and C2, as bor33 at tt, 27 C and 3.3 V 600 us after a
* 10 us power-up (build/sky130/netlist/bor33.spice in batch ngspice, a 0 V source in series with each pin)
* OUT3 is held at IN's own 0.9019 V and not at SC. In normal operation OUT3 sinks only the start-up pull-up's
* 128 nA, so SC rests at 22 mV with OUT3 deep in triode, where the current follows VT and reads 0.24 to 0.33 of
* three units over temperature. What the start-up needs from OUT3 is its saturated current.

xdut in out1 out2 out3 0 0 bor33_nb_mirror
vdd vdd 0 {vdd}
iin vdd feed 151.5n
vin feed in 0
vout1 out1 0 0.4023
vout2 out2 0 3.2949
vout3 out3 0 0.9019

.control
op
let ratio_out1 = -i(vout1) / i(vin)
let ratio_out2 = -i(vout2) / i(vin)
let ratio_out3 = -i(vout3) / (3 * i(vin))
let vgs_in = v(in)
echo "ratio_out1 = $&ratio_out1"
echo "ratio_out2 = $&ratio_out2"
echo "ratio_out3 = $&ratio_out3"
echo "vgs_in = $&vgs_in"
.endc
.end
