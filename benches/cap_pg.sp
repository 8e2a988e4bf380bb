* cap_pg: small-signal capacitance of bor33_pg_cap at its bias in bor33, against Cox W L of its drawn gates
* in bor33 TOP is PG, the gate of the PG mirror, and BOTTOM, which is also the body, is VDD. The gate sits
* close to threshold, so a fixed voltage would read another part of the C-V curve at each corner. TOP is
* therefore biased by a diode of one PG mirror unit (2/4) carrying the mirror's 72.87 nA, which puts it
* 1.0413 V below VDD at tt and 27 C, as PG of bor33 at tt, 27 C and 3.3 V 600 us after a 10 us power-up
* (build/sky130/netlist/bor33.spice in batch ngspice)
* Cox = 3.9 eps0 / toxe, with toxe = 11.75 nm in every corner of the kit's pfet_g5v0d10v5 model that signoff
* runs ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice; the tt file of libs.tech/ngspice
* gives the same)

xdut top vdd bor33_pg_cap
vdd vdd 0 {vdd}
xbias bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
ibias bias 0 72.87n
vtop top bias dc 0 ac 1

.control
ac lin 1 1k 1k
let farad = imag(-i(vtop) / (v(top) - v(vdd))) / (2 * pi * 1e3)
let cox_wl = 3.9 * 8.8541878e-12 / 11.75e-9 * 1 * 8e-6 * 20e-6
let ratio = farad / cox_wl
let cap_ff = 1e15 * farad
echo "ratio = $&ratio"
echo "cap_ff = $&cap_ff"
op
let vsg_top = v(vdd) - v(top)
echo "vsg_top = $&vsg_top"
.endc
.end
