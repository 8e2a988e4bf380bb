import pytest

from mound.blocks import signoff_run
from studies import powerup, trip_slope

DECK = """* run at tt, 3.3 V, 27 C
.lib models.lib mos_tt
.temp 27
.include cells.spice
.option method=gear
xdut vdd 0 rst bor33
.end
"""


def run_folder(root, text):
    run = root / "config" / "spec" / "trip" / "tt_temp_27"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(text)
    return run


def test_header_stops_at_the_cells(tmp_path):
    head = signoff_run.header(run_folder(tmp_path, DECK))
    assert head.splitlines()[-1] == ".include cells.spice"
    assert "xdut" not in head


def test_header_without_cells_fails(tmp_path):
    with pytest.raises(signoff_run.StudyError):
        signoff_run.header(run_folder(tmp_path, DECK.replace(".include cells.spice\n", "")))


def test_run_without_spiceinit_fails(tmp_path):
    with pytest.raises(signoff_run.StudyError):
        signoff_run.ngspice(run_folder(tmp_path, DECK), "x.sp", DECK)


def test_fall_v_read():
    assert trip_slope.fall_v("t_fall = 1e-3\nfall_v              =  2.799793e+00\n") == pytest.approx(2.799793)


@pytest.mark.parametrize("log", ["", " meas tran fall_v find v(vdd) at=t_fall failed!\n", "fall_v = 2.8\nfall_v = 2.7\n"])
def test_fall_v_missing_or_twice_fails(log):
    with pytest.raises(signoff_run.StudyError):
        trip_slope.fall_v(log)


def test_powerup_reads_all_three(monkeypatch, tmp_path):
    monkeypatch.setattr(powerup, "ngspice", lambda *args: "vref_v = 1.0258\nsettle_us = 211.6\nrelease_us = 247.3\n")
    figures = powerup.settle(run_folder(tmp_path, DECK))
    assert figures == {"vref_v": 1.0258, "settle_us": 211.6, "release_us": 247.3}


def test_powerup_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(powerup, "ngspice", lambda *args: "vref_v = 1.0258\nsettle_us = 211.6\n")
    with pytest.raises(signoff_run.StudyError):
        powerup.settle(run_folder(tmp_path, DECK))


def test_slope_sets_the_end_of_the_fall(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(trip_slope, "ngspice", lambda run, name, text: decks.setdefault(name, text) and "fall_v = 2.8\n")
    trip_slope.trip(run_folder(tmp_path, DECK), 20)
    # 0.26 V at 20 mV/ms takes 13 ms after the drop that ends at 520 us
    assert "2.93 1.352000e-02 2.67" in decks["slope_20.sp"]


def injections(path, loop, ratio):
    """wrdata columns of the two injections for a loop gain `loop` with Zs/Zl = ratio at the break."""
    import numpy as np
    frequency = np.logspace(0, 7, 281)
    gain = loop(frequency)
    voltage = gain * (1 + ratio) + ratio
    current = gain * (1 + 1 / ratio) + 1 / ratio
    o1, o1b, into_gate = -voltage, np.ones_like(gain), 1 / (current + 1)
    columns = [frequency, o1.real, o1.imag, frequency, o1b.real, o1b.imag, frequency, -into_gate.real, -into_gate.imag]
    np.savetxt(path, np.column_stack(columns))


def two_pole(frequency):
    return 1000 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 20e3))


def test_loop_margins_of_two_poles(tmp_path):
    import numpy as np
    from scipy.optimize import brentq
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", two_pole, 0.3)
    result = bor33_loop.margins(tmp_path / "loop.txt")
    unity = brentq(lambda f: abs(two_pole(f)) - 1, 100, 1e6)
    assert result["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert result["phase_margin"] == pytest.approx(180 + np.degrees(np.angle(two_pole(unity))), abs=0.5)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(abs(two_pole(1.0))), abs=0.01)


def test_loop_without_crossing_fails(tmp_path):
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", lambda f: 0.5 / (1 + 1j * f / 10), 0.3)
    with pytest.raises(ValueError):
        bor33_loop.margins(tmp_path / "loop.txt")


def test_positive_feedback_fails(tmp_path):
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", lambda f: -two_pole(f), 0.3)
    with pytest.raises(ValueError):
        bor33_loop.margins(tmp_path / "loop.txt")
