import re

import klayout.db as db
import pytest

from mound import tech as kits
from mound.build import block_cells
from mound.blocks import bor33
from mound.devices import sky130_mos
from mound.devices.sky130_mos import Finger
from mound.primitives import mirror, mos_capacitor

TECH = kits.get("sky130")


def unit(name, group, segments=1, length=4.0):
    return Finger(name, group, "IN" if group != "S" else "S", "", "", segments, length, 1.0)


def test_orient_shares_drains_and_ends_on_the_source():
    row = sky130_mos.orient([unit("D1", "S"), unit("M2", "A"), unit("M3", "A"), unit("D4", "S")], "S")
    assert [(f.left, f.right) for f in row] == [("S", "S"), ("S", "A"), ("A", "S"), ("S", "S")]
    built = sky130_mos.arrange(TECH, row)
    assert len(built.islands) == 1


def test_orient_breaks_where_two_drains_meet():
    row = sky130_mos.orient([unit("D1", "S"), unit("M2", "A"), unit("M3", "B"), unit("M4", "A"), unit("D5", "S")], "S")
    built = sky130_mos.arrange(TECH, row)
    assert row[0].left == "S" and row[-1].right == "S"
    assert len(built.islands) == 3


def test_symmetric_row_puts_mirrored_gates_at_mirrored_places():
    fingers = [unit("D1", "S"), unit("M2", "A"), unit("M3", "B"), unit("M4", "A"), unit("D5", "S")]
    built = sky130_mos.arrange(TECH, sky130_mos.orient(fingers, "S"), symmetric=True)
    centres = [(gate.x0 + gate.x1) / 2 for gate in built.gates]
    assert [round(a + b, 6) for a, b in zip(centres, reversed(centres))] == [built.width] * len(centres)


def test_mirrored_row_renames_stack_nodes():
    row = sky130_mos.arrange(TECH, sky130_mos.orient([unit("D1", "S"), unit("M2", "A", segments=3), unit("D3", "S")], "S"))
    turned = row.mirrored(lambda name: name + "x")
    inner = {strip.net for strip in turned.strips if not strip.contacted}
    assert inner == {"M2x_s1", "M2x_s2"}
    assert [f.name for f in turned.fingers] == ["D3x", "M2x", "D1x"]


@pytest.mark.parametrize("outputs, fingers", [([8, 2, 2], 1), ([1, 1, 3], 2), ([1], 2), ([2], 1)])
def test_plan_is_point_symmetric_and_holds_every_unit(outputs, fingers):
    plan = mirror.plan(TECH, 2, 4, 1, outputs)
    assert plan.fingers == fingers
    flat = [slot for row in plan.grid for slot in row]
    assert flat == flat[::-1]
    for name, units in mirror.groups(1, outputs):
        assert flat.count(name) == units * fingers


def test_one_odd_group_takes_the_centre():
    plan = mirror.plan(TECH, 2, 4, 1, [8, 2, 2])
    flat = [slot for row in plan.grid for slot in row]
    assert len(flat) % 2 == 1 and flat[len(flat) // 2] == "IN"


def test_drawn_mirror_netlist_counts_units_and_dummies():
    _, text = mirror.build(TECH, "m", "pmos", 2, 4, 1, [8, 2, 2])
    cards = [line.split() for line in text.splitlines() if line.startswith("x")]
    drains = [card[1] for card in cards]
    assert drains.count("IN") == 1 and drains.count("OUT1") == 8 and drains.count("OUT2") == 2
    dummies = [card for card in cards if card[1:4] == ["S", "S", "S"]]
    rows = len(mirror.plan(TECH, 2, 4, 1, [8, 2, 2]).grid)
    assert len(dummies) >= 2 * rows
    assert len({card[0] for card in cards}) == len(cards)


def test_split_mirror_keeps_the_total_width():
    _, text = mirror.build(TECH, "m", "nmos", 4, 80, 1, [1])
    widths = {}
    for line in text.splitlines():
        match = re.match(r"x(M\d+)_1 (\w+) .* w=([\d.]+) l=([\d.]+)", line)
        if match:
            widths[match[2]] = widths.get(match[2], 0) + float(match[3])
            assert float(match[4]) == 20
    assert widths == {"IN": 4, "OUT1": 4}


def test_standing_netlist_is_unsplit_where_no_mos_is_drawn():
    sg13g2 = kits.get("sg13g2")
    _, text = mirror.build(sg13g2, "m", "nmos", 10, 60, 1, [1])
    assert "w=10u" in text and text.count(" IN IN ") == 1


def test_capacitor_netlist_is_unchanged_by_drawing():
    array, text = mos_capacitor.draw(TECH, "cap", "nmos", 20, 20, 4)
    assert text == mos_capacitor.build(TECH, "cap", "nmos", 20, 20, 4)[1]
    assert set(array.pins) == {"TOP", "BOTTOM"}


@pytest.fixture(scope="module")
def cells():
    found = {}
    for name, maker in block_cells(TECH, bor33.describe("sky130")).items():
        canvas, text = maker(TECH)
        found[name] = (canvas, text)
    return found


def test_block_cells_are_named_as_the_block_netlist_names_them(cells):
    assert set(cells) == {"bor33_pg_mirror", "bor33_nb_mirror", "bor33_comparator_load", "bor33_a1_load",
                          "bor33_pg_cap", "bor33_o1_cap", "bor33_release_cap", "bor33_trigger_cap", "bor33_startup_pullup",
                          "bor33_a1_pair", "bor33_comparator_pair", "bor33_core_resistors", "bor33_divider"}
    for name, (_, text) in cells.items():
        assert f".subckt {name} " in text


def test_no_primitive_draws_above_its_top_metal(cells):
    order = [layer for names in TECH.connectivity for layer in names]
    top = len(order) - 1 - order[::-1].index(TECH.primitive_top)
    above = {TECH.layer(name) for name in order[top + 1:]}
    for name, (canvas, _) in cells.items():
        used = {(info.layer, info.datatype) for info in canvas.layout.layer_infos()
                if not canvas.cell.shapes(canvas.layout.layer(info)).is_empty()}
        assert not used & above, f"{name} draws on {used & above}"


def test_every_port_has_one_pin_on_met2(cells):
    for name, (canvas, text) in cells.items():
        ports = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)[1].split()
        layer = canvas.layout.layer(*TECH.layer("met2_pin"))
        labels = [shape.text.string for shape in canvas.cell.shapes(layer).each() if shape.is_text()]
        assert sorted(labels) == sorted(ports), name


def test_cells_are_whole_on_the_manufacturing_grid(cells):
    step = round(TECH.grid / TECH.dbu)
    for name, (canvas, _) in cells.items():
        for index in canvas.layout.layer_indexes():
            for shape in canvas.cell.shapes(index).each():
                if shape.is_box():
                    box = shape.box
                    assert all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top)), name


def test_abba_pattern_and_crossed_rows():
    from mound.primitives import abba_pair
    assert abba_pair.pattern(6) == list("ABBAAB")
    grid = abba_pair.plan(TECH, 10, 10, 14)
    flat = [side for row in grid for side in row]
    assert len(grid) == 2 and flat == flat[::-1]
    assert flat.count("A") == flat.count("B") == 14
    assert abba_pair.plan(TECH, 10, 4, 2) == [list("ABBA")]


def test_drawn_pair_netlist_has_body_dummies_and_a_shared_source():
    from mound.primitives import abba_pair
    _, text = abba_pair.build(TECH, "p", "pmos", 10, 10, 14)
    cards = [line.split() for line in text.splitlines() if line.startswith("x")]
    units = [card for card in cards if card[1] != "B"]
    assert sorted({(card[1], card[2], card[3]) for card in units}) == [("DA", "GA", "S"), ("DB", "GB", "S")]
    assert sum(card[1] == "DA" for card in units) == sum(card[1] == "DB" for card in units) == 14
    assert all(card[1:5] == ["B", "B", "B", "B"] for card in cards if card[1] == "B")


def test_pair_netlist_where_no_mos_is_drawn_keeps_its_order():
    from mound.primitives import abba_pair
    _, text = abba_pair.build(kits.get("sg13g2"), "p", "nmos", 10, 4, 2)
    drains = [line.split()[1] for line in text.splitlines() if line.startswith("x")]
    assert drains == ["B", "DA", "DB", "DB", "DA", "B"]


def test_pins_of_different_ports_stand_two_grid_steps_apart(cells):
    step = TECH.routing.pitch_x
    for name, (canvas, _) in cells.items():
        layer = canvas.layout.layer(*TECH.layer("met2_pin"))
        pins = [(shape.text.string, shape.text.x * TECH.dbu, shape.text.y * TECH.dbu)
                for shape in canvas.cell.shapes(layer).each() if shape.is_text()]
        for index, (net, x, y) in enumerate(pins):
            for other, u, v in pins[index + 1:]:
                assert net == other or max(abs(x - u), abs(y - v)) > 1.5 * step, (name, net, other)
