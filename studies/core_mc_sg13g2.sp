* bor33 sg13g2 core alone around an ideal amplifier, one monte carlo sample per run
* the fields in braces are filled in by studies/core_mc.py
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ{res_tail}
.option seed={seed}
.temp 27

.include core.spice

vss VSS 0 0

* test fixture in place of A1, not part of the block: VREF = 1.03 V + 10^v(GAIN) (X - Y)
* the gain is swept from 1 to 1e7, because a start at full gain often lands in the zero-current state of the core
vgain GAIN 0 0
ba1 VREF 0 v = 1.03 + pwr(10, v(GAIN)) * (v(X) - v(Y))

.control
{alterations}
dc vgain 0 7 0.25
meas dc held_vref find v(VREF) at=7
meas dc held_x find v(X) at=7
meas dc held_y find v(Y) at=7
meas dc held_e2 find v(E2) at=7
print held_vref held_x held_y held_e2
.endc
.end
