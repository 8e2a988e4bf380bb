import argparse
import concurrent.futures
import re
import statistics
import sys
from pathlib import Path

from mound import sizing, tech
from mound.blocks import bor33, render
from mound.blocks import operating

# lines of the mismatch budget and the instances whose mismatch each one is
GROUPS = {
    "A1 offset": ("a1_pair", "a1_load_in", "a1_load_out"),
    "Q1 against Q2": ("bipolar",),
    "R2 pair and R1": ("core_resistors",),
    "Divider ratio": ("divider",),
    "Comparator offset": ("comparator_pair", "comparator_load"),
}
QUIET = "mult=1e12"
SEEDS = range(1, 41)


def owner(line, subckt, block):
    """The instance of the block that a device line belongs to, by its name or its subcircuit's."""
    if subckt != block.name:
        return subckt[len(block.name) + 1:]
    name = line.split()[0][1:]
    for instance in block.instances:
        if name == instance.name or re.fullmatch(rf"{re.escape(instance.name)}_\d+", name):
            return instance.name
    raise ValueError(f"no instance of {block.name} owns the device {name}")


def quieted(text, block, models, keep):
    """The netlist with the mismatch of every kit device outside the instances `keep` scaled away.

    The SKY130 cards divide each mismatch term by sqrt(mult) and use mult nowhere else, so a huge mult on a
    device leaves its mismatch at zero and its DC behaviour as it was."""
    lines, subckt = [], None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            subckt = fields[1]
        elif line.startswith(".ends"):
            subckt = None
        elif fields and line[0] in "xX" and any(field in models for field in fields):
            if owner(line, subckt, block) not in keep:
                line = f"{line} {QUIET}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def trip_body(root):
    deck = (Path(root) / "benches" / "trip.sp").read_text().splitlines()
    return "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")


def sample(kit, text, body, seed):
    log = operating.run(kit, text, body, seed=seed, title=f"trip, mismatch sample {seed}")
    found = re.search(r"^fall_v = ([-+\d.eE]+)$", log, re.MULTILINE)
    if found is None:
        raise ValueError(f"the trip run of sample {seed} printed no fall_v")
    return float(found[1])


def spread(kit, text, body, seeds, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        trips = list(pool.map(lambda seed: sample(kit, text, body, seed), seeds))
    return statistics.stdev(trips), trips


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.blocks.mismatch",
                                     description="trip sigma of bor33 from each line of the mismatch budget alone")
    parser.add_argument("kit")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    kit = tech.get(args.kit)
    if args.kit != "sky130":
        raise SystemExit(f"the mismatch of single lines is switched off through the SKY130 cards only, not {args.kit}")
    block = bor33.describe(args.kit)
    text = render(kit, block)
    models = {kit.role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    body = trip_body(args.root)
    seeds = list(SEEDS)[:args.samples]
    budget = {line["line"]: line["trip_sigma"] for line in sizing.load(args.kit)["mismatch_budget"]["lines"]}
    print(f"trip sigma of bor33 on {args.kit}, tt, 27 C, {len(seeds)} samples with seeds {seeds[0]} to {seeds[-1]}")
    print(f"{'line':24s} {'simulated':>10s} {'budget':>10s}")
    for line, keep in list(GROUPS.items()) + [("all", tuple(instance.name for instance in block.instances))]:
        sigma, _ = spread(args.kit, quieted(text, block, models, keep), body, seeds, args.workers)
        planned = budget.get(line)
        shown = f"{planned * 1e3:8.2f} mV" if planned is not None else f"{'':>10s}"
        print(f"{line:24s} {sigma * 1e3:7.2f} mV {shown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
