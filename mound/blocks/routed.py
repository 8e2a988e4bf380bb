from mound.blocks import Block, Instance

# the router's test cell: the one-tile bipolar array, an ABBA pair and two mirrors, the second the first's mirror
# image, with nets that run straight across the array and the pair and one pair of nets routed as mirror images
PORTS = ("VDD", "VSS", "E1", "E2", "DA", "DB", "OL", "OR", "TAIL", "BASE")

MIRROR = {"role": "pmos", "width": 2, "length": 4, "reference": 1, "outputs": [1]}


def describe():
    instances = [
        Instance("array", "bipolar_array", {"tiles": (1, 1), "ratio": 8},
                 {"E1": "E1", "E2": "E2", "B": "BASE", "C": "VSS", "VDD": "VDD"}),
        Instance("pair", "abba_pair", {"role": "nmos", "width": 10, "length": 4, "fingers": 2},
                 {"DA": "DA", "DB": "DB", "GA": "E1", "GB": "E2", "S": "TAIL", "B": "VSS"}),
        Instance("left", "mirror", dict(MIRROR), {"IN": "DA", "OUT1": "OL", "S": "VDD", "B": "VDD"}),
        Instance("right", "mirror", dict(MIRROR), {"IN": "DB", "OUT1": "OR", "S": "VDD", "B": "VDD"}),
    ]

    # placements: each instance's origin in routing tracks, the pair to the right of the array, the mirrors above
    # the pair about the vertical axis at track `axis`, the right one turned over
    placements = {
        "array": {"at": (0, 0)},
        "pair": {"right_of": "array", "gap": 26},
        "left": {"above": "pair", "gap": 6, "side": -1, "apart": 4},
        "right": {"mirror_of": "left"},
    }
    constraints = {
        "supplies": ["VDD", "VSS"],
        "symmetric": [("OL", "OR")],
        # ports that leave the cell at its edge: the side, and the offset in tracks from the axis or the middle
        "edge": {"OL": ("top", -6), "OR": ("top", 6), "TAIL": ("right", 0), "BASE": ("left", 0)},
    }
    return Block("routed_cell", PORTS, instances, placements=placements, constraints=constraints)
