"""Routing time of the router's test cell and of cases the size of bor33 on SKY130, printed as a table.

    build/venv/bin/python -m studies.route_benchmark
"""
import contextlib
import math
import random
import time

import klayout.db as db

from mound import build, route
from mound import tech as kits
from mound.blocks import bor33, routed
from mound.layout import Canvas
from mound.primitives import mos_device
from mound.route import cell

KIT = "sky130"
GAP = 12
MARGIN = 6
SEED = 1
SUPPLIES = ("VDD", "VSS")

# bor33's instances by rows from the bottom, left to right, GAP tracks apart
ROWS = (
    ("bipolar", "core_resistors", "pg_mirror", "pg_cap", "divider"),
    ("a1_pair", "comparator_pair", "release_cap", "trigger_cap"),
    ("a1_load", "comparator_load", "release_source"),
    ("nb_mirror", "o1_cap", "startup_kick", "startup_diode", "startup_sink"),
    ("startup_pullup",),
    ("a1_second", "startup_source", "startup_source_diode", "startup_source_out", "switch", "switch_dummy_tap",
     "switch_dummy_h", "second_stage"),
    ("decision_triggerp1", "decision_triggerp2", "decision_triggern2", "decision_triggern1", "decision_triggerpf",
     "decision_triggernf", "decision_buffern", "decision_bufferp", "release_reset", "release_hold",
     "release_triggerp1", "release_triggerp2", "release_triggern2", "release_triggern1", "release_triggerpf",
     "release_triggernf", "output_n", "output_p"),
)


class Stopwatch:
    def __init__(self):
        self.seconds = 0.0

    @contextlib.contextmanager
    def running(self):
        start = time.perf_counter()
        try:
            yield
        finally:
            self.seconds += time.perf_counter() - start


@contextlib.contextmanager
def timing_routes(watch):
    """Router.route timed into watch while the block runs, for a build that calls it from inside."""
    original = route.Router.route

    def timed(self, *args, **kwargs):
        with watch.running():
            return original(self, *args, **kwargs)

    route.Router.route = timed
    try:
        yield
    finally:
        route.Router.route = original


def labelled_pins(tech, canvas):
    """Pin texts of a drawn cell on the primitives' top metal, by name."""
    layer = canvas.index(f"{tech.primitive_top}_pin")
    pins = {}
    for shape in canvas.cell.shapes(layer).each():
        if shape.is_text():
            point = shape.text.trans.disp
            pins[shape.text.string] = (round(point.x * tech.dbu, 6), round(point.y * tech.dbu, 6))
    return pins


def draw_instances(tech, block):
    """Each instance's canvas and pins by the instance's own port names, at the sizes the block gives."""
    cells = build.block_cells(tech, block)
    drawn = {}
    for instance in block.instances:
        name = f"{block.name}_{instance.name}"
        if instance.primitive in ("bipolar_array", "mirror", "abba_pair"):
            drawn[instance.name] = cell.primitive(tech, name, instance)
        elif name in cells:
            canvas, _text = cells[name](tech)
            drawn[instance.name] = canvas, labelled_pins(tech, canvas)
        else:
            # loose devices that block_cells leaves to the MOS body are drawn as it draws startup_pullup
            array, _text = mos_device.draw(tech, name, instance.primitive, instance.params["width"],
                                           instance.params["length"])
            drawn[instance.name] = array.canvas, array.pins
        canvas, pins = drawn[instance.name]
        missing = [port for port in instance.pins if port.upper() not in pins and port not in pins]
        if missing:
            raise route.RoutingError(f"{instance.name} has no pin for {', '.join(missing)}")
    return drawn


def place_rows(tech, block, drawn, rows=ROWS):
    """Offsets (dx, dy) in um of the instances in rows, on whole tracks."""
    listed = [name for names in rows for name in names]
    names = [instance.name for instance in block.instances]
    twice = sorted({name for name in listed if listed.count(name) > 1})
    unknown = [name for name in listed if name not in names]
    missing = [name for name in names if name not in listed]
    if twice or unknown or missing:
        raise route.RoutingError(f"the rows of {block.name} list twice: {', '.join(twice) or 'none'}; "
                                 f"list no instance: {', '.join(unknown) or 'none'}; "
                                 f"leave out: {', '.join(missing) or 'none'}")
    track = tech.routing.pitch_x
    up = lambda value: round(math.ceil(value / track - 1e-9) * track, 6)
    placed, bottom = {}, 0.0
    for names in rows:
        left, top = 0.0, bottom
        for name in names:
            box = drawn[name][0].cell.dbbox()
            dx, dy = up(left - box.left), up(bottom - box.bottom)
            placed[name] = (dx, dy)
            left = dx + box.right + GAP * track
            top = max(top, dy + box.top)
        bottom = top + GAP * track
    return placed


def placed_pins(block, drawn, placed):
    """Every pin in the cell as (instance, net, point)."""
    found = []
    for instance in block.instances:
        pins = drawn[instance.name][1]
        dx, dy = placed[instance.name]
        for port, net in instance.pins.items():
            x, y = pins[port] if port in pins else pins[port.upper()]
            found.append((instance.name, net, (round(x + dx, 6), round(y + dy, 6))))
    return found


def block_nets(pins):
    """The block's own nets, with VDD and VSS as supplies."""
    points = {}
    for _instance, net, point in pins:
        points.setdefault(net, []).append(point)
    return [route.Net(net, tuple(found), net in SUPPLIES) for net, found in points.items()]


def paired_nets(pins, seed):
    """VDD and VSS as in the block, and every other pin joined to one pin of another instance, drawn at random."""
    nets = [route.Net(supply, tuple(point for _, net, point in pins if net == supply), True) for supply in SUPPLIES]
    left = [(instance, point) for instance, net, point in pins if net not in SUPPLIES]
    random.Random(seed).shuffle(left)
    groups = []
    while left:
        instance, point = left.pop()
        other = next((found for found in left if found[0] != instance), None)
        if other is None:
            if not groups:
                raise route.RoutingError(f"the pins of {instance} have no pin of another instance to join")
            groups[-1].append(point)
            continue
        left.remove(other)
        groups.append([point, other[1]])
    nets += [route.Net(f"N{number}", tuple(points)) for number, points in enumerate(groups)]
    return nets


def area(tech, drawn, placed):
    track = tech.routing.pitch_x
    boxes = []
    for name, (dx, dy) in placed.items():
        box = drawn[name][0].cell.dbbox()
        boxes.append((box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))
    return (min(box[0] for box in boxes) - MARGIN * track, min(box[1] for box in boxes) - MARGIN * track,
            max(box[2] for box in boxes) + MARGIN * track, max(box[3] for box in boxes) + MARGIN * track)


def assemble(tech, name, drawn, placed, grid, paths):
    canvas = Canvas.new(tech, name)
    for instance, (dx, dy) in placed.items():
        source = drawn[instance][0]
        child = canvas.layout.create_cell(source.cell.name)
        child.copy_tree(source.cell)
        canvas.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(canvas.dbu(dx), canvas.dbu(dy)))))
    route.draw(canvas, grid, paths)
    return canvas


def routed_cell(tech):
    routing, whole = Stopwatch(), Stopwatch()
    with timing_routes(routing), whole.running():
        _canvas, _text, rows, grid = cell.build(tech, routed.describe())
    pins = sum(len(instance.pins) for instance in routed.describe().instances)
    return {"case": "routed_cell", "nets": len(rows), "pins": pins, "nodes": grid.size, "route": routing.seconds,
            "build": whole.seconds, "outcome": "routed"}


def bor33_case(tech, label, make_nets):
    block = bor33.describe(tech.name)
    routing, whole = Stopwatch(), Stopwatch()
    result = {"case": label}
    with whole.running():
        drawn = draw_instances(tech, block)
        placed = place_rows(tech, block, drawn)
        pins = placed_pins(block, drawn, placed)
        nets = make_nets(pins)
        router = route.Router(tech, area(tech, drawn, placed))
        result.update(nets=len(nets), pins=sum(len(net.pins) for net in nets), nodes=router.grid.size)
        try:
            with routing.running():
                paths = router.route(nets)
        except route.RoutingError as error:
            result["outcome"] = f"RoutingError: {error}"
        else:
            assemble(tech, f"{label}_cell", drawn, placed, router.grid, paths)
            result["outcome"] = "routed"
    result.update(route=routing.seconds, build=whole.seconds)
    return result


def main():
    tech = kits.get(KIT)
    results = [routed_cell(tech),
               bor33_case(tech, "bor33_nets", block_nets),
               bor33_case(tech, f"paired_seed{SEED}", lambda pins: paired_nets(pins, SEED))]
    print(f"{'case':<16}{'nets':>6}{'pins':>6}{'grid nodes':>12}{'route (s)':>11}{'build (s)':>11}  outcome")
    for found in results:
        print(f"{found['case']:<16}{found['nets']:>6}{found['pins']:>6}{found['nodes']:>12}{found['route']:>11.2f}"
              f"{found['build']:>11.2f}  {found['outcome']}")


if __name__ == "__main__":
    main()
