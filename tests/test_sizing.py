import math
import os

import pytest

from mound import tech
from mound.sizing import __main__ as cli
from mound.sizing import design, kits, ngspice, sweep, technote
from mound.sizing.kits import thermal_voltage


# TechNote, section Current-Source Circuits
def test_diode_compensated_example():
    ratio = technote.diode_ratio(2e-3, 22.0, 0.026)
    assert ratio == pytest.approx(14.77, abs=0.005)
    assert technote.diode_compensated_tc(2e-3, 22.0, 0.026, ratio * 2e-3, 300.0) == pytest.approx(1 / 300.0, rel=1e-9)


def test_diode_ratio_off_the_condition_misses_one_over_t():
    assert technote.diode_compensated_tc(2e-3, 22.0, 0.026, 10 * 2e-3, 300.0) < 0.9 / 300.0


def test_zero_tc_divider_is_1v25():
    assert technote.zero_tc_voltage(0.65, -2e-3, 300.0) == pytest.approx(1.25, abs=1e-9)
    # the base-divider source with that unloaded voltage has TC%(I0) = TC%(VT)
    supply = 5.0
    lower, upper = 1.25, supply - 1.25
    assert technote.base_divider_tc(lower, upper, supply, 0.65, -2e-3) == pytest.approx(1 / 300.0, rel=1e-9)
    assert technote.base_divider_tc(1.20, supply - 1.20, supply, 0.65, -2e-3) > 1.05 / 300.0


# hysteresis relation against the divider solved directly
@pytest.mark.parametrize("vref, top, hys, bottom", [(1.229, 51, 2, 38), (1.025, 45, 1, 25), (1.2, 10.0, 0.3, 7.7)])
def test_hysteresis_relation_matches_the_divider(vref, top, hys, bottom):
    fall, rise = design.divider_trips(vref, top, hys, bottom)
    k = (top + hys + bottom) / (hys + bottom)
    share = hys / (hys + bottom)
    assert rise - fall == pytest.approx(design.hysteresis_exact(fall, k, share), rel=1e-12)
    # the first rule of the plan, s*V_fall*(1 - 1/k), is the relation without 1/(1 - s) and misses it
    assert abs(share * fall * (1 - 1 / k) - (rise - fall)) > 0.01 * (rise - fall)


def test_share_for_inverts_the_relation():
    share = design.share_for(0.080, 2.80, 2.275)
    assert design.hysteresis_exact(2.80, 2.275, share) == pytest.approx(0.080, rel=1e-12)


# picks of the sizing
@pytest.mark.parametrize("tiles, grid", [(16, (4, 4)), (17, (6, 3)), (23, (6, 4)), (25, (5, 5)), (31, (8, 4))])
def test_arrangement_is_the_smallest_near_square_grid(tiles, grid):
    assert design.arrangement(tiles) == grid


@pytest.mark.parametrize("ratio, expected", [(10.675, (3, 4, 8)), (8.6, (6, 4, 13))])
def test_core_units_nearest_ratio(ratio, expected):
    series, parallel, count = design.core_units(ratio)
    assert (series, parallel, count) == expected
    assert abs(count * parallel / series - ratio) / ratio < 0.01
    assert series * parallel >= design.R1_LEAST_UNITS


def test_divider_counts_meet_the_trip_in_either_direction_of_error():
    for vref in (1.20, 1.26):
        top, hys, bottom = design.quantise_divider(design.FALL_TRIP / vref, 0.049, vref)
        fall, rise = design.divider_trips(vref, top, hys, bottom)
        assert fall == pytest.approx(design.FALL_TRIP, abs=0.005)
        assert 0.060 < rise - fall < 0.100


# sweeps against a second simulation and a hand value
@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def swept(request):
    kit = kits.get(request.param)
    tiles = kit.tiles_fixed or 24
    r1 = 182e3
    found = sweep.run(kit, "tt", design.BRANCH_CURRENT / tiles, r1 * tiles, 1e5, temperatures=tuple(range(-40, 126, 15)))
    return kit, tiles, r1, found


def test_fitted_slope_against_two_operating_points(swept):
    kit, tiles, r1, found = swept
    fitted = sweep.fit(found.temperatures, found.vbe1).slope_at(27)
    difference = sweep.slope_by_difference(kit, "tt", design.BRANCH_CURRENT / tiles, r1 * tiles, 1e5)
    assert fitted == pytest.approx(difference, rel=0.02)
    assert -2.2e-3 < fitted < -1.4e-3


def test_dvbe_against_hand_value(swept):
    kit, tiles, r1, _found = swept
    single = sweep.run(kit, "tt", design.BRANCH_CURRENT / tiles, r1 * tiles, 1e5, temperatures=(27,))
    assert single.dvbe[0] == pytest.approx(sweep.hand_dvbe(27, kit.emission), rel=0.02)
    # seven or nine units would be told apart
    for units in (7, 9):
        assert single.dvbe[0] != pytest.approx(kit.emission * thermal_voltage(27) * math.log(units), rel=0.02)


def test_core_current_follows_t_over_r1(swept):
    _kit, tiles, _r1, found = swept
    rise = found.current[-1] / found.current[0]
    resistance = found.divider[0] / found.divider[-1]
    kelvin = (125 + 273.15) / (-40 + 273.15)
    assert rise == pytest.approx(kelvin * resistance, rel=0.05)


# failures
def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        sweep.run(kits.get("sky130"), "tt", 0.3e-6, 182e3, 1e5, temperatures=(27,))


@pytest.mark.parametrize("log, message", [
    ("point 27\nvbe1 = 0.64x\n", "unreadable ngspice value"),
    ("point 27\nvbe1 = 0.64\n", "printed no vbe2"),
    ("point twenty\n", "unreadable ngspice line"),
    ("** ngspice-45 **\nsegmentation fault\n", "printed no points"),
])
def test_garbled_output_fails(log, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.points(log, sweep.NAMES)


def test_garbled_sweep_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **values: "point 27\n" + "".join(
        f"{name} = 1e-7\n" for name in sweep.NAMES))
    with pytest.raises(ngspice.SimulationError, match="did not settle"):
        sweep.run(kits.get("sky130"), "tt", 0.3e-6, 182e3, 1e5, temperatures=(27,))


def test_unconverged_core_fails(monkeypatch):
    values = {"vbe1": 0.648, "vbe2": 0.594, "current": 3e-7, "gap": 2e-5, "rdivider": 1e5}
    monkeypatch.setattr(ngspice, "run", lambda *args, **rest: "point 27\n" + "".join(
        f"{name} = {value}\n" for name, value in values.items()))
    with pytest.raises(ngspice.SimulationError, match="did not converge"):
        sweep.run(kits.get("sky130"), "tt", 0.3e-6, 182e3, 1e5, temperatures=(27,))


def test_missing_temperature_fails(monkeypatch):
    values = {"vbe1": 0.648, "vbe2": 0.594, "current": 3e-7, "gap": 0.0, "rdivider": 1e5}
    monkeypatch.setattr(ngspice, "run", lambda *args, **rest: "point 27\n" + "".join(
        f"{name} = {value}\n" for name, value in values.items()))
    with pytest.raises(ngspice.SimulationError, match="not the 2 asked for"):
        sweep.run(kits.get("sky130"), "tt", 0.3e-6, 182e3, 1e5, temperatures=(27, 28))


def test_nokit_fails(capsys):
    with pytest.raises(tech.UnknownKit, match="unknown kit 'nokit'"):
        kits.get("nokit")
    with pytest.raises(SystemExit):
        cli.main(["--kit", "nokit", "--doc", ""])
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_generated_data_read_back():
    from mound import sizing
    for name in ("sky130", "sg13g2"):
        data = sizing.load(name)
        assert data["kit"] == name
        assert "generated" in open(os.path.join(os.path.dirname(sizing.__file__), "data", f"{name}.py")).readline()
    with pytest.raises(tech.UnknownKit):
        sizing.load("nokit")
