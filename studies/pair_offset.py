"""Input offset sigma of A1's input pair over five seed sets of 40 samples, against the Pelgrom hand value.

Runs the pair_a1_offset bench at tt and 27 C through signoff sim with the kit's mismatch on, one seed set at a time,
takes A_VT from the model files that the runs include, and writes the table into a generated document.
    build/venv/bin/python -m studies.pair_offset [--out /tmp/pair_offset] [-j 3] [--doc doc/abba_offset.rst]
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from mound.blocks.mismatch import sample_runs, seed_text, spread
from mound.blocks.signoff_run import StudyError
from studies.mirror_mutant import NUMBER, ROOT, holds

CONFIG = "signoff/prims_sky130.toml"
BENCH = "pair_a1_offset"
CELL = "bor33_a1_pair"
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
SETS = 5
SET_SAMPLES = 40
TOLERANCE = 0.30
OFFSET = re.compile(r"^\s*offset_mv\s*=(.*)$", re.MULTILINE)


def offset(log, where):
    """The offset in mV that one sample's log prints."""
    found = OFFSET.findall(log)
    if len(found) != 1:
        raise StudyError(f"{where} printed offset_mv {len(found)} times")
    if not re.fullmatch(NUMBER, found[0].strip()):
        raise StudyError(f"{where} printed an unreadable offset_mv {found[0].strip()!r}")
    return float(found[0])


def run_set(index, samples, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", "tt", "--at", "temp=27",
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)] + (["--seed", str(index)] if index else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed: {(done.stdout + done.stderr)[-400:]}")
    return read_set(out, index, samples)


def read_set(out, index, samples):
    """Offset of every sample of a seed set, by seed, each checked for its seed and for mismatch on."""
    values = {}
    for seed, folder in sample_runs(out, BENCH, index, samples).items():
        if mismatch_factor((folder / "run.sp").read_text()) <= 0:
            raise StudyError(f"{folder} runs with the kit's mismatch off")
        values[seed] = offset((folder / "run.log").read_text(), folder)
    return values


def deck_parameter(deck, name):
    """A parameter of a run deck, which signoff may set more than once, but always to one value."""
    found = set(re.findall(rf"^\.param {re.escape(name)}\s*=\s*(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE))
    if len(found) != 1 or not re.fullmatch(NUMBER, next(iter(found))):
        raise StudyError(f"the run deck sets {name} to {sorted(found)}")
    return float(found.pop())


def mismatch_factor(deck):
    """The factor on every mismatch term of the kit that a run deck sets, zero where mismatch is off."""
    return deck_parameter(deck, "MC_MM_SWITCH") * deck_parameter(deck, "mismatch_factor")


def model_file(deck, name):
    found = re.findall(rf"^\.include (\S*/{re.escape(name)})\s*$", deck, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the run deck includes {name} {len(found)} times")
    return Path(found[0])


def threshold_coefficient(global_text, fet_text, device=DEVICE):
    """The device's sigma of VT times sqrt(W L), in V um, where its model draws VT and nothing else per instance."""
    found = re.findall(rf"^\+\s*sw_mm_vth0_{re.escape(device)}\s*=\s*(\S+)", global_text, re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise StudyError(f"the global models set sw_mm_vth0_{device} {len(found)} times or unreadably")
    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", fet_text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise StudyError(f"the FET models define no subcircuit {device}")
    terms = [line for line in body[0].splitlines() if "MC_MM_SWITCH" in line and not line.lstrip().startswith("*")]
    drawn = f"sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"

    # any other term (a mobility or oxide draw) would add a current-factor offset that the hand value leaves out
    if len(terms) != 1 or not terms[0].lstrip("+ ").startswith("delvto") or drawn not in terms[0].replace(" ", ""):
        raise StudyError(f"{device} draws mismatch other than its delvto term: {terms}")
    return float(found[0])


def pair_units(cells, cell=CELL):
    """Units a side with their W and L in um, from a run's cells."""
    body = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise StudyError(f"the cells define no subcircuit {cell}")
    sides, sizes = {"A": 0, "B": 0}, set()
    for line in body[0].splitlines()[1:-1]:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*") or set(fields[1:5]) == {"b"}:
            continue
        side = {("da", "ga"): "A", ("db", "gb"): "B"}.get(tuple(fields[1:3]))
        if side is None:
            raise StudyError(f"{cell} holds a device on neither side: {line.strip()!r}")
        if fields[5] != DEVICE:
            raise StudyError(f"{cell} holds a device other than {DEVICE}: {line.strip()!r}")
        sides[side] += 1
        size = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if not all(re.fullmatch(NUMBER, size.get(key, "")) for key in ("w", "l")):
            raise StudyError(f"{cell} holds a device without a plain W and L: {line.strip()!r}")
        sizes.add((float(size["w"]), float(size["l"])))
    if sides["A"] != sides["B"] or not sides["A"] or len(sizes) != 1:
        raise StudyError(f"{cell} has {sides['A']} and {sides['B']} units of sizes {sorted(sizes)}")
    width, length = sizes.pop()
    return sides["A"], width, length


def hand_sigma(coefficient, width, length, units):
    """Pelgrom offset sigma of a pair, in the unit of the coefficient."""
    return math.sqrt(2) * coefficient / math.sqrt(width * length * units)


def agrees(simulated, hand, tolerance=TOLERANCE):
    return holds(simulated / hand, (1 - tolerance, 1 + tolerance))


def table(sets, whole, hand):
    rows = [("Seed set", "Seeds", "Samples", "Mean (mV)", "σ (mV)", "95 % interval (mV)")]
    for index, values in sets.items():
        found = spread(list(values.values()))
        mean = sum(values.values()) / len(values)
        rows.append((str(index), seed_text(values), str(found.samples), f"{mean:.3f}", f"{found.sigma:.3f}",
                     f"{found.low:.3f} to {found.high:.3f}"))
    mean = sum(whole.values()) / len(whole)
    found = spread(list(whole.values()))
    rows.append(("All", seed_text(whole), str(found.samples), f"{mean:.3f}", f"{found.sigma:.3f}",
                 f"{found.low:.3f} to {found.high:.3f}"))
    rows.append(("Pelgrom", "", "", "", f"{hand:.3f}", ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def document(sets, whole, hand, coefficient, geometry, files, day):
    units, width, length = geometry
    found = spread(list(whole.values()))
    ratio = found.sigma / hand
    verdict = "within" if agrees(found.sigma, hand) else "outside"
    return "\n".join([
        f".. generated by python -m studies.pair_offset on {day}; do not edit",
        "",
        "Offset of A1's input pair",
        "=========================",
        "",
        f"The offset of one sample is GB - GA where I(DA) equals I(DB), at the bias of the pair's ratio row, "
        f"at tt and 27 °C with the kit's mismatch on. "
        f"The table was generated by python -m studies.pair_offset on {day} from the pair_a1_offset bench "
        f"through signoff sim, one seed set of {len(next(iter(sets.values())))} samples at a time.",
        "",
        table(sets, whole, hand),
        "",
        f"The kit draws one threshold shift per device, sw_mm_vth0_{DEVICE}/sqrt(W L) in delvto of the subcircuit "
        f"{DEVICE} ({files[1]}), with sw_mm_vth0_{DEVICE} = {coefficient * 1e3:g} mV·µm ({files[0]}). "
        f"The coefficient is that of one device, so the offset of a pair takes sqrt(2) more. The model's mobility "
        f"and oxide draws are commented out, so it has no current-factor term. "
        f"With {units} units of {width:g}/{length:g} µm a side the hand value is "
        f"sqrt(2) · {coefficient * 1e3:g} mV·µm / sqrt({width * length * units:g} µm²) = {hand:.3f} mV.",
        "",
        f"The σ of the {found.samples} samples is {ratio:.3f} times the hand value, {verdict} the {TOLERANCE * 100:g} % that the "
        f"study allows.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="folder for the signoff sim runs, one folder a set, each emptied first")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--sets", type=int, default=SETS)
    parser.add_argument("--set-samples", type=int, default=SET_SAMPLES)
    parser.add_argument("--doc", type=Path, help="write the generated document here")
    args = parser.parse_args(argv)
    out = args.out or Path(tempfile.mkdtemp(prefix="pair_offset-"))

    sets, whole = {}, {}
    for index in range(args.sets):
        values = run_set(index, args.set_samples, args.jobs, out / f"set{index}")
        found = spread(list(values.values()))
        print(f"set {index} (seeds {seed_text(values)}): sigma {found.sigma:.4f} mV "
              f"({found.low:.4f} to {found.high:.4f})", flush=True)
        sets[index] = values
        whole.update(values)

    first = out / "set0" / "spec" / BENCH / "tt_temp_27.0_sample_1"
    deck = (first / "run.sp").read_text()
    files = [model_file(deck, "models_global.spice"), model_file(deck, "models_fet.spice")]
    coefficient = threshold_coefficient(files[0].read_text(), files[1].read_text()) * mismatch_factor(deck)
    geometry = pair_units((first / "cells.spice").read_text())
    units, width, length = geometry
    hand = hand_sigma(coefficient, width, length, units) * 1e3
    found = spread(list(whole.values()))
    ratio = found.sigma / hand
    print(table(sets, whole, hand))
    print(f"sigma of {found.samples}: {found.sigma:.4f} mV (95 % {found.low:.4f} to {found.high:.4f}), "
          f"Pelgrom {hand:.4f} mV, ratio {ratio:.3f}")
    if args.doc:
        kit = [str(Path(*path.parts[path.parts.index("libs.tech"):])) if "libs.tech" in path.parts else str(path)
               for path in files]
        args.doc.write_text(document(sets, whole, hand, coefficient, geometry, kit, datetime.date.today().isoformat()))
    return 0 if agrees(found.sigma, hand) else 1


if __name__ == "__main__":
    sys.exit(main())
