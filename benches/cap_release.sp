* cap_release: small-signal capacitance of bor33_release_cap at its bias in bor33, against Cox W L of its drawn gates
* TOP is held at 3.2999 V, at REL of bor33 at tt, 27 C and 3.3 V 600 us after a 10 us power-up
* (build/sky130/netlist/bor33.spice in batch ngspice), and BOTTOM, which is also the body, at VSS
* Cox = 3.9 eps0 / toxe, with toxe = 11.6 nm in the tt models of the kit
* (sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice)

xdut top 0 bor33_release_cap
vdd vdd 0 {vdd}
vtop top 0 dc 3.2999 ac 1

.control
ac lin 1 1k 1k
let farad = -imag(i(vtop)) / (2 * pi * 1e3)
let cox_wl = 3.9 * 8.8541878e-12 / 11.6e-9 * 1 * 20e-6 * 18e-6
let ratio = farad / cox_wl
let cap_ff = 1e15 * farad
echo "ratio = $&ratio"
echo "cap_ff = $&cap_ff"
.endc
.end
