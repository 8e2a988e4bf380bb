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


PAIR_DECK = """* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH={switch}
.param mismatch_factor=1
.option seed={seed}
.include cells.spice
.param MC_MM_SWITCH={switch}
.end
"""


def offset_set(out, seeds, offsets, switch=1):
    for seed, value in zip(seeds, offsets):
        run = out / "spec" / "pair_a1_offset" / f"tt_temp_27.0_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(PAIR_DECK.format(seed=seed, switch=switch))
        (run / "run.log").write_text(f"vos                 =  {value * 1e-3:e}\noffset_mv = {value}\n")


def test_pair_offset_sigma_and_interval_of_known_offsets(tmp_path):
    from studies import pair_offset
    from mound.blocks.mismatch import spread
    offset_set(tmp_path, [10001, 10002, 10003, 10004], [-1.0, 0.0, 1.0, 2.0])
    values = pair_offset.read_set(tmp_path, 1, 4)
    assert values == {10001: -1.0, 10002: 0.0, 10003: 1.0, 10004: 2.0}
    found = spread(list(values.values()))
    # squares about the mean of 0.5 add to 5, over chi-square quantiles of 3 degrees of freedom
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    assert found.low == pytest.approx(math.sqrt(5 / 9.348404), rel=1e-5)
    assert found.high == pytest.approx(math.sqrt(5 / 0.2157953), rel=1e-5)


@pytest.mark.parametrize("log", ["", "offset_mv = 0.1o3\n", "offset_mv = nan\n", "offset_mv =\n",
                                 "offset_mv = 0.12\noffset_mv = 0.13\n", "meas dc vos when unbalance=0 failed!\n"])
def test_pair_offset_missing_twice_or_garbled_fails(log):
    from studies import pair_offset
    with pytest.raises(signoff_run.StudyError):
        pair_offset.offset(log, "run")


def test_pair_offset_reads_a_printed_offset():
    from studies import pair_offset
    assert pair_offset.offset("vos = 3.6e-05\noffset_mv = 0.0362453\n", "run") == pytest.approx(0.0362453)
    assert pair_offset.offset("offset_mv = -1.47455\n", "run") == pytest.approx(-1.47455)


def test_pair_offset_set_with_mismatch_off_a_wrong_seed_or_a_missing_sample_fails(tmp_path):
    from studies import pair_offset
    offset_set(tmp_path / "off", [1, 2], [0.1, 0.2], switch=0)
    with pytest.raises(signoff_run.StudyError, match="mismatch off"):
        pair_offset.read_set(tmp_path / "off", 0, 2)
    offset_set(tmp_path / "short", [1], [0.1])
    with pytest.raises(signoff_run.StudyError, match="0 runs of sample 2"):
        pair_offset.read_set(tmp_path / "short", 0, 2)
    offset_set(tmp_path / "seed", [1, 2], [0.1, 0.2])
    run = tmp_path / "seed" / "spec" / "pair_a1_offset" / "tt_temp_27.0_sample_2"
    (run / "run.sp").write_text(PAIR_DECK.format(seed=3, switch=1))
    with pytest.raises(signoff_run.StudyError, match="not the run of seed 2"):
        pair_offset.read_set(tmp_path / "seed", 0, 2)


def test_pair_offset_deck_parameter_set_twice_to_two_values_fails():
    from studies import pair_offset
    deck = PAIR_DECK.format(seed=1, switch=1)
    assert pair_offset.mismatch_factor(deck) == 1
    with pytest.raises(signoff_run.StudyError):
        pair_offset.mismatch_factor(deck.replace(".param MC_MM_SWITCH=1\n.end", ".param MC_MM_SWITCH=0\n.end"))
    with pytest.raises(signoff_run.StudyError):
        pair_offset.mismatch_factor(deck.replace(".param mismatch_factor=1\n", ""))


GLOBAL_MODELS = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
"""
FET_MODELS = """.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w}
* + deltox = sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_vth0+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5
"""


def test_pair_offset_coefficient_of_the_kit_model():
    from studies import pair_offset
    assert pair_offset.threshold_coefficient(GLOBAL_MODELS, FET_MODELS) == pytest.approx(0.012)


@pytest.mark.parametrize("global_text, fet_text", [
    (GLOBAL_MODELS.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n", ""), FET_MODELS),
    (GLOBAL_MODELS + "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.300e-02\n", FET_MODELS),
    (GLOBAL_MODELS.replace("1.200e-02", "1.2e-O2"), FET_MODELS),
    (GLOBAL_MODELS, FET_MODELS.replace("* + deltox", "+ deltox")),
    (GLOBAL_MODELS, FET_MODELS.replace("/sqrt(l*w*mult)}", "/sqrt(w*mult)}")),
    (GLOBAL_MODELS, FET_MODELS.replace("pfet_g5v0d10v5  d g s b", "pfet_g5v0d16v0  d g s b")),
])
def test_pair_offset_coefficient_missing_twice_or_with_another_term_fails(global_text, fet_text):
    from studies import pair_offset
    with pytest.raises(signoff_run.StudyError):
        pair_offset.threshold_coefficient(global_text, fet_text)


def test_pair_offset_units_of_the_drawn_pair_and_its_hand_value():
    from studies import pair_offset
    from studies.mirror_mutant import ROOT
    text = (ROOT / "views" / "sky130" / "bor33_a1_pair.spice").read_text()
    assert pair_offset.pair_units(text) == (14, 10.0, 10.0)
    assert pair_offset.pair_units(text.lower()) == (14, 10.0, 10.0)
    assert pair_offset.hand_sigma(12e-3, 10, 10, 14) == pytest.approx(0.45356e-3, rel=1e-4)


@pytest.mark.parametrize("kind", ["one_fewer", "unit_swapped", "size", "across", "device"])
def test_pair_offset_units_of_an_unequal_pair_fail(kind):
    from studies import pair_offset
    from studies.mirror_mutant import ROOT
    if kind in ("one_fewer", "unit_swapped"):
        text = (ROOT / "tests" / "cases" / "mutants" / f"bor33_a1_pair_{kind}.spice").read_text()
    else:
        text = (ROOT / "views" / "sky130" / "bor33_a1_pair.spice").read_text()
        line = "xM2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10"
        text = text.replace(line, {"size": line.replace("l=10", "l=9"), "across": line.replace("GA", "GB"),
                                   "device": line.replace("pfet_g5v0d10v5", "pfet_g5v0d16v0")}[kind])
    with pytest.raises(signoff_run.StudyError):
        pair_offset.pair_units(text)


def test_pair_offset_agreement_edges():
    from studies import pair_offset
    assert pair_offset.agrees(0.7, 1.0) and pair_offset.agrees(1.3, 1.0)
    assert not pair_offset.agrees(0.6999, 1.0) and not pair_offset.agrees(1.3001, 1.0)
    assert pair_offset.agrees(0.4865, 0.4536) and not pair_offset.agrees(0.4536, 0.4865 * 2)


def test_pair_offset_document_names_its_generator_date_and_verdict():
    from studies import pair_offset
    sets = {0: {1: -0.5, 2: 0.5}, 1: {10001: -0.4, 10002: 0.6}}
    whole = {**sets[0], **sets[1]}
    files = ["libs.tech/combined/continuous/models_global.spice", "libs.tech/combined/continuous/models_fet.spice"]
    # the four offsets have a sigma of 0.5802 mV
    text = pair_offset.document(sets, whole, 0.4536, 0.012, (14, 10.0, 10.0), files, "2026-12-26")
    assert text.startswith(".. generated by python -m studies.pair_offset on 2026-12-26")
    assert "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 12 mV·µm (libs.tech/combined/continuous/models_global.spice)" in text
    assert "1 to 2, 10001 to 10002" in text and "= 0.454 mV" in text
    assert "1.279 times the hand value, within the 30 %" in text
    text = pair_offset.document(sets, whole, 0.4, 0.012, (14, 10.0, 10.0), files, "2026-12-26")
    assert "1.451 times the hand value, outside the 30 %" in text


def test_pair_mutants_hold_the_units_that_they_claim():
    from studies import pair_mutant
    expected = {("bor33_a1_pair", "one_fewer"): (13, 14), ("bor33_a1_pair", "unit_swapped"): (13, 15),
                ("bor33_comparator_pair", "one_fewer"): (1, 2), ("bor33_comparator_pair", "unit_swapped"): (1, 3)}
    for (cell, kind), units in expected.items():
        text = pair_mutant.mutant_path(cell, kind).read_text()
        assert text.startswith("* deliberate mutant of ")
        assert pair_mutant.sides(text, cell) == units
    assert pair_mutant.expected(pair_mutant.mutant_path("bor33_a1_pair", "one_fewer").read_text(),
                                "bor33_a1_pair") == pytest.approx(13 / 14)


def test_pair_mutant_missing_file_or_a_device_across_the_sides_fails():
    from studies import pair_mutant
    with pytest.raises(signoff_run.StudyError):
        pair_mutant.mutant_path("bor33_a1_pair", "two_fewer")
    text = ".subckt bor33_comparator_pair DA DB GA GB S B\nxM2 DA GB S B nfet w=10 l=4\n.ends bor33_comparator_pair\n"
    with pytest.raises(signoff_run.StudyError):
        pair_mutant.sides(text, "bor33_comparator_pair")
    with pytest.raises(signoff_run.StudyError):
        pair_mutant.expected(text.replace("xM2 DA GB S B", "xM2 DA GA S B"), "bor33_comparator_pair")


def test_pair_mutant_windows_and_verdict():
    from studies import mirror_mutant, pair_mutant
    limits = {bench: mirror_mutant.window(row=pair["row"]) for bench, pair in pair_mutant.PAIRS.items()}
    assert set(limits.values()) == {(0.99, 1.01)}
    good = {"pair_a1": {"drawn": 1.0, "one_fewer": 0.92857, "unit_swapped": 0.86667},
            "pair_comparator": {"drawn": 1.0, "one_fewer": 0.5, "unit_swapped": 0.33333}}
    assert pair_mutant.verdict(good, limits) == 0
    for bench, kind, value in [("pair_a1", "drawn", 0.9899), ("pair_comparator", "drawn", 1.0101),
                               ("pair_a1", "one_fewer", 0.99), ("pair_comparator", "unit_swapped", 1.01)]:
        changed = {name: dict(rows) for name, rows in good.items()}
        changed[bench][kind] = value
        assert pair_mutant.verdict(changed, limits) == 1


def resistor_set(out, bench, figure, seeds, values, switch=1):
    for seed, number in zip(seeds, values):
        run = out / "spec" / bench / f"tt_temp_27.0_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(PAIR_DECK.format(seed=seed, switch=switch))
        (run / "run.log").write_text(f"rtop_kohm = 4626.69\n{figure} = {number}\nrise_ratio = 1.00043\n")


def test_res_mismatch_reads_each_sample_and_its_sigma_in_percent(tmp_path):
    from studies import res_mismatch
    resistor_set(tmp_path, "res_divider", "fall_ratio", [20001, 20002, 20003, 20004], [0.999, 1.0, 1.001, 1.002])
    values = res_mismatch.read_set(tmp_path, res_mismatch.DIVIDER, 2, 4)
    assert values == {20001: 0.999, 20002: 1.0, 20003: 1.001, 20004: 1.002}
    found = res_mismatch.percent(values)
    assert found.samples == 4
    assert found.sigma == pytest.approx(0.1 * math.sqrt(5 / 3))
    assert found.high == pytest.approx(0.1 * math.sqrt(5 / 0.2157953), rel=1e-5)


def test_res_mismatch_set_with_mismatch_off_a_wrong_seed_or_a_missing_sample_fails(tmp_path):
    from studies import res_mismatch
    resistor_set(tmp_path / "off", "res_core", "r2_match", [1, 2], [1.001, 0.999], switch=0)
    with pytest.raises(signoff_run.StudyError, match="mismatch off"):
        res_mismatch.read_set(tmp_path / "off", res_mismatch.R2_PAIR, 0, 2)
    resistor_set(tmp_path / "short", "res_core", "r2_match", [1], [1.001])
    with pytest.raises(signoff_run.StudyError, match="0 runs of sample 2"):
        res_mismatch.read_set(tmp_path / "short", res_mismatch.R2_PAIR, 0, 2)
    resistor_set(tmp_path / "seed", "res_core", "r2_match", [1, 2], [1.001, 0.999])
    run = tmp_path / "seed" / "spec" / "res_core" / "tt_temp_27.0_sample_2"
    (run / "run.sp").write_text(PAIR_DECK.format(seed=3, switch=1))
    with pytest.raises(signoff_run.StudyError, match="not the run of seed 2"):
        res_mismatch.read_set(tmp_path / "seed", res_mismatch.R2_PAIR, 0, 2)
    resistor_set(tmp_path / "bench", "res_divider", "r2_match", [1, 2], [1.001, 0.999])
    with pytest.raises(signoff_run.StudyError, match="0 runs of sample 1"):
        res_mismatch.read_set(tmp_path / "bench", res_mismatch.R2_PAIR, 0, 2)


@pytest.mark.parametrize("log", ["", "r2_match = 1.0o1\n", "r2_match = nan\n", "r2_match =\n",
                                 "r2_match = 1.001\nr2_match = 0.999\n", "r2_match = 0.8999\n", "r2_match = 1.1001\n",
                                 "r2_match = -1\n"])
def test_res_mismatch_missing_twice_garbled_or_implausible_figure_fails(log):
    from studies import res_mismatch
    with pytest.raises(signoff_run.StudyError):
        res_mismatch.printed(log, "r2_match", "run")


def test_res_mismatch_reads_a_figure_at_the_edges_of_the_band():
    from studies import res_mismatch
    log = "r2x_kohm = 1936.36\nr2_match = 0.9\nr2_r1 = 0.999973\n"
    assert res_mismatch.printed(log, "r2_match", "run") == pytest.approx(0.9)
    assert res_mismatch.printed("  r2_match =  1.1\n", "r2_match", "run") == pytest.approx(1.1)
    assert res_mismatch.printed("r2_match = 1.00041e+00\n", "r2_match", "run") == pytest.approx(1.00041)


RESISTOR_MODELS = """.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rend1 r0 t1 reshead r = {rhead}
.ends sky130_fd_pr__res_xhigh_po
"""
RESISTOR_GLOBALS = """.param
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor (based on data)
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
"""


def test_res_mismatch_coefficient_of_the_kit_model():
    from studies import res_mismatch
    assert res_mismatch.body_coefficient(RESISTOR_GLOBALS, RESISTOR_MODELS) == pytest.approx(0.0464)


@pytest.mark.parametrize("global_text, resistor_text", [
    (RESISTOR_GLOBALS.replace("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02", "+ sw_mm_other = 4.640e-02"),
     RESISTOR_MODELS),
    (RESISTOR_GLOBALS + "+ sw_mm_sky130_fd_pr__res_xhigh_po = 5.0e-02\n", RESISTOR_MODELS),
    (RESISTOR_GLOBALS.replace("4.640e-02", "4.64O-02"), RESISTOR_MODELS),
    (RESISTOR_GLOBALS, RESISTOR_MODELS.replace("/sqrt(w*l*mult))}", "/sqrt(w*mult))}")),
    (RESISTOR_GLOBALS, RESISTOR_MODELS.replace("rend1", "+ tc = {MC_MM_SWITCH*AGAUSS(0,1.0,1)}\nrend1")),
    (RESISTOR_GLOBALS, RESISTOR_MODELS.replace("res_xhigh_po r0 r1", "res_high_po r0 r1")),
])
def test_res_mismatch_coefficient_missing_twice_or_with_another_term_fails(global_text, resistor_text):
    from studies import res_mismatch
    with pytest.raises(signoff_run.StudyError):
        res_mismatch.body_coefficient(global_text, resistor_text)


def test_res_mismatch_strings_of_the_drawn_arrays_and_their_hand_values():
    from studies import res_mismatch
    from studies.mirror_mutant import ROOT
    views = ROOT / "views" / "sky130"
    core = res_mismatch.resistors((views / "bor33_core_resistors.spice").read_text(), "bor33_core_resistors")
    divider = res_mismatch.resistors((views / "bor33_divider.spice").read_text(), "bor33_divider")
    assert core["R2X"] == core["R2Y"] == [(0.69, 614.037)] and len(core["R1"]) == 4
    assert divider == {"RTOP": [(0.69, 1467.79)], "RHYS": [(0.69, 53.3741)], "RBOT": [(0.69, 1094.17)]}
    hand = res_mismatch.hand_values(0.0464, core, divider)
    # 4.64 %/sqrt(0.69 x 614.04) a string; the tap ratio takes 55/98 of the top's and the lower 43 units' draws
    assert hand[res_mismatch.R2_PAIR] == pytest.approx(0.31879, rel=1e-4)
    assert hand[res_mismatch.DIVIDER] == pytest.approx(0.12353, rel=1e-4)
    assert res_mismatch.top_share(divider) == pytest.approx(55 / 98, rel=1e-4)
    with pytest.raises(signoff_run.StudyError):
        res_mismatch.one_string(core, "R1")
    with pytest.raises(signoff_run.StudyError):
        res_mismatch.one_string(core, "R3")


def test_res_mismatch_hand_values_of_unequal_strings_in_both_orders():
    from studies import res_mismatch
    assert res_mismatch.pair_hand(0.0464, (0.69, 614.037), (0.69, 307.0185)) == pytest.approx(
        res_mismatch.pair_hand(0.0464, (0.69, 307.0185), (0.69, 614.037)))
    assert res_mismatch.pair_hand(0.0464, (0.69, 614.037), (0.69, 307.0185)) == pytest.approx(
        100 * 0.0464 * math.sqrt(3 / (0.69 * 614.037)))
    low = res_mismatch.tap_hand(0.0464, (0.69, 1467.79), [(0.69, 53.3741), (0.69, 1094.17)])
    high = res_mismatch.tap_hand(0.0464, (0.69, 1094.17), [(0.69, 53.3741), (0.69, 1467.79)])
    assert low == pytest.approx(100 * 0.0464 * (1467.79 / 2615.3341) * math.sqrt(1 / (0.69 * 1467.79) + 1 / (0.69 * 1147.5441)))
    assert high == pytest.approx(100 * 0.0464 * (1094.17 / 2615.3341) * math.sqrt(1 / (0.69 * 1094.17) + 1 / (0.69 * 1521.1641)))
    with pytest.raises(signoff_run.StudyError):
        res_mismatch.tap_hand(0.0464, (0.69, 1467.79), [(0.35, 53.3741), (0.69, 1094.17)])


@pytest.mark.parametrize("line, message", [
    ("xR3 R2X_A R2Y_B BODY sky130_fd_pr__res_xhigh_po w=0.69 l=614.037", "across two"),
    ("xR3 R2X_A R2X_B BODY sky130_fd_pr__res_high_po w=0.69 l=614.037", "other than"),
    ("xR3 R2X_A R2X_B BODY sky130_fd_pr__res_xhigh_po w=0.69", "without a plain"),
    ("xR3 R2X_A R2X_B BODY sky130_fd_pr__res_xhigh_po w=0.69 l=6l4", "without a plain"),
])
def test_res_mismatch_garbled_array_fails(line, message):
    from studies import res_mismatch
    from studies.mirror_mutant import ROOT
    text = (ROOT / "views" / "sky130" / "bor33_core_resistors.spice").read_text()
    text = text.replace("xR3 R2X_A R2X_B BODY sky130_fd_pr__res_xhigh_po w=0.69 l=614.037", line)
    with pytest.raises(signoff_run.StudyError, match=message):
        res_mismatch.resistors(text, "bor33_core_resistors")
    with pytest.raises(signoff_run.StudyError, match="no subcircuit"):
        res_mismatch.resistors(text, "bor33_divider")


def test_res_mismatch_budget_lines():
    from studies import res_mismatch
    limits = res_mismatch.lines(55 / 98)
    assert limits[res_mismatch.R2_PAIR] == pytest.approx(0.3)
    assert limits[res_mismatch.DIVIDER] == pytest.approx(0.1 * 55 / 98)
    for share in (0, 1, -0.5, math.nan):
        with pytest.raises(signoff_run.StudyError):
            res_mismatch.lines(share)


def test_res_mismatch_verdict_edges():
    from studies import res_mismatch
    from mound.blocks.mismatch import Spread
    assert res_mismatch.verdict(Spread(0.28, 0.25, 0.3, 200), 0.3) == "within"
    assert res_mismatch.verdict(Spread(0.28, 0.25, 0.3001, 200), 0.3) == "not decided"
    assert res_mismatch.verdict(Spread(0.33, 0.3, 0.36, 200), 0.3) == "not decided"
    assert res_mismatch.verdict(Spread(0.33, 0.3001, 0.36, 200), 0.3) == "above"


def test_res_mismatch_document_names_its_generator_date_and_verdicts():
    from studies import res_mismatch
    quantities = res_mismatch.QUANTITIES
    sets = {0: {quantities[0]: {1: 0.997, 2: 1.003}, quantities[1]: {1: 0.9995, 2: 1.0005}},
            1: {quantities[0]: {10001: 0.998, 10002: 1.002}, quantities[1]: {10001: 0.9999, 10002: 1.0001}}}
    whole = {quantity: {**sets[0][quantity], **sets[1][quantity]} for quantity in quantities}
    hand = {quantities[0]: 0.3188, quantities[1]: 0.1233}
    files = ["libs.tech/combined/continuous/models_global.spice",
             "libs.tech/combined/continuous/models_resistors.spice"]
    text = res_mismatch.document(sets, whole, hand, 0.0464, 55 / 98, files, "2026-12-26")
    assert text.startswith(".. generated by python -m studies.res_mismatch on 2026-12-26; do not edit")
    assert "run on the schematics" in text and "1 to 2, 10001 to 10002" in text
    assert "sw_mm_sky130_fd_pr__res_xhigh_po = 4.64 %·µm (libs.tech/combined/continuous/models_global.spice)" in text
    assert "so its line is 0.0561 %" in text
    # squares of 0.26 and 0.0052 %² over 3 degrees of freedom, whose 95 % intervals reach 1.098 % and 0.155 %
    rows = [line for line in text.splitlines() if line.startswith(("R2X/R2Y  ", "Tap ratio at the falling trip  "))]
    assert len(rows) == 2 and rows[0].split()[2:6] == ["0.2944", "0.1668", "to", "1.0977"]
    assert rows[1].split()[7:11] == ["0.0416", "0.0236", "to", "0.1552"]
    assert rows[0].endswith("not decided") and rows[1].endswith("not decided")
    assert "run on the extracted netlists" in res_mismatch.document(sets, whole, hand, 0.0464, 55 / 98, files,
                                                                     "2026-12-26", layout=True)
