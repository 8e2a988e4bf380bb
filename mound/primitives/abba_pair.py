import math

from mound import netlist
from mound.devices import sky130_mos
from mound.devices.sky130_mos import Finger
from mound.primitives import mirror, mos_array

SIDES = {"A": ("DA", "GA"), "B": ("DB", "GB")}


def pattern(count):
    """A row of `count` units in the order ABBA ABBA ..., cut short where the count ends."""
    return ["ABBA"[index % 4] for index in range(count)]


def plan(tech, width, length, fingers):
    """Rows of the pair, each in ABBA order, the lower half the upper half turned about the array centre.

    The rows are as many as keep the outline nearest a square while every row stays within the latch-up distance of
    the ring above or below it; each row holds an even share of the 2 x `fingers` units."""
    total = 2 * fingers
    best = None
    for rows in range(1, total + 1):
        if total % rows or (rows % 2 and (total // rows) % 4) or (rows > 1 and rows % 2):
            continue
        if not mirror.fits_latchup(tech, width, rows):
            continue
        columns = total // rows
        unit_x = length + 0.3
        row_y = width + mirror.ROW_EXTRA
        cost = abs(math.log((columns + 2) * unit_x / (rows * row_y))) + 0.1 * (rows - 1)
        if best is None or cost < best[0] - 1e-9:
            best = (cost, rows)
    if best is None:
        raise ValueError(f"no arrangement of {fingers} units a side of {width:g}/{length:g} fits in rows")
    rows = best[1]
    upper = [pattern(total // rows) for _ in range(max(1, rows // 2))]
    return upper + [list(reversed(row)) for row in reversed(upper)] if rows > 1 else upper


def rows(tech, role, width, length, grid):
    """The drawn rows: dummies with every terminal on B at both ends of every row, the sources shared on S."""
    stack = netlist.stack(tech, length)
    segment = length / stack

    def finger(side, number):
        if side == "dummy":
            return Finger(f"D{number}", "B", "B", "B", "B", 1, segment, width)
        drain, gate = SIDES[side]
        return Finger(f"M{number}", drain, gate, "", "", stack, segment, width)

    return sky130_mos.rows(tech, grid, finger, _orient)


def _orient(fingers):
    """Units turned so that neighbours share their drains and sources; a dummy on B stands on its own island."""
    units = sky130_mos.orient([finger for finger in fingers if finger.group != "B"], "S")
    turned = iter(units)
    return [finger if finger.group == "B" else next(turned) for finger in fingers]


def build(tech, name, role, width, length, fingers, dummies=1):
    """Netlist of a differential pair whose halves A and B are `fingers` unit devices each, in the order ABBA.

    Where the kit's MOS devices are drawn, the netlist is that of the drawn rows, with a dummy of one gate at both
    ends of every row; elsewhere `dummies` units at each end stand in. Dummies have every terminal on the body B."""
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    description = f"{role} pair of {fingers} {width:g}/{length:g} units a side, ABBA"
    if tech.mos_body:
        lines = []
        for row in rows(tech, role, width, length, plan(tech, width, length, fingers)):
            for finger in row.fingers:
                source = "B" if finger.group == "B" else "S"
                lines.extend(netlist.mos(tech, role, finger.name, finger.group, finger.gate, source, "B", finger.width,
                                         finger.length * finger.segments))
    else:
        devices = netlist.Units(tech, role, width, length, "B")
        for _ in range(dummies):
            devices.add("B", "B", "B")
        for side in pattern(2 * fingers):
            devices.add(f"D{side}", f"G{side}", "S")
        for _ in range(dummies):
            devices.add("B", "B", "B")
        lines = devices.lines
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines, description=description,
                          generator="mound.primitives.abba_pair")
    return ports, text


def draw(tech, name, role, width, length, fingers, dummies=1):
    """Layout and netlist of the pair as drawn: GA's gates on the bar below each row, GB's on the bar above it."""
    ports, text = build(tech, name, role, width, length, fingers, dummies)
    built = rows(tech, role, width, length, plan(tech, width, length, fingers))
    array = mos_array.draw(tech, name, built, role, source="S", body="B", bar_net="GA", upper_net="GB", down=("S",),
                           order=["GA", "GB", "S", "DA", "DB"])
    return array, text
