import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from mound.sizing import kits, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "studies" / "core_mc_sg13g2.sp"
NETLIST = ROOT / "views" / "sg13g2" / "bor33.spice"
CORE = ("bor33_bipolar", "bor33_core_resistors")
SPICEINIT = ngspice.SPICEINIT["sg13g2"]
NODES = ("vref", "x", "y", "e2")
PRINTED = re.compile(r"^held_(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.MULTILINE)

# instance prefixes of the bipolar array, and those whose area mismatch each choice keeps
UNITS = {"Q1": "XQ1_", "Q2": "XQ2_", "dummy": "XD_"}
KEEP = {"all": ("Q1", "Q2", "dummy"), "Q1": ("Q1",), "Q2": ("Q2",), "none": ()}

TILES = 24
REVIEW_SIGMA = 24.8e-3 / math.sqrt(TILES)
UNIT_SPREAD = 0.1


class StudyError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def subckt(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise StudyError(f"{NETLIST} has no subcircuit {name}")
    return found[0]


def core(keep):
    """The block's own core subcircuits and their two instance lines, with mm_ok=0 on every unit outside keep."""
    text = NETLIST.read_text()
    wiring = [line for line in subckt(text, "bor33").splitlines() if line.split()[-1:] in ([name] for name in CORE)]
    if len(wiring) != len(CORE):
        raise StudyError(f"bor33 in {NETLIST} does not instantiate {' and '.join(CORE)} once each")
    quiet = tuple(UNITS[group] for group in UNITS if group not in keep)
    lines = []
    for line in subckt(text, CORE[0]).splitlines():
        if quiet and line.startswith(quiet):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines + [subckt(text, CORE[1])] + wiring) + "\n"


def drawn_ratio():
    """R2/R1 from the drawn lengths of the core's rhigh strips, all of one width."""
    lengths = {}
    for line in subckt(NETLIST.read_text(), CORE[1]).splitlines():
        found = re.match(r"x\S+ (R2Y_A R2Y_B|R1_A R1_B) \S+ rhigh .*\bl=([\d.]+)u", line)
        if found:
            lengths.setdefault(found[1][:2], []).append(float(found[2]))
    if set(lengths) != {"R2", "R1"}:
        raise StudyError(f"no R2 or R1 strips in {CORE[1]}")
    return sum(lengths["R2"]) / (1 / sum(1 / length for length in lengths["R1"]))


def alterations(areas):
    """alter lines that set the area of every unit of a group, e.g. {"Q1": 1.2}."""
    text = NETLIST.read_text()
    lines = []
    for group, area in areas.items():
        names = re.findall(rf"^{UNITS[group]}(\d+) ", subckt(text, CORE[0]), re.MULTILINE)
        lines += [f"alter @q.xbipolar.x{UNITS[group][1:].lower()}{number}.qnpn13g2[area]={area}" for number in names]
    return "\n".join(lines)


def run(folder, seed, keep=KEEP["all"], resistors=False, areas=None, timeout=120):
    executable = shutil.which("ngspice")
    if executable is None:
        raise StudyError("ngspice is not on PATH")
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise StudyError(f"no SG13G2 models under {models}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT).format(root=pdk_root()) + "\n")
    (folder / "core.spice").write_text(core(keep))
    deck = DECK.read_text().format(pdk_root=pdk_root(), seed=seed, res_tail="_mismatch" if resistors else "",
                                   alterations=alterations(areas or {}))
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=environment)
    log = done.stdout + done.stderr
    (folder / f"run_{seed}.log").write_text(log)
    failed = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|could not|no such|unknown", line)]
    if done.returncode != 0 or failed:
        raise StudyError(f"ngspice failed on seed {seed} (exit {done.returncode}): {'; '.join(failed[:3]) or log[-300:]}")

    values = {name.lower(): float(value) for name, value in PRINTED.findall(log)}
    if set(values) != set(NODES):
        raise StudyError(f"seed {seed}: ngspice printed {sorted(values)}, not {list(NODES)}")
    # the zero-current state or a sweep that stopped short of X = Y
    if not 0.9 < values["vref"] < 1.2 or abs(values["x"] - values["y"]) > 10e-6:
        raise StudyError(f"seed {seed}: loop not settled, VREF {values['vref']:.4f} V, X - Y {values['x'] - values['y']:.2e} V")
    return values


def hand_sigma(gain, keep, celsius=27.0, emission=1.0, current_term=False):
    """VREF sigma from the area spread of each unit, with A1 holding X = Y.

    VREF = VBE1 + gain (VBE1 - VBE2). With current_term the PTAT current that follows dVBE adds
    1/ln 8 to either weight, because VBE1 moves with it."""
    thermal = emission * kits.thermal_voltage(celsius)
    extra = 1 / math.log(8) if current_term else 0.0
    weights = {"Q1": (1 + gain + extra, TILES), "Q2": (gain + extra, 8 * TILES)}
    variance = sum((weight * UNIT_SPREAD * thermal) ** 2 / units
                   for group, (weight, units) in weights.items() if group in keep)
    return math.sqrt(variance)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies.core_mc", description="VREF Monte Carlo of the bor33 SG13G2 core alone")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--mismatch", choices=sorted(KEEP), default="all",
                        help="units whose area mismatch is kept (the others get mm_ok=0)")
    parser.add_argument("--resistors", action="store_true", help="include the rhigh mismatch")
    parser.add_argument("--folder", default="build/core_mc")
    args = parser.parse_args(argv)

    keep = KEEP[args.mismatch]
    seeds = range(args.first_seed, args.first_seed + args.samples)
    vref, ratios = [], []
    for seed in seeds:
        values = run(args.folder, seed, keep=keep, resistors=args.resistors)
        vref.append(values["vref"])
        ratios.append((values["vref"] - values["y"]) / (values["y"] - values["e2"]))
        print(f"seed {seed} vref {vref[-1]:.6f} V", flush=True)

    print(f"samples {len(vref)} (seeds {seeds[0]} to {seeds[-1]}), mismatch {args.mismatch}"
          f"{' and resistors' if args.resistors else ''}")
    print(f"mean {statistics.fmean(vref):.6f} V")
    if len(vref) > 1:
        print(f"sigma {statistics.stdev(vref) * 1e3:.3f} mV")
    gain = drawn_ratio()
    print(f"R2/R1 drawn {gain:.4f}, simulated {statistics.fmean(ratios):.4f}")
    emission = kits.get("sg13g2").emission
    print(f"hand sigma {hand_sigma(gain, keep) * 1e3:.3f} mV, with nf {emission} and the current term "
          f"{hand_sigma(gain, keep, emission=emission, current_term=True) * 1e3:.3f} mV")
    if args.mismatch == "all":
        print(f"review 24.8/sqrt({TILES}) = {REVIEW_SIGMA * 1e3:.3f} mV, window "
              f"{0.8 * REVIEW_SIGMA * 1e3:.3f} to {1.2 * REVIEW_SIGMA * 1e3:.3f} mV")


if __name__ == "__main__":
    sys.exit(main())
