"""Mismatch sigma of the core's R2 pair and of the divider's falling-trip tap ratio, against the mismatch budget.

Runs the res_core and res_divider benches at tt and 27 C through signoff sim with the kit's mismatch on, one seed set
of both at a time, and writes the table into a generated document.
    build/venv/bin/python -m studies.res_mismatch [--out /tmp/res_mismatch] [-j 2] [--layout] [--doc doc/resistor_mismatch.rst]
"""
import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from mound.blocks.mismatch import sample_runs, seed_text, spread
from mound.blocks.signoff_run import StudyError
from studies.mirror_mutant import NUMBER, ROOT
from studies.pair_offset import mismatch_factor, model_file

CONFIG = "signoff/prims_sky130.toml"
DEVICE = "sky130_fd_pr__res_xhigh_po"
SETS = 5
SET_SAMPLES = 40

# both figures are normalised to their unit-count values, so a sample outside this band is no mismatch
PLAUSIBLE = (0.9, 1.1)


@dataclasses.dataclass(frozen=True)
class Quantity:
    label: str
    bench: str
    figure: str
    cell: str
    budget: float


R2_PAIR = Quantity("R2X/R2Y", "res_core", "r2_match", "bor33_core_resistors", 0.3)
DIVIDER = Quantity("Tap ratio at the falling trip", "res_divider", "fall_ratio", "bor33_divider", 0.1)
QUANTITIES = (R2_PAIR, DIVIDER)


def printed(log, name, where):
    """The one finite number that a log prints as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{where} printed {name} {len(found)} times")
    text = found[0].strip()
    if not re.fullmatch(NUMBER, text):
        raise StudyError(f"{where} printed an unreadable {name} {text!r}")
    number = float(text)
    if not PLAUSIBLE[0] <= number <= PLAUSIBLE[1]:
        raise StudyError(f"{where} printed {name} = {number}, outside {PLAUSIBLE[0]} to {PLAUSIBLE[1]}")
    return number


def run_set(index, samples, jobs, out, layout=False):
    command = (["signoff", "sim", CONFIG] + [quantity.bench for quantity in QUANTITIES]
               + ([] if layout else ["--schematic"])
               + ["--corner", "tt", "--at", "temp=27", "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
               + (["--seed", str(index)] if index else []))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed: {(done.stdout + done.stderr)[-400:]}")
    return {quantity: read_set(out, quantity, index, samples) for quantity in QUANTITIES}


def read_set(out, quantity, index, samples):
    """The figure of every sample of a seed set, by seed, each run checked for its seed and for mismatch on."""
    values = {}
    for seed, folder in sample_runs(out, quantity.bench, index, samples).items():
        if mismatch_factor((folder / "run.sp").read_text()) <= 0:
            raise StudyError(f"{folder} runs with the kit's mismatch off")
        values[seed] = printed((folder / "run.log").read_text(), quantity.figure, folder)
    return values


def percent(values):
    """Sigma and its 95 % interval of figures near 1, in percent."""
    return spread([100 * number for number in values.values()])


def body_coefficient(global_text, resistor_text, device=DEVICE):
    """The relative sigma of the resistor body times sqrt(W L), in um, where the model draws nothing else but heads."""
    found = re.findall(rf"^\+\s*sw_mm_{re.escape(device)}\s*=\s*(\S+)", global_text, re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise StudyError(f"the global models set sw_mm_{device} {len(found)} times or unreadably")
    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", resistor_text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise StudyError(f"the resistor models define no subcircuit {device}")
    terms = [line.replace(" ", "") for line in body[0].splitlines()
             if "MC_MM_SWITCH" in line and not line.lstrip().startswith("*")]
    drawn = f"+rbody={{rbody0*(1+sw_mm_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}}"

    # the heads draw as well, but a head's draw is under 0.01 % of a string, so only the body term must be as drawn
    bodies = [term for term in terms if term.startswith("+rbody=")]
    heads = [term for term in terms if term.startswith("+rhead=")]
    if bodies != [drawn] or len(heads) + len(bodies) != len(terms):
        raise StudyError(f"{device} draws mismatch other than its body and head terms: {terms}")
    return float(found[0])


def resistors(text, cell):
    """Width and length in um of each resistor of a cell's schematic, by its two ports, dummies left out."""
    body = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise StudyError(f"the netlist defines no subcircuit {cell}")
    found = {}
    for line in body[0].splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or {field.upper() for field in fields[1:4]} == {"BODY"}:
            continue
        if len(fields) < 5 or fields[4] != DEVICE:
            raise StudyError(f"{cell} holds a device other than {DEVICE}: {line.strip()!r}")
        size = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
        if not all(re.fullmatch(NUMBER, size.get(key, "")) for key in ("w", "l")):
            raise StudyError(f"{cell} holds a resistor without a plain w and l: {line.strip()!r}")
        name = fields[1].upper().removesuffix("_A")
        if fields[2].upper() != f"{name}_B":
            raise StudyError(f"{cell} holds a resistor across two of its resistors: {line.strip()!r}")
        found.setdefault(name, []).append((float(size["w"]), float(size["l"])))
    return found


def one_string(found, name):
    """Width and length of a resistor drawn as one series string."""
    if len(found.get(name, [])) != 1:
        raise StudyError(f"{name} is drawn as {len(found.get(name, []))} strings, not one")
    return found[name][0]


def pair_hand(coefficient, first, second):
    """Sigma in percent of the ratio of two strings, each (W, L)."""
    return 100 * coefficient * math.sqrt(sum(1 / (width * length) for width, length in (first, second)))


def tap_hand(coefficient, top, lower):
    """Sigma in percent of the tap ratio lower/(top + lower), for strings of one width, each (W, L)."""
    widths = {width for width, _ in (top, *lower)}
    if len(widths) != 1:
        raise StudyError(f"the divider's strings have widths {sorted(widths)}")
    width = widths.pop()
    below = sum(length for _, length in lower)
    share = top[1] / (top[1] + below)
    return 100 * share * coefficient * math.sqrt(1 / (width * top[1]) + 1 / (width * below))


def top_share(divider):
    """R_top's share of the divider, 1 - 1/k, from the strings' lengths."""
    top = one_string(divider, "RTOP")[1]
    return top / (top + one_string(divider, "RHYS")[1] + one_string(divider, "RBOT")[1])


def hand_values(coefficient, core, divider):
    top = one_string(divider, "RTOP")
    return {R2_PAIR: pair_hand(coefficient, one_string(core, "R2X"), one_string(core, "R2Y")),
            DIVIDER: tap_hand(coefficient, top, [one_string(divider, "RHYS"), one_string(divider, "RBOT")])}


def lines(share):
    """The budget line of each quantity as a sigma of the quantity itself, in percent.

    The divider's line is on R_top/(R_hys + R_bot), which enters the trip with V_trip (1 - 1/k); the tap ratio moves
    by 1 - 1/k of it."""
    if not 0 < share < 1:
        raise StudyError(f"R_top's share of the divider is {share}")
    return {R2_PAIR: R2_PAIR.budget, DIVIDER: DIVIDER.budget * share}


def verdict(found, line):
    """Within where the whole interval lies at or under the line, above where it lies over it, else not decided."""
    if found.high <= line:
        return "within"
    if found.low > line:
        return "above"
    return "not decided"


def rst(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(text + [rule])


def set_table(sets):
    rows = [("Seed set", "Seeds", "Samples") + tuple(f"{quantity.label} σ (%)" for quantity in QUANTITIES)]
    for index, values in sets.items():
        seeds = values[QUANTITIES[0]]
        rows.append((str(index), seed_text(seeds), str(len(seeds)))
                    + tuple(f"{percent(values[quantity]).sigma:.4f}" for quantity in QUANTITIES))
    return rst(rows)


def summary_table(whole, hand, limits):
    rows = [("Quantity", "Samples", "σ (%)", "95 % interval (%)", "Hand (%)", "Budget line (%)", "Verdict")]
    for quantity in QUANTITIES:
        found = percent(whole[quantity])
        rows.append((quantity.label, str(found.samples), f"{found.sigma:.4f}", f"{found.low:.4f} to {found.high:.4f}",
                     f"{hand[quantity]:.4f}", f"{limits[quantity]:.4f}", verdict(found, limits[quantity])))
    return rst(rows)


def document(sets, whole, hand, coefficient, share, files, day, layout=False):
    limits = lines(share)
    netlists = "extracted netlists" if layout else "schematics"
    seeds = seed_text(whole[QUANTITIES[0]])
    return "\n".join([
        f".. generated by python -m studies.res_mismatch on {day}; do not edit",
        "",
        "Mismatch of the SKY130 resistor arrays",
        "======================================",
        "",
        f"R2X/R2Y is the r2_match figure of the res_core bench, and the tap ratio at the falling trip is the "
        f"fall_ratio figure of the res_divider bench, (R_hys + R_bot)/R_total over 43/98. Both were run on the "
        f"{netlists} at tt and 27 °C with the kit's mismatch on, through signoff sim, one seed set of "
        f"{len(next(iter(sets.values()))[QUANTITIES[0]])} samples at a time (seeds {seeds}). "
        f"The tables were generated by python -m studies.res_mismatch on {day}.",
        "",
        set_table(sets),
        "",
        summary_table(whole, hand, limits),
        "",
        f"A verdict is within where the whole 95 % interval lies at or under the budget line, above where it lies "
        f"over it, and not decided otherwise. The budget's divider line is {DIVIDER.budget:g} % of "
        f"R_top/(R_hys + R_bot), which enters the trip with V_trip·(1 - 1/k). The tap ratio moves by "
        f"1 - 1/k = {share:.4f} of that ratio, so its line is {limits[DIVIDER]:.4f} %.",
        "",
        f"The kit draws each resistor body with a relative σ of sw_mm_{DEVICE}/sqrt(W L) "
        f"({files[1]}), with sw_mm_{DEVICE} = {coefficient * 100:g} %·µm ({files[0]}). A string drawn as one "
        f"device and the same string of separate units draw the same σ. The hand values take the body terms "
        f"alone, because the heads' draws are under 0.01 % of a string.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="folder for the signoff sim runs, one folder a set, each emptied first")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sets", type=int, default=SETS)
    parser.add_argument("--set-samples", type=int, default=SET_SAMPLES)
    parser.add_argument("--layout", action="store_true", help="run on the extracted netlists, not the schematics")
    parser.add_argument("--doc", type=Path, help="write the generated document here")
    args = parser.parse_args(argv)
    out = args.out or Path(tempfile.mkdtemp(prefix="res_mismatch-"))

    sets, whole = {}, {quantity: {} for quantity in QUANTITIES}
    for index in range(args.sets):
        values = run_set(index, args.set_samples, args.jobs, out / f"set{index}", args.layout)
        print(f"set {index} (seeds {seed_text(values[QUANTITIES[0]])}): "
              + ", ".join(f"{quantity.figure} sigma {percent(values[quantity]).sigma:.4f} %" for quantity in QUANTITIES),
              flush=True)
        sets[index] = values
        for quantity in QUANTITIES:
            whole[quantity].update(values[quantity])

    first = out / "set0" / "spec" / QUANTITIES[0].bench / "tt_temp_27.0_sample_1"
    deck = (first / "run.sp").read_text()
    files = [model_file(deck, "models_global.spice"), model_file(deck, "models_resistors.spice")]
    coefficient = body_coefficient(files[0].read_text(), files[1].read_text()) * mismatch_factor(deck)
    views = ROOT / "views" / "sky130"
    core = resistors((views / f"{R2_PAIR.cell}.spice").read_text(), R2_PAIR.cell)
    divider = resistors((views / f"{DIVIDER.cell}.spice").read_text(), DIVIDER.cell)
    hand = hand_values(coefficient, core, divider)
    share = top_share(divider)
    limits = lines(share)
    print(set_table(sets))
    print(summary_table(whole, hand, limits))
    if args.doc:
        kit = [str(Path(*path.parts[path.parts.index("libs.tech"):])) if "libs.tech" in path.parts else str(path)
               for path in files]
        args.doc.write_text(document(sets, whole, hand, coefficient, share, kit, datetime.date.today().isoformat(),
                                     args.layout))
    return 0 if all(verdict(percent(whole[quantity]), limits[quantity]) == "within" for quantity in QUANTITIES) else 1


if __name__ == "__main__":
    sys.exit(main())
