import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Finger:
    """One device of a row: a series stack of `segments` gates between two contacted strips.

    `left` and `right` are the nets of the strips on each side as drawn, `gate` the net of its gates."""

    name: str
    group: str
    gate: str
    left: str
    right: str
    segments: int
    length: float
    width: float

    def flipped(self):
        return dataclasses.replace(self, left=self.right, right=self.left)


@dataclasses.dataclass(frozen=True)
class Strip:
    x0: float
    x1: float
    net: str
    contacted: bool

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2


@dataclasses.dataclass(frozen=True)
class Gate:
    x0: float
    x1: float
    finger: Finger


@dataclasses.dataclass
class Row:
    """x positions from the row's left end; islands are the diffusion pieces."""

    fingers: list
    gates: list
    strips: list
    islands: list
    width: float

    def mirrored(self, rename=None):
        """The row reflected about its own middle; `rename` gives each finger a new name."""
        flip = lambda x: round(self.width - x, 6)
        names = {finger.name: (rename(finger.name) if rename else finger.name) for finger in self.fingers}
        turn = lambda finger: dataclasses.replace(finger.flipped(), name=names[finger.name])
        fingers = [turn(finger) for finger in reversed(self.fingers)]
        gates = [Gate(flip(gate.x1), flip(gate.x0), turn(gate.finger)) for gate in reversed(self.gates)]
        strips = []
        for strip in reversed(self.strips):
            net = strip.net
            if not strip.contacted:
                owner, _, segment = net.rpartition("_s")
                net = f"{names[owner]}_s{segment}"
            strips.append(Strip(flip(strip.x1), flip(strip.x0), net, strip.contacted))
        islands = [(flip(right), flip(left)) for left, right in reversed(self.islands)]
        return Row(fingers, gates, strips, islands, self.width)


def widths(tech):
    """Strip widths along a row, each raised to 10 nm so that a row's half width stays on the grid."""
    step = 2 * tech.grid
    up = lambda value: round(math.ceil(value / step - 1e-9) * step, 6)
    licon = tech.rule("licon_size")
    shared = up(2 * tech.rule("licon_space_gate") + licon)
    end = up(max(tech.rule("licon_space_gate") + licon + tech.rule("diff_enclose_licon"), tech.rule("diff_extend_gate"),
                 tech.rule("mv_diff_width")))
    inner = up(max(tech.rule("poly_space"), tech.rule("diff_extend_gate")))
    space = up(tech.rule("mv_diff_space"))
    return {"shared": shared, "end": end, "inner": inner, "space": space}


def orient(fingers, source):
    """Each finger's left and right nets, chosen so that as few strips as possible break the diffusion.

    A unit has its drain on `group` and its source on `source`; the ends of the row stay on `source`."""
    options = []
    for finger in fingers:
        pair = (finger.group, source) if finger.group != source else (source, source)
        options.append([pair, pair[::-1]] if pair[0] != pair[1] else [pair])

    # shortest path over the orientations, a break costing one
    best = [(0 if option[0] == source else 1, [index]) for index, option in enumerate(options[0])]
    for position in range(1, len(fingers)):
        step = []
        for index, option in enumerate(options[position]):
            candidates = [(cost + (options[position - 1][path[-1]][1] != option[0]), path + [index])
                          for cost, path in best]
            step.append(min(candidates))
        best = step
    cost, path = min((cost + (options[-1][path[-1]][1] != source), path) for cost, path in best)
    return [dataclasses.replace(finger, left=options[i][choice][0], right=options[i][choice][1])
            for i, (finger, choice) in enumerate(zip(fingers, path))]


def arrange(tech, fingers, symmetric=False):
    """x positions of the gates, strips and diffusion islands of one row of oriented fingers.

    Neighbours share a contacted strip where their nets agree, else the diffusion breaks. With `symmetric`, a break
    is mirrored about the row's middle, so that a row whose fingers read the same both ways is drawn symmetric."""
    size = widths(tech)
    count = len(fingers)
    breaks = [fingers[index].right != fingers[index + 1].left for index in range(count - 1)]
    if symmetric:
        breaks = [breaks[index] or breaks[count - 2 - index] for index in range(count - 1)]

    gates, strips, islands = [], [], []
    x = 0.0
    island_start = 0.0
    strips.append(Strip(x, x + size["end"], fingers[0].left, True))
    x += size["end"]
    for index, finger in enumerate(fingers):
        for segment in range(finger.segments):
            if segment:
                strips.append(Strip(x, x + size["inner"], f"{finger.name}_s{segment}", False))
                x += size["inner"]
            gates.append(Gate(round(x, 6), round(x + finger.length, 6), finger))
            x += finger.length
        if index == count - 1:
            strips.append(Strip(x, x + size["end"], finger.right, True))
            x += size["end"]
            islands.append((island_start, x))
        elif breaks[index]:
            strips.append(Strip(x, x + size["end"], finger.right, True))
            x += size["end"]
            islands.append((island_start, x))
            x += size["space"]
            island_start = x
            strips.append(Strip(x, x + size["end"], fingers[index + 1].left, True))
            x += size["end"]
        else:
            strips.append(Strip(x, x + size["shared"], finger.right, True))
            x += size["shared"]
    rounded = [Strip(round(s.x0, 6), round(s.x1, 6), s.net, s.contacted) for s in strips]
    return Row(list(fingers), gates, rounded, [(round(a, 6), round(b, 6)) for a, b in islands], round(x, 6))


def rows(tech, grid, finger, orient_row):
    """Rows drawn from a grid of slot names, with a dummy slot added at both ends of every row.

    `finger(slot, number)` makes the finger of a slot and `orient_row` turns a row's fingers. The lower half of
    the rows is the upper half turned about the array centre, with new names, and a middle row is kept symmetric."""
    count = 0
    built = []

    def rename(name):
        nonlocal count
        count += 1
        return f"{name[0]}{count}"

    for index, slots in enumerate(grid):
        partner = len(grid) - 1 - index
        if partner < index:
            built.append(built[partner].mirrored(rename))
            continue
        fingers = []
        for slot in ["dummy"] + list(slots) + ["dummy"]:
            count += 1
            fingers.append(finger(slot, count))
        built.append(arrange(tech, orient_row(fingers), symmetric=partner == index))
    return built


@dataclasses.dataclass(frozen=True)
class Vertical:
    """Heights from the bottom of a row's diffusion: the gate bar below it, the gate heads above it and the
    second gate bar above the heads."""

    head_licon: float
    head_top: float
    bar_top: float
    bar_bottom: float
    upper_bottom: float
    upper_top: float


def vertical(tech, width):
    licon = tech.rule("licon_size")
    endcap = tech.rule("poly_endcap")
    head_licon = width + tech.ceil(max(tech.rule("poly_licon_space_pdiff"), tech.rule("npc_enclose_licon") + 0.09 + 0.06))
    head_top = head_licon + licon + tech.rule("poly_enclose_licon_end")
    bar_top = -(endcap + tech.rule("poly_space"))
    bar_height = licon + 2 * tech.rule("poly_enclose_licon_end") + 0.07
    upper_bottom = tech.ceil(head_top + tech.rule("poly_space") + 0.04)
    return Vertical(round(head_licon, 6), round(head_top, 6), round(bar_top, 6), round(bar_top - bar_height, 6),
                    round(upper_bottom, 6), round(upper_bottom + bar_height, 6))


def draw_row(canvas, row, x0, y0, role, bar_net, upper_net=None):
    """Diffusion, implant, gates and contacted strips of one row whose diffusion starts at (x0, y0).

    Gates on `bar_net` reach down to the gate bar and gates on `upper_net` up to the upper bar, which the caller
    draws; every other gate gets a head contact above the diffusion, tied in li1 to the strips on both sides.
    Returns the met1 column of every contacted strip."""
    tech = canvas.tech
    width = row.fingers[0].width
    where = vertical(tech, width)
    grow = tech.rule("implant_enclose_difftap")
    licon, licon_space = tech.rule("licon_size"), tech.rule("licon_space")
    mcon, mcon_space = tech.rule("mcon_size"), tech.rule("mcon_space")
    endcap = tech.rule("poly_endcap")

    # diffusion and implant
    for left, right in row.islands:
        canvas.box("diff", x0 + left, y0, x0 + right, y0 + width)
    canvas.box("psdm" if role == "pmos" else "nsdm", x0 + row.islands[0][0] - grow, y0 - grow,
               x0 + row.islands[-1][1] + grow, y0 + width + grow)

    # gates
    heads = []
    for gate in row.gates:
        left, right = x0 + gate.x0, x0 + gate.x1
        if gate.finger.gate == bar_net:
            canvas.box("poly", left, y0 + where.bar_top, right, y0 + width + endcap)
        elif gate.finger.gate == upper_net:
            canvas.box("poly", left, y0 - endcap, right, y0 + where.upper_bottom)
        else:
            canvas.box("poly", left, y0 - endcap, right, y0 + where.head_top)
            middle = tech.snap((left + right) / 2)
            canvas.box("licon", middle - licon / 2, y0 + where.head_licon, middle + licon / 2, y0 + where.head_licon + licon)
            around = tech.rule("npc_enclose_licon")
            canvas.box("npc", middle - licon / 2 - around, y0 + where.head_licon - around,
                       middle + licon / 2 + around, y0 + where.head_licon + licon + around)
            heads.append(gate)

    # contacted strips: licon column, li1, mcon column, met1
    columns = {}
    li_top = {}
    low, high = y0 + tech.rule("licon_space_gate") + 0.005, y0 + width - tech.rule("licon_space_gate") - 0.005
    for index, strip in enumerate(row.strips):
        if not strip.contacted:
            continue
        middle = x0 + strip.centre
        canvas.cuts("licon", middle - licon / 2, low, middle + licon / 2, high, licon, licon_space, along="y")
        span = _span(low, high, licon, licon_space)
        cover = _span(low, high, mcon, mcon_space)
        enclose = tech.rule("li1_enclose_licon")
        li_top[index] = max(span[1] + enclose, cover[1])
        canvas.box("li1", middle - licon / 2, min(span[0] - enclose, cover[0]), middle + licon / 2, li_top[index])
        canvas.cuts("mcon", middle - mcon / 2, low, middle + mcon / 2, high, mcon, mcon_space, along="y")
        columns[index] = (middle, y0 + width / 2)

    # head contacts tied to the strips beside them
    for gate in heads:
        left_strip = max(i for i, s in enumerate(row.strips) if s.x1 <= gate.x0 + 1e-9)
        right_strip = min(i for i, s in enumerate(row.strips) if s.x0 >= gate.x1 - 1e-9)
        half = licon / 2
        top = y0 + where.head_licon + licon + tech.rule("li1_enclose_licon")
        bottom = y0 + where.head_licon - tech.rule("li1_enclose_licon")
        for index in (left_strip, right_strip):
            middle = x0 + row.strips[index].centre
            canvas.box("li1", middle - half, y0 + width / 2, middle + half, top)
        canvas.box("li1", x0 + row.strips[left_strip].centre - half, bottom,
                   x0 + row.strips[right_strip].centre + half, top)
    return columns


def _span(low, high, size, space):
    """Extent in y of the cuts that Canvas.cuts places in [low, high]."""
    count = max(1, int((high - low + space) / (size + space) + 1e-9))
    length = count * size + (count - 1) * space
    start = (low + high) / 2 - length / 2
    return start, start + length
