* pair_a1_offset: input offset of A1's input pair, GB - GA where the two drain currents are equal
* Bias as the pair_a1 bench: S fed 148.85 nA with the body on S, GA at X's 0.6481 V, both drains at 0.9750 V.
* GB is swept 20 mV either side of GA. No row reads the bench, and studies.pair_offset runs it with mismatch on.

xdut da db ga gb s s bor33_a1_pair
vdd vdd 0 {vdd}
itail vdd s 148.85n
vga ga 0 0.6481
vgb gb ga 0
vda da 0 0.9750
vdb db 0 0.9750

.control
dc vgb -20m 20m 0.1m
let unbalance = i(vda) - i(vdb)
meas dc vos when unbalance=0
let offset_mv = vos * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
