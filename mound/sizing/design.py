import math

import numpy as np

from mound.sizing import spread, sweep, technote
from mound.sizing.kits import LN8, thermal_voltage

SUPPLY = 3.3
BRANCH_CURRENT = 0.30e-6
DIVIDER_CURRENT = 0.40e-6
FALL_TRIP = 2.80
HYSTERESIS = 0.080
SIGMA_TARGET = 0.018
R1_LEAST_UNITS = 12
CORNER_ORDER = ("tt", "ss", "ff")

# typical lines of the current budget at 27 C, after the core branches and the divider
BUDGET_LINES = (
    ("A1 first stage", 0.15e-6),
    ("PTAT copy MP3 and its NMOS diode", 0.15e-6),
    ("Comparator tail and second stage", 0.40e-6),
    ("Release current, Schmitt trigger, output and start-up", 0.20e-6),
)


def hysteresis_exact(fall, ratio, share):
    """dV = V_fall*(1 - 1/k)*s/(1 - s), with k = VDD/TAP at the falling trip and s = R_hys/(R_hys + R_bot)."""
    return fall * (1 - 1 / ratio) * share / (1 - share)


def divider_trips(vref, top, hys, bottom):
    """Falling and rising trips of the divider solved directly: TAP = VREF with the switch open, then closed."""
    fall = vref * (top + hys + bottom) / (hys + bottom)
    rise = vref * (top + bottom) / bottom
    return fall, rise


def share_for(hysteresis, fall, ratio):
    excess = hysteresis / (fall * (1 - 1 / ratio))
    return excess / (1 + excess)


def arrangement(tiles, longest=2.0):
    """Columns and rows of the smallest grid of at least this many tiles whose sides differ by at most `longest`."""
    best = None
    for rows in range(1, tiles + 1):
        columns = math.ceil(tiles / rows)
        if columns < rows:
            break
        if columns > longest * rows:
            continue
        key = (columns * rows, columns - rows)
        if best is None or key < best[0]:
            best = (key, (columns, rows))
    return best[1]


def quantise_divider(k, share, vref, total_units_range=range(36, 121)):
    """Whole unit counts for R_top, R_hys and R_bot whose trips lie nearest to the targets.

    A millivolt of falling trip weighs as much as two of hysteresis, and among equals the fewest units win."""
    best = None
    for total in total_units_range:
        low = total / k
        for lower in {math.floor(low), math.ceil(low)}:
            if lower < 2 or lower >= total:
                continue
            hys = max(1, round(share * lower))
            top, bottom = total - lower, lower - hys
            fall, rise = divider_trips(vref, top, hys, bottom)
            key = (round(abs(fall - FALL_TRIP) / 0.001 + abs(rise - fall - HYSTERESIS) / 0.002, 1), total)
            if best is None or key < best[0]:
                best = (key, (top, hys, bottom))
    return best[1]


def core_units(ratio, sizes=range(2, 7), most=40):
    """R1 as `parallel` strings of `series` units and R2 as a string of units, with R2/R1 nearest the ratio.

    R1 keeps at least R1_LEAST_UNITS units, because its mismatch enters VREF with a weight of about 0.6 V."""
    best = None
    for series in sizes:
        for parallel in sizes:
            if series * parallel < R1_LEAST_UNITS:
                continue
            count = round(ratio * series / parallel)
            if not 1 <= count <= most:
                continue
            error = abs(count * parallel / series - ratio) / ratio
            key = (round(error, 3), series * parallel + count)
            if best is None or key < best[0]:
                best = (key, (series, parallel, count))
    if best is None:
        raise ValueError(f"no arrangement of unit resistors gives R2/R1 = {ratio:.3f}")
    return best[1]


def size_core(kit, tiles):
    """R1 for the branch current at tt and 27 C, then the swept VBE(T) at every corner."""
    r1 = thermal_voltage(27) * LN8 * 1.01 / BRANCH_CURRENT
    for _ in range(3):
        found = sweep.run(kit, "tt", BRANCH_CURRENT / tiles, r1 * tiles, 1e6, temperatures=(27,))
        r1 = found.dvbe[0] / BRANCH_CURRENT
    divider_unit = SUPPLY / DIVIDER_CURRENT / 48
    sweeps = {corner: sweep.run(kit, corner, BRANCH_CURRENT / tiles, r1 * tiles, divider_unit) for corner in CORNER_ORDER}
    for found in sweeps.values():
        found.current = found.current * tiles
    return r1, divider_unit, sweeps


def size(kit, tiles=None):
    tiles = tiles or kit.tiles_fixed or 20
    r1, divider_unit, sweeps = size_core(kit, tiles)
    typical = sweeps["tt"]
    fits = {corner: {"vbe1": sweep.fit(found.temperatures, found.vbe1), "dvbe": sweep.fit(found.temperatures, found.dvbe)}
            for corner, found in sweeps.items()}
    vbe = fits["tt"]["vbe1"]
    dvbe = fits["tt"]["dvbe"]
    ratio_exact = -vbe.slope_at(27) / dvbe.slope_at(27)
    series, parallel, r2_units = core_units(ratio_exact)
    ratio = r2_units * parallel / series
    unit = r1 * parallel / series
    r2 = ratio * r1

    # reference and divider
    kelvin = 300.15
    zero_tc = technote.zero_tc_voltage(vbe.value0, vbe.slope, kelvin)
    vref = {corner: {int(t): float(fits[corner]["vbe1"](t) + ratio * fits[corner]["dvbe"](t)) for t in (-40, 27, 125)}
            for corner in CORNER_ORDER}
    vref_typical = vref["tt"][27]
    k_exact = FALL_TRIP / vref_typical
    share_exact = share_for(HYSTERESIS, FALL_TRIP, k_exact)
    top, hys, bottom = quantise_divider(k_exact, share_exact, vref_typical)
    total_units = top + hys + bottom
    divider_unit = SUPPLY / DIVIDER_CURRENT / total_units
    fall, rise = divider_trips(vref_typical, top, hys, bottom)
    k = (top + hys + bottom) / (hys + bottom)
    share = hys / (hys + bottom)
    trips = {corner: {t: value * k for t, value in values.items()} for corner, values in vref.items()}
    curve = [float(typical_vref * k) for typical_vref in
             fits["tt"]["vbe1"](typical.temperatures) + ratio * fits["tt"]["dvbe"](typical.temperatures)]
    drift = (max(curve) - min(curve)) / (np.mean(curve) * 165) * 1e6

    # second looks at the fit and the sweep
    slope_check = sweep.slope_by_difference(kit, "tt", BRANCH_CURRENT / tiles, r1 * tiles, divider_unit)

    # current budget
    copied = sweeps["ff"].at("current", 125) / typical.at("current", 27)
    copied_low = sweeps["ss"].at("current", -40) / typical.at("current", 27)
    divider_factor = typical.at("divider", 27) / sweeps["ff"].at("divider", 125)
    card = kit.card_resistance(kit.corners["tt"], 27) / kit.card_resistance(kit.corners["ff"], 125)
    card_factor = card / divider_factor if kit.tc_dropped else 1.0
    lines = [("Core branches X and Y", 2 * BRANCH_CURRENT, copied)]
    lines += [(name, current, copied) for name, current in BUDGET_LINES]
    lines.append(("Divider", SUPPLY / (divider_unit * total_units), divider_factor))

    # mismatch budget
    mismatch = mismatch_budget(kit, tiles, ratio, k, typical.at("dvbe", 27), unit, series * parallel, r2_units,
                               divider_unit, top, hys + bottom)
    return {
        "kit": kit.name,
        "tiles": tiles,
        "arrangement": arrangement(tiles),
        "branch_current": BRANCH_CURRENT,
        "r1": r1,
        "r2": r2,
        "r2_over_r1": ratio,
        "r2_over_r1_exact": ratio_exact,
        "core_unit": {"ohms": unit, "width": kit.resistor_width, "length": kit.resistor_length(unit, kit.resistor_width)},
        "r1_units": {"series": series, "parallel": parallel},
        "r2_units": r2_units,
        "divider_unit": {"ohms": divider_unit, "width": kit.resistor_width,
                         "length": kit.resistor_length(divider_unit, kit.resistor_width)},
        "divider_units": {"top": top, "hys": hys, "bottom": bottom},
        "r_top": top * divider_unit,
        "r_hys": hys * divider_unit,
        "r_bottom": bottom * divider_unit,
        "k": k,
        "k_exact": k_exact,
        "share": share,
        "share_exact": share_exact,
        "vref": vref_typical,
        "zero_tc_voltage": zero_tc,
        "fall_trip": fall,
        "rise_trip": rise,
        "hysteresis": rise - fall,
        "hysteresis_relation": hysteresis_exact(fall, k, share),
        "vbe": {corner: {name: vars(fit) for name, fit in fits[corner].items()} for corner in CORNER_ORDER},
        "vbe_27": typical.at("vbe1", 27),
        "dvbe_27": typical.at("dvbe", 27),
        "dvbe_hand_27": sweep.hand_dvbe(27, kit.emission),
        "slope_fit_27": vbe.slope_at(27),
        "slope_difference_27": slope_check,
        "vref_corners": vref,
        "trip_corners": trips,
        "trip_curve": {"temperatures": [float(t) for t in typical.temperatures], "trip": curve},
        "drift_ppm": drift,
        "current_range": {"lowest": copied_low, "highest": copied},
        "divider_range": {"highest": divider_factor},
        "current_budget": [{"line": name, "typical": current, "factor": factor, "card_factor": factor * card_factor}
                           for name, current, factor in lines],
        "current_typical": sum(current for _, current, _ in lines),
        "current_worst": sum(current * factor for _, current, factor in lines),
        "current_worst_card": sum(current * factor * card_factor for _, current, factor in lines),
        "card_factor": card_factor,
        "mismatch_budget": mismatch,
        "planned": {name: vars(getattr(kit, name)) for name in
                    ("amplifier_pair", "amplifier_load", "comparator_pair", "comparator_load")},
        "sweeps": {corner: {"temperatures": found.temperatures.tolist(), "vbe1": found.vbe1.tolist(),
                            "dvbe": found.dvbe.tolist(), "current": found.current.tolist(),
                            "divider": found.divider.tolist()} for corner, found in sweeps.items()},
    }


def offset(kit, pair, load):
    """Input-referred sigma of a pair with a mirror load, from the devices' spreads and gm/I."""
    pair_sigma, pair_gm = spread.mos(kit, pair)
    load_sigma, load_gm = spread.mos(kit, load)
    return math.sqrt(2 * pair_sigma ** 2 + 2 * (load_sigma * load_gm / pair_gm) ** 2), pair_sigma, load_sigma


def mismatch_budget(kit, tiles, ratio, k, dvbe, unit, r1_units, r2_units, divider_unit, top_units, low_units):
    """Trip sigma of each source in V, referred through its gain."""
    vt = thermal_voltage(27)
    core_gain = (1 + ratio) * k

    amplifier, amplifier_pair, amplifier_load = offset(kit, kit.amplifier_pair, kit.amplifier_load)
    comparator, comparator_pair, comparator_load = offset(kit, kit.comparator_pair, kit.comparator_load)
    per_unit = spread.bipolar(kit, BRANCH_CURRENT / tiles)
    bipolar = math.sqrt(((1 + ratio) * per_unit) ** 2 / tiles + (ratio * per_unit) ** 2 / (8 * tiles))

    core_unit = spread.resistor(kit, unit)
    r2 = core_unit / math.sqrt(r2_units)
    r1 = core_unit / math.sqrt(r1_units)
    y_side = vt * (1 + vt / dvbe) + ratio * (dvbe + vt)
    x_side = vt * (1 + vt / dvbe) + ratio * vt
    r1_weight = vt + ratio * dvbe
    resistors = math.sqrt((y_side * r2) ** 2 + (x_side * r2) ** 2 + (r1_weight * r1) ** 2)

    divider_sigma = spread.resistor(kit, divider_unit)
    ratio_sigma = math.hypot(divider_sigma / math.sqrt(top_units), divider_sigma / math.sqrt(low_units))
    divider = FALL_TRIP * (1 - 1 / k) * ratio_sigma

    lines = [
        {"line": "A1 offset", "source": amplifier, "gain": core_gain,
         "detail": f"pair sigma(VGS) {amplifier_pair * 1e3:.3f} mV, load {amplifier_load * 1e3:.3f} mV"},
        {"line": "Q1 against Q2", "source": bipolar, "gain": k,
         "detail": f"{per_unit * 1e3:.3f} mV of VBE per unit, {tiles} tile(s)"},
        {"line": "R2 pair and R1", "source": resistors, "gain": k,
         "detail": f"{core_unit * 100:.3f} % per unit; weights {y_side:.3f} (R2 to Y), {x_side:.3f} (R2 to X), "
                   f"{r1_weight:.3f} V (R1)"},
        {"line": "Divider ratio", "source": ratio_sigma, "gain": FALL_TRIP * (1 - 1 / k),
         "detail": f"{divider_sigma * 100:.3f} % per unit, {top_units} units above the tap and {low_units} below"},
        {"line": "Comparator offset", "source": comparator, "gain": k,
         "detail": f"pair sigma(VGS) {comparator_pair * 1e3:.3f} mV, load {comparator_load * 1e3:.3f} mV"},
    ]
    for line in lines:
        line["trip_sigma"] = line["source"] * line["gain"]
    total = math.sqrt(sum(line["trip_sigma"] ** 2 for line in lines))
    return {"lines": lines, "total": total, "per_unit_vbe": per_unit}


def tiles_for(kit, first=20, limit=4, least=16):
    """Tiles of the SG13G2 array: the fewest, as a near-square grid, whose trip sigma budget meets the target.

    The tile count moves the current per unit and so VBE and R2/R1, which is why the sizing is repeated."""
    tiles = first
    for _ in range(limit):
        found = size(kit, tiles)
        bipolar = next(line for line in found["mismatch_budget"]["lines"] if line["line"] == "Q1 against Q2")
        others = sum(line["trip_sigma"] ** 2 for line in found["mismatch_budget"]["lines"] if line is not bipolar)
        room = SIGMA_TARGET ** 2 - others
        if room <= 0:
            raise ValueError(f"the other lines of the budget already pass {SIGMA_TARGET * 1e3:g} mV of trip sigma")
        needed = math.ceil(bipolar["trip_sigma"] ** 2 * tiles / room)
        columns, rows = arrangement(max(needed, least))
        if columns * rows == tiles:
            return found
        tiles = columns * rows
    raise ValueError(f"the tile count did not settle in {limit} sizings, last {tiles}")
