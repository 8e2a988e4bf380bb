import argparse
from pathlib import Path

from mound import sizing
from mound import tech as kits
from mound import route
from mound.blocks import bor33, render, routed
from mound.route import cell as route_cell
from mound.primitives import mos_array
from mound.primitives import abba_pair, bipolar_array, mirror, mos_capacitor, mos_device, resistor_array, testcells

# primitives of a block that are drawn on their own, each as the block names its subcircuit
DRAWN = {"mirror": lambda tech, name, params: mirror.draw(tech, name, **params)[:2],
         "mos_capacitor": lambda tech, name, params: mos_capacitor.draw(tech, name, **params),
         "abba_pair": lambda tech, name, params: abba_pair.draw(tech, name, **params),
         "resistor_array": lambda tech, name, params: _canvas(resistor_array.draw(tech, name, **params))}

# loose devices of a block that are signed off as cells of their own, for the stacks the MOS body must draw
LOOSE = ("startup_pullup",)


def block_cells(tech, block):
    """The cells of a block's drawn primitives, named as in the block's netlist."""
    cells = {}
    for instance in block.instances:
        name = f"{block.name}_{instance.name}"
        if instance.primitive in DRAWN:
            cells[name] = lambda tech, name=name, instance=instance: _drawn(tech, name, instance)
        elif instance.name in LOOSE:
            cells[name] = lambda tech, name=name, instance=instance: _loose(tech, name, instance)
    return cells


def _routed(tech):
    """The router's test cell, with its routing report printed and kept beside the layouts."""
    canvas, text, rows, grid = route_cell.build(tech, routed.describe())
    folder = Path(OUT) / tech.name / "route"
    folder.mkdir(parents=True, exist_ok=True)
    route.write_report(rows, grid.layers, folder / "routed_cell.json")
    print(route.report_text(rows, grid.layers), end="")
    return canvas, text


def _canvas(drawn):
    """A resistor array returns its canvas itself; the other primitives return an array that holds one."""
    canvas, text, _ = drawn
    return mos_array.Array(canvas, [], [], {}, None), text


def _loose(tech, name, instance):
    array, text = mos_device.draw(tech, name, instance.primitive, instance.params["width"], instance.params["length"])
    return array.canvas, text


def _drawn(tech, name, instance):
    array, text = DRAWN[instance.primitive](tech, name, dict(instance.params))
    return array.canvas, text

OUT = "build"

CELLS = {
    "sky130": {
        "bipolar_array": lambda tech: bipolar_array.build(tech)[:2],
        "bipolar_array_4x4": lambda tech: bipolar_array.build(tech, (4, 4), "bipolar_array_4x4")[:2],
        "guard_ring": lambda tech: testcells.guard_ring_cell(tech),
        "routed_cell": lambda tech: _routed(tech),
        "bor33": lambda tech: (None, render(tech, bor33.describe(tech.name))),
    },
    # netlists only until the SG13G2 adapter draws the layouts
    "sg13g2": {
        "bipolar_array": lambda tech: (None, bipolar_array.netlist(tech, sizing.load(tech.name)["arrangement"])),
        "bor33": lambda tech: (None, render(tech, bor33.describe(tech.name))),
    },
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.build", description="write the layouts and netlists of a kit's cells")
    parser.add_argument("kit")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    global OUT
    OUT = args.out
    tech = kits.get(args.kit)
    out = Path(args.out)
    for folder in ("gds", "netlist"):
        (out / args.kit / folder).mkdir(parents=True, exist_ok=True)
    cells = dict(CELLS.get(args.kit, {}))
    if tech.mos_body:
        cells.update(block_cells(tech, bor33.describe(tech.name)))
    for name, maker in cells.items():
        canvas, netlist = maker(tech)
        if canvas is not None:
            canvas.write(out / args.kit / "gds" / f"{name}.gds")
        (out / args.kit / "netlist" / f"{name}.spice").write_text(netlist)
        print(f"{args.kit}: {name}" + ("" if canvas is not None else " (netlist only, no layout yet)"))


if __name__ == "__main__":
    main()
