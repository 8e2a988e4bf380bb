import argparse
import csv
import datetime
import subprocess
import tomllib
from pathlib import Path

from mound import sizing, tech
from mound.blocks import bor33, operating, render


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def size_of(instance):
    params = instance.params
    if instance.primitive in ("nmos", "pmos"):
        return f"{params['width']:g}/{params['length']:g}"
    if instance.primitive == "mirror":
        ratio = ":".join(map(str, [params["reference"], *params["outputs"]]))
        return f"{ratio} units of {params['width']:g}/{params['length']:g}"
    if instance.primitive == "abba_pair":
        return f"{params['fingers']} units of {params['width']:g}/{params['length']:g} a side"
    if instance.primitive == "mos_capacitor":
        return f"{params['fingers']} x {params['width']:g}/{params['length']:g}"
    if instance.primitive == "resistor_array":
        parts = [f"{name} {parallel} x {series}" for name, series, parallel in params["resistors"]]
        return f"units of {params['width']:g}/{params['length']:.2f}: " + ", ".join(parts)
    if instance.primitive == "bipolar_array":
        columns, rows = params["tiles"]
        return f"{columns * rows} tile(s) of 3 x 3, Q2/Q1 = {params['ratio']}"
    raise ValueError(f"no size for the primitive {instance.primitive!r}")


def devices(block):
    rows = []
    for instance in block.instances:
        pins = " ".join(f"{pin}={net}" for pin, net in instance.pins.items())
        rows.append((instance.name, instance.primitive, size_of(instance), pins))
    return table(("Instance", "Kind", "Size (µm)", "Pins"), rows)


def operating_table(kit, point, data):
    budget = {entry["line"]: entry["typical"] for entry in data["current_budget"]}
    rows = [(line, f"{current * 1e6:.3f}", f"{budget[line] * 1e6:.2f}" if line in budget else "not in the budget")
            for line, current in point["currents"].items()]
    rows.append(("Total", f"{point['total'] * 1e6:.3f}", f"{data['current_typical'] * 1e6:.2f}"))
    voltages = table(("Net", "Voltage (V)"), [(net.upper(), f"{value:.4f}") for net, value in point["voltages"].items()])
    return voltages, table(("Line", "Current (µA)", "Budget (µA)"), rows)


def limits(config):
    """The rows of a signoff configuration and of the files it includes, by name."""
    rows, files = {}, [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        if "include" in data:
            files.append(Path(data["include"]))
    return rows


def margin(value, row):
    """Distance of a figure to the nearer of its row's limits, negative when it is outside."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    if not sides:
        raise ValueError(f"the row {row['name']} has no limit")
    return min(sides)


def corner_figures(values, config, names):
    """Per-corner figures of the named rows from the values that signoff wrote, with their margins.

    Where a row has several figures at one corner (the levels of a hold, say), the one nearest its limit is kept."""
    rows = limits(config)
    worst = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in names or record["netlist"] != "schematic":
                continue
            if record["row"] not in rows:
                raise ValueError(f"{values} holds the row {record['row']}, which {config} does not define")
            value = float(record["value"])
            key = (record["row"], record["where"])
            found = (margin(value, rows[record["row"]]), value, record["unit"])
            if key not in worst or found[0] < worst[key][0]:
                worst[key] = found
    missing = [name for name in names if name not in {row for row, _ in worst}]
    if missing:
        raise ValueError(f"{values} holds no figure of {', '.join(missing)}")
    found = [(row, where, f"{value:.4g}", unit, f"{least:.3g}") for (row, where), (least, value, unit) in worst.items()]
    return table(("Row", "Corner", "Figure", "Unit", "Margin"), found)


def write(kit, out):
    block = bor33.describe(kit)
    data = sizing.load(kit)
    text = render(tech.get(kit), block)
    point = operating.operating_point(kit, text)
    voltages, currents = operating_table(kit, point, data)
    try:
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.split("\n")[1].strip(" *").split(" :")[0]
    except (OSError, IndexError):
        version = "ngspice"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = f"``make bor33-doc`` (python -m mound.blocks.report {kit}) with {version}, {stamp}"
    parts = [
        f".. generated by python -m mound.blocks.report {kit} (make bor33-doc); do not edit",
        "",
        f"Devices on {kit}",
        "~" * len(f"Devices on {kit}"),
        "",
        "Sizes are W/L in µm of one device or unit. A channel longer than the kit's longest binned length is",
        "written as a series stack of equal devices.",
        "",
        devices(block),
        "",
        f"Operating point on {kit}",
        "~" * len(f"Operating point on {kit}"),
        "",
        f"DC operating point at tt, 27 °C and VDD = 3.3 V, with the supply good and RESET_N released, from {run}.",
        "Each budget line is the current of the pins that carry it, and the last line is the rest of the supply",
        "current.",
        "",
        voltages,
        "",
        currents,
        "",
    ]
    Path(out).write_text("\n".join(parts))


ROWS = ("trip_fall", "hysteresis", "iq", "delay", "release_delay", "hold_low", "ramp_release", "ramp_low",
        "startup_vref", "startup_settle", "drift")
# rows whose benches each kit's configuration runs
KIT_ROWS = {"sky130": ROWS,
            "sg13g2": ("trip_fall", "hysteresis", "iq", "delay", "npn_vce", "startup_vref", "startup_settle")}


def write_corners(kit, values, config, out):
    stamp = datetime.datetime.fromtimestamp(Path(values).stat().st_mtime, datetime.timezone.utc)
    parts = [
        f".. generated by python -m mound.blocks.report {kit} --values (make bor33-doc); do not edit",
        "",
        f"Figures of ``signoff run {config}`` on the schematic, written {stamp:%Y-%m-%d %H:%M UTC}. The margin is",
        "the distance to the nearer limit of the row.",
        "",
        corner_figures(values, config, KIT_ROWS[kit]),
        "",
    ]
    Path(out).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.blocks.report",
                                     description="write the device table and operating point of bor33 for its design page")
    parser.add_argument("kit")
    parser.add_argument("--out", required=True)
    parser.add_argument("--values", help="values.csv of a signoff run, for a table of the figures at each corner")
    parser.add_argument("--config", help="the signoff configuration of that run")
    args = parser.parse_args(argv)
    if args.values:
        write_corners(args.kit, args.values, args.config, args.out)
    else:
        write(args.kit, args.out)


if __name__ == "__main__":
    main()
