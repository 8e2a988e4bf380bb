import json
import math
from pathlib import Path

import klayout.db as db

from mound.checks import CheckError, Result, index, load, um, where

ABSOLUTE = 0.01
RELATIVE = 0.001


def check(path, tech, report=None):
    """Each net's length on each router layer, as drawn in the top cell, equals that of the routing report within
    ABSOLUTE um plus RELATIVE of the reported length.

    A drawn box counts its long side less its short side, so a wire piece counts its length between the grid
    nodes at its ends and a square pad counts nothing. Nets are the top cell's own shapes on the two router layers
    joined by the cut between them, and each is named by the labels on the lower layer."""
    layout, top = load(path)
    report = Path(report) if report else Path(path).parent.parent / "route" / f"{Path(path).stem}.json"
    if len(tech.router_layers) != 2:
        raise CheckError(f"{tech.name} names no two router layers")
    lower, upper = tech.router_layers
    cut = next((names[1] for names in tech.connectivity if names[0] == lower and names[2] == upper), None)
    if cut is None:
        raise CheckError(f"{tech.name} names no cut between {lower} and {upper}")
    rows = _rows(report, (lower, upper))
    result = Result("report", str(path), False, "worst length difference from the routing report", 0.0, "um")

    # the top cell's own boxes
    items = []
    for layer in (lower, upper, cut):
        for shape in top.shapes(index(layout, tech, layer)).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            if polygon is None or not polygon.is_box():
                result.messages.append(f"the {layer} shape at {where(layout, shape.bbox())} is no box, so its "
                                       "length cannot be read")
                continue
            items.append((layer, polygon.bbox()))
    parent = list(range(len(items)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    # nets: boxes of one layer that touch, and cuts over both layers
    order = sorted(range(len(items)), key=lambda item: items[item][1].left)
    active = []
    for item in order:
        layer, box = items[item]
        active = [other for other in active if items[other][1].right >= box.left]
        for other in active:
            joined = _joined(layer, box, *items[other], cut)
            if joined:
                parent[root(item)] = root(other)
        active.append(item)

    # names from the labels on the lower layer
    names = {}
    for label in tech.labels.get(lower, ()):
        for shape in top.shapes(index(layout, tech, label)).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            under = next((item for item, (layer, box) in enumerate(items) if layer == lower and box.contains(point)),
                         None)
            if under is None:
                result.messages.append(f"label {shape.text.string} on {label} at ({um(layout, point.x)}, "
                                       f"{um(layout, point.y)}) um lies on no {lower} wire")
                continue
            names.setdefault(root(under), set()).add(shape.text.string)

    # drawn lengths by net
    nets = {}
    for item, (layer, box) in enumerate(items):
        net = nets.setdefault(root(item), {"box": db.Box(), lower: 0, upper: 0})
        net["box"] += box
        if layer != cut:
            net[layer] += max(box.width(), box.height()) - min(box.width(), box.height())
    drawn = {}
    for key, net in nets.items():
        labels = sorted(names.get(key, ()))
        if not labels:
            result.messages.append(f"the router net at {where(layout, net['box'])} carries no label, so it cannot be "
                                   "found in the report")
        elif len(labels) > 1:
            result.messages.append(f"the router net at {where(layout, net['box'])} carries the labels "
                                   f"{' and '.join(labels)}")
        elif labels[0] in drawn:
            result.messages.append(f"net {labels[0]} is drawn in more than one piece, at "
                                   f"{where(layout, drawn[labels[0]]['box'])} and {where(layout, net['box'])}")
        elif labels[0] not in rows:
            result.messages.append(f"net {labels[0]}, drawn at {where(layout, net['box'])}, is not in the report")
        else:
            drawn[labels[0]] = net

    # lengths against the report
    for name, row in rows.items():
        if name not in drawn:
            if not any(name in labels for labels in names.values()):
                result.messages.append(f"net {name} of the report is not drawn, no {lower} label carries its name")
            continue
        for layer in (lower, upper):
            length = drawn[name][layer] * layout.dbu
            difference = round(abs(length - row[layer]), 6)
            result.figure = max(result.figure, difference)
            if difference > ABSOLUTE + RELATIVE * row[layer] + 1e-9:
                result.messages.append(f"net {name} has {length:.3f} um of {layer} drawn and {row[layer]:.3f} um in "
                                       f"the report")

    result.passed = not result.messages
    return result


def _joined(layer, box, other_layer, other, cut):
    if layer == other_layer:
        return layer != cut and box.touches(other)
    if cut in (layer, other_layer):
        return box.overlaps(other)
    return False


def _rows(path, layers):
    """The report's lengths as {net: {layer: um}}."""
    if not path.is_file():
        raise CheckError(f"the routing report {path} does not exist or is not a file")
    try:
        rows = json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"cannot read the routing report {path}: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise CheckError(f"the routing report {path} lists no nets")

    found = {}
    for number, row in enumerate(rows, 1):
        if not isinstance(row, dict) or not isinstance(row.get("net"), str):
            raise CheckError(f"row {number} of the routing report {path} names no net")
        for layer in layers:
            value = row.get(layer)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise CheckError(f"net {row['net']} of the routing report {path} has no length on {layer}")
        if row["net"] in found:
            raise CheckError(f"the routing report {path} lists net {row['net']} twice")
        found[row["net"]] = {layer: float(row[layer]) for layer in layers}
    return found
