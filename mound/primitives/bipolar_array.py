import dataclasses
import math

import klayout.db as db

from mound.devices import sky130_pnp, tap
from mound.layout import Canvas
from mound.netlist import render
from mound.primitives import guard_ring

PORTS = ("E1", "E2", "B", "C", "VDD")

# The array's ports for each kind of unit, and what each port is to a core that uses the array as two diodes to a
# common node: the diode node of Q1 and that of Q2, the common node, and the supply. A SKY130 pnp is a diode from its
# emitter to its base and collector (the substrate). An SG13G2 npn whose collector is tied to its base is a diode from
# collector to emitter, with its substrate terminal BN beside the emitter. Dummies sit with every terminal on the
# common node, so they carry no current.
DIODE_PORTS = {
    "pnp": {"E1": "q1", "E2": "q2", "B": "common", "C": "common", "VDD": "supply"},
    "npn": {"C1": "q1", "C2": "q2", "E": "common", "BN": "common"},
}
STRAP = 0.32
# a pin is long enough along x for a via2 from above to keep via2.4a
PIN_X = 0.37


@dataclasses.dataclass(frozen=True)
class Unit:
    role: str
    column: int
    row: int
    x: float
    y: float

    @property
    def emitter_net(self):
        return {"q1": "E1", "q2": "E2", "dummy": "B"}[self.role]


def roles(tiles, ratio=8):
    """Role of every unit on the grid: a dummy ring around tiles of 3x3, each with Q1 in its centre.

    Each tile keeps `ratio` of the eight units around its Q1 as Q2, counted clockwise from its lower left
    corner, and the rest are dummies."""
    if not 1 <= ratio <= 8:
        raise ValueError(f"a tile holds 1 to 8 Q2 units, not {ratio}")
    around = [(0, 0), (0, 1), (0, 2), (1, 2), (2, 2), (2, 1), (2, 0), (1, 0)]
    columns, rows = 3 * tiles[0] + 2, 3 * tiles[1] + 2
    grid = {}
    for row in range(rows):
        for column in range(columns):
            if row in (0, rows - 1) or column in (0, columns - 1):
                grid[column, row] = "dummy"
            elif (column - 1) % 3 == 1 and (row - 1) % 3 == 1:
                grid[column, row] = "q1"
            elif around.index(((column - 1) % 3, (row - 1) % 3)) < ratio:
                grid[column, row] = "q2"
            else:
                grid[column, row] = "dummy"
    return grid, columns, rows


def unit_pitch(tech):
    """Unit pitch: two collector rings and the tap space between them, raised to whole routing tracks."""
    shape = sky130_pnp.geometry(tech)
    least = 2 * (shape.collector_inner + tap.min_width(tech, "p")) + tech.rule("difftap_space")
    track = tech.routing.pitch_x
    return round(math.ceil(least / track - 1e-9) * track, 6)


def place(tech, tiles, centre, ratio=8):
    grid, columns, rows = roles(tiles, ratio)
    pitch = unit_pitch(tech)
    units = []
    for (column, row), role in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0])):
        x = centre[0] + (column - (columns - 1) / 2) * pitch
        y = centre[1] + (row - (rows - 1) / 2) * pitch
        units.append(Unit(role, column, row, tech.snap(x), tech.snap(y)))
    return units, columns, rows, pitch


def kind(tech):
    """npn where the kit's bipolar unit runs with its collector tied to its base, pnp otherwise."""
    return "npn" if "collector_tied_to" in tech.role("bipolar").params else "pnp"


def ports(tech):
    return tuple(DIODE_PORTS[kind(tech)])


def diode_pins(tech, q1, q2, common, supply):
    """The net on each port of the array, for a core that needs Q1 as a diode from q1 to common and Q2 from q2."""
    nets = {"q1": q1, "q2": q2, "common": common, "supply": supply}
    return {port: nets[meaning] for port, meaning in DIODE_PORTS[kind(tech)].items()}


def netlist(tech, tiles=(1, 1), ratio=8, name="bipolar_array"):
    """The array's netlist alone, in the order that the layout places its units."""
    grid, _columns, _rows = roles(tiles, ratio)
    units = [Unit(role, column, row, 0.0, 0.0) for (column, row), role in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0]))]
    device = tech.role("bipolar")
    if kind(tech) == "npn":
        found, params = _instances(units, _npn_pins), _npn_params(tech, device)
    else:
        found, params = _instances(units, _pnp_pins), ""
    return render("bipolar_array.spice.j2", name=name, tiles=tiles[0] * tiles[1], ports=ports(tech),
                  model=device.model, params=params, units=found)


def _npn_params(tech, device):
    """One emitter of the kit's smallest size, as the sizing swept it, written as the kit's LVS netlist writes it."""
    width, length = device.params["emitter"]
    nx = device.params["nx"][0]
    heating = "" if device.params.get("self_heating", True) else " selft=0"
    return f" Nx={nx} le={length:g}{tech.size_suffix} we={width:g}{tech.size_suffix}{heating}"


def _npn_pins(unit):
    """c b e bn: Q1 and Q2 with the collector on the base, dummies with every pin on E."""
    node = {"q1": "C1", "q2": "C2", "dummy": "E"}[unit.role]
    return (node, node, "E", "BN")


def _pnp_pins(unit):
    return ("C", "B", unit.emitter_net)


def build(tech, tiles=(1, 1), name="bipolar_array", ratio=8):
    shape = sky130_pnp.geometry(tech)
    track = tech.routing.pitch_x
    ring_width = 0.6
    pitch = unit_pitch(tech)
    collector_width = tech.snap((pitch - tech.rule("difftap_space")) / 2 - shape.collector_inner)
    _, columns, rows = roles(tiles, ratio)

    # the array's half size out to the n-tap ring, so that its centre can sit on a routing grid point
    half_x = (columns - 1) / 2 * pitch + shape.collector_inner + collector_width
    half_y = (rows - 1) / 2 * pitch + shape.collector_inner + collector_width
    outer_gap = tech.rule("difftap_space") + ring_width + tech.rule("ptap_space_nwell") + tech.rule("nwell_enclose_ntap") + ring_width
    margin = outer_gap + 6 * track
    centre = (math.ceil((half_x + margin) / track) * track, math.ceil((half_y + margin) / track) * track)
    centre = (round(centre[0], 6), round(centre[1], 6))

    canvas = Canvas.new(tech, name)
    units, columns, rows, pitch = place(tech, tiles, centre, ratio)

    # units and their collector rings
    for unit in units:
        sky130_pnp.draw(canvas, unit.x, unit.y, emitter_to_base=unit.role == "dummy")
        c = shape.collector_inner
        guard_ring.draw(canvas, "p", (unit.x - c, unit.y - c, unit.x + c, unit.y + c), collector_width, implant=False)

    left = min(unit.x for unit in units) - shape.collector_inner - collector_width
    right = max(unit.x for unit in units) + shape.collector_inner + collector_width
    bottom = min(unit.y for unit in units) - shape.collector_inner - collector_width
    top = max(unit.y for unit in units) + shape.collector_inner + collector_width
    canvas.box("pnp_marker", left, bottom, right, top)

    # guard rings: p-tap collector ring, then an n-tap ring in its own well
    space = tech.rule("difftap_space")
    p_ring = guard_ring.draw(canvas, "p", (left - space, bottom - space, right + space, top + space), ring_width, implant=False)
    well_gap = tech.rule("ptap_space_nwell") + tech.rule("nwell_enclose_ntap")
    n_inner = tuple(value + sign * well_gap for value, sign in zip(p_ring.outer, (-1, -1, 1, 1)))
    n_ring = guard_ring.draw(canvas, "n", n_inner, ring_width)

    # collector mesh: psdm, li1 and met1 joined over the whole array
    grow = tech.rule("implant_enclose_difftap")
    px0, py0, px1, py1 = p_ring.outer
    holes = db.Region()
    for unit in units:
        h = shape.collector_inner
        holes.insert(db.Box(canvas.dbu(unit.x - h), canvas.dbu(unit.y - h), canvas.dbu(unit.x + h), canvas.dbu(unit.y + h)))
    implant_holes = holes.sized(-canvas.dbu(grow))
    outline = db.Region(db.Box(canvas.dbu(px0 - grow), canvas.dbu(py0 - grow), canvas.dbu(px1 + grow), canvas.dbu(py1 + grow)))
    canvas.region("psdm", outline - implant_holes)
    mesh = db.Region(db.Box(canvas.dbu(px0), canvas.dbu(py0), canvas.dbu(px1), canvas.dbu(py1))) - holes
    canvas.region("li1", mesh)
    canvas.region("met1", mesh)

    straps = _straps(canvas, units, shape)
    pins = _bars_and_pins(canvas, straps, n_ring, p_ring, track)

    text = netlist(tech, tiles, ratio, name)
    return canvas, text, units, pins


def _instances(units, pins):
    counts = {}
    found = []
    for unit in units:
        prefix = {"q1": "XQ1", "q2": "XQ2", "dummy": "XD"}[unit.role]
        counts[prefix] = counts.get(prefix, 0) + 1
        found.append({"instance": f"{prefix}_{counts[prefix]}", "pins": pins(unit)})
    return found


def strap_offsets(tech):
    """x of each net's met2 strap from a unit's centre, on whole tracks: emitters over the pad, the base over its ring."""
    track = tech.routing.pitch_x
    shape = sky130_pnp.geometry(tech)
    base = round(round((shape.base_inner + shape.base_outer) / 2 / track) * track, 6)
    return {"E1": -track, "E2": track, "B": base}


def _straps(canvas, units, shape):
    """Vertical met2 straps: one for the bases of each column and one for each emitter net that the column holds.

    An emitter strap runs over the column's other units too, with vias only on its own net's pads."""
    tech = canvas.tech
    via, space = tech.rule("via_size"), tech.rule("via_space")
    offsets = strap_offsets(tech)
    straps = {}
    for unit in units:
        nets = ["B"] + ([unit.emitter_net] if unit.role != "dummy" else [])
        for net in nets:
            x = tech.snap(unit.x + offsets[net])
            straps.setdefault((net, x), []).append(unit)
    found = []
    for (net, x), members in sorted(straps.items()):
        for unit in members:
            if net == "B":
                reach = shape.base_inner - 0.1
            else:
                reach = shape.emitter_met1 - tech.rule("met1_enclose_via") - 0.1
            canvas.cuts("via", x - via / 2, unit.y - reach, x + via / 2, unit.y + reach, via, space, along="y")
        end = shape.base_outer if net == "B" else shape.emitter_met1
        found.append((net, x, min(unit.y for unit in members) - end, max(unit.y for unit in members) + end))
    return found


def _bars_and_pins(canvas, straps, n_ring, p_ring, track):
    """met1 bars outside the rings join the straps of each net: E2 then E1 above the array, B below it."""
    tech = canvas.tech
    via = tech.rule("via_size")
    clear = tech.rule("met1_space") + STRAP / 2
    above = math.ceil((n_ring.outer[3] + clear) / track) * track
    below = math.floor((n_ring.outer[1] - clear) / track) * track
    rows = {"E2": round(above, 6), "E1": round(above + 2 * track, 6), "B": round(below, 6)}
    leftmost = min(strap[1] for strap in straps)
    pin_x = round(math.floor((leftmost - 2 * track) / track) * track, 6)
    pins = {}
    for net, y in rows.items():
        xs = [strap[1] for strap in straps if strap[0] == net]
        canvas.box("met1", pin_x - STRAP / 2, y - STRAP / 2, max(xs) + STRAP / 2, y + STRAP / 2)
        for name, x, low, high in straps:
            if name != net:
                continue
            if net == "B":
                canvas.box("met2", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, high)
            else:
                canvas.box("met2", x - STRAP / 2, low, x + STRAP / 2, y + STRAP / 2)
            canvas.centred("via", x, y, via, via)
        canvas.centred("via", pin_x, y, via, via)
        canvas.pin("met2", net, pin_x, y, PIN_X, STRAP)
        pins[net] = (pin_x, y)

    for ring, net in ((p_ring, "C"), (n_ring, "VDD")):
        pins[net] = ring_pin(canvas, ring, net)
    return pins


def ring_pin(canvas, ring, net):
    """A met2 pin on the routing grid by the left side of a ring, joined by met2 to a via down to the ring's met1
    in the middle of the side."""
    tech = canvas.tech
    track = tech.routing.pitch_x
    via = tech.rule("via_size")
    landing = via + 2 * tech.rule("met1_enclose_via")
    middle = tech.snap(ring.outer[0] + ring.width / 2)
    x = round(round(middle / track) * track, 6)
    y = guard_ring.grid_point_inside(ring.inner[1], ring.inner[3], track, landing)
    canvas.centred("via", middle, y, via, via)
    canvas.box("met2", min(middle, x) - PIN_X / 2, y - STRAP / 2, max(middle, x) + PIN_X / 2, y + STRAP / 2)
    canvas.pin("met2", net, x, y, PIN_X, STRAP)
    return x, y
