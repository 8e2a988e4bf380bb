import dataclasses
import math

from mound.devices import sky130_mos, tap
from mound.devices.sky130_mos import Finger
from mound.layout import Canvas
from mound.primitives import guard_ring

BUS = 0.28
RING = 0.6
PIN = 0.28
# a pin is long enough along x for a via2 from above to keep via2.4a
PIN_X = 0.37


@dataclasses.dataclass
class Array:
    """A drawn MOS array: its rows with their origins, and the pin of every port."""

    canvas: Canvas
    rows: list
    origins: list
    pins: dict
    ring: object


def grid_up(value, pitch):
    return round(math.ceil(value / pitch - 1e-9) * pitch, 6)


def grid_down(value, pitch):
    return round(math.floor(value / pitch + 1e-9) * pitch, 6)


def draw(tech, name, rows, role, source, body, bar_net, down=(), order=(), upper_net=None):
    """Draw rows of fingers as one array inside a guard ring of the body's tap.

    `rows` are sky130_mos.Row objects, drawn top to bottom, each centred on the same vertical axis. Gates on
    `bar_net` are joined by a poly bar below their row, and those on `upper_net` by one above it. Strips on a net in `down` reach a met2 bus below the row,
    every other strip one above it. Every net is carried to a met1 track left of the array, where its pin sits on
    met2 on the routing grid; `order` lists the nets of the tracks from the left, the rest follow by name."""
    canvas = Canvas.new(tech, name)
    track = tech.routing.pitch_x
    width = rows[0].fingers[0].width
    where = sky130_mos.vertical(tech, width)
    via = tech.rule("via_size")

    # nets above and below the rows
    up_nets = _ordered({s.net for row in rows for s in row.strips if s.contacted and s.net not in down}, order)
    down_nets = _ordered({s.net for row in rows for s in row.strips if s.contacted and s.net in down}, order)

    # row frame: buses on whole tracks, the diffusion between the buses below and above
    below = len(down_nets)
    diff_bottom = tech.snap(-where.bar_bottom + 0.3 + max(0, below - 1) * track)
    top_poly = where.upper_top if upper_net else where.head_top
    first_up = grid_up(diff_bottom + top_poly + 0.3, track)
    pitch = round(first_up + len(up_nets) * track, 6)
    if not up_nets:
        pitch = grid_up(diff_bottom + top_poly + 0.5, track)

    # tracks left of the array, every net that has a bus or a bar
    nets = _ordered(set(up_nets) | set(down_nets) | {bar_net} | ({upper_net} if upper_net else set()), order)
    busless = [net for net in nets if net not in up_nets and net not in down_nets]
    nets = busless + [net for net in nets if net not in busless]
    widest = max(row.width for row in rows)
    half = widest / 2
    left_edge = -half
    tracks = {}
    first_track = grid_down(left_edge - 1.0, track)
    for index, net in enumerate(reversed(nets)):
        # two grid steps apart, so that no two ports' pins sit on neighbouring grid points
        tracks[net] = round(first_track - 2 * index * track, 6)

    # rows, top to bottom
    origins, bus_rows = [], []
    span = {net: [math.inf, -math.inf] for net in nets}
    count = len(rows)
    for index, row in enumerate(rows):
        base = round((count - 1 - index) * pitch, 6)
        x0 = round(-row.width / 2, 6)
        y0 = round(base + diff_bottom, 6)
        origins.append((x0, y0))
        columns = sky130_mos.draw_row(canvas, row, x0, y0, role, bar_net, upper_net)

        # buses and the strips' met1
        buses = {net: round(base + position * track, 6) for position, net in enumerate(down_nets)}
        buses.update({net: round(base + first_up + position * track, 6) for position, net in enumerate(up_nets)})
        used = {}
        bus_rows.append((buses, used))
        for strip_index, (x, _y) in columns.items():
            strip = row.strips[strip_index]
            y = buses[strip.net]
            low, high = _met1_span(tech, y0, width)
            canvas.box("met1", x - 0.115, min(low, y - 0.16), x + 0.115, max(high, y + 0.16))
            _via(canvas, x, y)
            used.setdefault(strip.net, []).append(x)
        for net, xs in used.items():
            y = buses[net]
            canvas.box("met2", tracks[net] - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)
            _via(canvas, tracks[net], y)
            span[net] = [min(span[net][0], y), max(span[net][1], y)]

        # gate bars with their contacts on the tracks
        for net, low, high in ((bar_net, where.bar_bottom, where.bar_top), (upper_net, where.upper_bottom, where.upper_top)):
            bar_gates = [gate for gate in row.gates if net and gate.finger.gate == net]
            if not bar_gates:
                continue
            x = tracks[net]
            bottom, top = y0 + low, y0 + high
            canvas.box("poly", x - 0.2, bottom, x0 + max(gate.x1 for gate in bar_gates), top)
            middle = tech.snap((bottom + top) / 2)
            _poly_contact(canvas, x, middle)
            span[net] = [min(span[net][0], middle), max(span[net][1], middle)]

    # tracks, and the pin of every net on its track
    pins = {}
    for net in nets:
        x = tracks[net]
        if net in busless:
            # neighbouring tracks' pins step up a track each, so that their pads keep m2.2
            y = round((count - 1) * pitch + busless.index(net) * track, 6)
            _via(canvas, x, y)
            canvas.box("met2", x - PIN_X / 2, y - PIN / 2, x + PIN_X / 2, y + PIN / 2)
        else:
            y = next(buses[net] for buses, used in bus_rows if net in used)
        low, high = min(span[net][0], y), max(span[net][1], y)
        canvas.box("met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        canvas.pin("met2", net, x, y, PIN_X, PIN)
        pins[net] = (x, y)

    ring = _ring(canvas, role, body, pins)
    if body in tracks:
        # the body is also a net of the strips: its track runs down into the ring's met1
        x = tracks[body]
        canvas.box("met1", x - 0.13, ring.outer[1], x + 0.13, pins[body][1])
    return Array(canvas, rows, origins, pins, ring)


def _ordered(nets, order):
    return [net for net in order if net in nets] + sorted(net for net in nets if net not in order)


def _met1_span(tech, y0, width):
    """met1 over a strip's mcon column, with the end enclosure the column needs."""
    low, high = y0 + tech.rule("licon_space_gate") + 0.005, y0 + width - tech.rule("licon_space_gate") - 0.005
    start, end = sky130_mos._span(low, high, tech.rule("mcon_size"), tech.rule("mcon_space"))
    enclose = tech.rule("met1_enclose_mcon")
    return start - enclose, end + enclose


def _via(canvas, x, y):
    tech = canvas.tech
    size = tech.rule("via_size")
    canvas.centred("via", x, y, size, size)
    canvas.centred("met1", x, y, size + 2 * tech.rule("met1_enclose_via_all"), size + 2 * tech.rule("met1_enclose_via"))
    canvas.centred("met2", x, y, size + 2 * tech.rule("met2_enclose_via"), size + 2 * tech.rule("met2_enclose_via_all"))


def _poly_contact(canvas, x, y):
    """licon on poly with its npc, li1 and an mcon up to met1, all centred on (x, y)."""
    tech = canvas.tech
    licon, mcon = tech.rule("licon_size"), tech.rule("mcon_size")
    canvas.centred("licon", x, y, licon, licon)
    around = tech.rule("npc_enclose_licon")
    canvas.centred("npc", x, y, licon + 2 * around, licon + 2 * around)
    canvas.centred("li1", x, y, licon, licon + 2 * tech.rule("li1_enclose_licon"))
    canvas.centred("mcon", x, y, mcon, mcon)


def _ring(canvas, role, body, pins):
    """Guard ring of the body's tap around everything drawn, with a via up to a met2 pin on its bottom side.

    A PMOS array sits in one n-well that holds its n-tap ring; the thick-oxide marker covers the well, or the ring
    of an NMOS array."""
    tech = canvas.tech
    track = tech.routing.pitch_x
    kind = "n" if role == "pmos" else "p"
    drawn = canvas.cell.bbox()
    dbu = canvas.layout.dbu
    box = [drawn.left * dbu, drawn.bottom * dbu, drawn.right * dbu, drawn.top * dbu]
    gap = max(tech.rule("mv_diff_space_tap"), tech.rule("met1_space") + 0.1) + 0.1

    # the bottom side's middle on a track, for the pin
    middle = grid_down(box[1] - gap - RING / 2, track)
    inner = (tech.snap(box[0] - gap), round(middle + RING / 2, 6), tech.snap(box[2] + gap), tech.snap(box[3] + gap))
    ring = guard_ring.draw(canvas, kind, inner, RING) if kind == "p" else tap.ring(canvas, kind, inner, RING)

    if body not in pins:
        x = guard_ring.grid_point_inside(inner[0] + 1.0, inner[2] - 1.0, track, PIN)
        _via(canvas, x, middle)
        canvas.pin("met2", body, x, middle, PIN_X, PIN)
        pins[body] = (x, middle)

    outer = ring.outer
    if kind == "n":
        grow = tech.rule("mv_nwell_enclose_ntap")
        well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        canvas.box("nwell", *well)
        canvas.box("hvi", *well)
    else:
        grow = tech.rule("implant_enclose_difftap") + 0.1
        canvas.box("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return ring
