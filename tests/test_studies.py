import math
import pytest

from mound.blocks import operating, signoff_run
from mound.blocks import bor33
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


def test_loop_below_unity_gain_has_no_margin(tmp_path):
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", lambda f: 0.5 / (1 + 1j * f / 10), 0.3)
    result = bor33_loop.margins(tmp_path / "loop.txt")
    assert result["phase_margin"] is None and result["unity_hz"] is None
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(abs(0.5 / (1 + 0.1j))), abs=0.01)


def test_loop_that_never_falls_through_unity_fails(tmp_path):
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", lambda f: 1e9 / (1 + 1j * f / 10), 0.3)
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        bor33_loop.margins(tmp_path / "loop.txt")


def test_positive_feedback_fails(tmp_path):
    from studies import bor33_loop
    injections(tmp_path / "loop.txt", lambda f: -two_pole(f), 0.3)
    with pytest.raises(ValueError):
        bor33_loop.margins(tmp_path / "loop.txt")


def test_a1_resize_renders_each_set_and_leaves_the_sizes_alone():
    from studies import a1_resize
    before = dict(bor33.SIZES["sg13g2"])
    text = a1_resize.netlist(a1_resize.VARIANTS["A"])
    assert bor33.SIZES["sg13g2"] == before
    load = operating._body(text, "bor33_a1_load")[0]
    assert "xM2_12 " in load and "xa1_second_12 " in text and "xM2_13 " not in load
    assert "nmos gate capacitor of 9 40/10 fingers" in text
    built = operating._body(a1_resize.netlist({}), "bor33_a1_load")[0]
    assert "xM2_6 M2_s5 IN S B" in built and "xM2_7 " not in built


def test_a1_resize_keeps_a1_mismatch_alone():
    from studies import a1_resize
    text = a1_resize.line_only(a1_resize.netlist({}))
    loads = [line for line in operating._body(text, "bor33_a1_load")[0].splitlines() if line.startswith("xM")]
    others = [line for line in text.splitlines() if line.startswith(("xstartup", "xswitch", "xa1_second"))]
    assert loads and not any("mm_ok=0" in line for line in loads)
    assert others and all(line.endswith("mm_ok=0") for line in others)


def test_a1_resize_table_reports_each_row_as_given():
    from studies import a1_resize
    loops = {"tt": {"phase_margin": 57.4, "dc_gain_db": 68.6}, "ss_cold": {"phase_margin": 58.2, "dc_gain_db": 60.0},
             "ff_hot": {"phase_margin": 35.6, "dc_gain_db": 61.8}}
    rows = [{"name": "as built", "changes": {}, "vref_sigma": 4.724e-3, "loops": loops, "settle": 81.76,
             "settle_at": "ss_cold_temp_-40"},
            {"name": "A", "changes": a1_resize.VARIANTS["A"], "vref_sigma": 2.18e-3, "loops": loops, "settle": 167.2,
             "settle_at": "ss_cold_temp_-40"}]
    text = a1_resize.table(rows, 2.73)
    body = [line for line in text.splitlines() if line.startswith(("as built", "A "))]
    assert "4.72" in body[0] and "12.9" in body[0] and "57 / 58 / 36" in body[0] and "81.8 (``ss_cold_temp_-40``)" in body[0]
    assert "load 10/120, second stage 10/120, O1 capacitor 9 x 40/10" in body[1] and " 6.0 " in body[1]


def test_a1_resize_needs_the_nine_startup_points(tmp_path):
    from studies import a1_resize
    for name in ("tt_temp_27", "ss_cold_temp_-40"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text("startup\n")
    with pytest.raises(SystemExit, match="holds 2 startup runs"):
        a1_resize.main(["--trip", str(tmp_path), "--startup", str(tmp_path)])


def test_a1_resize_fails_on_a_missing_or_garbled_figure(tmp_path):
    from studies import a1_resize
    from mound.blocks.signoff_run import StudyError
    with pytest.raises(StudyError, match="printed settle_us 0 times"):
        a1_resize.printed("vref_v = 1.02\n", "settle_us", tmp_path)
    with pytest.raises(StudyError, match="printed settle_us 0 times"):
        a1_resize.printed("settle_us = 8o.1\n", "settle_us", tmp_path)
    assert a1_resize.printed("settle_us = 81.7552\n", "settle_us", tmp_path) == 81.7552


def test_a1_resize_draws_36_tiles_when_asked():
    from studies import a1_resize
    built = a1_resize.netlist({})
    more = a1_resize.netlist({}, (6, 6))
    assert built.count(" npn13G2 ") == 20 * 14 and more.count(" npn13G2 ") == 20 * 20
    rows = [{"arrangement": (6, 4), "units": 280, "vref_sigma": 6.56e-3, "seconds": 417.0},
            {"arrangement": (6, 6), "units": 400, "vref_sigma": 5.24e-3, "seconds": 559.0}]
    body = a1_resize.tiles_table(rows, 2.73).splitlines()[3:5]
    assert body[0].split()[:6] == ["24", "(6", "by", "4)", "280", "6.56"] and body[0].endswith("417")
    assert body[1].split()[:6] == ["36", "(6", "by", "6)", "400", "5.24"] and body[1].endswith("559")


def test_a_relative_spiceinit_folder_reaches_ngspice_whole(tmp_path, monkeypatch):
    import subprocess
    seen = {}
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)

    def fake(command, cwd, env, **kwargs):
        seen["init"] = env["SPICE_USERINIT_DIR"]
        return subprocess.CompletedProcess(command, 0, "fall_v = 2.8\n", "")
    monkeypatch.setattr(signoff_run.subprocess, "run", fake)
    signoff_run.ngspice(run, "x.sp", "x\n.end\n", init="spice")
    assert seen["init"] == str(init)


def test_a1_resize_times_a_run_by_its_own_cpu(tmp_path):
    from studies import a1_resize
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    deck = "cpu\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log, seconds = a1_resize.timed_ngspice(tmp_path, "x.sp", deck, init)
    assert "v(a) = 1" in log and 0 < seconds < 5
    with pytest.raises(signoff_run.StudyError, match="ngspice failed"):
        a1_resize.timed_ngspice(tmp_path, "y.sp", deck.replace("v1 a 0 1", "v1 a 0 nothing"), init)


def test_mirror_mutant_reads_its_figure():
    from studies import mirror_mutant
    log = "No. of Data Rows : 1\nratio_out1 = 0.901721\nratio_out2 = 1.02139\n"
    assert mirror_mutant.figure(log) == pytest.approx(0.901721)
    assert mirror_mutant.figure("ratio_out1              =  1.030540e+00\n") == pytest.approx(1.03054)


@pytest.mark.parametrize("log", ["", "ratio_out2 = 1.02\n", "ratio_out1 = 1.03\nratio_out1 = 0.90\n",
                                 "ratio_out1 = nan\n", "ratio_out1 = \n", "ratio_out1 = 1.03 1.04\n"])
def test_mirror_mutant_missing_twice_or_garbled_figure_fails(log):
    from studies import mirror_mutant
    with pytest.raises(signoff_run.StudyError):
        mirror_mutant.figure(log)


def test_mirror_mutant_window_edges():
    from studies import mirror_mutant
    limits = (0.95, 1.10)
    assert mirror_mutant.holds(0.95, limits) and mirror_mutant.holds(1.10, limits)
    assert not mirror_mutant.holds(0.9499, limits)
    assert not mirror_mutant.holds(1.1001, limits)


def test_mirror_mutant_window_of_the_row(tmp_path):
    from studies import mirror_mutant
    assert mirror_mutant.window() == (0.95, 1.10)
    config = tmp_path / "prims.toml"
    config.write_text('[[spec]]\nname = "pg_mirror_out1"\nfigure = "mirror_pg.ratio_out1"\nmin = 0.95\n')
    with pytest.raises(signoff_run.StudyError):
        mirror_mutant.window(config)
    config.write_text('[[spec]]\nname = "other"\nmin = 0.95\nmax = 1.1\n')
    with pytest.raises(signoff_run.StudyError):
        mirror_mutant.window(config)


def test_mirror_mutant_deck_replaces_the_cells(tmp_path):
    from studies import mirror_mutant
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench title\nxdut in out1 out2 out3 vdd vdd bor33_pg_mirror\n.end\n")
    deck = mirror_mutant.mutant_deck(run_folder(tmp_path, DECK), tmp_path / "mutant.spice", bench)
    lines = deck.splitlines()
    assert ".include cells.spice" not in lines and "* bench title" not in lines
    assert lines[0] == "* run at tt, 3.3 V, 27 C"
    assert lines[lines.index(f".include {(tmp_path / 'mutant.spice').resolve()}") + 1].startswith("xdut ")
