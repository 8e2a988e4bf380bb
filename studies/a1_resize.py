"""A1's load on SG13G2 against its offset, loop and start-up, one row per set of sizes.

    python -m studies.a1_resize --trip build/signoff/bor33_sg13g2/spec/trip/tt_temp_27.0_sample_1 \
        --startup build/signoff/bor33_sg13g2/spec/startup --workers 6 --doc doc/bor33_a1_resize.rst
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from mound import sizing, tech
from mound.blocks import bor33, mismatch, render
from mound.blocks.signoff_run import StudyError, header, ngspice, spice_folder
from mound.sizing import ngspice as sizing_ngspice
from studies import bor33_loop

KIT = "sg13g2"
SEEDS = range(1, 41)

# sizes that differ from the block's, in um; the second stage follows the load so that O1 sits where DX does
VARIANTS = {
    "as built": {},
    "A": {"load": (10, 120), "second": (10, 120), "o1_cap": (40, 10, 9)},
    "B": {"load": (10, 90), "second": (10, 90), "o1_cap": (40, 10, 7)},
    "C": {"load": (10, 80), "second": (10, 80), "o1_cap": (40, 10, 6)},
    "D": {"load": (6, 100), "second": (6, 100), "o1_cap": (40, 10, 6)},
    "E": {"load": (4, 100), "second": (4, 100), "o1_cap": (40, 10, 6)},
    "F": {"tail_units": 4, "load": (10, 120), "second": (5, 120), "o1_cap": (40, 10, 12)},
    "G": {"load": (4, 160), "second": (4, 160)},
}

# VREF after a power-up at 3.3 V, with A1's mismatch alone
VREF_BODY = """.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3)
.control
tran 0.5u 600u 0 2u
meas tran vref find v(xdut.vref) at=590u
echo "vref_v = $&vref"
.endc
.end
"""
PRINTED = re.compile(r"^(vref_v|settle_us) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.MULTILINE)


# core arrangements for the cost of more tiles; the resistors stay as sized for 24 tiles
ARRANGEMENTS = [(6, 4), (6, 6)]


def netlist(changes, arrangement=None):
    """The block's netlist with some sizes or the tile arrangement replaced; the table of sizes is left as it was."""
    data = dict(sizing.load(KIT))
    if arrangement:
        data["arrangement"] = arrangement
        data["tiles"] = arrangement[0] * arrangement[1]
    kept = bor33.SIZES[KIT]
    bor33.SIZES[KIT] = {**kept, **changes}
    try:
        return render(tech.get(KIT), bor33.describe(KIT, data))
    finally:
        bor33.SIZES[KIT] = kept


def printed(log, name, where):
    found = [value for key, value in PRINTED.findall(log) if key == name]
    if len(found) != 1:
        raise StudyError(f"{where} printed {name} {len(found)} times")
    return float(found[0])


def line_only(text, line="A1 offset"):
    """The netlist with the mismatch of every device outside one line of the budget switched off."""
    block = bor33.describe(KIT)
    kit = tech.get(KIT)
    models = {kit.role(role).model for role in ("nmos", "pmos", "resistor", "bipolar")}
    return mismatch.quieted(text, block, models, mismatch.kept(block, line), mismatch.QUIET[KIT])


def vref_run(cells, template, folder, seed):
    head, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", header(template), flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{template} sets no seed")
    where = folder / f"seed_{seed}"
    where.mkdir(exist_ok=True)
    deck = head.replace(".include cells.spice", f".include {cells.resolve()}") + VREF_BODY
    log, seconds = timed_ngspice(where, "vref.sp", deck, spice_folder(template))
    return printed(log, "vref_v", where), seconds


def timed_ngspice(where, name, deck, init):
    """The log of one ngspice run and the CPU seconds of that run alone, which other runs on the machine leave as
    they are, where its elapsed time would not."""
    (where / name).write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()))
    with open(where / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=where, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (where / "run.log").read_text()
    if process.returncode != 0 or "Error" in text:
        raise StudyError(f"ngspice failed on {where / name}")
    return text, usage.ru_utime + usage.ru_stime


def loop_run(text, folder, corner):
    temperature = bor33_loop.CORNERS[corner][5]
    where = folder / "loop" / corner
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text("\n".join(sizing_ngspice.SPICEINIT[KIT]).format(root=sizing_ngspice.pdk_root())
                                      + "\n")
    for power_up in bor33_loop.POWER_UPS:
        (where / "run.sp").write_text(bor33_loop.deck(text, corner, temperature, bor33_loop.loop(power_up)))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
        (where / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode == 0:
            return bor33_loop.margins(where / "loop.txt")
    raise StudyError(f"ngspice failed in {where} with every power-up")


def startup_run(text, point, folder):
    where = folder / "startup" / point.name
    where.mkdir(parents=True, exist_ok=True)
    shutil.copy(point / "run.sp", where / "run.sp")
    (where / "cells.spice").write_text(text)
    deck = (where / "run.sp").read_text()
    return printed(ngspice(where, "run.sp", deck, init=spice_folder(point)), "settle_us", where)


def study(name, changes, template, points, out, pool):
    folder = out / re.sub(r"\W+", "_", name)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist(changes)
    (folder / "bor33.spice").write_text(text)
    cells = folder / "a1_only.spice"
    cells.write_text(line_only(text))
    vref = [pool.submit(vref_run, cells, template, folder, seed) for seed in SEEDS]
    loops = {corner: pool.submit(loop_run, text, folder, corner) for corner in bor33_loop.CORNERS}
    settles = {point.name: pool.submit(startup_run, text, point, folder) for point in points}
    values = [job.result()[0] for job in vref]
    worst = max(settles, key=lambda point: settles[point].result())
    return {"name": name, "changes": changes, "vref_sigma": statistics.stdev(values),
            "loops": {corner: job.result() for corner, job in loops.items()},
            "settle": settles[worst].result(), "settle_at": worst}


def tiles_study(arrangement, template, out, pool):
    """VREF spread of the bipolar line alone with another tile arrangement, and the CPU time its runs took."""
    folder = out / f"tiles_{arrangement[0]}x{arrangement[1]}"
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist({}, arrangement)
    (folder / "bor33.spice").write_text(text)
    cells = folder / "bipolar_only.spice"
    cells.write_text(line_only(text, "Q1 against Q2"))
    runs = [job.result() for job in [pool.submit(vref_run, cells, template, folder, seed) for seed in SEEDS]]
    return {"arrangement": arrangement, "units": text.count(" npn13G2 "),
            "vref_sigma": statistics.stdev(value for value, _ in runs), "seconds": sum(taken for _, taken in runs)}


def tiles_table(rows, k):
    head = ("Tiles", "npn13G2 instances", "Bipolar VREF σ (mV)", "Bipolar trip σ (mV)", "CPU time of the 40 runs (s)")
    cells = [head] + [(f"{row['arrangement'][0] * row['arrangement'][1]} ({row['arrangement'][0]} by "
                       f"{row['arrangement'][1]})", str(row["units"]), f"{row['vref_sigma'] * 1e3:.2f}",
                       f"{row['vref_sigma'] * k * 1e3:.1f}", f"{row['seconds']:.0f}") for row in rows]
    return simple_table(cells)


def simple_table(cells):
    widths = [max(len(line[column]) for line in cells) for column in range(len(cells[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells[1:]]
    return "\n".join(lines + [rule])


def margin(loop):
    return "none" if loop["phase_margin"] is None else f"{loop['phase_margin']:.0f}"


def describe_changes(changes):
    if not changes:
        return "sizes of the block"
    words = {"load": "load", "second": "second stage", "o1_cap": "O1 capacitor", "tail_units": "tail units"}
    parts = []
    for key, value in changes.items():
        if key == "o1_cap":
            parts.append(f"{words[key]} {value[2]} x {value[0]:g}/{value[1]:g}")
        elif isinstance(value, tuple):
            parts.append(f"{words[key]} {value[0]:g}/{value[1]:g}")
        else:
            parts.append(f"{words[key]} {value}")
    return ", ".join(parts)


def table(rows, k):
    head = ("Set", "Sizes", "A1 VREF σ (mV)", "A1 trip σ (mV)", "Phase margin tt / ss_cold / ff_hot (°)",
            "Loop gain ff_hot (dB)", "startup_settle worst (µs)")
    cells = [head]
    for row in rows:
        loops = row["loops"]
        cells.append((row["name"], describe_changes(row["changes"]), f"{row['vref_sigma'] * 1e3:.2f}",
                      f"{row['vref_sigma'] * k * 1e3:.1f}",
                      " / ".join(margin(loops[corner]) for corner in ("tt", "ss_cold", "ff_hot")),
                      f"{loops['ff_hot']['dc_gain_db']:.0f}", f"{row['settle']:.1f} (``{row['settle_at']}``)"))
    return simple_table(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m studies.a1_resize")
    parser.add_argument("--trip", type=Path, required=True, help="a trip sample run of signoff at tt and 27 C")
    parser.add_argument("--startup", type=Path, required=True, help="the startup bench's folder of a signoff run")
    parser.add_argument("--variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--tiles", action="store_true", help="also the bipolar line with 24 and 36 tiles, and its cost")
    parser.add_argument("--out", type=Path, default=Path("build/studies/a1_resize"))
    parser.add_argument("--doc", type=Path)
    args = parser.parse_args(argv)

    unknown = [name for name in args.variants if name not in VARIANTS]
    if unknown:
        raise SystemExit(f"no set of sizes {', '.join(unknown)}; known are {', '.join(VARIANTS)}")
    points = sorted(path for path in args.startup.iterdir() if (path / "run.sp").exists())
    if len(points) != 9:
        raise SystemExit(f"{args.startup} holds {len(points)} startup runs, not the nine of the configuration")
    data = sizing.load(KIT)
    k = data["fall_trip"] / data["vref"]

    rows, tiles = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        for name in args.variants:
            rows.append(study(name, VARIANTS[name], args.trip, points, args.out, pool))
            print(table(rows[-1:], k).splitlines()[-2], flush=True)
        if args.tiles:
            for arrangement in ARRANGEMENTS:
                tiles.append(tiles_study(arrangement, args.trip, args.out, pool))
                print(tiles_table(tiles[-1:], k).splitlines()[-2], flush=True)
    text = table(rows, k) + ("\n\n" + tiles_table(tiles, k) if tiles else "")
    print(text)
    if args.doc:
        args.doc.write_text(".. generated by python -m studies.a1_resize; do not edit\n\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
