import math
import re
from pathlib import Path

import pytest

from mound import sizing, tech
from mound.blocks import bor33, operating, render
from mound.sizing import design, kits, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130"


@pytest.fixture(scope="module")
def text():
    return render(tech.get(KIT), bor33.describe(KIT))


@pytest.fixture(scope="module")
def working(text):
    return operating.operating_point(KIT, text)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit_text(request):
    return request.param, render(tech.get(request.param), bor33.describe(request.param))


def subckts(text):
    return dict(re.findall(r"^\.subckt (\S+) .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL))


# netlist structure on both kits
def test_only_kit_devices_and_own_subcircuits(kit_text):
    name, netlist = kit_text
    kit = tech.get(name)
    models = {kit.role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    defined = set(subckts(netlist))
    for line in netlist.splitlines():
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        assert line[0] in "xX", f"not a subcircuit instance: {line}"
        fields = [field for field in line.split() if "=" not in field]
        assert fields[-1] in models | defined, f"unknown device: {line}"


def test_no_multiplier(kit_text):
    assert not re.search(r"(?i)\b(m|mult)\s*=", kit_text[1])


def test_probe_nets_are_named(kit_text):
    nets = set(subckts(kit_text[1])["bor33"].split())
    for net in ("VREF", "X", "Y", "TAP", "DECISION", "REL"):
        assert net in nets


def test_committed_view_is_the_rendered_netlist(kit_text):
    name, netlist = kit_text
    assert (ROOT / "views" / name / "bor33.spice").read_text() == netlist


def test_long_channels_are_stacked(kit_text):
    name, netlist = kit_text
    kit = tech.get(name)
    models = "|".join(kit.role(role).model for role in ("nmos", "pmos"))
    lengths = [float(length) for length in re.findall(rf"(?:{models}) .*\bl=([\d.]+)", netlist)]
    assert lengths and max(lengths) <= kit.longest_channel


def test_one_description_for_both_kits():
    names = [[instance.name for instance in bor33.describe(kit).instances] for kit in ("sky130", "sg13g2")]
    assert names[0] == names[1]


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        bor33.describe("nokit")


# hand values at tt, 27 C
def test_vref_against_the_sizing_report(working):
    assert working["voltages"]["vref"] == pytest.approx(sizing.load(KIT)["vref"], rel=0.01)


@pytest.mark.parametrize("celsius", [-40, 125])
def test_vref_over_temperature_against_the_sizing_report(text, celsius):
    point = operating.operating_point(KIT, text, temperature=celsius)
    assert point["voltages"]["vref"] == pytest.approx(sizing.load(KIT)["vref_corners"]["tt"][celsius], abs=0.005)


def r2_step_shift(ratio, r2_over_r1, delta, celsius=27.0, emission=1.0):
    """VREF shift when the Y-side R2 is (1 + delta) times the X side, with A1 holding X = Y.

    I_X/I_Y = 1 + delta, so delta VBE = VT ln(ratio (1 + delta)) and I_Y = delta VBE / R1."""
    vt = emission * kits.thermal_voltage(celsius)
    before = r2_over_r1 * math.log(ratio)
    after = r2_over_r1 * (1 + delta) * math.log(ratio * (1 + delta))
    q1 = math.log((1 + delta) * math.log(ratio * (1 + delta)) / math.log(ratio))
    return vt * (after - before + q1)


def test_r2_step_moves_vref_by_the_hand_value(text, working):
    data = sizing.load(KIT)
    hand = r2_step_shift(8, data["r2_over_r1"], 0.01, emission=kits.get(KIT).emission)
    assert 0.008 < hand < 0.010
    raised = operating.operating_point(KIT, operating.scaled(text, "bor33_core_resistors", ("R2Y_A", "R2Y_B"), 1.01))
    assert raised["voltages"]["vref"] - working["voltages"]["vref"] == pytest.approx(hand, rel=0.30)


def test_hysteresis_against_the_exact_relation(text):
    deck = (ROOT / "benches" / "trip.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    log = operating.run(KIT, text, body, title="trip")
    figures = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", log, re.MULTILINE))
    fall, hysteresis = float(figures["fall_v"]), float(figures["hysteresis_v"])
    counts = sizing.load(KIT)["divider_units"]
    top, hys, bottom = counts["top"], counts["hys"], counts["bottom"]
    exact = design.hysteresis_exact(fall, (top + hys + bottom) / (hys + bottom), hys / (hys + bottom))
    assert hysteresis == pytest.approx(exact, rel=0.10)


LINES = [entry["line"] for entry in sizing.load(KIT)["current_budget"]]
UNDER = "measured 0.13 uA against 0.20 uA: the release current and the idle logic draw almost nothing, and the start-up pull-up is the whole line"


@pytest.mark.parametrize("line", [
    pytest.param(line, marks=pytest.mark.xfail(strict=True, reason=UNDER)) if line == operating.REST else line
    for line in LINES])
def test_branch_current_within_its_budget_line(working, line):
    budget = {entry["line"]: entry for entry in sizing.load(KIT)["current_budget"]}
    assert not operating.budget_misses(working["currents"], [budget[line]])


def test_total_current_within_the_typical_budget(working):
    assert working["total"] <= sizing.load(KIT)["current_typical"]


# the measurement's own cases
BUDGET = [{"line": "Divider", "typical": 4e-7}, {"line": "A1 first stage", "typical": 1.5e-7}]


@pytest.mark.parametrize("factor, missed", [(1.26, True), (1.24, False), (0.74, True), (0.76, False)])
def test_budget_miss_just_past_the_tolerance(factor, missed):
    currents = {"Divider": 4e-7 * factor, "A1 first stage": 1.5e-7}
    assert bool(operating.budget_misses(currents, BUDGET)) == missed


def test_budget_misses_named_in_either_order():
    currents = {"Divider": 6e-7, "A1 first stage": 1e-7}
    assert [miss[0] for miss in operating.budget_misses(currents, BUDGET)] == ["Divider", "A1 first stage"]
    assert [miss[0] for miss in operating.budget_misses(currents, BUDGET[::-1])] == ["A1 first stage", "Divider"]


def test_budget_line_not_measured_fails():
    with pytest.raises(ValueError, match="no current"):
        operating.budget_misses({"Divider": 4e-7}, BUDGET)


def test_sense_on_a_missing_instance_fails(text):
    with pytest.raises(ValueError, match="0 instances"):
        operating.sensed(text, "bor33", "no_such", "OUT1", "sense")
    with pytest.raises(ValueError, match="no port"):
        operating.sensed(text, "bor33", "pg_mirror", "OUT9", "sense")


def test_scaling_a_missing_resistor_fails(text):
    with pytest.raises(ValueError, match="no device"):
        operating.scaled(text, "bor33_core_resistors", ("R9_A", "R9_B"), 1.01)


def test_unknown_corner_and_kit_fail(text):
    with pytest.raises(ValueError, match="no corner"):
        operating.corner("sf")
    with pytest.raises(tech.UnknownKit, match="nokit"):
        operating.operating_point("nokit", text)


def test_garbled_operating_point_fails(text, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **values: "point 0\nv_vref = 1.2.3\n")
    with pytest.raises(ngspice.SimulationError):
        operating.operating_point(KIT, text)


# the kick run's verdict
from mound.blocks import kick  # noqa: E402


@pytest.mark.parametrize("excursion, passes", [(0.0099, True), (0.0101, False)])
def test_kick_just_past_a_third_of_the_step(excursion, passes):
    values = {"close_before": 0.030, "close_after": 0.0, "close_high": 0.030, "close_low": -excursion,
              "open_before": 0.0, "open_after": 0.030, "open_high": 0.030, "open_low": 0.0}
    step, found = kick.kicks(values)["close"]
    assert step == pytest.approx(0.030)
    assert kick.within(step, found) == passes


def test_kick_taken_on_either_side_of_the_step():
    values = {"close_before": 0.0, "close_after": 0.030, "close_high": 0.035, "close_low": -0.002,
              "open_before": 0.030, "open_after": 0.0, "open_high": 0.031, "open_low": -0.006}
    found = kick.kicks(values)
    assert found["close"][1] == pytest.approx(0.005)
    assert found["open"][1] == pytest.approx(0.006)


def test_kick_run_with_a_value_missing_or_no_step_fails():
    values = {"close_before": 0.0, "close_after": 0.030, "close_high": 0.030, "close_low": 0.0}
    with pytest.raises(ValueError, match="open"):
        kick.kicks(values)
    values.update({"open_before": 0.01, "open_after": 0.01, "open_high": 0.01, "open_low": 0.01})
    with pytest.raises(ValueError, match="does not move"):
        kick.kicks(values)


# the mismatch study's netlist
from mound.blocks import mismatch  # noqa: E402


def kit_lines(netlist):
    kit = tech.get(KIT)
    models = {kit.role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    return models, [line for line in netlist.splitlines() if line[:1] in "xX" and set(line.split()) & models]


def test_quieted_keeps_the_mismatch_of_the_kept_instances_only(text):
    block = bor33.describe(KIT)
    models, lines = kit_lines(text)
    quiet = mismatch.quieted(text, block, models, ("divider", "a1_load"))
    _, changed = kit_lines(quiet)
    loud = [line for line in changed if not line.endswith(mismatch.QUIET["sky130"])]
    load = operating._body(text, "bor33_a1_load")[0]
    divider = operating._body(text, "bor33_divider")[0]
    assert len(changed) == len(lines)
    assert len(loud) == divider.count("\nxR") + load.count(" sky130_fd_pr__nfet_g5v0d10v5 ")
    assert all(line.startswith("xR") or line in load for line in loud)


def test_a_device_of_no_instance_fails(text):
    block = bor33.describe(KIT)
    models, _ = kit_lines(text)
    stray = text.replace(".ends bor33\n", "xstray A B C D sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends bor33\n", 1)
    with pytest.raises(ValueError, match="stray"):
        mismatch.quieted(stray, block, models, ())


# the design page's corner table
from mound.blocks import report  # noqa: E402

CONFIG = str(ROOT / "signoff" / "bor33_sky130.toml")
VALUES = ROOT / "tests" / "cases" / "bor33_values.csv"


@pytest.mark.parametrize("value, inside", [(2.9099, True), (2.9101, False), (2.6901, True), (2.6899, False)])
def test_margin_just_past_each_limit(value, inside):
    row = {"name": "trip_fall", "min": 2.69, "max": 2.91}
    assert (report.margin(value, row) > 0) == inside


def test_margin_of_a_row_without_limit_fails():
    with pytest.raises(ValueError, match="no limit"):
        report.margin(1.0, {"name": "area"})


def test_corner_table_reads_every_row(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = report.corner_figures(VALUES, CONFIG, report.ROWS)
    assert "ff_hot temp=125" in text and "2.786" in text


def test_corner_table_with_a_row_missing_or_unknown_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = VALUES.read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("iq,")) + "\n")
    with pytest.raises(ValueError, match="no figure of iq"):
        report.corner_figures(short, CONFIG, report.ROWS)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("\n".join(lines + ["no_such_row,tt,1,V,schematic"]) + "\n")
    with pytest.raises(ValueError, match="no_such_row"):
        report.corner_figures(unknown, CONFIG, report.ROWS + ("no_such_row",))


def test_corner_table_with_a_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(VALUES.read_text().replace("1.806", "1.8.06"))
    with pytest.raises(ValueError):
        report.corner_figures(garbled, CONFIG, report.ROWS)


@pytest.mark.parametrize("first, second", [("0.0013", "0.0983"), ("0.0983", "0.0013")])
def test_corner_table_keeps_the_figure_nearest_the_limit(tmp_path, monkeypatch, first, second):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "hold.csv"
    values.write_text(f"row,where,value,unit,netlist\nhold_low,tt temp=-40,{first},V,schematic\n"
                      f"hold_low,tt temp=-40,{second},V,schematic\n")
    text = report.corner_figures(values, CONFIG, ("hold_low",))
    assert "0.0983" in text and "0.0013" not in text
