* cap_trigger: small-signal capacitance of bor33_trigger_cap at its bias in bor33, against Cox W L of its drawn gates
* TOP is held 3.3 V below VDD, at S of bor33 at tt, 27 C and 3.3 V 600 us after a 10 us power-up
* (build/sky130/netlist/bor33.spice in batch ngspice), and BOTTOM, which is also the body, at VDD
* Cox = 3.9 eps0 / toxe, with toxe = 11.75 nm in the tt models of the kit
* (sky130_fd_pr__pfet_g5v0d10v5__tt.pm3.spice, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice)

xdut top vdd bor33_trigger_cap
vdd vdd 0 {vdd}
vtop top vdd dc -3.3 ac 1

.control
ac lin 1 1k 1k
let farad = -imag(i(vtop)) / (2 * pi * 1e3)
let cox_wl = 3.9 * 8.8541878e-12 / 11.75e-9 * 1 * 4e-6 * 4e-6
let ratio = farad / cox_wl
let cap_ff = 1e15 * farad
echo "ratio = $&ratio"
echo "cap_ff = $&cap_ff"
.endc
.end
