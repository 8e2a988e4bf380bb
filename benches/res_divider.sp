* res_divider: tap ratios of the divider at the falling and the rising trip, with 3.3 V across it
* Wired as in bor33: R_top from VDD to TAP, R_hys from TAP to H, R_bot from H to VSS, body at 0 V. While the
* supply is good the switch is off and the tap ratio (R_hys + R_bot)/R_total sets the falling trip. In reset the
* switch shorts TAP to H, and R_bot/(R_top + R_bot) sets the rising trip.

xdut vdd tap tap h h 0 0 bor33_divider
vdd vdd 0 {vdd}
rswitch tap h 1e15

.control
op
let current = -i(vdd)
let rtop_kohm = (v(vdd) - v(tap)) / current / 1e3
let rhys_kohm = (v(tap) - v(h)) / current / 1e3
let rbot_kohm = v(h) / current / 1e3
let fall_ratio = (v(tap) / v(vdd)) / (43 / 98)
echo "rtop_kohm = $&rtop_kohm"
echo "rhys_kohm = $&rhys_kohm"
echo "rbot_kohm = $&rbot_kohm"
echo "fall_ratio = $&fall_ratio"

* the switch on, as an ideal short: the row holds the divider alone
alter rswitch = 1e-3
op
let rise_ratio = (v(tap) / v(vdd)) / (41 / 96)
echo "rise_ratio = $&rise_ratio"
.endc
.end
