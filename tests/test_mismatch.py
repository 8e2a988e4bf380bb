import math
import re
from pathlib import Path

import pytest

from mound import tech
from mound.blocks import bor33, mismatch, render
from mound.blocks.signoff_run import StudyError

ROOT = Path(__file__).resolve().parent.parent


def test_sigma_of_a_hand_set():
    found = mismatch.spread([1, 2, 3, 4, 5])
    assert found.sigma == pytest.approx(math.sqrt(2.5))
    assert found.samples == 5


# two-sided 95 % points of the chi-square distribution, from printed tables
@pytest.mark.parametrize("freedom, lower, upper", [(10, 3.247, 20.483), (30, 16.791, 46.979), (39, 23.654, 58.120)])
def test_interval_against_tabulated_chi_square(freedom, lower, upper):
    values = [math.sin(number) for number in range(freedom + 1)]
    found = mismatch.spread(values)
    assert found.low == pytest.approx(found.sigma * math.sqrt(freedom / upper), rel=1e-3)
    assert found.high == pytest.approx(found.sigma * math.sqrt(freedom / lower), rel=1e-3)
    assert found.low < found.sigma < found.high


@pytest.mark.parametrize("values", [[], [2.8], [2.8, float("nan")], [2.8, float("inf"), 2.7]])
def test_too_few_or_unreadable_samples_fail(values):
    with pytest.raises(ValueError):
        mismatch.spread(values)


def test_a_garbled_sample_fails():
    with pytest.raises(ValueError):
        mismatch.spread(["2.80", "2.8.1"])


def test_fall_v_read_once():
    assert mismatch.fall_v("m_fall = 2.80\nfall_v = 2.80251\ndecision_fall_v = 2.80251\n", "run") == 2.80251


@pytest.mark.parametrize("log", ["", "fall_v = 2.8\nfall_v = 2.7\n", "fall_v = 2.8x\n", "fall_v = 3.3\n", "fall_v = -1\n"])
def test_fall_v_missing_twice_garbled_or_off_the_ramp_fails(log):
    with pytest.raises(StudyError):
        mismatch.fall_v(log, "run")


def test_seeds_of_a_set_follow_signoff():
    assert mismatch.set_seeds(0, 40) == list(range(1, 41))
    assert mismatch.set_seeds(3, 2) == [30001, 30002]


def sample_folder(root, seed, log):
    folder = root / "spec" / "trip" / f"tt_temp_27.0_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} abstol=1e-16\n.include cells.spice\n")
    (folder / "run.log").write_text(log)
    return folder


def test_a_set_is_read_by_seed(tmp_path):
    sample_folder(tmp_path, 10001, "fall_v = 2.79\n")
    sample_folder(tmp_path, 10002, "fall_v = 2.81\n")
    assert mismatch.read_set(tmp_path, 1, 2) == {10001: 2.79, 10002: 2.81}


def test_a_missing_sample_or_another_seed_fails(tmp_path):
    sample_folder(tmp_path, 1, "fall_v = 2.79\n")
    with pytest.raises(StudyError, match="0 runs of sample 2"):
        mismatch.read_set(tmp_path, 0, 2)
    (tmp_path / "spec" / "trip" / "tt_temp_27.0_sample_1" / "run.sp").write_text(".option seed=7\n")
    with pytest.raises(StudyError, match="not the run of seed 1"):
        mismatch.read_set(tmp_path, 0, 1)


def test_sample_deck_takes_another_seed_and_cells(tmp_path):
    folder = sample_folder(tmp_path, 1, "")
    deck = mismatch.sample_deck(folder, 42, "/tmp/block.spice")
    assert ".option seed=42 abstol=1e-16" in deck
    assert ".include /tmp/block.spice" in deck and "cells.spice" not in deck
    (folder / "run.sp").write_text("* run\n.include cells.spice\n")
    with pytest.raises(StudyError, match="sets no seed"):
        mismatch.sample_deck(folder, 42, "/tmp/block.spice")


def test_falling_half_is_the_start_of_the_trip_bench():
    bench = (ROOT / "benches" / "trip.sp").read_text()
    half = mismatch.FALLING_HALF
    assert half.splitlines()[0] == bench.splitlines()[1]
    points = re.search(r"^vdd vdd 0 pwl\((.*)\)$", bench, re.MULTILINE)[1].split()
    ours = re.search(r"^vdd vdd 0 pwl\((.*)\)$", half, re.MULTILINE)[1].split()
    assert ours == points[:len(ours)]
    assert ours[-2:] == ["13.52m", "2.67"]


def test_an_aborted_transient_is_run_again_with_a_shorter_step():
    for deck, stop in ((mismatch.FALLING_HALF, "13.52m"), ((ROOT / "benches" / "trip.sp").read_text(), "22.52m")):
        assert re.search(rf"^\s*tran 0\.2u {stop} 0 \$step$", deck, re.MULTILINE)
        assert re.search(rf"^\s*if m_ymax le 3\.6 and t_end ge {stop}$", deck, re.MULTILINE)
        assert re.search(r"^foreach step 5u 2u 1u 0\.5u$", deck, re.MULTILINE)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_each_line_keeps_its_own_devices(kit):
    block = bor33.describe(kit)
    text = render(tech.get(kit), block)
    quiet = mismatch.QUIET[kit]
    kept = {line: mismatch.kept(block, line) for line in [*mismatch.GROUPS, mismatch.REST]}
    names = [name for names in kept.values() for name in names]
    assert sorted(names) == sorted(instance.name for instance in block.instances)
    assert mismatch.kept(block, mismatch.ALL) == tuple(instance.name for instance in block.instances)
    models = {tech.get(kit).role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    every = mismatch.quieted(text, block, models, mismatch.kept(block, mismatch.ALL), quiet)
    none = mismatch.quieted(text, block, models, (), quiet)
    assert quiet not in every
    devices = [line for line in none.splitlines() if line[:1] in "xX" and set(line.split()) & models]
    assert devices and all(line.endswith(quiet) for line in devices)


def test_seed_text_joins_runs():
    assert mismatch.seed_text([3, 1, 2, 10001, 10002, 7]) == "1 to 3, 7, 10001 to 10002"


def test_a_set_is_reused_only_on_the_same_netlist(tmp_path):
    text = "* bor33\n.subckt bor33 VDD VSS RESET_N\nxq X E2 VSS VSS bor33_bipolar\n.ends bor33\n" \
           ".subckt bor33_bipolar C1 C2 E BN\nXD_1 E E E BN npn13G2 Nx=1\n.ends bor33_bipolar\n"
    as_written = "* The cells of bench trip\n.subckt bor33_bipolar C1 C2 E BN\nXD_1 E E E BN npn13G2 nx=1\n" \
                 ".ends bor33_bipolar\n.subckt bor33 VDD VSS RESET_N\nxq X E2 VSS VSS bor33_bipolar\n.ends bor33\n"
    for seed, value in ((1, 2.79), (2, 2.81)):
        (sample_folder(tmp_path, seed, f"fall_v = {value}\n") / "cells.spice").write_text(as_written)
    assert mismatch.reused_set(text, tmp_path, 0, 2) == {1: 2.79, 2: 2.81}
    (tmp_path / "spec" / "trip" / "tt_temp_27.0_sample_2" / "cells.spice").write_text(as_written.replace("nx=1", "nx=2"))
    with pytest.raises(StudyError, match="another netlist"):
        mismatch.reused_set(text, tmp_path, 0, 2)
