import dataclasses
import math

from mound import netlist
from mound.devices import sky130_mos
from mound.devices.sky130_mos import Finger
from mound.primitives import mos_array

# estimated height of a row beyond its diffusion (buses and bars), and from a ring to the nearest row's diffusion
ROW_EXTRA = 4.5
RING_GAP = 2.5


@dataclasses.dataclass
class Plan:
    """Fingers per unit and the group in every slot of a grid of rows, point-symmetric about its centre."""

    fingers: int
    grid: list

    @property
    def rows(self):
        return len(self.grid)


def groups(reference, outputs):
    return [("IN", reference)] + [(f"OUT{index + 1}", units) for index, units in enumerate(outputs)]


def split(counts):
    """Fingers per unit: one while at most one group has an odd count, since only one group can hold the centre."""
    odd = [name for name, units in counts if units % 2]
    return 1 if len(odd) <= 1 else 2


def plan(tech, width, length, reference, outputs):
    counts = groups(reference, outputs)
    fingers = split(counts)
    slots = {name: units * fingers for name, units in counts}
    total = sum(slots.values())
    odd = [name for name, count in slots.items() if count % 2]
    pairs = sum(count // 2 for count in slots.values())

    # the grid of slots whose drawn outline is nearest a square, with as few dummy slots as can be
    stack = _stack(tech, length)
    unit_x = length + (stack - 1) * 0.3 + 0.3
    row_y = width / fingers + ROW_EXTRA
    best = None
    for rows in range(1, total + 1):
        if odd and rows % 2 == 0:
            continue
        columns = math.ceil(total / rows)
        while (odd and rows * columns % 2 == 0) or rows * columns // 2 < pairs:
            columns += 1
        if not fits_latchup(tech, width / fingers, rows):
            break
        waste = rows * columns - total
        aspect = abs(math.log((columns + 2) * unit_x / (rows * row_y)))
        cost = aspect + 0.15 * waste
        if best is None or cost < best[0] - 1e-9:
            best = (cost, rows, columns)
    _, rows, columns = best

    # pairs of slots about the centre, dealt out so that every group spreads over the grid
    cells = rows * columns
    half = cells // 2
    wanted = {name: count // 2 for name, count in slots.items()}
    wanted["dummy"] = half - pairs
    dealt = {name: 0 for name in wanted}
    flat = [None] * cells
    for index in range(half):
        name = max(wanted, key=lambda n: (wanted[n] * (index + 1) / half - dealt[n], -list(wanted).index(n)))
        dealt[name] += 1
        flat[index] = flat[cells - 1 - index] = name
    if cells % 2:
        flat[half] = odd[0] if odd else "dummy"
    grid = [flat[row * columns:(row + 1) * columns] for row in range(rows)]
    return Plan(fingers, grid)


def fits_latchup(tech, width, rows):
    """Whether every row's diffusion lies within the tap distance of the ring above or below the rows."""
    pitch = width + ROW_EXTRA
    farthest = max(min(row, rows - 1 - row) * pitch + RING_GAP + width for row in range(rows))
    return rows == 1 or farthest <= tech.rule("latchup_tap_distance") - 1.0


def _stack(tech, length):
    return netlist.stack(tech, length)


def rows(tech, role, width, length, arrangement, gate="IN", source="S"):
    """The drawn rows of a plan: a dummy at both ends of every row, the lower half mirroring the upper."""
    stack = _stack(tech, length)
    finger_width = width / arrangement.fingers
    segment = length / stack

    def finger(group, number):
        if group == "dummy":
            return Finger(f"D{number}", source, source, source, source, 1, segment, finger_width)
        return Finger(f"M{number}", group, gate, "", "", stack, segment, finger_width)

    return sky130_mos.rows(tech, arrangement.grid, finger, lambda fingers: sky130_mos.orient(fingers, source))


def build(tech, name, role, width, length, reference, outputs, dummies=1):
    """Netlist of a current mirror of equal unit devices.

    `reference` units are diode-connected on IN, and each output OUTn is `outputs[n]` units in parallel. Where the kit's
    MOS devices are drawn, the netlist is that of the drawn array: units split into fingers where the plan does, and a
    dummy of one gate at both ends of every row. Elsewhere `dummies` units at each end stand in."""
    outputs = list(outputs)
    ports = ["IN"] + [f"OUT{index + 1}" for index in range(len(outputs))] + ["S", "B"]
    description = f"{role} mirror {reference}:{':'.join(map(str, outputs))} of {width:g}/{length:g} units"
    if tech.mos_body:
        arrangement = plan(tech, width, length, reference, outputs)
        lines = _drawn(tech, role, rows(tech, role, width, length, arrangement))
        if arrangement.fingers > 1:
            description += f", each of {arrangement.fingers} fingers"
    else:
        lines = _standing(tech, role, width, length, reference, outputs, dummies)
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines, description=description,
                          generator="mound.primitives.mirror")
    return ports, text


def _drawn(tech, role, built):
    lines = []
    for row in built:
        for finger in row.fingers:
            lines.extend(netlist.mos(tech, role, finger.name, finger.group, finger.gate, "S", "B", finger.width,
                                     finger.length * finger.segments))
    return lines


def _standing(tech, role, width, length, reference, outputs, dummies):
    stack = _stack(tech, length)
    devices = netlist.Units(tech, role, width, length, "B")
    lines = []
    for _ in range(dummies):
        devices.count += 1
        lines.extend(netlist.mos(tech, role, f"M{devices.count}", "S", "S", "S", "B", width, length / stack))
    devices.lines = lines
    for _ in range(reference):
        devices.add("IN", "IN", "S")
    for index, units in enumerate(outputs):
        for _ in range(units):
            devices.add(f"OUT{index + 1}", "IN", "S")
    for _ in range(dummies):
        devices.count += 1
        devices.lines.extend(netlist.mos(tech, role, f"M{devices.count}", "S", "S", "S", "B", width, length / stack))
    return devices.lines


def draw(tech, name, role, width, length, reference, outputs, dummies=1):
    """Layout and netlist of the mirror as drawn."""
    ports, text = build(tech, name, role, width, length, reference, outputs, dummies)
    arrangement = plan(tech, width, length, reference, outputs)
    built = rows(tech, role, width, length, arrangement)
    array = mos_array.draw(tech, name, built, role, source="S", body="B", bar_net="IN", down=("S",),
                           order=["S"] + ports[:-2])
    return array, text, arrangement
