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


def check(path, tech, groups=("E1", "E2"), dummy=None, source=None):
    """Centroids and end dummies of a pnp array, a MOS array or a resistor array, whichever the cell holds.

    groups names the emitter nets of a pnp array. The groups of a MOS array are the labelled nets its units
    drain into from `source`, and those of a resistor array are named by their ports NAME_A and NAME_B. dummy
    defaults to B for a pnp array, S for a MOS array and BODY for a resistor array, and source to dummy."""
    layout, top = load(path)
    result = Result("centroid", str(path), False, "worst centroid distance from the array centre", None, "nm")
    layers = tech.device("pnp_05v5").params["emitter_layers"]
    emitters = region(layout, top, tech, layers[0])
    for name in layers[1:]:
        emitters &= region(layout, top, tech, name)
    emitters = emitters.merged()
    diffusion, poly = tech.role("nmos").recognition[:2]
    gates = (region(layout, top, tech, poly) & region(layout, top, tech, diffusion)).merged()
    strip, marker = tech.role("resistor").recognition[:2]
    bodies = (region(layout, top, tech, strip) & region(layout, top, tech, marker)).merged()

    kinds = [(f"pnp units ({', '.join(layers)})", "pnp", emitters),
             (f"MOS gates ({poly} over {diffusion})", "MOS", gates),
             (f"resistor bodies ({marker} over {strip})", "resistor", bodies)]
    found = [kind for kind in kinds if not kind[2].is_empty()]
    if not found:
        result.messages.append(f"no pnp units, the layers {', '.join(layers)} never overlap")
        result.messages.append(f"no MOS gates, {poly} never crosses {diffusion}")
        result.messages.append(f"no resistor bodies, {marker} never overlaps {strip}")
        return result
    if len(found) == 2:
        (first, short, _), (second, other, _) = found
        result.messages.append(f"the cell holds both {first} and {second}, so it is neither a {short} nor a "
                               f"{other} array")
        return result
    if len(found) == 3:
        result.messages.append(f"the cell holds {kinds[0][0]}, {kinds[1][0]} and {kinds[2][0]}, so it is not one "
                               "kind of array")
        return result

    kind = found[0][1]
    if kind == "pnp":
        return _pnp(layout, top, tech, emitters, groups, "B" if dummy is None else dummy, result)
    if kind == "resistor":
        return _resistor(layout, top, tech, bodies, "BODY" if dummy is None else dummy, result)
    dummy = "S" if dummy is None else dummy
    return _mos(layout, top, tech, gates, dummy, dummy if source is None else source, result)


def _pnp(layout, top, tech, emitters, groups, dummy, result):
    units = _units(layout, top, tech, emitters, (*groups, dummy), result.messages)
    for unit in units:
        if unit.net is None:
            result.messages.append(f"the unit at {_at(layout, unit.box)} um is on none of "
                                   f"{', '.join((*groups, dummy))}, so it is neither matched nor a dummy tied to {dummy}")
    _centroids(layout, tech, units, groups, emitters.bbox(), result)

    # dummies at both ends
    ends = (("row", "left", "right", lambda u: u.box.bottom, lambda u: u.box.top, lambda u: u.x2),
            ("column", "bottom", "top", lambda u: u.box.left, lambda u: u.box.right, lambda u: u.y2))
    for line, first, last, low, high, along in ends:
        for members in _lines(units, low, high, along):
            for end, unit in ((first, members[0]), (last, members[-1])):
                if unit.net in groups:
                    result.messages.append(f"no dummy at the {end} end of a {line}, the unit at "
                                           f"{_at(layout, unit.box)} um is on {unit.net}")

    result.passed = not result.messages
    return result


def _mos(layout, top, tech, gates, dummy, source, result):
    units = _mos_units(layout, top, tech, gates, dummy, source, result.messages)
    groups = sorted({unit.net for unit in units} - {None, dummy})
    if not groups:
        result.messages.append(f"no matched units, no unit has one terminal on {source} and the other on a labelled net")
    _centroids(layout, tech, units, groups, gates.bbox(), result)

    _row_ends(layout, units, dummy, result.messages)
    result.passed = not result.messages
    return result


def _resistor(layout, top, tech, bodies, dummy, result):
    units = _strips(layout, top, tech, bodies, dummy, result.messages)
    groups = sorted({unit.net for unit in units} - {None, dummy})
    if not groups:
        result.messages.append("no resistors, no strips join a pair of ports NAME_A and NAME_B")
    _centroids(layout, tech, units, groups, bodies.bbox(), result)
    _row_ends(layout, units, dummy, result.messages)
    result.passed = not result.messages
    return result


def _row_ends(layout, units, dummy, messages):
    for members in _lines(units, lambda u: u.box.bottom, lambda u: u.box.top, lambda u: u.x2):
        for end, unit in (("left", members[0]), ("right", members[-1])):
            if unit.net != dummy:
                messages.append(f"no dummy at the {end} end of a row, the unit at {_at(layout, unit.box)} um "
                                f"is {'on ' + unit.net if unit.net else 'in no group'}")


def _centroids(layout, tech, units, groups, array, result):
    centre = (array.left + array.right, array.bottom + array.top)
    limit = 2 * steps(layout, tech.grid, "manufacturing grid")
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


def _at(layout, box):
    return f"({um(layout, box.left + box.right, True)}, {um(layout, box.bottom + box.top, True)})"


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
            messages.append(f"the emitter at {_at(layout, box)} um joins {' and '.join(nets)}")
        units.append(Unit(box, nets[0] if nets else None))
    return units


def _mos_units(layout, top, tech, gates, dummy, source, messages):
    """Each MOS unit with its group, the dummy net, or None where it is neither (and then reported).

    Gates joined through uncontacted source or drain regions make one unit, so a series stack counts once, and
    the contacted regions along its edges are its terminals."""
    diffusion, poly = tech.role("nmos").recognition[:2]
    cut = next((names[1] for names in tech.connectivity if names[0] == diffusion), None)
    if cut is None:
        raise CheckError(f"{diffusion} is not a conductor in the technology's connectivity")

    # flattened so that every net is a net of the top cell
    top.flatten(True)
    source_drain = region(layout, top, tech, diffusion) - region(layout, top, tech, poly)
    cuts = region(layout, top, tech, cut)
    contacted = source_drain.overlapping(cuts)
    labels = _labels(layout, top, tech, diffusion, poly, contacted, gates)

    units = []
    for body in (gates + source_drain.not_overlapping(cuts)).merged().each():
        shape = db.Region(body)
        members = gates.overlapping(shape)
        if members.is_empty():
            continue
        edges = shape.edges()
        terminals = [labels.get(polygon, frozenset()) for polygon in contacted.interacting(shape).each()
                     if not (db.Region(polygon).edges() & edges).is_empty()]
        gate = {labels.get(polygon, frozenset()) for polygon in members.each()}
        box = members.bbox()
        units.append(Unit(box, _role(f"the unit at {_at(layout, box)} um", terminals, gate, dummy, source, messages)))
    return units


def _role(unit, terminals, gate, dummy, source, messages):
    if len(terminals) != 2:
        plural = "" if len(terminals) == 1 else "s"
        messages.append(f"{unit} has {len(terminals)} contacted source or drain region{plural} where it needs two")
        return None
    for label in (*terminals, *gate):
        if len(label) > 1:
            messages.append(f"{unit} joins {_name(label)}")
            return None

    first, second = (next(iter(label), None) for label in terminals)
    if first == second == dummy and gate == {frozenset((dummy,))}:
        return dummy
    other = {first, second} - {source}
    if source in (first, second) and len(other) == 1 and None not in other and dummy not in other:
        return other.pop()
    messages.append(f"{unit} has terminals on {' and '.join(sorted(map(_name, terminals)))} and its gate on "
                    f"{' and '.join(sorted(map(_name, gate)))}, so it is neither matched nor a dummy tied to {dummy}")
    return None


def _name(label):
    return " and ".join(sorted(label)) or "an unlabelled net"


def _labels(layout, top, tech, diffusion, poly, contacted, gates):
    """Label texts on the net of every contacted source or drain region and of every gate, keyed by polygon."""
    # diffusion conducts only beside the gates, and poly is joined through the diffusion's cut
    joins = [(poly, cut, upper) for lower, cut, upper in tech.connectivity if lower == diffusion]
    l2n, conductors = _extracted(layout, top, tech, diffusion, poly, joins)
    source_drain = conductors[diffusion]

    labels = {}
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net() if circuit else ():
        label = frozenset(name for name in net.name.split(",") if name)
        for polygon in contacted.overlapping(l2n.shapes_of_net(net, source_drain, True)).each():
            labels[polygon] = label
        for polygon in gates.overlapping(l2n.shapes_of_net(net, conductors[poly], True)).each():
            labels[polygon] = label
    return labels


def _strips(layout, top, tech, bodies, dummy, messages):
    """Each resistor strip with the name of its resistor, the dummy net, or None where it is neither (and then
    reported).

    Strips whose heads share nets form a graph, and every connected part of it not on the dummy net is one
    resistor, named by its two port labels. Strips in parallel or in series thus count as one resistor."""
    strip, marker = tech.role("resistor").recognition[:2]
    top.flatten(True)
    heads = (region(layout, top, tech, strip) - region(layout, top, tech, marker)).merged()
    owner, labels = _head_nets(layout, top, tech, heads)

    # classify every strip by the nets of its two heads
    boxes, roles, edges = [], [], {}
    for polygon in sorted(bodies.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = polygon.bbox()
        at = f"the strip at {_at(layout, box)} um"
        boxes.append(box)
        roles.append(None)
        ends = []
        for head in heads.interacting(db.Region(polygon)).each():
            if head not in owner:
                raise CheckError(f"the extraction put the contact head of {at} on no net")
            ends.append(owner[head])
        if len(ends) != 2:
            messages.append(f"{at} has {len(ends)} contact head{'' if len(ends) == 1 else 's'} where it needs two")
            continue
        first, second = ends
        tied = [dummy in labels[net] for net in ends]
        if all(tied):
            roles[-1] = dummy
        elif any(tied):
            on, other = (first, second) if tied[0] else (second, first)
            messages.append(f"{at} has one head on {_name(labels[on])} and the other on {_name(labels[other])}, so it "
                            f"is neither in a resistor nor a dummy tied to {dummy}")
        elif first == second:
            messages.append(f"{at} has both heads on {_name(labels[first])}, so it carries no current")
        else:
            edges[len(boxes) - 1] = (first, second)

    # connected parts of the strips' graph
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second in edges.values():
        parent[root(first)] = root(second)
    parts = {}
    for number, (first, _) in edges.items():
        parts.setdefault(root(first), []).append(number)

    named = {}
    for members in parts.values():
        at = _at(layout, boxes[members[0]])
        ends = [net for number in members for net in edges[number]]
        ports = sorted({net for net in ends if labels[net]}, key=lambda net: sorted(labels[net]))
        name = _port_name([labels[net] for net in ports])
        if name is None:
            texts = sorted(label for net in ports for label in labels[net])
            found = "the labels " + _series(texts) if texts else "no labels"
            messages.append(f"the group of {_count(len(members), 'strip')} that includes the one at {at} um carries "
                            f"{found}, where a resistor needs exactly two ports NAME_A and NAME_B")
        else:
            named.setdefault(name, []).append(at)
        for number in members:
            if any(not labels[net] and ends.count(net) < 2 for net in edges[number]):
                messages.append(f"the strip at {_at(layout, boxes[number])} um ends on a net that no other strip "
                                "or port reaches")
            roles[number] = name
    for name, places in named.items():
        if len(places) > 1:
            messages.append(f"{name} is drawn as {len(places)} separate groups of strips, with strips at "
                            f"{_series(places)} um")

    return [Unit(box, role) for box, role in zip(boxes, roles)]


def _head_nets(layout, top, tech, heads):
    """The net of every contact head, keyed by polygon, and the label texts on every net.

    The poly outside the resistor marker conducts and is contacted through the same cut as the lowest
    conductors of the technology's connectivity."""
    strip, marker = tech.role("resistor").recognition[:2]
    uppers = {upper for _, _, upper in tech.connectivity}
    joins = sorted({(strip, cut, upper) for lower, cut, upper in tech.connectivity if lower not in uppers})
    l2n, conductors = _extracted(layout, top, tech, strip, marker, joins)
    head_layer = conductors[strip]

    owner, labels = {}, {}
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net() if circuit else ():
        labels[net.cluster_id] = frozenset(name for name in net.name.split(",") if name)
        for polygon in heads.overlapping(l2n.shapes_of_net(net, head_layer, True)).each():
            owner[polygon] = net.cluster_id
    return owner, labels


def _port_name(ports):
    """NAME where the ports are exactly one net labelled NAME_A and one labelled NAME_B, else None."""
    if len(ports) != 2 or any(len(label) != 1 for label in ports):
        return None
    first, second = sorted(next(iter(label)) for label in ports)
    if first.endswith("_A") and second.endswith("_B") and first[:-2] == second[:-2] and first[:-2]:
        return first[:-2]
    return None


def _series(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _lines(units, low, high, along):
    """Rows or columns: units whose emitters, gates or bodies overlap across the line, ordered along it.

    Grouping by equal centres would put a unit moved by a grid step into a line of its own and blame a missing
    dummy, so units share a line when their boxes overlap."""
    lines, reach = [], None
    for unit in sorted(units, key=low):
        if lines and low(unit) < reach:
            lines[-1].append(unit)
            reach = max(reach, high(unit))
        else:
            lines.append([unit])
            reach = high(unit)
    return [sorted(members, key=along) for members in lines]


def _extracted(layout, top, tech, trimmed, by, joins):
    """The cell's nets, with `trimmed` conducting only outside `by` and the extra `joins` beside the technology's
    connectivity, labels from the technology's label layers. Returns the extractor and its conductors by name."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for names in (*tech.connectivity, (trimmed, by)):
        for name in names:
            if name not in layers:
                layers[name] = l2n.make_layer(index(layout, tech, name), name)
    part = layers[trimmed] - layers[by]
    l2n.register(part, f"{trimmed}_conducting")
    conductors = dict(layers, **{trimmed: part})
    for names in list(tech.connectivity) + [join for join in joins if join not in tech.connectivity]:
        for name in names:
            l2n.connect(conductors[name])
        lower, cut, upper = names
        l2n.connect(conductors[lower], conductors[cut])
        l2n.connect(conductors[cut], conductors[upper])
    for conductor, texts in tech.labels.items():
        for name in texts:
            l2n.connect(conductors[conductor], l2n.make_text_layer(index(layout, tech, name), name))
    l2n.extract_netlist()
    return l2n, conductors
