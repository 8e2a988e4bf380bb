from mound.tech import Device, Rule, RoutingGrid, Tech

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "pnp_marker": (82, 44),
    "boundary": (235, 4),
}

# values in um, each with the name that the kit's KLayout or Magic deck prints for its rule
RULES = {
    "nwell_width": Rule(0.84, "nwell.1"),
    "nwell_space": Rule(1.27, "nwell.2a"),
    "difftap_width": Rule(0.15, "difftap.1"),
    "difftap_space": Rule(0.27, "difftap.3"),
    "nwell_enclose_pdiff": Rule(0.18, "difftap.8"),
    "nwell_space_ndiff": Rule(0.34, "difftap.9"),
    "nwell_enclose_ntap": Rule(0.18, "difftap.10"),
    "ptap_space_nwell": Rule(0.13, "difftap.11"),
    "implant_width": Rule(0.38, "nsdm.2"),
    "implant_space": Rule(0.38, "nsdm.1"),
    "implant_enclose_difftap": Rule(0.125, "psd.5a"),
    "licon_size": Rule(0.17, "licon.1"),
    "licon_space": Rule(0.17, "licon.2"),
    "diff_enclose_licon": Rule(0.06, "licon.5c"),
    "tap_enclose_licon": Rule(0.12, "licon.7"),
    "li1_width": Rule(0.17, "li.1"),
    "li1_space": Rule(0.17, "li.3"),
    "li1_enclose_licon": Rule(0.08, "li.5"),
    "li1_area": Rule(0.0561, "li.6"),
    "mcon_size": Rule(0.17, "ct.1"),
    "mcon_space": Rule(0.19, "ct.2"),
    "met1_width": Rule(0.14, "m1.1"),
    "met1_space": Rule(0.14, "m1.2"),
    "met1_wide_space": Rule(0.28, "m1.3ab"),
    "met1_enclose_mcon": Rule(0.06, "m1.5"),
    "met1_area": Rule(0.083, "m1.6"),
    "via_size": Rule(0.15, "via.1a"),
    "via_space": Rule(0.17, "via.2"),
    "met1_enclose_via": Rule(0.085, "via.5a"),
    "met2_width": Rule(0.14, "m2.1"),
    "met2_space": Rule(0.14, "m2.2"),
    "met2_enclose_via": Rule(0.085, "m2.5"),
    "met2_area": Rule(0.0676, "m2.6"),
    "grid": Rule(0.005, "x.1b"),
}

DEVICES = {
    "nfet_g5v0d10v5": Device("sky130_fd_pr__nfet_g5v0d10v5", ("diff", "poly", "nsdm", "hvi")),
    "pfet_g5v0d10v5": Device("sky130_fd_pr__pfet_g5v0d10v5", ("diff", "poly", "psdm", "nwell", "hvi")),
    "res_xhigh_po": Device("sky130_fd_pr__res_xhigh_po", ("poly", "poly_res", "rpm", "psdm", "npc"),
                           {"sheet_ohm": 2000.0}),
    "pnp_05v5": Device("sky130_fd_pr__pnp_05v5_W3p40L3p40", ("pnp_marker", "nwell", "diff", "psdm", "tap", "nsdm"),
                       {"emitter": 3.40, "pins": ("c", "b", "e"),
                        "emitter_layers": ("diff", "psdm", "nwell", "pnp_marker")}),
}

# conductors joined by the cut between them, lowest first; wells join nothing
CONNECTIVITY = (
    ("diff", "licon", "li1"),
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
)

LABELS = {"li1": ("li1_label", "li1_pin"), "met1": ("met1_label", "met1_pin"), "met2": ("met2_label", "met2_pin")}
PINS = {"li1": "li1_pin", "met1": "met1_pin", "met2": "met2_pin"}

TECH = Tech(
    name="sky130",
    pdk="sky130A",
    dbu=0.001,
    grid=0.005,
    layers=LAYERS,
    rules=RULES,
    routing=RoutingGrid(pitch_x=0.46, pitch_y=0.46, horizontal="met1", vertical="met2"),
    pitches={"met1": 0.46, "met2": 0.46},
    devices=DEVICES,
    connectivity=CONNECTIVITY,
    labels=LABELS,
    pins=PINS,
    roles={"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5", "resistor": "res_xhigh_po", "bipolar": "pnp_05v5"},
    # the thick-oxide models are binned up to L = 20 um, so longer channels are stacks
    longest_channel=20.0,
)
