import pytest

from mound import tech as kits
from mound.primitives import resistor_array

TECH = kits.get("sky130")
CORE = [("R2X", 8, 1), ("R2Y", 8, 1), ("R1", 3, 4)]
DIVIDER = [("RTOP", 55, 1), ("RHYS", 2, 1), ("RBOT", 41, 1)]


def centroid_offsets(slots):
    middle = (len(slots) - 1) / 2
    found = {}
    for index, name in enumerate(slots):
        found.setdefault(name, []).append(index - middle)
    return {name: sum(places) for name, places in found.items()}


@pytest.mark.parametrize("resistors, centre", [(CORE, ()), (DIVIDER, ("RHYS",))])
def test_every_resistor_is_centred(resistors, centre):
    plan = resistor_array.plan(resistors, centre)
    offsets = centroid_offsets(plan.slots)
    for name, series, parallel in resistors:
        assert plan.slots.count(name) == series * parallel
        assert offsets[name] == pytest.approx(0)


def test_divider_has_a_middle_dummy_with_rhys_beside_it():
    slots = resistor_array.plan(DIVIDER, ("RHYS",)).slots
    middle = len(slots) // 2
    assert len(slots) == 99 and slots[middle] == resistor_array.DUMMY
    assert slots[middle - 1] == slots[middle + 1] == "RHYS"


def test_strings_take_series_units_each():
    plan = resistor_array.plan(CORE)
    assert [len(units) for units in plan.strings["R1"]] == [3, 3, 3, 3]
    assert len(plan.strings["R2X"]) == 1 and len(plan.strings["R2X"][0]) == 8


def test_heads_join_each_string_end_to_end():
    plan = resistor_array.plan([("RA", 3, 1), ("RB", 2, 1)])
    nets = resistor_array.heads(plan, dummies=1)
    assert nets[0] == nets[-1] == ["BODY", "BODY"]
    flat = [net for pair in nets for net in pair]
    assert flat.count("RA_A") == flat.count("RA_B") == 1
    joints = [net for net in flat if net.startswith("RA_1_")]
    assert sorted(set(joints)) == ["RA_1_1", "RA_1_2"] and len(joints) == 4


def test_two_odd_resistors_without_room_fail_clearly():
    with pytest.raises(ValueError, match="no room"):
        resistor_array.plan([("RD", 3, 1), ("RH", 1, 1)])


def test_three_odd_resistors_that_cannot_be_centred_fail():
    with pytest.raises(ValueError):
        resistor_array.plan([("RA", 1, 1), ("RB", 1, 1), ("RC", 3, 1)])


def test_drawn_netlist_holds_the_middle_dummy():
    _, text = resistor_array.build(TECH, "d", 0.69, 26.69, DIVIDER, centre=("RHYS",))
    assert text.count("BODY BODY BODY") == 5
    _, standing = resistor_array.build(kits.get("sg13g2"), "d", 0.69, 26.69, DIVIDER, centre=("RHYS",))
    assert standing.count("BODY BODY BODY") == 4
