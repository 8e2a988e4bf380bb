leakage
* the threshold falls linearly with temperature and the space-charge and lateral bipolar currents rise
* exponentially, as "A Temperature-Dependent DC Model for Quarter-Micron LDD pMOSFET's Operating in a Bi-MOS
* Structure" (Chew, Rofail and Yeo) reports in sections III, IV and V, so the rows read this bench at ff and 125 C
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3)

.control
* the device currents are named in variables by the kit's benches/leakage_KIT.inc, which the configuration
* includes, because their instance paths and parameters differ between the kits
if $?leakage_charge eq 0
  echo "Error: no leakage_* probe variables are set, so the configuration includes no benches/leakage_KIT.inc"
  quit
end
save all $leakage_charge
* SKY130's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
* solver there, so the run is repeated with a shorter largest step while Y is out of range
foreach step 2u 1u 0.5u
  tran 0.1u 500u 0 $step
  meas tran m_ymax max v(xdut.y)
  if m_ymax le 3.6
    break
  end
end

* charging current of the release capacitor halfway through the delay
let charge_vector = $leakage_charge
meas tran m_charge find charge_vector when v(xdut.rel)=1.65 rise=1
let charge = abs(m_charge)

* released state at the end of the run, where the device values below are taken
let last = length(time) - 1
let reset_n = v(rst)[last]
if reset_n lt 3.2
  echo "Error: RESET_N is at $&reset_n V at the end of the run, so the block is not in normal operation"
end
let supply = abs(i(vdd)[last])

* channel currents of the off devices
* the drain and source junctions are left out, as the rows ask. SKY130's models give them no more than gmin
* times their reverse bias, and SG13G2's give them a small reverse current of their own
let sink = abs($leakage_sink)
let source = abs($leakage_source)
let switch = abs($leakage_switch)
let reset = abs($leakage_reset)
let hold = abs($leakage_hold)
let output = abs($leakage_output)

* branches they disturb
let pg_branch = abs($leakage_pg_branch)
let o1_branch = abs($leakage_o1_branch)
let o1_injected = abs($leakage_o1_injected)
let divider = abs($leakage_divider)

* the kick carries the copied core current that holds SU low, so it is on in normal operation
let kick = abs($leakage_kick)

let sink_share = 100 * sink / pg_branch
let source_share = 100 * o1_injected / o1_branch
let startup_share = sink_share
if source_share gt sink_share
  let startup_share = source_share
end
let switch_share = 100 * switch / divider
let release_share = 100 * (reset + hold) / charge
let output_share = 100 * output / supply
let total_ua = (sink + source + switch + reset + hold + output) * 1e6

let sink_na = sink * 1e9
let source_na = source * 1e9
let injected_na = o1_injected * 1e9
let switch_na = switch * 1e9
let reset_na = reset * 1e9
let hold_na = hold * 1e9
let output_na = output * 1e9
let kick_na = kick * 1e9
let pg_branch_na = pg_branch * 1e9
let o1_branch_na = o1_branch * 1e9
let divider_na = divider * 1e9
let charge_na = charge * 1e9
let supply_ua = supply * 1e6
echo "sink_na = $&sink_na"
echo "source_na = $&source_na"
echo "injected_na = $&injected_na"
echo "switch_na = $&switch_na"
echo "reset_na = $&reset_na"
echo "hold_na = $&hold_na"
echo "output_na = $&output_na"
echo "kick_na = $&kick_na"
echo "pg_branch_na = $&pg_branch_na"
echo "o1_branch_na = $&o1_branch_na"
echo "divider_na = $&divider_na"
echo "charge_na = $&charge_na"
echo "supply_ua = $&supply_ua"
echo "sink_share = $&sink_share"
echo "source_share = $&source_share"
echo "startup_share = $&startup_share"
echo "switch_share = $&switch_share"
echo "release_share = $&release_share"
echo "output_share = $&output_share"
echo "total_ua = $&total_ua"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
