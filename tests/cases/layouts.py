import json
import random

import klayout.db as db

from mound import build

PITCH = 6900
EMITTER = 1700
CENTRE = 20000
RING = 6000
RING_WIDTH = 600
SIDES = ("bottom", "right", "top", "left")


class Drawing:
    """A one-cell layout drawn in database units on the kit's layer numbers."""

    def __init__(self, tech, name="top"):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*self.tech.layer(layer))).insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*self.tech.layer(layer))).insert(db.Text(string, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def roles():
    """Nets of a 5x5 array by (column, row): dummies around the edge, Q1 in the centre, Q2 around it."""
    nets = {}
    for row in range(5):
        for column in range(5):
            if row in (0, 4) or column in (0, 4):
                nets[column, row] = "B"
            elif (column, row) == (2, 2):
                nets[column, row] = "E1"
            else:
                nets[column, row] = "E2"
    return nets


def pnp_array(path, tech, moves=None, nets=None, odd=None):
    """A 5x5 pnp array, each emitter on its own met1 pad named after its net.

    moves shifts a net's units in nm, and the emitters of the odd net grow by 1 nm to the right."""
    moves = moves or {}
    nets = nets or roles()
    drawing = Drawing(tech)
    for (column, row), net in nets.items():
        dx, dy = moves.get(net, (0, 0))
        x = CENTRE + (column - 2) * PITCH + dx
        y = CENTRE + (row - 2) * PITCH + dy
        drawing.box("diff", x - EMITTER, y - EMITTER, x + EMITTER + (net == odd), y + EMITTER)
        drawing.square("psdm", x, y, EMITTER + 125)
        drawing.square("nwell", x, y, EMITTER + 1000)
        drawing.square("licon", x, y, 85)
        drawing.square("li1", x, y, EMITTER)
        drawing.square("mcon", x, y, 85)
        drawing.square("met1", x, y, EMITTER - 200)
        drawing.text("met1_label", net, x, y)
    reach = 2 * PITCH + EMITTER + 2000
    drawing.square("pnp_marker", CENTRE, CENTRE, reach)
    return drawing.write(path)


def no_units(path, tech):
    drawing = Drawing(tech)
    drawing.square("diff", CENTRE, CENTRE, EMITTER)
    drawing.square("met1", CENTRE, CENTRE, EMITTER)
    drawing.text("met1_label", "E1", CENTRE, CENTRE)
    return drawing.write(path)


def garbled(path):
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def two_tops(path, tech):
    drawing = Drawing(tech)
    drawing.square("met1", 0, 0, 100)
    other = drawing.layout.create_cell("other")
    other.shapes(drawing.layout.layer(*tech.layer("met1"))).insert(db.Box(0, 0, 200, 200))
    return drawing.write(path)


def ring(drawing, x, y, cuts=None, without=(), corners=(), device=True):
    """A closed p-tap ring with its lower left corner at (x, y), drawn side by side as the generator does, and a
    device diffusion in its middle.

    cuts maps a side to how many licons and mcons it keeps, without holds (side, layer) pairs left out, and
    corners names the corner squares ("bottom left", "top right", ...) left out of every layer."""
    cuts = cuts or {}
    outer = (x, y, x + RING, y + RING)
    bands = {
        "bottom": (x, y, x + RING, y + RING_WIDTH),
        "right": (x + RING - RING_WIDTH, y + RING_WIDTH, x + RING, y + RING - RING_WIDTH),
        "top": (x, y + RING - RING_WIDTH, x + RING, y + RING),
        "left": (x, y + RING_WIDTH, x + RING_WIDTH, y + RING - RING_WIDTH),
    }
    squares = {
        "bottom left": (x, y), "bottom right": (x + RING - RING_WIDTH, y),
        "top left": (x, y + RING - RING_WIDTH), "top right": (x + RING - RING_WIDTH, y + RING - RING_WIDTH),
    }
    removed = db.Region()
    for name in corners:
        left, bottom = squares[name]
        removed.insert(db.Box(left, bottom, left + RING_WIDTH, bottom + RING_WIDTH))
    for side, band in bands.items():
        for layer in ("tap", "li1", "met1"):
            if (side, layer) not in without:
                for box in (db.Region(db.Box(*band)) - removed).each():
                    drawing.box(layer, *_corners(box.bbox()))
        for layer, step in (("licon", 340), ("mcon", 360)):
            if (side, layer) in without:
                continue
            for centre in _row(band, step, side in ("bottom", "top"))[:cuts.get(side)]:
                if removed.interacting(db.Region(db.Box(centre[0] - 85, centre[1] - 85, centre[0] + 85, centre[1] + 85))).is_empty():
                    drawing.square(layer, *centre, 85)
    if device:
        middle = (x + RING // 2, y + RING // 2)
        drawing.square("diff", *middle, 500)
        drawing.square("psdm", *middle, 625)
    return outer


def _corners(box):
    return box.left, box.bottom, box.right, box.top


def _row(band, step, along_x):
    x0, y0, x1, y1 = band
    if along_x:
        return [(x, (y0 + y1) // 2) for x in range(x0 + 300, x1 - 299, step)]
    return [((x0 + x1) // 2, y) for y in range(y0 + 300, y1 - 299, step)]


def guard_rings(path, tech, rings=({},)):
    """Rings side by side, one for each entry of keyword arguments to ring()."""
    drawing = Drawing(tech)
    for number, faults in enumerate(rings):
        ring(drawing, 2000 + number * (RING + 2000), 2000, **faults)
    return drawing.write(path)


def plain_tap(path, tech):
    drawing = Drawing(tech)
    drawing.box("tap", 0, 0, 2000, 600)
    drawing.square("licon", 300, 300, 85)
    return drawing.write(path)


def bare_device(path, tech):
    """A device diffusion beside a closed ring that holds another device."""
    drawing = Drawing(tech)
    ring(drawing, 2000, 2000)
    drawing.square("diff", 12000, 5000, 500)
    return drawing.write(path)


def without_licons(source, path, tech, band):
    """A copy of a built layout with the licons inside the band (x0, y0, x1, y1 in um) removed."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    licon = layout.layer(*tech.layer("licon"))
    box = db.Box(*(round(value / layout.dbu) for value in band))
    for shape in list(top.shapes(licon).each_touching(box)):
        if box.contains(shape.bbox().center()):
            shape.delete()
    layout.write(str(path))
    return path


def pins(path, tech, placed=(), loose=(), bare=()):
    """met1 pins as (name, x, y), each a 140 nm square with its text at the centre. loose texts have no
    shape and bare shapes have no text."""
    drawing = Drawing(tech)
    for name, x, y in placed:
        drawing.square("met1", x, y, 70)
        drawing.square("met1_pin", x, y, 70)
        drawing.text("met1_pin", name, x, y)
    for name, x, y in loose:
        drawing.text("met1_pin", name, x, y)
    for x, y in bare:
        drawing.square("met1_pin", x, y, 70)
    if not (placed or loose or bare):
        drawing.square("met1", 0, 0, 70)
    return drawing.write(path)


def real(out):
    """The generator's own cells, written by mound.build into out."""
    build.main(["sky130", "--out", str(out)])
    return out / "sky130" / "gds"


GATE_LENGTH = 500
GATE_WIDTH = 1000
CONTACTED = 600
INNER = 400
ISLAND_GAP = 1000
ROW_PITCH = 4000


def unit(drain, gate="IN", source="S", stack=1):
    """One MOS unit as [region, gate, region, ...] from the left, a stack joined through uncontacted regions."""
    return [source] + [gate, None] * (stack - 1) + [gate, drain]


def dummy(net="S"):
    return [net, net, net]


def mirror_rows(order=("IN", "OUT1", "OUT2", "OUT1"), source="S", stack=1):
    """Two rows of a 1:2:1 mirror, the upper one the lower turned about the array centre, dummies at every end."""
    bottom = [dummy(source)] + [unit(net, source=source, stack=stack) for net in order] + [dummy(source)]
    return [bottom, [island[::-1] for island in bottom[::-1]]]


def mos_island(drawing, x, y, parts):
    """A diffusion island with its lower left corner at (x, y), crossed by vertical gates.

    parts alternates regions and gates from the left. A region is None when uncontacted, else the name of the
    met2 pin over its contact ("" for a pin without a text), and a gate is likewise None or its pin name."""
    start = x
    for number, part in enumerate(parts):
        if number % 2:
            drawing.box("poly", x, y - 200, x + GATE_LENGTH, y + GATE_WIDTH + 750)
            if part is not None:
                _contact(drawing, x + GATE_LENGTH // 2, y + GATE_WIDTH + 500, part)
            x += GATE_LENGTH
        elif part is None:
            x += INNER
        else:
            _contact(drawing, x + CONTACTED // 2, y + GATE_WIDTH // 2, part)
            x += CONTACTED
    drawing.box("diff", start, y, x, y + GATE_WIDTH)
    drawing.box("nsdm", start - 125, y - 125, x + 125, y + GATE_WIDTH + 125)
    drawing.box("hvi", start - 500, y - 500, x + 500, y + GATE_WIDTH + 1000)
    return x


def _contact(drawing, x, y, name):
    for layer, half in (("licon", 85), ("li1", 165), ("mcon", 85), ("met1", 145), ("via", 75), ("met2", 160),
                        ("met2_pin", 160)):
        drawing.square(layer, x, y, half)
    if name:
        drawing.text("met2_pin", name, x, y)


def mos_rows(drawing, rows, moves=None):
    """Rows of islands from the bottom up, each row from the left with ISLAND_GAP between islands.

    moves shifts in nm every island with a region on a net it names."""
    moves = moves or {}
    for number, row in enumerate(rows):
        x = 0
        for parts in row:
            dx, dy = next((moves[net] for net in moves if net in parts[0::2]), (0, 0))
            x = mos_island(drawing, x + dx, number * ROW_PITCH + dy, parts) - dx + ISLAND_GAP


def mos_array(path, tech, rows=None, moves=None):
    drawing = Drawing(tech)
    mos_rows(drawing, mirror_rows() if rows is None else rows, moves)
    return drawing.write(path)


def pnp_and_mos(path, tech):
    """The pnp array with one MOS dummy beside it."""
    pnp_array(path, tech)
    drawing = Drawing(tech)
    drawing.layout.read(str(path))
    mos_island(drawing, CENTRE + 4 * PITCH, CENTRE, dummy())
    return drawing.write(path)


def nested(source, path):
    """A copy of a one-cell layout placed as an instance in a new top cell."""
    layout = db.Layout()
    layout.read(str(source))
    inner = layout.top_cell()
    outer = layout.create_cell("outer")
    outer.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(1000, 2000))))
    layout.write(str(path))
    return path


STRIP_WIDTH = 1000
STRIP_PITCH = 1500
STRIP_BODY = 6000
STRIP_HEAD = 2080
SLOT = 2000
TRACK_PITCH = 600


def series(name, count, swapped=False):
    """One resistor as (bottom, top) nets of its strips in series from NAME_A to NAME_B, turning at alternate ends."""
    nets = [f"{name}_A"] + [f"{name.lower()}.{number}" for number in range(1, count)] + [f"{name}_B"]
    if swapped:
        nets.reverse()
    return [(nets[number], nets[number + 1]) if number % 2 == 0 else (nets[number + 1], nets[number])
            for number in range(count)]


def parallel(name, strings, count):
    """Strings of `count` strips in series, all between the same NAME_A and NAME_B."""
    strips = []
    for string in range(strings):
        for bottom, top in series(name, count):
            strips.append(tuple(net if net.isupper() else f"{net}.{string}" for net in (bottom, top)))
    return strips


def res_row(order="DABBAABBAD", strings=None, dummy="BODY"):
    """One row of strips from the left as (group, bottom net, top net).

    strings maps a letter of order to a resistor's name and strips, by default R1 for A and R2 for B with four
    strips each in series, and D is a dummy strip."""
    strings = strings or {"A": ("R1", series("R1", 4)), "B": ("R2", series("R2", 4))}
    left = {letter: iter(strips) for letter, (_, strips) in strings.items()}
    return [(dummy, dummy, dummy) if letter == "D" else (strings[letter][0], *next(left[letter])) for letter in order]


def res_array(path, tech, rows=None, moves=None):
    """Rows of vertical res_xhigh_po strips from the bottom up, drawn as the strip generator draws one.

    Heads on one net are joined by met1 risers to a met2 track beyond the row, and tracks of one net by a met3
    column left of the array. A net with an upper-case letter in its name gets a met2 label of the name up to
    any "#" (so two nets can carry one label), and a head on None is left out so that the poly ends at the body.
    moves shifts in nm every strip of a group."""
    rows = [res_row()] if rows is None else rows
    moves = moves or {}
    drawing = Drawing(tech)
    heads = {}
    count = len({net for row in rows for _, *nets in row for net in nets})
    height = STRIP_BODY + 2 * STRIP_HEAD
    row_pitch = height + 2 * (count + 2) * TRACK_PITCH
    for number, row in enumerate(rows):
        base = number * row_pitch
        for column, (group, bottom, top) in enumerate(row):
            dx, dy = moves.get(group, (0, 0))
            x, y = column * STRIP_PITCH + dx, base + dy
            low, high = y + STRIP_HEAD, y + STRIP_HEAD + STRIP_BODY
            drawing.box("poly", x - STRIP_WIDTH // 2, y if bottom else low, x + STRIP_WIDTH // 2,
                        y + height if top else high)
            drawing.box("poly_res", x - STRIP_WIDTH // 2, low, x + STRIP_WIDTH // 2, high)
            ends = ((bottom, low, y, -1, base), (top, high, y + height, 1, base + height))
            for net, inner, outer, side, edge in ends:
                if net is not None:
                    _strip_head(drawing, x, inner, outer)
                    heads.setdefault(net, []).append((number, side, x, outer, edge, (inner + outer) // 2))

    # one met2 track for each net, row and side, and a met3 column for each net on more than one track
    tracks = {}
    for net, places in heads.items():
        if len(places) > 1:
            for place in places:
                tracks.setdefault((net, *place[:2]), []).append(place)
    depth, spans = {}, {}
    for (net, number, side), places in tracks.items():
        depth[number, side] = depth.get((number, side), 0) + 1
        y = places[0][4] + side * depth[number, side] * TRACK_PITCH
        for _, _, x, outer, _, _ in places:
            drawing.box("met1", x - 150, min(outer, y), x + 150, max(outer, y))
            drawing.square("via", x, y, 75)
        spans.setdefault(net, []).append((y, min(place[2] for place in places), max(place[2] for place in places)))
    for order, (net, lines) in enumerate(spans.items()):
        column = -2000 - order * TRACK_PITCH
        for y, x0, x1 in lines:
            drawing.box("met2", x0 - 150 if len(lines) == 1 else column - 150, y - 150, x1 + 150, y + 150)
            if len(lines) > 1:
                drawing.square("via2", column, y, 75)
        if len(lines) > 1:
            drawing.box("met3", column - 150, min(line[0] for line in lines) - 150, column + 150,
                        max(line[0] for line in lines) + 150)

    # labels on a track, or on a pad over a head of its own
    for net, places in heads.items():
        label = net.split("#")[0]
        if label == label.lower():
            continue
        if net in spans:
            y, x, _ = spans[net][0]
        else:
            _, _, x, _, _, y = places[0]
            drawing.square("via", x, y, 75)
            drawing.square("met2", x, y, 160)
        drawing.text("met2_label", label, x, y)
    return drawing.write(path)


def _strip_head(drawing, x, inner, outer):
    """A contact head between the body's end at inner and the poly's end at outer: a slot licon, and li1 and met1
    reaching 80 nm into the body as the strip generator draws them."""
    step = 1 if outer > inner else -1
    drawing.box("licon", x - 95, min(inner, inner + step * SLOT), x + 95, max(inner, inner + step * SLOT))
    reach = inner - step * 80
    for layer in ("li1", "met1"):
        drawing.box(layer, x - STRIP_WIDTH // 2, min(reach, outer), x + STRIP_WIDTH // 2, max(reach, outer))
    for number in range(3):
        drawing.square("mcon", x, inner + step * (400 + number * 600), 85)


def res_and_mos(path, tech):
    """The resistor array with one MOS dummy beside it."""
    res_array(path, tech)
    drawing = Drawing(tech)
    drawing.layout.read(str(path))
    mos_island(drawing, 20 * STRIP_PITCH, 0, dummy())
    return drawing.write(path)


def every_kind(path, tech):
    """The pnp array and its MOS dummy with one resistor body beside them."""
    pnp_and_mos(path, tech)
    drawing = Drawing(tech)
    drawing.layout.read(str(path))
    x = CENTRE - 4 * PITCH
    drawing.box("poly", x - STRIP_WIDTH // 2, CENTRE, x + STRIP_WIDTH // 2, CENTRE + STRIP_BODY + 2 * STRIP_HEAD)
    drawing.box("poly_res", x - STRIP_WIDTH // 2, CENTRE + STRIP_HEAD, x + STRIP_WIDTH // 2,
                CENTRE + STRIP_HEAD + STRIP_BODY)
    return drawing.write(path)


def resistor_ring(path, tech, inside=True):
    """A ring with no diffusion in it and a resistor body, poly under the 66/13 marker, inside or beside it."""
    drawing = Drawing(tech)
    ring(drawing, 2000, 2000, device=False)
    x = 2000 + RING // 2 if inside else 2000 + RING + 3000
    y = 2000 + RING // 2
    drawing.box("poly", x - 345, y - 2000, x + 345, y + 2000)
    drawing.box("poly_res", x - 345, y - 1000, x + 345, y + 1000)
    return drawing.write(path)


PRIMITIVE = (0, 0, 4000, 3000)
PLACED_AT = (10000, 10000)


def placed(path, tech, shapes=(), texts=(), columns=1, at=PLACED_AT):
    """A top cell holding a small primitive (met1 and met2 with a met2 label) at `at`, or none when `at` is None, in
    an array of `columns` spaced by twice its width, and shapes of its own as (layer, x0, y0, x1, y1) and texts as
    (layer, text, x, y)."""
    drawing = Drawing(tech)
    if at is not None:
        primitive = drawing.layout.create_cell("primitive")
        primitive.shapes(drawing.layout.layer(*tech.layer("met1"))).insert(db.Box(*PRIMITIVE))
        primitive.shapes(drawing.layout.layer(*tech.layer("met2"))).insert(db.Box(1000, 1000, 3000, 2000))
        primitive.shapes(drawing.layout.layer(*tech.layer("met2_label"))).insert(db.Text("P", db.Trans(2000, 1500)))
        step = db.Vector(2 * PRIMITIVE[2], 0)
        drawing.cell.insert(db.CellInstArray(primitive.cell_index(), db.Trans(db.Vector(*at)), step, db.Vector(0, 0),
                                             columns, 1))
    for layer, *corners in shapes:
        drawing.box(layer, *corners)
    for layer, string, x, y in texts:
        drawing.text(layer, string, x, y)
    return drawing.write(path)


def with_box(source, path, tech, layer, box):
    """A copy of a built layout with one box (x0, y0, x1, y1 in um) added to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def with_longest_box(source, path, tech, layer, grow):
    """A copy of a built layout whose longest box on the layer in its top cell grows by `grow` nm at its right or
    top end. Returns the path and the box before it grew."""
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.top_cell().shapes(layout.layer(*tech.layer(layer)))
    shape = max(shapes.each(), key=lambda shape: max(shape.box.width(), shape.box.height()))
    box = shape.box
    if box.width() > box.height():
        shape.box = db.Box(box.left, box.bottom, box.right + grow, box.top)
    else:
        shape.box = db.Box(box.left, box.bottom, box.right, box.top + grow)
    layout.write(str(path))
    return path, box


WIRE = 300
VIA = 200


def wire(layer, x0, y0, x1, y1, width=WIRE):
    """A straight router wire between two grid nodes in nm, as (layer, x0, y0, x1, y1) with its ends half a width
    beyond the nodes."""
    half = width // 2
    return (layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def routed(path, tech, wires=(), vias=(), labels=()):
    """Router shapes in a top cell: wires as from wire(), via3 cuts with square pads on met3 and met4 at (x, y), and
    net labels (name, x, y) on met3_pin and met3_label."""
    drawing = Drawing(tech)
    for layer, *corners in wires:
        drawing.box(layer, *corners)
    for x, y in vias:
        drawing.square("via3", x, y, VIA // 2)
        drawing.square("met3", x, y, 250)
        drawing.square("met4", x, y, 250)
    for name, x, y in labels:
        drawing.text("met3_pin", name, x, y)
        drawing.text("met3_label", name, x, y)
    return drawing.write(path)


def routing_report(path, rows):
    """A routing report as the router writes it, from (net, met3 um, met4 um)."""
    path.write_text(json.dumps([{"net": net, "met3": met3, "met4": met4, "vias": 0, "bends": 0}
                                for net, met3, met4 in rows], indent=1) + "\n")
    return path
