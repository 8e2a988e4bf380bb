from mound.tech import Device, Rule, RoutingGrid, Tech

LAYERS = {
    "activ": (1, 0),
    "activ_mask": (1, 20),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell": (46, 0),
    "pwell_block": (46, 21),
    "thickgateox": (44, 0),
    "salblock": (28, 0),
    "extblock": (111, 0),
    "polyres": (128, 0),
    "res": (24, 0),
    "trans": (26, 0),
    "emwind": (33, 0),
    "heattrans": (51, 0),
    "heatres": (52, 0),
    # keep off gates, resistor bodies and npn markers, because the kit's LVS drops devices under it
    "substrate": (40, 0),
    "text": (63, 0),
    # labels go on the text purpose (25), which is what the kit's LVS reads, not on the label purpose (1)
    "metal1": (8, 0),
    "metal1_label": (8, 25),
    "metal1_pin": (8, 2),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_label": (10, 25),
    "metal2_pin": (10, 2),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "boundary": (189, 4),
}

# values in um (areas in um2), each with the name that the kit's KLayout deck prints for its rule
RULES = {
    # activ and gatpoly
    "activ_width": Rule(0.15, "Act.a"),
    "activ_space": Rule(0.21, "Act.b"),
    "activ_extend_gatpoly": Rule(0.23, "Act.c"),
    "activ_area": Rule(0.122, "Act.d"),
    "gatpoly_width": Rule(0.13, "Gat.a"),
    "gatpoly_length_hv_nmos": Rule(0.45, "Gat.a3"),
    "gatpoly_length_hv_pmos": Rule(0.40, "Gat.a4"),
    "gatpoly_space": Rule(0.18, "Gat.b"),
    "gatpoly_space_hv_gate": Rule(0.25, "Gat.b1"),
    "gatpoly_extend_activ": Rule(0.18, "Gat.c"),
    "gatpoly_space_activ": Rule(0.07, "Gat.d"),
    "gatpoly_area": Rule(0.09, "Gat.e"),

    # wells, the _hv values apply inside thickgateox
    "nwell_width": Rule(0.62, "NW.a"),
    "nwell_space": Rule(0.62, "NW.b"),
    "nwell_space_other_net": Rule(1.8, "NW.b1"),
    "nwell_enclose_pactiv": Rule(0.31, "NW.c"),
    "nwell_enclose_pactiv_hv": Rule(0.62, "NW.c1"),
    "nwell_space_nactiv": Rule(0.31, "NW.d"),
    "nwell_space_nactiv_hv": Rule(0.62, "NW.d1"),
    "nwell_enclose_ntap": Rule(0.24, "NW.e"),
    "nwell_enclose_ntap_hv": Rule(0.62, "NW.e1"),
    "nwell_space_ptap": Rule(0.24, "NW.f"),
    "nwell_space_ptap_hv": Rule(0.62, "NW.f1"),

    # thick gate oxide
    "thickgateox_width": Rule(0.86, "TGO.f"),
    "thickgateox_space": Rule(0.86, "TGO.e"),
    "thickgateox_enclose_activ": Rule(0.27, "TGO.a"),
    "thickgateox_space_activ": Rule(0.27, "TGO.b"),
    "thickgateox_enclose_gate": Rule(0.34, "TGO.c"),

    # implants, nSD is generated automatically and drawn only on rhigh
    "psd_width": Rule(0.31, "pSD.a"),
    "psd_space": Rule(0.31, "pSD.b"),
    "psd_enclose_pactiv": Rule(0.18, "pSD.c"),
    "psd_enclose_ptap": Rule(0.03, "pSD.c1"),
    "psd_space_nactiv": Rule(0.18, "pSD.d"),
    "psd_space_ntap": Rule(0.03, "pSD.d1"),
    "psd_enclose_gate_hv": Rule(0.40, "pSD.i1"),
    "psd_space_gate_hv": Rule(0.40, "pSD.j1"),
    "psd_area": Rule(0.25, "pSD.k"),

    # cont
    "cont_size": Rule(0.16, "Cnt.a"),
    "cont_space": Rule(0.18, "Cnt.b"),
    "activ_enclose_cont": Rule(0.07, "Cnt.c"),
    "gatpoly_enclose_cont": Rule(0.07, "Cnt.d"),
    "gatpoly_cont_space_activ": Rule(0.14, "Cnt.e"),
    "activ_cont_space_gatpoly": Rule(0.11, "Cnt.f"),
    "psd_space_ncont": Rule(0.09, "Cnt.g1"),
    "psd_enclose_pcont": Rule(0.09, "Cnt.g2"),

    # metal1, via1, metal2
    "metal1_width": Rule(0.16, "M1.a"),
    "metal1_space": Rule(0.18, "M1.b"),
    "metal1_enclose_cont": Rule(0.0, "M1.c"),
    "metal1_endcap_cont": Rule(0.05, "M1.c1"),
    "metal1_area": Rule(0.09, "M1.d"),
    "via1_size": Rule(0.19, "V1.a"),
    "via1_space": Rule(0.22, "V1.b"),
    "metal1_enclose_via1": Rule(0.01, "V1.c"),
    "metal1_endcap_via1": Rule(0.05, "V1.c1"),
    "metal2_width": Rule(0.20, "M2.a"),
    "metal2_space": Rule(0.21, "M2.b"),
    "metal2_enclose_via1": Rule(0.005, "M2.c"),
    "metal2_endcap_via1": Rule(0.05, "M2.c1"),
    "metal2_area": Rule(0.144, "M2.d"),

    # wide metal spacing, applied when one line is wider than _width over a parallel run longer than _run
    "metal1_wide_space": Rule(0.22, "M1.e"),
    "metal1_wide_width": Rule(0.30, "M1.e"),
    "metal1_wide_run": Rule(1.0, "M1.e"),
    "metal1_very_wide_space": Rule(0.60, "M1.f"),
    "metal1_very_wide_width": Rule(10.0, "M1.f"),
    "metal1_very_wide_run": Rule(10.0, "M1.f"),
    "topmetal2_wide_space": Rule(5.0, "TM2.bR"),
    "topmetal2_wide_width": Rule(5.0, "TM2.bR"),
    "topmetal2_wide_run": Rule(50.0, "TM2.bR"),

    # rhigh, salblock, extblock
    "rhigh_width": Rule(0.50, "Rhi.a"),
    "rhigh_implant_enclose_gatpoly": Rule(0.18, "Rhi.c"),
    "rhigh_salblock_space_cont": Rule(0.20, "Rhi.d"),
    "rhigh_extblock_enclose_gatpoly": Rule(0.18, "Rhi.e"),
    "rhigh_salblock_length": Rule(0.50, "Rhi.f"),
    "salblock_width": Rule(0.42, "Sal.a"),
    "salblock_space": Rule(0.42, "Sal.b"),
    "salblock_extend": Rule(0.20, "Sal.c"),
    "salblock_space_cont": Rule(0.20, "Sal.e"),
    "extblock_width": Rule(0.31, "EXTB.a"),

    # npn13G2 and latch-up
    "npn13g2_emitter_length": Rule(0.90, "npn13G2.a"),
    "latchup_pactiv_to_ntap": Rule(20.0, "LU.a"),
    "latchup_nactiv_to_ptap": Rule(20.0, "LU.b"),
}

for number in range(2, 6):
    RULES[f"metal{number}_wide_space"] = Rule(0.24, f"M{number}.e")
    RULES[f"metal{number}_wide_width"] = Rule(0.39, f"M{number}.e")
    RULES[f"metal{number}_wide_run"] = Rule(1.0, f"M{number}.e")
    RULES[f"metal{number}_very_wide_space"] = Rule(0.60, f"M{number}.f")
    RULES[f"metal{number}_very_wide_width"] = Rule(10.0, f"M{number}.f")
    RULES[f"metal{number}_very_wide_run"] = Rule(10.0, f"M{number}.f")

DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", ("activ", "gatpoly", "thickgateox"), {"pins": ("d", "g", "s", "b")}),
    "sg13_hv_pmos": Device("sg13_hv_pmos", ("activ", "gatpoly", "psd", "nwell", "thickgateox"),
                           {"pins": ("d", "g", "s", "b")}),
    # an unbent resistor is sheet_ohm * l / (w + width_offset) plus end_ohm_um / w at each end, lengths in um
    "rhigh": Device("rhigh", ("gatpoly", "polyres", "extblock", "salblock", "psd", "nsd"),
                    {"pins": ("1", "2", "bn"), "sheet_ohm": 1360.0,
                     "sheet_ohm_corners": {"res_bcs": 1020.0, "res_wcs": 1700.0},
                     "tc1": -2300e-6, "tc2": 2.1e-6, "width_offset": -0.04, "end_ohm_um": 80.0}),
    # LVS finds the transistor only inside a closed psd activ ring, because its marker is trans within
    # the holes of the substrate tie. The monitor runs it as a diode with the collector tied to the base.
    # self_heating False writes selft=0 on every instance: the monitor's units carry 12.5 nA at most, which heats
    # them by well under 1 mK, and the model's thermal node stalls ngspice's transient runs (the VBIC temperature
    # limiter receives NaN, then timestep too small). LVS reads only Nx, le, we and m of an npn13G2.
    "npn13G2": Device("npn13G2", ("trans", "emwind", "activ", "activ_mask", "nsd_block", "psd"),
                      {"pins": ("c", "b", "e", "bn"), "emitter": (0.07, 0.90), "nx": (1, 10),
                       "emitter_layers": ("emwind", "activ_mask", "nsd_block"), "collector_tied_to": "b",
                       "self_heating": False}),
}

# conductors joined by the cut between them, lowest first
# activ under gatpoly is the channel and joins neither conductor
CONNECTIVITY = (
    ("activ", "cont", "metal1"),
    ("gatpoly", "cont", "metal1"),
    ("metal1", "via1", "metal2"),
    ("metal2", "via2", "metal3"),
    ("metal3", "via3", "metal4"),
    ("metal4", "via4", "metal5"),
    ("metal5", "topvia1", "topmetal1"),
    ("topmetal1", "topvia2", "topmetal2"),
)

LABELS = {"metal1": ("metal1_label", "metal1_pin"), "metal2": ("metal2_label", "metal2_pin")}
PINS = {"metal1": "metal1_pin", "metal2": "metal2_pin"}

# A via1 beside a via1 on the next track needs 0.19 + 0.22 = 0.41, which also clears the metal1 pad
# (0.21 + 0.18) and the metal2 pad (0.20 + 0.21). 0.42 is the Metal1 pitch in the kit's standard-cell LEF.
PITCH = 0.42

TECH = Tech(
    name="sg13g2",
    pdk="ihp-sg13g2",
    dbu=0.001,
    grid=0.005,
    layers=LAYERS,
    rules=RULES,
    routing=RoutingGrid(pitch_x=PITCH, pitch_y=PITCH, horizontal="metal1", vertical="metal2"),
    pitches={"metal1": PITCH, "metal2": PITCH},
    devices=DEVICES,
    connectivity=CONNECTIVITY,
    labels=LABELS,
    pins=PINS,
    roles={"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "resistor": "rhigh", "bipolar": "npn13G2"},
    size_suffix="u",
    # the kit's PCells draw hv MOS channels of 10 um at most (its PSP models are global, not binned), so longer
    # channels are stacks
    longest_channel=10.0,
)
