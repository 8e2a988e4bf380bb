from mound import sizing
from mound import tech as kits
from mound.blocks import Block, Instance
from mound.primitives import bipolar_array

PORTS = ("VDD", "VSS", "RESET_N")

# device sizes in um by role, per kit; W/L of one unit where a primitive repeats units
SIZES = {
    "sky130": {
        "pmos_unit": (2, 4),
        "out_units": 8, "tail_units": 2, "copy_units": 2,
        "pg_cap": (8, 20, 1),
        "pair": (10, 10, 14),
        "load": (4, 80),
        "second": (4, 80),
        "o1_cap": (20, 20, 4),
        "bias_unit": (4, 20),
        "sense_units": 3,
        "pullup": (0.42, 240),
        "startup_diode": (2, 8), "startup_sink": (2, 8), "startup_source": (2, 8), "kick": (0.42, 2),
        "comparator_pair": (10, 4, 2),
        "comparator_load": (4, 40),
        "second_stage": (2, 4),
        "switch": (2, 0.5),
        "logic": (0.42, 0.84, 1),
        "schmitt_feedback": (0.42, 0.42, 1),
        "release_source": (1, 14),
        "release_reset": (1, 1), "release_hold": (2, 8),
        "release_cap": (20, 18, 1),
        "trigger": (1, 2, 1),
        "trigger_cap": (4, 4, 1),
        "output": (4, 2, 0.5),
    },
    "sg13g2": {
        "pmos_unit": (2, 4),
        "out_units": 8, "tail_units": 2, "copy_units": 4,
        "pg_cap": (4, 10, 1),
        "pair": (10, 40, 4),
        "load": (10, 60),
        "second": (10, 60),
        "o1_cap": (10, 10, 24),
        "bias_unit": (4, 10),
        "sense_units": 6,
        "pullup": (0.3, 200),
        # sink at a quarter of the diode, so that the start-up loop settles when the core does not hold itself
        "startup_diode": (2, 8), "startup_sink": (0.5, 8), "startup_source": (0.3, 10), "kick": (0.42, 8),
        "comparator_pair": (10, 4, 2),
        "comparator_load": (4, 16),
        "second_stage": (2, 4),
        "switch": (2, 0.5),
        "logic": (0.42, 0.84, 1),
        "schmitt_feedback": (0.42, 0.42, 0.5),
        "release_source": (1, 16),
        "release_reset": (1, 1), "release_hold": (2, 8),
        "release_cap": (10, 10, 1),
        "trigger": (1, 2, 1),
        "trigger_cap": (4, 4, 1),
        "output": (4, 2, 0.5),
    },
}


def mos(name, role, drain, gate, source, bulk, size):
    width, length = size
    return Instance(name, role, {"width": width, "length": length}, {"d": drain, "g": gate, "s": source, "b": bulk})


def inverter(name, given, out, size):
    n_width, p_width, length = size
    return [mos(f"{name}n", "nmos", out, given, "VSS", "VSS", (n_width, length)),
            mos(f"{name}p", "pmos", out, given, "VDD", "VDD", (p_width, length))]


def schmitt(name, given, out, size, feedback):
    """A CMOS Schmitt trigger: two devices in series each side, and a feedback device on each middle node."""
    n_width, p_width, length = size
    fn_width, fp_width, f_length = feedback
    upper, lower = f"{name}_p", f"{name}_n"
    return [mos(f"{name}p1", "pmos", upper, given, "VDD", "VDD", (p_width, length)),
            mos(f"{name}p2", "pmos", out, given, upper, "VDD", (p_width, length)),
            mos(f"{name}n2", "nmos", out, given, lower, "VSS", (n_width, length)),
            mos(f"{name}n1", "nmos", lower, given, "VSS", "VSS", (n_width, length)),
            mos(f"{name}pf", "pmos", upper, out, "VSS", "VDD", (fp_width, f_length)),
            mos(f"{name}nf", "nmos", lower, out, "VDD", "VSS", (fn_width, f_length))]


def describe(kit, data=None):
    if kit not in SIZES:
        raise ValueError(f"bor33 has no sizes for the kit {kit!r}, only for {', '.join(SIZES)}")
    size = SIZES[kit]
    data = data or sizing.load(kit)
    unit = data["core_unit"]
    r1 = data["r1_units"]
    divider = data["divider_unit"]
    counts = data["divider_units"]
    columns, rows = data["arrangement"]
    pmos_w, pmos_l = size["pmos_unit"]
    bias_w, bias_l = size["bias_unit"]
    instances = [
        # bandgap core
        Instance("bipolar", "bipolar_array", {"tiles": (columns, rows), "ratio": 8},
                 bipolar_array.diode_pins(kits.get(kit), q1="X", q2="E2", common="VSS", supply="VDD")),
        Instance("core_resistors", "resistor_array",
                 {"width": unit["width"], "length": unit["length"],
                  "resistors": [("R2X", data["r2_units"], 1), ("R2Y", data["r2_units"], 1),
                                ("R1", r1["series"], r1["parallel"])]},
                 {"R2X_A": "VREF", "R2X_B": "X", "R2Y_A": "VREF", "R2Y_B": "Y", "R1_A": "Y", "R1_B": "E2",
                  "BODY": "VSS"}),
        Instance("pg_mirror", "mirror",
                 {"role": "pmos", "width": pmos_w, "length": pmos_l, "reference": 1,
                  "outputs": [size["out_units"], size["tail_units"], size["copy_units"]]},
                 {"IN": "PG", "OUT1": "VREF", "OUT2": "T", "OUT3": "NB", "S": "VDD", "B": "VDD"}),
        Instance("pg_cap", "mos_capacitor", {"role": "pmos", "width": size["pg_cap"][0], "length": size["pg_cap"][1],
                                             "fingers": size["pg_cap"][2]}, {"TOP": "PG", "BOTTOM": "VDD"}),

        # amplifier A1
        Instance("a1_pair", "abba_pair", {"role": "pmos", "width": size["pair"][0], "length": size["pair"][1],
                                          "fingers": size["pair"][2]},
                 {"DA": "DX", "DB": "O1", "GA": "X", "GB": "Y", "S": "T", "B": "T"}),
        Instance("a1_load", "mirror",
                 {"role": "nmos", "width": size["load"][0], "length": size["load"][1], "reference": 1, "outputs": [1]},
                 {"IN": "DX", "OUT1": "O1", "S": "VSS", "B": "VSS"}),
        mos("a1_second", "nmos", "PG", "O1", "VSS", "VSS", size["second"]),
        Instance("o1_cap", "mos_capacitor", {"role": "nmos", "width": size["o1_cap"][0], "length": size["o1_cap"][1],
                                             "fingers": size["o1_cap"][2]}, {"TOP": "O1", "BOTTOM": "VSS"}),

        # bias copies of the core current
        Instance("nb_mirror", "mirror",
                 {"role": "nmos", "width": bias_w, "length": bias_l, "reference": 1,
                  "outputs": [1, 1, size["sense_units"]]},
                 {"IN": "NB", "OUT1": "CT", "OUT2": "C2", "OUT3": "SC", "S": "VSS", "B": "VSS"}),

        # start-up: an always-on pull-up into SU that the core copy steals once the core runs
        mos("startup_pullup", "pmos", "SU", "VSS", "VDD", "VDD", size["pullup"]),
        mos("startup_kick", "nmos", "SU", "VREF", "SC", "VSS", size["kick"]),
        mos("startup_diode", "nmos", "SU", "SU", "VSS", "VSS", size["startup_diode"]),
        mos("startup_sink", "nmos", "PG", "SU", "VSS", "VSS", size["startup_sink"]),
        mos("startup_source", "nmos", "SP", "SU", "VSS", "VSS", size["startup_source"]),
        mos("startup_source_diode", "pmos", "SP", "SP", "VDD", "VDD", size["pmos_unit"]),
        mos("startup_source_out", "pmos", "O1", "SP", "VDD", "VDD", size["pmos_unit"]),

        # divider and hysteresis switch with a half-size dummy on each side
        Instance("divider", "resistor_array",
                 {"width": divider["width"], "length": divider["length"],
                  "resistors": [("RTOP", counts["top"], 1), ("RHYS", counts["hys"], 1), ("RBOT", counts["bottom"], 1)],
                  "centre": ["RHYS"]},
                 {"RTOP_A": "VDD", "RTOP_B": "TAP", "RHYS_A": "TAP", "RHYS_B": "H", "RBOT_A": "H", "RBOT_B": "VSS",
                  "BODY": "VSS"}),
        mos("switch", "nmos", "TAP", "BAD", "H", "VSS", size["switch"]),
        mos("switch_dummy_tap", "nmos", "TAP", "DECISION", "TAP", "VSS", (size["switch"][0] / 2, size["switch"][1])),
        mos("switch_dummy_h", "nmos", "H", "DECISION", "H", "VSS", (size["switch"][0] / 2, size["switch"][1])),

        # comparator
        Instance("comparator_pair", "abba_pair",
                 {"role": "nmos", "width": size["comparator_pair"][0], "length": size["comparator_pair"][1],
                  "fingers": size["comparator_pair"][2]},
                 {"DA": "CA", "DB": "C1", "GA": "VREF", "GB": "TAP", "S": "CT", "B": "VSS"}),
        Instance("comparator_load", "mirror",
                 {"role": "pmos", "width": size["comparator_load"][0], "length": size["comparator_load"][1],
                  "reference": 1, "outputs": [1]},
                 {"IN": "CA", "OUT1": "C1", "S": "VDD", "B": "VDD"}),
        mos("second_stage", "pmos", "C2", "C1", "VDD", "VDD", size["second_stage"]),
        *schmitt("decision_trigger", "C2", "BAD", size["logic"], size["schmitt_feedback"]),
        *inverter("decision_buffer", "BAD", "DECISION", size["logic"]),

        # release delay
        mos("release_source", "pmos", "REL", "PG", "VDD", "VDD", size["release_source"]),
        mos("release_reset", "nmos", "REL", "BAD", "VSS", "VSS", size["release_reset"]),
        mos("release_hold", "nmos", "REL", "SU", "VSS", "VSS", size["release_hold"]),
        Instance("release_cap", "mos_capacitor", {"role": "nmos", "width": size["release_cap"][0],
                                                  "length": size["release_cap"][1], "fingers": size["release_cap"][2]},
                 {"TOP": "REL", "BOTTOM": "VSS"}),
        *schmitt("release_trigger", "REL", "S", size["trigger"], size["schmitt_feedback"]),
        Instance("trigger_cap", "mos_capacitor", {"role": "pmos", "width": size["trigger_cap"][0],
                                                  "length": size["trigger_cap"][1], "fingers": size["trigger_cap"][2]},
                 {"TOP": "S", "BOTTOM": "VDD"}),

        # output
        mos("output_n", "nmos", "RESET_N", "S", "VSS", "VSS", (size["output"][0], size["output"][2])),
        mos("output_p", "pmos", "RESET_N", "S", "VDD", "VDD", (size["output"][1], size["output"][2])),
    ]
    constraints = {
        "symmetric": [("a1_pair",), ("comparator_pair",)],
        "matched": [("core_resistors",), ("divider",), ("bipolar",), ("pg_mirror",), ("nb_mirror",), ("a1_load",),
                    ("comparator_load",)],
    }
    return Block("bor33", PORTS, instances, constraints=constraints)
