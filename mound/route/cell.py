import math

import klayout.db as db

from mound import route
from mound.blocks import render
from mound.layout import Canvas
from mound.primitives import abba_pair, bipolar_array, mirror

MARGIN = 6


def primitive(tech, name, instance):
    """The canvas and pins of one instance's primitive, drawn at its parameters."""
    params = dict(instance.params)
    if instance.primitive == "bipolar_array":
        canvas, _text, _units, pins = bipolar_array.build(tech, params["tiles"], name, params.get("ratio", 8))
        return canvas, pins
    if instance.primitive == "mirror":
        array, _text, _plan = mirror.draw(tech, name, **params)
        return array.canvas, array.pins
    if instance.primitive == "abba_pair":
        array, _text = abba_pair.draw(tech, name, **params)
        return array.canvas, array.pins
    raise route.RoutingError(f"instance {instance.name} is of {instance.primitive!r}, which the router's cell cannot draw")


def _box(canvas):
    box = canvas.cell.dbbox()
    return box.left, box.bottom, box.right, box.top


def place(tech, block, drawn):
    """Each instance's transform as (mirrored, dx, dy) in um, whole tracks, from the block's placements."""
    track = tech.routing.pitch_x
    up = lambda value: round(math.ceil(value / track - 1e-9) * track, 6)
    down = lambda value: round(math.floor(value / track + 1e-9) * track, 6)
    near = lambda value: round(round(value / track) * track, 6)
    placed, boxes, axis = {}, {}, None

    def extent(name):
        x0, y0, x1, y1 = _box(drawn[name][0])
        mirrored, dx, dy = placed[name]
        xs = (dx - x1, dx - x0) if mirrored else (x0 + dx, x1 + dx)
        return xs[0], y0 + dy, xs[1], y1 + dy

    for name, rule in block.placements.items():
        if name not in drawn:
            raise route.RoutingError(f"the placement names {name}, which is no instance of {block.name}")
        x0, y0, x1, y1 = _box(drawn[name][0])
        if "at" in rule:
            placed[name] = (False, rule["at"][0] * track, rule["at"][1] * track)
        elif "right_of" in rule:
            other = boxes[rule["right_of"]]
            dx = up(other[2] + rule["gap"] * track - x0)
            dy = near((other[1] + other[3]) / 2 - (y0 + y1) / 2)
            placed[name] = (False, dx, dy)
        elif "above" in rule:
            other = boxes[rule["above"]]
            axis = near((other[0] + other[2]) / 2)
            dy = up(other[3] + rule["gap"] * track - y0)
            apart = rule.get("apart", 1) * track
            dx = down(axis - apart - x1) if rule.get("side", -1) < 0 else up(axis + apart - x0)
            placed[name] = (False, dx, dy)
        elif "mirror_of" in rule:
            if axis is None:
                raise route.RoutingError(f"{name} mirrors {rule['mirror_of']}, which has no axis to mirror about")
            _, dx, dy = placed[rule["mirror_of"]]
            placed[name] = (True, round(2 * axis - dx, 6), dy)
        else:
            raise route.RoutingError(f"the placement of {name} is none of at, right_of, above or mirror_of: {rule}")
        boxes[name] = extent(name)
    missing = [instance.name for instance in block.instances if instance.name not in placed]
    if missing:
        raise route.RoutingError(f"{block.name} places none of {', '.join(missing)}")
    return placed, boxes, axis


def build(tech, block):
    """Layout, netlist and routing report of a block of placed primitives joined by the router.

    Routing is done in full before anything is drawn, so a net that cannot be routed leaves no layout."""
    track = tech.routing.pitch_x
    drawn = {instance.name: primitive(tech, f"{block.name}_{instance.name}", instance) for instance in block.instances}
    placed, boxes, axis = place(tech, block, drawn)

    # pins of the nets, at their places in the cell
    ends = {}
    for instance in block.instances:
        mirrored, dx, dy = placed[instance.name]
        pins = drawn[instance.name][1]
        for port, net in instance.pins.items():
            if port not in pins:
                raise route.RoutingError(f"{instance.name} has no pin {port} for net {net}")
            x, y = pins[port]
            ends.setdefault(net, []).append((round(dx - x if mirrored else x + dx, 6), round(y + dy, 6)))

    x0 = min(box[0] for box in boxes.values()) - MARGIN * track
    y0 = min(box[1] for box in boxes.values()) - MARGIN * track
    x1 = max(box[2] for box in boxes.values()) + MARGIN * track
    y1 = max(box[3] for box in boxes.values()) + MARGIN * track
    area = (x0, y0, x1, y1)
    edges = _edges(tech, area, axis, block.constraints.get("edge", {}))

    blockages = _blockages(tech, drawn, placed)
    supplies = set(block.constraints.get("supplies", ()))
    nets = [route.Net(net, tuple(points), net in supplies, tuple(edges.get(net, ())))
            for net, points in ends.items()]
    pairs = [route.Pair(first, second, axis) for first, second in block.constraints.get("symmetric", ())]
    router = route.Router(tech, area, blockages)
    paths = router.route(nets, pairs)

    # the cell: the primitives as instances, then the router's shapes and the ports' labels
    canvas = Canvas.new(tech, block.name)
    for instance in block.instances:
        source = drawn[instance.name][0]
        child = canvas.layout.create_cell(source.cell.name)
        child.copy_tree(source.cell)
        mirrored, dx, dy = placed[instance.name]
        transform = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, db.Vector(canvas.dbu(dx), canvas.dbu(dy)))
        canvas.cell.insert(db.CellInstArray(child.cell_index(), transform))
    route.draw(canvas, router.grid, paths)
    lower = router.grid.layers[0]
    for path in paths:
        if path.net.name in block.ports:
            x, y = router.grid.point(*path.pins[0][1:])
            canvas.label(f"{lower}_pin", path.net.name, x, y)
            canvas.label(f"{lower}_label", path.net.name, x, y)
            canvas.centred(f"{lower}_pin", x, y, tech.rule(f"{lower}_width"), tech.rule(f"{lower}_width"))
    rows = route.report(router.grid, paths)
    return canvas, render(tech, block), rows, router.grid


def _blockages(tech, drawn, placed):
    """Boxes that the placed primitives draw on the router's layers, in the cell's coordinates."""
    found = {}
    for name, (canvas, _pins) in drawn.items():
        mirrored, dx, dy = placed[name]
        for layer in tech.router_layers:
            shapes = db.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))
            for box in (shape.bbox() for shape in shapes.each()):
                x0, y0, x1, y1 = (value * canvas.layout.dbu for value in (box.left, box.bottom, box.right, box.top))
                xs = (dx - x1, dx - x0) if mirrored else (x0 + dx, x1 + dx)
                found.setdefault(layer, []).append((xs[0], y0 + dy, xs[1], y1 + dy))
    return found


def _edges(tech, area, axis, edge):
    """Ports at the cell's edge, one track inside the routing area, on the grid."""
    track = tech.routing.pitch_x
    x0, y0, x1, y1 = (round(math.ceil(area[0] / track) * track, 6), round(math.ceil(area[1] / track) * track, 6),
                      round(math.floor(area[2] / track) * track, 6), round(math.floor(area[3] / track) * track, 6))
    middle = round(round((y0 + y1) / 2 / track) * track, 6)
    found = {}
    for net, (side, offset) in edge.items():
        if side == "top":
            found[net] = [(round(axis + offset * track, 6), round(y1 - track, 6))]
        elif side == "bottom":
            found[net] = [(round(axis + offset * track, 6), round(y0 + track, 6))]
        elif side == "right":
            found[net] = [(round(x1 - track, 6), round(middle + offset * track, 6))]
        elif side == "left":
            found[net] = [(round(x0 + track, 6), round(middle + offset * track, 6))]
        else:
            raise route.RoutingError(f"port {net} is on side {side!r}, none of top, bottom, left or right")
    return found
