from pathlib import Path

import pytest

from mound import tech as kits
from mound.checks import CheckError, outline, report, symmetric
from mound.checks.__main__ import main
from tests.cases import layouts
from tests.cases.layouts import PLACED_AT, PRIMITIVE, wire

TECH = kits.get("sky130")
EXTRACTED = Path(__file__).parent / "cases" / "route" / "extracted_pair.spice"


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return layouts.real(tmp_path_factory.mktemp("build"))


# outline

def outlined(tmp_path, **drawn):
    return outline.check(layouts.placed(tmp_path / "placed.gds", TECH, **drawn), TECH)


def test_router_layers_over_a_primitive_pass(tmp_path):
    x, y = PLACED_AT
    result = outlined(tmp_path, shapes=[("met3", x - 1000, y + 1000, x + 5000, y + 1300), ("via2", x + 1500, y + 1400,
                                                                                           x + 1700, y + 1600)])
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("reach, count", [(0, 0), (1, 1)])
def test_shape_one_nanometre_into_the_outline_fails(tmp_path, reach, count):
    x, y = PLACED_AT
    result = outlined(tmp_path, shapes=[("met1", x - 2000, y, x + reach, y + 500)])
    assert result.passed == (count == 0)
    assert result.figure == count
    if count:
        assert result.messages == ["met1 shape at (8, 10)-(10.001, 10.5) um lies inside the outline of primitive, "
                                   "which draws on met1"]


def test_text_inside_the_outline_fails(tmp_path):
    x, y = PLACED_AT
    result = outlined(tmp_path, texts=[("met2_label", "Q", x + 100, y + 100), ("met3_label", "R", x + 100, y + 100)])
    assert not result.passed
    assert result.figure == 1
    assert result.messages[0].startswith("text Q on met2_label at (10.1, 10.1) um lies inside the outline of primitive")


@pytest.mark.parametrize("element", [0, 1])
def test_array_element_is_named(tmp_path, element):
    x, y = PLACED_AT
    left = x + element * 2 * PRIMITIVE[2]
    result = outlined(tmp_path, columns=2, shapes=[("met2", left + 100, y + 100, left + 200, y + 200)])
    assert not result.passed
    assert result.figure == 1
    assert f"primitive (element {element + 1} of 2)" in result.messages[0]


def test_cell_without_instances_fails(tmp_path):
    result = outlined(tmp_path, at=None, shapes=[("met3", 0, 0, 1000, 300)])
    assert not result.passed
    assert result.messages == ["no placed primitive, the top cell top holds no instances"]


def test_outline_of_the_routed_cell_passes(real):
    result = outline.check(real / "routed_cell.gds", TECH)
    assert result.passed, result.messages
    assert result.figure == 0


def test_met2_over_a_placed_pair_fails(real, tmp_path):
    path = layouts.with_box(real / "routed_cell.gds", tmp_path / "over.gds", TECH, "met2", (80, 20, 81, 21))
    result = outline.check(path, TECH)
    assert not result.passed
    assert result.figure == 1
    assert "met2 shape" in result.messages[0] and "outline of routed_cell_pair" in result.messages[0]


# symmetric

def netlist(tmp_path, *cards, ports="A B VSS"):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell " + ports + "\n" + "".join(f"{card}\n" for card in cards) + ".ends cell\n")
    return path


def test_equal_nets_pass(tmp_path):
    result = symmetric.check(netlist(tmp_path, "C1 A VSS 10f", "C2 B VSS 1e-14"), "A", "B")
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("smaller, passed", [("95f", True), ("94.99f", False)])
def test_five_percent_apart_in_either_order(tmp_path, first, second, smaller, passed):
    path = netlist(tmp_path, f"C1 {first} VSS 100f", f"C2 {second} VSS {smaller}")
    result = symmetric.check(path, "A", "B")
    assert result.passed == passed
    assert result.figure == pytest.approx(5 if passed else 5.01)


def test_capacitor_between_the_nets_counts_on_both(tmp_path):
    result = symmetric.check(netlist(tmp_path, "C1 A VSS 10f", "C2 A B 90f", "C3 B VSS 4f"), "A", "B")
    assert not result.passed
    assert result.figure == pytest.approx(6)


def test_continuation_and_case_are_read(tmp_path):
    result = symmetric.check(netlist(tmp_path, "C1 a", "+ VSS 0.1p", "c2 B vss 100F"), "A", "b")
    assert result.passed, result.messages
    assert result.figure == pytest.approx(0)


@pytest.mark.parametrize("card", ["C3 A VSS", "C3 A VSS 1q", "C3 A VSS 1f m=2", "C3 A VSS {cw}", "C3 A VSS -1f",
                                  "X3 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10"])
def test_unread_capacitor_fails(tmp_path, card):
    result = symmetric.check(netlist(tmp_path, "C1 A VSS 10f", "C2 B VSS 10f", card), "A", "B")
    assert not result.passed
    assert len(result.messages) == 1 and result.messages[0].startswith("line 5:")


def test_missing_net_fails(tmp_path):
    result = symmetric.check(netlist(tmp_path, "C1 A VSS 10f"), "A", "Z")
    assert not result.passed
    assert result.messages == ["net Z is not in the netlist"]


def test_net_without_capacitor_fails(tmp_path):
    result = symmetric.check(netlist(tmp_path, "C1 A VSS 10f", "M1 B A VSS VSS nfet w=1 l=1"), "A", "B")
    assert not result.passed
    assert result.messages == ["no capacitor touches net B"]


@pytest.mark.parametrize("text, match", [
    (None, "does not exist"),
    (b"\xff\xfe\x00garbled", "not a text netlist"),
    (b".subckt cell A B\nC1 A B 1f\n", "cut short"),
    (b".subckt one A\n.ends\n.subckt two B\n.ends\n", "flat netlist"),
    (b".include other.spice\nC1 A B 1f\n", "reads another file"),
])
def test_unreadable_netlist_fails(tmp_path, capsys, text, match):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(CheckError, match=match):
        symmetric.check(path, "A", "B")
    assert main(["symmetric", str(path), "--nets", "A", "B"]) == 1
    assert capsys.readouterr().out.startswith("FAIL symmetric")


def test_one_net_named_twice_fails(tmp_path):
    with pytest.raises(CheckError, match="are one"):
        symmetric.check(netlist(tmp_path, "C1 A VSS 1f"), "A", "a")


def test_symmetric_check_needs_two_nets(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["symmetric", str(netlist(tmp_path, "C1 A B 1f"))])
    assert "takes --nets" in capsys.readouterr().err


def test_netlist_in_the_form_magic_writes_passes(capsys):
    result = symmetric.check(EXTRACTED, "OL", "OR")
    assert result.passed, result.messages
    assert 0 < result.figure < 5
    assert main(["symmetric", str(EXTRACTED), "--nets", "OL", "OR"]) == 0
    assert capsys.readouterr().out.startswith("PASS symmetric")


# report

A_WIRES = [wire("met3", 0, 0, 10000, 0), wire("met4", 10000, 0, 10000, 5000)]
B_WIRES = [wire("met3", 0, 3000, 4000, 3000)]
ROWS = [("A", 10.0, 5.0), ("B", 4.0, 0.0)]


def reported(tmp_path, wires=A_WIRES + B_WIRES, vias=((10000, 0),), labels=(("A", 0, 0), ("B", 0, 3000)),
             rows=ROWS):
    path = layouts.routed(tmp_path / "routed.gds", TECH, wires, vias, labels)
    return report.check(path, TECH, layouts.routing_report(tmp_path / "routed.json", rows))


def test_drawn_lengths_equal_to_the_report_pass(tmp_path):
    result = reported(tmp_path)
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("grow, passed", [(20, True), (21, False)])
def test_length_just_past_the_tolerance_fails(tmp_path, grow, passed):
    layer, x0, y0, x1, y1 = A_WIRES[0]
    result = reported(tmp_path, wires=[(layer, x0, y0, x1 + grow, y1), A_WIRES[1], *B_WIRES])
    assert result.passed == passed
    assert result.figure == pytest.approx(grow / 1000)
    if not passed:
        assert result.messages == ["net A has 10.021 um of met3 drawn and 10.000 um in the report"]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
@pytest.mark.parametrize("first, second", [((10.015, 5.0), (4.0, 0.005)), ((10.0, 5.015), (4.005, 0.0))])
def test_worst_difference_in_either_order(tmp_path, rows, first, second):
    wrong = {"A": ("A", *first), "B": ("B", *second)}
    result = reported(tmp_path, rows=[wrong[row[0]] for row in rows])
    assert result.passed, result.messages
    assert result.figure == pytest.approx(0.015)


def test_net_missing_from_the_drawing_fails(tmp_path):
    result = reported(tmp_path, rows=ROWS + [("C", 1.0, 0.0)])
    assert not result.passed
    assert result.messages == ["net C of the report is not drawn, no met3 label carries its name"]


def test_drawn_net_missing_from_the_report_fails(tmp_path):
    result = reported(tmp_path, rows=ROWS[:1])
    assert not result.passed
    assert result.messages == ["net B, drawn at (-0.15, 2.85)-(4.15, 3.15) um, is not in the report"]


def test_unlabelled_wire_fails(tmp_path):
    result = reported(tmp_path, labels=(("A", 0, 0),), rows=ROWS[:1])
    assert not result.passed
    assert result.messages == ["the router net at (-0.15, 2.85)-(4.15, 3.15) um carries no label, so it cannot be "
                               "found in the report"]


def test_missing_via_leaves_a_wire_without_a_net(tmp_path):
    result = reported(tmp_path, vias=())
    assert not result.passed
    assert any("carries no label" in message for message in result.messages)
    assert "net A has 10.000 um of met3 drawn and 10.000 um in the report" not in result.messages
    assert "net A has 0.000 um of met4 drawn and 5.000 um in the report" in result.messages


def test_short_between_two_nets_fails(tmp_path):
    result = reported(tmp_path, wires=A_WIRES + B_WIRES + [wire("met3", 0, 0, 0, 3000)])
    assert not result.passed
    assert any("carries the labels A and B" in message for message in result.messages)


def test_label_off_every_wire_fails(tmp_path):
    result = reported(tmp_path, labels=(("A", 0, 0), ("B", 0, 3000), ("A", 20000, 20000)))
    assert not result.passed
    assert result.messages == ["label A on met3_label at (20, 20) um lies on no met3 wire",
                               "label A on met3_pin at (20, 20) um lies on no met3 wire"]


@pytest.mark.parametrize("text, match", [
    (None, "does not exist"),
    ("[{\"net\": \"A\", \"met3\": 1.0", "cannot read"),
    ("[]", "lists no nets"),
    ("[{\"net\": \"A\", \"met3\": 10.0}]", "no length on met4"),
    ("[{\"net\": \"A\", \"met3\": 10.0, \"met4\": \"5\"}]", "no length on met4"),
    ("[{\"met3\": 10.0, \"met4\": 5.0}]", "names no net"),
    ("[{\"net\": \"A\", \"met3\": 10.0, \"met4\": 5.0}, {\"net\": \"A\", \"met3\": 1.0, \"met4\": 0.0}]", "twice"),
])
def test_unreadable_report_fails(tmp_path, capsys, text, match):
    path = layouts.routed(tmp_path / "routed.gds", TECH, A_WIRES, [(10000, 0)], [("A", 0, 0)])
    if text is not None:
        (tmp_path / "routed.json").write_text(text)
    with pytest.raises(CheckError, match=match):
        report.check(path, TECH, tmp_path / "routed.json")
    assert main(["report", str(path), "--report", str(tmp_path / "routed.json")]) == 1
    assert capsys.readouterr().out.startswith("FAIL report")


def test_kit_without_router_layers_fails(tmp_path):
    path = layouts.routed(tmp_path / "routed.gds", TECH, A_WIRES, [(10000, 0)], [("A", 0, 0)])
    with pytest.raises(CheckError, match="no two router layers"):
        report.check(path, kits.get("sg13g2"), layouts.routing_report(tmp_path / "routed.json", ROWS[:1]))


def test_report_of_the_routed_cell_passes(real, capsys):
    result = report.check(real / "routed_cell.gds", TECH)
    assert result.passed, result.messages
    assert result.figure == 0
    assert main(["report", str(real / "routed_cell.gds")]) == 0
    assert capsys.readouterr().out.startswith("PASS report")


def test_stretched_wire_of_the_routed_cell_fails(real, tmp_path):
    path, _ = layouts.with_longest_box(real / "routed_cell.gds", tmp_path / "routed_cell.gds", TECH, "met4", 100)
    result = report.check(path, TECH, real.parent / "route" / "routed_cell.json")
    assert not result.passed
    assert result.figure == pytest.approx(0.1)
    assert len(result.messages) == 1 and "um of met4 drawn" in result.messages[0]


@pytest.mark.parametrize("name", ["outline", "report"])
def test_garbled_layout_fails(tmp_path, capsys, name):
    path = layouts.garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError, match="cannot read"):
        {"outline": outline.check, "report": report.check}[name](path, TECH)
    assert main([name, str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {name}")
