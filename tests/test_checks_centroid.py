import pytest

from mound import tech as kits
from mound.checks import CheckError, centroid, load, region
from mound.checks.__main__ import main
from tests.cases import layouts

TECH = kits.get("sky130")


def test_clean_array_passes(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH), TECH)
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("move", [(5, 0), (0, 5), (-5, 0), (0, -5)])
def test_one_grid_step_passes(tmp_path, move):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": move}), TECH)
    assert result.passed, result.messages
    assert result.figure == pytest.approx(5)


@pytest.mark.parametrize("move", [(6, 0), (0, 6), (-6, 0), (0, -6)])
def test_one_step_and_a_nanometre_fails(tmp_path, move):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": move}), TECH)
    assert not result.passed
    assert any("centroid off" in message and "E1" in message for message in result.messages)
    assert not any("no dummy at" in message for message in result.messages)
    assert result.figure == pytest.approx(6)


def test_diagonal_shift_is_measured_as_a_distance(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": (4, 4)}), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(32 ** 0.5)


@pytest.mark.parametrize("moves, name", [({"E1": (6, 0)}, "E1"), ({"E2": (6, 0)}, "E2")])
def test_worst_group_is_reported_in_either_order(tmp_path, moves, name):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves=moves), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(6)
    assert [message for message in result.messages if "centroid off" in message][0].startswith(f"centroid off: {name}")


def test_half_unit_centre_is_kept_exact(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": (5, 0)}, odd="E1"), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(5.5)


@pytest.mark.parametrize("ends, line", [(((0, 2), (4, 2)), "row"), (((2, 0), (2, 4)), "column")])
def test_end_without_dummy_fails(tmp_path, ends, line):
    nets = layouts.roles()
    for place in ends:
        nets[place] = "E2"
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, nets=nets), TECH)
    assert not result.passed
    ends_found = [message for message in result.messages if "no dummy at" in message]
    assert len(ends_found) == 2 and all(f"of a {line}" in message for message in ends_found)
    assert not any("centroid off" in message for message in result.messages)


def test_group_without_units_fails(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH), TECH, groups=("E1", "E3"))
    assert not result.passed
    assert "no units on E3" in result.messages


def test_file_without_units_fails(tmp_path):
    result = centroid.check(layouts.no_units(tmp_path / "empty.gds", TECH), TECH)
    assert not result.passed
    assert "no pnp units" in result.messages[0]


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(CheckError, match="2 top cells"):
        centroid.check(layouts.two_tops(tmp_path / "tops.gds", TECH), TECH)


@pytest.mark.parametrize("net", ["FLOAT", "E3"])
def test_dummy_off_the_base_fails(tmp_path, net):
    nets = layouts.roles()
    nets[0, 0] = net
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, nets=nets), TECH)
    assert not result.passed
    assert any("neither matched nor a dummy tied to B" in message for message in result.messages)


def mos_check(tmp_path, **options):
    return centroid.check(layouts.mos_array(tmp_path / "mirror.gds", TECH, **options), TECH)


def test_mos_mirror_passes(tmp_path, capsys):
    path = layouts.mos_array(tmp_path / "mirror.gds", TECH)
    result = centroid.check(path, TECH)
    assert result.passed, result.messages
    assert result.figure == 0
    assert main(["centroid", str(path)]) == 0
    assert capsys.readouterr().out.startswith("PASS centroid")


# OUT2 lies in both rows, so a move across the rows stretches the array by the move and shifts its centre by half
@pytest.mark.parametrize("move", [(5, 0), (-5, 0), (0, 10), (0, -10)])
def test_mos_one_grid_step_passes(tmp_path, move):
    result = mos_check(tmp_path, moves={"OUT2": move})
    assert result.passed, result.messages
    assert result.figure == pytest.approx(5)


@pytest.mark.parametrize("move, figure, names", [((6, 0), 6, ["OUT2"]), ((-6, 0), 6, ["OUT2"]),
                                                 ((0, 11), 5.5, ["IN", "OUT1", "OUT2"]),
                                                 ((0, -12), 6, ["IN", "OUT1", "OUT2"])])
def test_mos_one_step_and_a_nanometre_fails(tmp_path, move, figure, names):
    result = mos_check(tmp_path, moves={"OUT2": move})
    assert not result.passed
    assert [message.split()[2] for message in result.messages if message.startswith("centroid off")] == names
    assert not any("no dummy at" in message for message in result.messages)
    assert result.figure == pytest.approx(figure)


@pytest.mark.parametrize("moves, name", [({"IN": (6, 0), "OUT2": (8, 0)}, "OUT2"), ({"IN": (8, 0), "OUT2": (6, 0)}, "IN")])
def test_mos_worst_group_is_reported_in_either_order(tmp_path, moves, name):
    result = mos_check(tmp_path, moves=moves)
    assert not result.passed
    assert result.figure == pytest.approx(8)
    off = [message for message in result.messages if message.startswith("centroid off")]
    assert len(off) == 2
    assert [message for message in off if " 8 nm " in message][0].startswith(f"centroid off: {name}")


@pytest.mark.parametrize("ends", [((0, 0), (1, -1)), ((0, -1), (1, 0))])
def test_mos_row_end_without_dummy_fails(tmp_path, ends):
    rows = layouts.mirror_rows()
    for row, place in ends:
        rows[row][place] = layouts.unit("OUT1")
    result = mos_check(tmp_path, rows=rows)
    assert not result.passed
    found = [message for message in result.messages if "no dummy at" in message]
    assert len(found) == 2
    assert {message.split()[4] for message in found} == {"left", "right"}
    assert all("of a row" in message and "is on OUT1" in message for message in found)
    assert not any("centroid off" in message for message in result.messages)


def test_mos_dummy_with_its_gate_elsewhere_fails(tmp_path):
    rows = layouts.mirror_rows()
    rows[0][0] = ["S", "IN", "S"]
    result = mos_check(tmp_path, rows=rows)
    assert not result.passed
    assert any("its gate on IN, so it is neither matched nor a dummy tied to S" in message for message in result.messages)
    assert any(message.startswith("no dummy at the left end of a row") for message in result.messages)


def test_mos_series_stack_is_one_unit(tmp_path):
    path = layouts.mos_array(tmp_path / "mirror.gds", TECH, rows=layouts.mirror_rows(stack=2))
    result = centroid.check(path, TECH)
    assert result.passed, result.messages
    layout, top = load(path)
    gates = region(layout, top, TECH, "poly") & region(layout, top, TECH, "diff")
    messages = []
    units = centroid._mos_units(layout, top, TECH, gates.merged(), "S", "S", messages)
    assert gates.count() == 20 and len(units) == 12 and not messages
    assert sorted(unit.net for unit in units) == ["IN"] * 2 + ["OUT1"] * 4 + ["OUT2"] * 2 + ["S"] * 4


def test_mos_moved_stack_fails(tmp_path):
    result = mos_check(tmp_path, rows=layouts.mirror_rows(stack=3), moves={"OUT1": (6, 0)})
    assert not result.passed
    assert result.figure == pytest.approx(6)


def test_mos_stack_with_an_open_end_fails(tmp_path):
    rows = layouts.mirror_rows()
    rows[0][2] = ["S", "IN", None, "IN", None]
    result = mos_check(tmp_path, rows=rows)
    assert not result.passed
    assert any("has 1 contacted source or drain region where it needs two" in message for message in result.messages)


@pytest.mark.parametrize("island, nets", [(layouts.unit(""), "S and an unlabelled net"),
                                          (layouts.unit("OUT2", source="OUT1"), "OUT1 and OUT2")])
def test_mos_unit_on_no_group_fails(tmp_path, island, nets):
    rows = layouts.mirror_rows()
    rows[0][2] = island
    result = mos_check(tmp_path, rows=rows)
    assert not result.passed
    assert any(f"has terminals on {nets} and its gate on IN, so it is neither matched nor a dummy tied to S" in message
               for message in result.messages)


def test_mos_shorted_terminal_fails(tmp_path):
    drawing = layouts.Drawing(TECH)
    layouts.mos_rows(drawing, layouts.mirror_rows())
    pitch = 2 * layouts.CONTACTED + layouts.GATE_LENGTH + layouts.ISLAND_GAP
    drain = pitch + layouts.CONTACTED + layouts.GATE_LENGTH + layouts.CONTACTED // 2
    drawing.text("met2_pin", "S", drain, layouts.GATE_WIDTH // 2)
    result = centroid.check(drawing.write(tmp_path / "short.gds"), TECH)
    assert not result.passed
    assert any(message.endswith("joins IN and S") for message in result.messages)


def test_mos_dummies_alone_fail(tmp_path):
    result = mos_check(tmp_path, rows=[[layouts.dummy(), layouts.dummy(), layouts.dummy()]])
    assert not result.passed
    assert result.messages == ["no matched units, no unit has one terminal on S and the other on a labelled net"]


def test_dummy_net_is_chosen_on_the_command_line(tmp_path, capsys):
    path = layouts.mos_array(tmp_path / "mirror.gds", TECH, rows=layouts.mirror_rows(source="VSS"))
    assert main(["centroid", str(path), "--dummy", "VSS"]) == 0
    assert main(["centroid", str(path)]) == 1
    assert "neither matched nor a dummy tied to S" in capsys.readouterr().out.splitlines()[-1]


def test_dummy_option_is_refused_for_other_checks(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["ring", str(tmp_path / "absent.gds"), "--dummy", "S"])
    assert "centroid check only" in capsys.readouterr().err


def test_cell_without_gates_or_units_fails(tmp_path):
    result = centroid.check(layouts.no_units(tmp_path / "empty.gds", TECH), TECH)
    assert not result.passed
    assert result.messages[1] == "no MOS gates, poly never crosses diff"


def test_cell_with_pnp_units_and_gates_fails(tmp_path, capsys):
    path = layouts.pnp_and_mos(tmp_path / "both.gds", TECH)
    result = centroid.check(path, TECH)
    assert not result.passed
    assert result.messages == ["the cell holds both pnp units (diff, psdm, nwell, pnp_marker) and MOS gates "
                               "(poly over diff), so it is neither a pnp nor a MOS array"]
    assert main(["centroid", str(path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL centroid")


@pytest.mark.parametrize("make", [lambda path: path, layouts.garbled])
def test_missing_or_garbled_file_fails(tmp_path, capsys, make):
    path = make(tmp_path / "mirror.gds")
    with pytest.raises(CheckError, match="does not exist|cannot read"):
        centroid.check(path, TECH)
    assert main(["centroid", str(path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL centroid")


@pytest.mark.parametrize("moves, figure", [({}, 0), ({"OUT1": (6, 0)}, 6)])
def test_mos_array_in_a_subcell_is_read_through(tmp_path, moves, figure):
    path = layouts.nested(layouts.mos_array(tmp_path / "mirror.gds", TECH, moves=moves), tmp_path / "nested.gds")
    result = centroid.check(path, TECH)
    assert result.passed == (figure == 0), result.messages
    assert result.figure == pytest.approx(figure)


def abba_rows(order=("A", "B", "B", "A")):
    sides = {"A": ("DA", "GA"), "B": ("DB", "GB")}
    bottom = [layouts.dummy("B")] + [layouts.unit(sides[side][0], gate=sides[side][1]) for side in order]
    bottom += [layouts.dummy("B")]
    return [bottom, [island[::-1] for island in bottom[::-1]]]


def test_abba_pair_with_dummies_on_the_body_passes(tmp_path):
    path = layouts.mos_array(tmp_path / "abba.gds", TECH, rows=abba_rows())
    result = centroid.check(path, TECH, dummy="B", source="S")
    assert result.passed, result.messages
    assert result.figure == 0


def test_abba_pair_read_with_the_sources_as_dummies_fails(tmp_path):
    path = layouts.mos_array(tmp_path / "abba.gds", TECH, rows=abba_rows())
    result = centroid.check(path, TECH)
    assert not result.passed
    assert any("neither matched nor a dummy" in message for message in result.messages)


def test_abba_pair_with_one_a_swapped_for_its_b_is_off_centre(tmp_path):
    rows = abba_rows()
    rows[0] = abba_rows(("B", "A", "B", "A"))[0]
    path = layouts.mos_array(tmp_path / "abba.gds", TECH, rows=rows)
    result = centroid.check(path, TECH, dummy="B", source="S")
    assert not result.passed
    assert any(message.startswith("centroid off: DA") for message in result.messages)


def test_source_option_reaches_the_check(tmp_path):
    path = layouts.mos_array(tmp_path / "abba.gds", TECH, rows=abba_rows())
    assert main(["centroid", "--dummy", "B", "--source", "S", str(path)]) == 0
    assert main(["centroid", str(path)]) == 1
    with pytest.raises(SystemExit):
        main(["ring", "--source", "S", str(path)])


def res_check(tmp_path, **options):
    return centroid.check(layouts.res_array(tmp_path / "divider.gds", TECH, **options), TECH)


def res_row(**strings):
    """The default row with some of its resistors' strips replaced, by letter."""
    default = {"A": ("R1", layouts.series("R1", 4)), "B": ("R2", layouts.series("R2", 4))}
    return layouts.res_row(strings=dict(default, **strings))


def test_res_array_passes(tmp_path, capsys):
    path = layouts.res_array(tmp_path / "divider.gds", TECH)
    result = centroid.check(path, TECH)
    assert result.passed, result.messages
    assert result.figure == 0
    assert main(["centroid", str(path)]) == 0
    assert capsys.readouterr().out.startswith("PASS centroid")


# the moved strips set the top or bottom of the array, so a move in y shifts the array centre by half of it
@pytest.mark.parametrize("move", [(5, 0), (-5, 0), (0, 10), (0, -10)])
def test_res_one_grid_step_passes(tmp_path, move):
    result = res_check(tmp_path, moves={"R1": move})
    assert result.passed, result.messages
    assert result.figure == pytest.approx(5)


@pytest.mark.parametrize("move, figure, names", [((6, 0), 6, ["R1"]), ((-6, 0), 6, ["R1"]),
                                                 ((0, 11), 5.5, ["R1", "R2"]), ((0, -12), 6, ["R1", "R2"])])
def test_res_one_step_and_a_nanometre_fails(tmp_path, move, figure, names):
    result = res_check(tmp_path, moves={"R1": move})
    assert not result.passed
    assert [message.split()[2] for message in result.messages if message.startswith("centroid off")] == names
    assert len(result.messages) == len(names)
    assert result.figure == pytest.approx(figure)


def test_res_strips_of_one_resistor_on_one_side_fail(tmp_path):
    result = res_check(tmp_path, rows=[layouts.res_row("DAAAABBBBD")])
    assert not result.passed
    assert [message.split()[2] for message in result.messages] == ["R1", "R2"]
    assert result.messages[0].startswith("centroid off: R1 lies 3000 nm")
    assert result.figure == pytest.approx(3000)


@pytest.mark.parametrize("moves, name", [({"R1": (6, 0), "R2": (8, 0)}, "R2"), ({"R1": (8, 0), "R2": (6, 0)}, "R1")])
def test_res_worst_resistor_is_reported_in_either_order(tmp_path, moves, name):
    result = res_check(tmp_path, moves=moves)
    assert not result.passed
    assert result.figure == pytest.approx(8)
    off = [message for message in result.messages if message.startswith("centroid off")]
    assert len(off) == 2
    assert [message for message in off if " 8 nm " in message][0].startswith(f"centroid off: {name}")


@pytest.mark.parametrize("order, ends", [("ABBAABBAD", ["left"]), ("DABBAABBA", ["right"]),
                                         ("ABBAABBA", ["left", "right"])])
def test_res_row_end_without_dummy_fails(tmp_path, order, ends):
    result = res_check(tmp_path, rows=[layouts.res_row(order)])
    assert not result.passed
    found = [message for message in result.messages if message.startswith("no dummy at")]
    assert [message.split()[4] for message in found] == ends
    assert all(message.endswith("is on R1") for message in found)
    assert any("centroid off" in message for message in result.messages) == (len(ends) == 1)


def test_res_string_with_its_ports_swapped_passes(tmp_path):
    result = res_check(tmp_path, rows=[res_row(B=("R2", layouts.series("R2", 4, swapped=True)))])
    assert result.passed, result.messages


@pytest.mark.parametrize("strips, found", [
    ([tuple(net.lower() for net in strip) for strip in layouts.series("R1", 4)], "no labels"),
    ([tuple("R1_MID" if net == "r1.2" else net for net in strip) for strip in layouts.series("R1", 4)],
     "the labels R1_A, R1_B and R1_MID"),
    ([tuple("R3_B" if net == "R1_B" else net for net in strip) for strip in layouts.series("R1", 4)],
     "the labels R1_A and R3_B"),
])
def test_res_group_without_its_two_ports_fails(tmp_path, strips, found):
    result = res_check(tmp_path, rows=[res_row(A=("R1", strips))])
    assert not result.passed
    assert any(message.startswith("the group of 4 strips that includes the one at (1.5, ")
               and message.endswith(f"carries {found}, where a resistor needs exactly two ports NAME_A and NAME_B")
               for message in result.messages)
    assert not any("centroid off: R2" in message for message in result.messages)


def test_res_parallel_strings_are_one_resistor(tmp_path):
    path = layouts.res_array(tmp_path / "divider.gds", TECH, rows=[res_row(A=("R1", layouts.parallel("R1", 2, 2)))])
    result = centroid.check(path, TECH)
    assert result.passed, result.messages
    layout, top = load(path)
    bodies = (region(layout, top, TECH, "poly") & region(layout, top, TECH, "poly_res")).merged()
    messages = []
    units = centroid._strips(layout, top, TECH, bodies, "BODY", messages)
    assert not messages
    assert [unit.net for unit in units] == ["BODY", "R1", "R2", "R2", "R1", "R1", "R2", "R2", "R1", "BODY"]


def test_res_strings_with_one_name_but_apart_fail(tmp_path):
    strips = [tuple(f"{net}#{number // 2}" if net.isupper() else net for net in strip)
              for number, strip in enumerate(layouts.parallel("R1", 2, 2))]
    result = res_check(tmp_path, rows=[res_row(A=("R1", strips))])
    assert not result.passed
    assert result.messages == ["R1 is drawn as 2 separate groups of strips, with strips at (1.5, 5.08) and "
                               "(7.5, 5.08) um"]


@pytest.mark.parametrize("upper_order, passed", [("DABBAABBAD", True), ("DABBAABBA", False)])
def test_res_strings_across_two_rows_need_dummies_at_every_end(tmp_path, upper_order, passed):
    strings = [{letter: (name, layouts.series(name, 8)[half * 4:half * 4 + 4])
                for letter, name in (("A", "R1"), ("B", "R2"))} for half in (0, 1)]
    result = res_check(tmp_path, rows=[layouts.res_row(strings=strings[0]), layouts.res_row(upper_order, strings[1])])
    assert result.passed == passed, result.messages
    if not passed:
        assert len(result.messages) == 1
        assert result.messages[0].startswith("no dummy at the right end of a row, the unit at (12, ")
        assert result.messages[0].endswith("is on R1")


def test_res_strip_from_a_port_to_the_dummy_net_fails(tmp_path):
    strips = layouts.series("R1", 4)
    strips[3] = ("R1_B", "BODY")
    result = res_check(tmp_path, rows=[res_row(A=("R1", strips))])
    assert not result.passed
    assert any(message.endswith("has one head on BODY and the other on R1_B, so it is neither in a resistor nor a "
                                "dummy tied to BODY") for message in result.messages)


def test_res_shorted_strip_fails(tmp_path):
    strips = layouts.series("R1", 4)
    strips[3] = ("R1_B", "R1_B")
    result = res_check(tmp_path, rows=[res_row(A=("R1", strips))])
    assert not result.passed
    assert any(message.endswith("has both heads on R1_B, so it carries no current") for message in result.messages)


def test_res_strip_on_an_open_net_fails(tmp_path):
    strips = [("R1_A", "r1.1"), ("R1_B", "r1.1"), ("R1_A", "r1.2"), ("R1_B", "r1.3")]
    result = res_check(tmp_path, rows=[res_row(A=("R1", strips))])
    assert not result.passed
    assert result.messages == [f"the strip at ({x}, 5.08) um ends on a net that no other strip or port reaches"
                               for x in ("7.5", "12")]


def test_res_strip_without_a_head_fails(tmp_path):
    rows = [layouts.res_row()]
    rows[0][0] = ("BODY", "BODY", None)
    result = res_check(tmp_path, rows=rows)
    assert not result.passed
    assert result.messages[0] == "the strip at (0, 5.08) um has 1 contact head where it needs two"
    assert result.messages[1].startswith("no dummy at the left end of a row")


def test_res_dummy_net_is_chosen_on_the_command_line(tmp_path, capsys):
    path = layouts.res_array(tmp_path / "divider.gds", TECH, rows=[layouts.res_row(dummy="VSS")])
    assert main(["centroid", str(path), "--dummy", "VSS"]) == 0
    assert main(["centroid", str(path)]) == 1
    assert "has both heads on VSS, so it carries no current" in capsys.readouterr().out.splitlines()[-1]


def test_cell_with_a_resistor_and_a_gate_fails(tmp_path, capsys):
    path = layouts.res_and_mos(tmp_path / "both.gds", TECH)
    result = centroid.check(path, TECH)
    assert not result.passed
    assert result.messages == ["the cell holds both MOS gates (poly over diff) and resistor bodies (poly_res over "
                               "poly), so it is neither a MOS nor a resistor array"]
    assert main(["centroid", str(path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL centroid")


def test_cell_without_any_array_names_the_resistor_bodies(tmp_path):
    result = centroid.check(layouts.no_units(tmp_path / "empty.gds", TECH), TECH)
    assert not result.passed
    assert result.messages[2] == "no resistor bodies, poly_res never overlaps poly"


def test_cell_with_every_kind_fails(tmp_path):
    result = centroid.check(layouts.every_kind(tmp_path / "all.gds", TECH), TECH)
    assert not result.passed
    assert result.messages == ["the cell holds pnp units (diff, psdm, nwell, pnp_marker), MOS gates (poly over diff) "
                               "and resistor bodies (poly_res over poly), so it is not one kind of array"]


def test_res_dummies_alone_fail(tmp_path):
    result = res_check(tmp_path, rows=[layouts.res_row("DDD")])
    assert not result.passed
    assert result.messages == ["no resistors, no strips join a pair of ports NAME_A and NAME_B"]
