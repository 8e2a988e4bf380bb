"""The ratio rows of both ABBA pairs against two mutants of each pair.

Runs each pair bench at tt and 27 C through signoff sim on the drawn cell, then in batch ngspice on a mutant with
one unit of side A left out and on one with a unit of side A wired to side B, with that run's models and
.spiceinit, and prints every figure against the row's window beside the unit ratio that the mutant should read.
    build/venv/bin/python -m studies.pair_mutant [--out /tmp/pair_mutant]
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from mound.blocks.signoff_run import StudyError, ngspice
from studies.mirror_mutant import ROOT, drawn_run, figure, holds, mutant_deck, window

FIGURE = "ratio"
MUTANTS = ROOT / "tests" / "cases" / "mutants"
PAIRS = {
    "pair_a1": {"row": "a1_pair_ratio", "cell": "bor33_a1_pair"},
    "pair_comparator": {"row": "comparator_pair_ratio", "cell": "bor33_comparator_pair"},
}
KINDS = {"one_fewer": "one unit of side A left out", "unit_swapped": "one unit of side A wired to side B"}


def sides(text, cell):
    """Units of side A and side B in a subcircuit, by the drain and gate of each device."""
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise StudyError(f"the netlist defines no subcircuit {cell}")
    counts = {"A": 0, "B": 0}
    for line in match[0].splitlines()[1:-1]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        terminals = tuple(field.upper() for field in fields[1:3])
        if terminals == ("DA", "GA"):
            counts["A"] += 1
        elif terminals == ("DB", "GB"):
            counts["B"] += 1
        elif terminals[0] in ("DA", "DB") or terminals[1] in ("GA", "GB"):
            raise StudyError(f"{cell} holds a device across the sides: {line.strip()!r}")
    return counts["A"], counts["B"]


def expected(text, cell):
    """I(DA)/I(DB) of units that all sit at one gate, source and drain voltage."""
    side_a, side_b = sides(text, cell)
    if side_b == 0:
        raise StudyError(f"{cell} has no unit on side B")
    return side_a / side_b


def mutant_path(cell, kind):
    path = MUTANTS / f"{cell}_{kind}.spice"
    if not path.is_file():
        raise StudyError(f"no mutant {path}")
    return path


def verdict(results, limits):
    """0 where every drawn cell holds its row and every mutant fails it."""
    for bench, rows in results.items():
        for kind, value in rows.items():
            inside = holds(value, limits[bench])
            if inside != (kind == "drawn"):
                return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="folder for the signoff sim runs, each emptied first (default: a new scratch folder)")
    args = parser.parse_args(argv)
    out = args.out or Path(tempfile.mkdtemp(prefix="pair_mutant-"))
    results, limits = {}, {}
    for bench, pair in PAIRS.items():
        limits[bench] = window(row=pair["row"])
        run = drawn_run(out / bench, bench)
        results[bench] = {"drawn": figure((run / "run.log").read_text(), FIGURE)}
        cell_text = (ROOT / "views" / "sky130" / f"{pair['cell']}.spice").read_text()
        print(f"row {pair['row']}: {bench}.{FIGURE} within {limits[bench][0]:g} to {limits[bench][1]:g}, tt, 27 C, "
              f"runs in {run}")
        print(f"  {'drawn':36} {results[bench]['drawn']:.5f}  units {expected(cell_text, pair['cell']):.4f}  "
              f"{'met' if holds(results[bench]['drawn'], limits[bench]) else 'fails'}")
        for kind, words in KINDS.items():
            path = mutant_path(pair["cell"], kind)
            deck = mutant_deck(run, path, ROOT / "benches" / f"{bench}.sp")
            value = figure(ngspice(run, f"{kind}.sp", deck), FIGURE)
            results[bench][kind] = value
            print(f"  {words:36} {value:.5f}  units {expected(path.read_text(), pair['cell']):.4f}  "
                  f"{'met' if holds(value, limits[bench]) else 'fails'}")
    return verdict(results, limits)


if __name__ == "__main__":
    sys.exit(main())
