import dataclasses
import math

import klayout.db as db

from mound.checks import CheckError, Result, index, load, region, steps, um


@dataclasses.dataclass(frozen=True)
class Unit:
    box: db.Box
    net: str

    @property
    def x2(self):
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top


def check(path, tech, groups=("E1", "E2"), dummy="B"):
    layout, top = load(path)
    result = Result("centroid", str(path), False, "worst centroid distance from the array centre", None, "nm")
    layers = tech.device("pnp_05v5").params["emitter_layers"]
    emitters = region(layout, top, tech, layers[0])
    for name in layers[1:]:
        emitters &= region(layout, top, tech, name)
    emitters = emitters.merged()
    if emitters.is_empty():
        result.messages.append(f"no pnp units, the layers {', '.join(layers)} never overlap")
        return result

    units = _units(layout, top, tech, emitters, (*groups, dummy), result.messages)
    for unit in units:
        if unit.net is None:
            result.messages.append(f"the unit at ({um(layout, unit.x2, True)}, {um(layout, unit.y2, True)}) um is on none of "
                                   f"{', '.join((*groups, dummy))}, so it is neither matched nor a dummy tied to {dummy}")
    array = emitters.bbox()
    centre = (array.left + array.right, array.bottom + array.top)
    limit = 2 * steps(layout, tech.grid, "manufacturing grid")

    # group centroids
    worst = 0.0
    for name in groups:
        members = [unit for unit in units if unit.net == name]
        if not members:
            result.messages.append(f"no units on {name}")
            continue
        count = len(members)
        dx = sum(unit.x2 for unit in members) - count * centre[0]
        dy = sum(unit.y2 for unit in members) - count * centre[1]
        distance = math.hypot(dx, dy) / (2 * count) * layout.dbu * 1000
        worst = max(worst, distance)
        if dx * dx + dy * dy > (count * limit) ** 2:
            result.messages.append(f"centroid off: {name} lies {distance:.4g} nm from the array centre at "
                                   f"({um(layout, centre[0], True)}, {um(layout, centre[1], True)}) um, "
                                   f"beyond the {tech.grid * 1000:g} nm limit")
    result.figure = worst

    # dummies at both ends
    ends = (("row", "left", "right", lambda u: u.box.bottom, lambda u: u.box.top, lambda u: u.x2),
            ("column", "bottom", "top", lambda u: u.box.left, lambda u: u.box.right, lambda u: u.y2))
    for line, first, last, low, high, along in ends:
        for members in _lines(units, low, high, along):
            for end, unit in ((first, members[0]), (last, members[-1])):
                if unit.net in groups:
                    result.messages.append(f"no dummy at the {end} end of a {line}, the unit at "
                                           f"({um(layout, unit.x2, True)}, {um(layout, unit.y2, True)}) um is on {unit.net}")

    result.passed = not result.messages
    return result


def _units(layout, top, tech, emitters, groups, messages):
    """Each emitter with the name of its net among those asked for, or None where it is on none of them."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for names in tech.connectivity:
        for name in names:
            if name not in layers:
                layers[name] = l2n.make_layer(index(layout, tech, name), name)
                l2n.connect(layers[name])
        lower, cut, upper = names
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for conductor, labels in tech.labels.items():
        for name in labels:
            l2n.connect(layers[conductor], l2n.make_text_layer(index(layout, tech, name), name))
    l2n.extract_netlist()

    conductor = next((name for name in tech.device("pnp_05v5").params["emitter_layers"] if name in layers), None)
    if conductor is None:
        raise CheckError("none of the emitter layers is a conductor in the technology's connectivity")
    circuit = l2n.netlist().circuit_by_name(top.name)
    owned = {name: db.Region() for name in groups}
    for net in circuit.each_net() if circuit else ():
        for name in set(net.name.split(",")) & set(groups):
            owned[name] += l2n.shapes_of_net(net, layers[conductor], True)

    units = []
    for polygon in emitters.each():
        unit = db.Region(polygon)
        nets = [name for name in groups if not unit.interacting(owned[name]).is_empty()]
        box = polygon.bbox()
        if len(nets) > 1:
            messages.append(f"the emitter at ({um(layout, box.left + box.right, True)}, "
                            f"{um(layout, box.bottom + box.top, True)}) um joins {' and '.join(nets)}")
        units.append(Unit(box, nets[0] if nets else None))
    return units


def _lines(units, low, high, along):
    """Rows or columns: units whose emitters overlap across the line, ordered along it.

    Grouping by equal centres would put a unit moved by a grid step into a line of its own and blame a missing
    dummy, so units share a line when their emitters overlap."""
    lines, reach = [], None
    for unit in sorted(units, key=low):
        if lines and low(unit) < reach:
            lines[-1].append(unit)
            reach = max(reach, high(unit))
        else:
            lines.append([unit])
            reach = high(unit)
    return [sorted(members, key=along) for members in lines]
