import argparse
import concurrent.futures
import csv
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

from scipy import stats

from mound import sizing, tech
from mound.blocks import bor33, render
from mound.blocks.signoff_run import StudyError, header, ngspice, spice_folder

# lines of the mismatch budget and the instances whose mismatch each one is
GROUPS = {
    "A1 offset": ("a1_pair", "a1_load"),
    "Q1 against Q2": ("bipolar",),
    "R2 pair and R1": ("core_resistors",),
    "Divider ratio": ("divider",),
    "Comparator offset": ("comparator_pair", "comparator_load"),
}
REST = "Rest"
ALL = "All"

# how each kit's cards switch one device's mismatch off. The SKY130 cards divide every mismatch term by sqrt(mult)
# and use mult nowhere else, so a huge mult leaves the device's DC behaviour as it was and its draws in place. The
# SG13G2 cards take mm_ok=0, which also skips the device's draws, so the other devices draw other numbers.
QUIET = {"sky130": "mult=1e12", "sg13g2": "mm_ok=0"}

SETS = 5
SET_SAMPLES = 40
LINE_SAMPLES = 80
FALL_V = re.compile(r"^fall_v = (\S+)$", re.MULTILINE)

# the falling half of the trip bench (benches/trip.sp), which is all that fall_v needs; the sample fails when the
# block is not released by 500 us or does not trip before the ramp ends
FALLING_HALF = """.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3 500u 3.3 520u 2.93 13.52m 2.67)
.control
foreach step 5u 2u 1u 0.5u
  tran 0.2u 13.52m 0 $step
  meas tran m_ymax max v(xdut.y)
  let t_end = time[length(time) - 1]
  if m_ymax le 3.6 and t_end ge 13.52m
    break
  end
end
let rlow = v(rst) - v(vdd)/2
meas tran m_start find rlow at=500u
if m_start le 0
  echo "Error: RESET_N is not released at 500 us"
end
meas tran t_fall when rlow=0 fall=1 from=500u
meas tran m_fall find v(vdd) at=t_fall
echo "fall_v = $&m_fall"
if m_ymax gt 3.6
  echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
end
.endc
.end
"""


@dataclasses.dataclass
class Spread:
    sigma: float
    low: float
    high: float
    samples: int


def spread(values, confidence=0.95):
    """Sample sigma of the values and its two-sided interval from the chi-square distribution."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"a sigma needs two samples or more, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a sample is not a finite number")
    count = len(values)
    mean = sum(values) / count
    squares = sum((value - mean) ** 2 for value in values)
    tail = (1 - confidence) / 2
    low = math.sqrt(squares / stats.chi2.ppf(1 - tail, count - 1))
    high = math.sqrt(squares / stats.chi2.ppf(tail, count - 1))
    return Spread(math.sqrt(squares / (count - 1)), low, high, count)


def fall_v(log, where):
    found = FALL_V.findall(log)
    if len(found) != 1:
        raise StudyError(f"{where} printed fall_v {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"{where} printed an unreadable fall_v {found[0]!r}") from None
    if not 1.2 < value < 3.3:
        raise StudyError(f"{where} printed fall_v = {value}, outside the ramp")
    return value


def owner(line, subckt, block):
    """The instance of the block that a device line belongs to, by its name or its subcircuit's."""
    if subckt != block.name:
        return subckt[len(block.name) + 1:]
    name = line.split()[0][1:]
    for instance in block.instances:
        if name == instance.name or re.fullmatch(rf"{re.escape(instance.name)}_\d+", name):
            return instance.name
    raise ValueError(f"no instance of {block.name} owns the device {name}")


def quieted(text, block, models, keep, quiet=QUIET["sky130"]):
    """The netlist with the mismatch of every kit device outside the instances `keep` switched off."""
    lines, subckt = [], None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            subckt = fields[1]
        elif line.startswith(".ends"):
            subckt = None
        elif fields and line[0] in "xX" and any(field in models for field in fields):
            if owner(line, subckt, block) not in keep:
                line = f"{line} {quiet}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kept(block, line):
    """The instances whose mismatch a line of the study keeps."""
    names = [instance.name for instance in block.instances]
    if line == ALL:
        return tuple(names)
    if line == REST:
        grouped = {name for group in GROUPS.values() for name in group}
        return tuple(name for name in names if name not in grouped)
    return GROUPS[line]


def set_seeds(index, samples):
    """The seeds that `signoff sim --samples N [--seed K]` gives its samples: 1 to N, or K*10000 + 1 upwards."""
    first = index * 10000 + 1 if index else 1
    return list(range(first, first + samples))


def whole_set(config, index, samples, jobs, out):
    """fall_v of every sample of one seed set of the trip bench, as signoff runs it."""
    command = ["signoff", "sim", config, "trip", "--corner", "tt", "--at", "temp=27", "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)] + (["--seed", str(index)] if index else [])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed: {(done.stdout + done.stderr)[-400:]}")
    return read_set(out, index, samples)


def same_cells(text, cells):
    """Whether a run folder's cells are the netlist, as signoff writes it: subcircuits reordered, names in lower case."""
    def lines(body):
        return sorted(line.strip().lower() for line in body.splitlines() if line.strip() and not line.startswith("*"))
    return lines(text) == lines(Path(cells).read_text())


def reused_set(text, out, index, samples):
    """fall_v of a seed set that an earlier run of the study left in OUT, which must hold the same netlist."""
    values = read_set(out, index, samples)
    runs = Path(out) / "spec" / "trip"
    for seed in values:
        folder, = runs.glob(f"tt*_sample_{seed}")
        if not same_cells(text, folder / "cells.spice"):
            raise StudyError(f"{folder} was run on another netlist than the block's")
    return values


def sample_runs(out, bench, index, samples):
    """The folder of every sample of a seed set that signoff sim left for a bench, by seed, each checked for its
    seed."""
    runs = Path(out) / "spec" / bench
    found = {}
    for seed in set_seeds(index, samples):
        folders = list(runs.glob(f"tt*_sample_{seed}"))
        if len(folders) != 1:
            raise StudyError(f"{runs} holds {len(folders)} runs of sample {seed}")
        deck = (folders[0] / "run.sp").read_text()
        if not re.search(rf"^\.option seed={seed}\b", deck, re.MULTILINE):
            raise StudyError(f"{folders[0]} is not the run of seed {seed}")
        found[seed] = folders[0]
    return found


def read_set(out, index, samples):
    return {seed: fall_v((folder / "run.log").read_text(), folder)
            for seed, folder in sample_runs(out, "trip", index, samples).items()}


def sample_deck(template, seed, cells):
    """The deck of one sample: the models, options and temperature of a signoff sample run, another seed and cells."""
    head = header(template)
    head, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", head, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{Path(template) / 'run.sp'} sets no seed")
    return head.replace(".include cells.spice", f".include {cells}") + FALLING_HALF


def line_set(template, text, seeds, workers, folder):
    """fall_v of every seed on a netlist, one folder and one ngspice thread a worker."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = (folder / "block.spice").resolve()
    cells.write_text(text)
    init = spice_folder(template)

    def work(number):
        where = folder / f"worker_{number}"
        where.mkdir(exist_ok=True)
        found = {}
        for seed in seeds[number::workers]:
            log = ngspice(where, f"sample_{seed}.sp", sample_deck(template, seed, cells), timeout=1800, init=init)
            found[seed] = fall_v(log, where / f"sample_{seed}.sp")
        return found

    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for part in pool.map(work, range(workers)):
            found.update(part)
    return [found[seed] for seed in seeds]


def table(rows):
    header_row = ("Line", "Samples", "Seeds", "σ (mV)", "95 % interval (mV)", "Budget (mV)")
    cells = [header_row] + [(line, str(found.samples), seeds, f"{found.sigma * 1e3:.2f}",
                             f"{found.low * 1e3:.2f} to {found.high * 1e3:.2f}",
                             f"{budget * 1e3:.2f}" if budget is not None else "")
                            for line, found, seeds, budget in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def seed_text(seeds):
    seeds = sorted(seeds)
    runs, start = [], seeds[0]
    for previous, seed in zip(seeds, seeds[1:] + [None]):
        if seed != previous + 1:
            runs.append(f"{start} to {previous}" if previous != start else f"{start}")
            start = seed
    return ", ".join(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.blocks.mismatch",
                                     description="trip sigma of bor33 over several seed sets and per line of the "
                                                 "mismatch budget, at tt and 27 C")
    parser.add_argument("kit")
    parser.add_argument("--sets", type=int, default=SETS, help="seed sets of the whole block through signoff sim")
    parser.add_argument("--set-samples", type=int, default=SET_SAMPLES)
    parser.add_argument("--lines", nargs="*", default=[*GROUPS, REST],
                        help="budget lines to run, each with every other device's mismatch off; All keeps every device's")
    parser.add_argument("--line-samples", type=int, default=LINE_SAMPLES)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--template", type=Path, help="a trip sample run of signoff whose models and options the lines "
                                                      "take, in place of one of the whole block's sets")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--resume", action="store_true", help="read the seed sets that an earlier run left in OUT, "
                                                               "where they hold the block's netlist, in place of "
                                                               "running them again")
    parser.add_argument("--csv", type=Path, help="write every sample here")
    parser.add_argument("--doc", type=Path, help="write the table as a generated reStructuredText include")
    args = parser.parse_args(argv)

    kit = tech.get(args.kit)
    config = f"signoff/bor33_{args.kit}.toml"
    out = args.out or Path("build") / "mismatch" / args.kit
    block = bor33.describe(args.kit)
    text = render(kit, block)
    models = {kit.role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    budget = {line["line"]: line["trip_sigma"] for line in sizing.load(args.kit)["mismatch_budget"]["lines"]}
    unknown = [line for line in args.lines if line not in GROUPS and line not in (REST, ALL)]
    if unknown:
        raise SystemExit(f"no budget line {', '.join(unknown)}; known are {', '.join([*GROUPS, REST, ALL])}")

    rows = []
    whole = {}
    writer = None
    if args.csv:
        args.csv.parent.mkdir(parents=True, exist_ok=True)
        handle = open(args.csv, "w", newline="")
        writer = csv.writer(handle)
        writer.writerow(("line", "seed", "fall_v"))

    # samples go to the file as each set or line ends, so that a failed run later keeps what went before
    def keep(rows_done):
        if writer:
            writer.writerows(rows_done)
            handle.flush()

    for index in range(args.sets):
        if args.resume and (out / f"set{index}" / "spec" / "trip").is_dir():
            values = reused_set(text, out / f"set{index}", index, args.set_samples)
        else:
            values = whole_set(config, index, args.set_samples, args.workers, out / f"set{index}")
        found = spread(list(values.values()))
        print(f"set {index} (seeds {seed_text(values)}): sigma {found.sigma * 1e3:.2f} mV", flush=True)
        whole.update(values)
        keep([("whole", seed, value) for seed, value in values.items()])
    if whole:
        rows.append(("Whole block (signoff sim)", spread(list(whole.values())), seed_text(whole), None))

    template = args.template
    if args.lines and template is None:
        if not whole:
            whole_set(config, 9, 2, args.workers, out / "template")
            template = out / "template" / "spec" / "trip" / "tt_temp_27.0_sample_90001"
        else:
            template = out / "set0" / "spec" / "trip" / "tt_temp_27.0_sample_1"
    seeds = list(range(1, args.line_samples + 1))
    for line in args.lines:
        values = line_set(template, quieted(text, block, models, kept(block, line), QUIET[args.kit]), seeds,
                          args.workers, out / "lines" / re.sub(r"\W+", "_", line.lower()))
        found = spread(values)
        print(f"{line}: sigma {found.sigma * 1e3:.2f} mV ({found.low * 1e3:.2f} to {found.high * 1e3:.2f})", flush=True)
        rows.append((f"{line} (falling half)", found, seed_text(seeds), budget.get(line)))
        keep([(line, seed, value) for seed, value in zip(seeds, values)])

    print(table(rows))
    if writer:
        handle.close()
    if args.doc:
        args.doc.write_text(f".. generated by python -m mound.blocks.mismatch {args.kit} (make mismatch); do not edit\n\n"
                            + table(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
