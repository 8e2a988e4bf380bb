"""The PG mirror's OUT1 row against a mirror with one OUT1 unit left out.

Runs the mirror_pg bench at tt and 27 C through signoff sim on the drawn cell, then in batch ngspice on the
mutant netlist with that run's models and .spiceinit, and prints both figures against the row's window.
    build/venv/bin/python -m studies.mirror_mutant [--out /tmp/mirror_mutant]
"""
import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from mound.blocks.signoff_run import StudyError, header, ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/prims_sky130.toml"
BENCH = "mirror_pg"
ROW = "pg_mirror_out1"
FIGURE = "ratio_out1"
MUTANT = ROOT / "tests" / "cases" / "mutants" / "bor33_pg_mirror_one_fewer.spice"
NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name=FIGURE):
    """The one value that a log prints as 'name = number'."""
    found = []
    for line in log.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", line)
        if match is None:
            continue
        if not re.fullmatch(NUMBER, match[1]):
            raise StudyError(f"unreadable {name} line {line.strip()!r}")
        found.append(float(match[1]))
    if len(found) != 1:
        raise StudyError(f"the run printed {name} {len(found)} times")
    return found[0]


def window(config=ROOT / CONFIG, row=ROW):
    """The min and max of a row in a configuration of signoff."""
    rows = [entry for entry in tomllib.loads(Path(config).read_text()).get("spec", []) if entry.get("name") == row]
    if len(rows) != 1:
        raise StudyError(f"{config} defines the row {row} {len(rows)} times")
    if "min" not in rows[0] or "max" not in rows[0]:
        raise StudyError(f"the row {row} has no window of min and max")
    return rows[0]["min"], rows[0]["max"]


def holds(value, limits):
    low, high = limits
    return low <= value <= high


def drawn_run(out, bench=BENCH):
    """Runs the bench on the drawn cell and returns its run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt", "--at", "temp=27", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"signoff sim failed (exit {done.returncode}): {done.stdout[-300:]}{done.stderr[-300:]}")
    runs = sorted((Path(out) / "spec" / bench).glob("tt_temp_27*"))
    if len(runs) != 1:
        raise StudyError(f"{out} holds {len(runs)} tt runs at 27 C of {bench}")
    return runs[0]


def mutant_deck(run, mutant=MUTANT, bench=ROOT / "benches" / f"{BENCH}.sp"):
    """The bench on the models of a run folder, with the mutant netlist in place of the run's cells."""
    head = header(run).splitlines()
    lines = Path(bench).read_text().splitlines()
    return "\n".join(head[:-1] + [f".include {Path(mutant).resolve()}"] + lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="folder for the signoff sim run, emptied first (default: a new scratch folder)")
    args = parser.parse_args(argv)
    out = args.out or Path(tempfile.mkdtemp(prefix="mirror_mutant-"))
    limits = window()
    run = drawn_run(out)
    drawn = figure((run / "run.log").read_text())
    mutant = figure(ngspice(run, "mutant.sp", mutant_deck(run)))
    print(f"row {ROW}: {BENCH}.{FIGURE} within {limits[0]:g} to {limits[1]:g}, tt, 27 C, runs in {run}")
    for name, value in (("drawn, 8 units", drawn), ("mutant, 7 units", mutant)):
        print(f"  {name:16} {value:.5f}  {'met' if holds(value, limits) else 'fails'}")
    return 0 if holds(drawn, limits) and not holds(mutant, limits) else 1


if __name__ == "__main__":
    sys.exit(main())
