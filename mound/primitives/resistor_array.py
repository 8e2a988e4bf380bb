import dataclasses
import math

from mound import netlist
from mound.devices import sky130_res
from mound.layout import Canvas
from mound.primitives import guard_ring, mos_array

DUMMY = "dummy"
BODY = "BODY"


@dataclasses.dataclass
class Plan:
    """The resistor in every slot of one row, from the left, with the strings that each resistor's units form."""

    slots: list
    strings: dict


def plan(resistors, centre=()):
    """Slots of a row whose every resistor has its centroid on the row's middle.

    Resistors with an even unit count take pairs of slots mirrored about the middle. One resistor with an odd count
    takes the middle slot; where two have odd counts, a dummy takes it and the two take mirrored triples whose
    offsets sum to nought. The resistors named in `centre` take the pairs nearest the middle, and the rest are dealt
    over the remaining pairs from the middle outwards so that each spreads along the row."""
    counts = {name: series * parallel for name, series, parallel in resistors}
    odd = [name for name, count in counts.items() if count % 2]
    total = sum(counts.values())
    middle_dummy = len(odd) >= 2 and total % 2 == 0
    size = total + (1 if middle_dummy else 0)
    slots = [None] * size
    half = (size - 1) / 2
    left = {name: count for name, count in counts.items()}

    def take(offset, name):
        for index in {round(half - offset), round(half + offset)}:
            if slots[index] is not None:
                raise ValueError(f"slot {index} of the row is taken twice")
        slots[round(half - offset)] = name
        slots[round(half + offset)] = name
        left[name] -= 2

    if size % 2:
        owner = DUMMY if middle_dummy else odd.pop(0)
        slots[size // 2] = owner
        if owner != DUMMY:
            left[owner] -= 1
    if len(odd) % 2:
        raise ValueError(f"resistors {', '.join(odd)} have odd unit counts that no arrangement can centre together")

    # pairs from the middle outwards
    first = 0.5 if size % 2 == 0 else 1.0
    offsets = [first + step for step in range(math.ceil(size / 2 - first + 1e-9))]
    for name in centre:
        while left[name] >= 2:
            take(offsets.pop(0), name)
    for one, other in zip(odd[0::2], odd[1::2]):
        near = next((offset for offset in offsets if 2 * offset + 1 in offsets and offset + 1 in offsets), None)
        if near is None:
            raise ValueError(f"the row has no room for the mirrored triples of {one} and {other}")
        for offset in (near, near + 1, 2 * near + 1):
            offsets.remove(offset)
        low, high = round(half - near), round(half + near)
        slots[low], slots[low - 1], slots[round(half + 2 * near + 1)] = one, one, one
        slots[high], slots[high + 1], slots[round(half - 2 * near - 1)] = other, other, other
        left[one] -= 3
        left[other] -= 3

    wanted = {name: count // 2 for name, count in left.items()}
    pairs = len(offsets)
    dealt = {name: 0 for name in wanted}
    order = list(wanted)
    for index, offset in enumerate(offsets):
        name = max(order, key=lambda n: (wanted[n] * (index + 1) / pairs - dealt[n], -order.index(n)))
        dealt[name] += 1
        take(offset, name)
    if any(slot is None for slot in slots) or any(left.values()):
        raise ValueError("the row's slots and the resistors' units do not add up")

    # strings: each resistor's units from the left, `series` at a time
    strings = {}
    for name, series, parallel in resistors:
        places = [index for index, slot in enumerate(slots) if slot == name]
        strings[name] = [places[number * series:(number + 1) * series] for number in range(parallel)]
    return Plan(slots, strings)


def heads(arrangement, dummies):
    """The net on the bottom and top head of every strip of the row, dummies included.

    A string starts at NAME_A on its first unit's bottom head, joins the next unit top to top, then bottom to bottom,
    and ends at NAME_B."""
    count = len(arrangement.slots)
    nets = [[None, None] for _ in range(count)]
    for index, slot in enumerate(arrangement.slots):
        if slot == DUMMY:
            nets[index] = [BODY, BODY]
    for name, strings in arrangement.strings.items():
        for number, units in enumerate(strings):
            nets[units[0]][0] = f"{name}_A"
            for step, (here, there) in enumerate(zip(units, units[1:])):
                side = 1 if step % 2 == 0 else 0
                joint = f"{name}_{number + 1}_{step + 1}"
                nets[here][side] = nets[there][side] = joint
            nets[units[-1]][1 if len(units) % 2 else 0] = f"{name}_B"
    ends = [[BODY, BODY] for _ in range(dummies)]
    return ends + nets + ends


def build(tech, name, width, length, resistors, dummies=2, centre=()):
    """Netlist of resistors made of equal unit strips, each `parallel` strings of `series` units.

    A resistor NAME has the ports NAME_A and NAME_B. The dummy strips at both ends of the array, and the one in the
    middle where the drawn row has it, have both ends and the body on BODY. Each string is written as one device of
    the string's length. LVS merges series resistors, the kit's mismatch scales with the whole area either way, and
    on SKY130 every device is a behavioural source in ngspice, so a deck with a device for each unit runs several
    times slower."""
    ports = [port for resistor, _series, _parallel in resistors for port in (f"{resistor}_A", f"{resistor}_B")]
    ports.append(BODY)
    lines, count = [], 0

    def strip(first, second, units):
        nonlocal count
        count += 1
        lines.extend(netlist.resistor(tech, f"R{count}", first, second, BODY, width, units * length))

    middle = 0
    if tech.mos_body:
        middle = plan(resistors, centre).slots.count(DUMMY)
    for _ in range(dummies):
        strip(BODY, BODY, 1)
    for resistor, series, parallel in resistors:
        for _ in range(parallel):
            strip(f"{resistor}_A", f"{resistor}_B", series)
    for _ in range(middle):
        strip(BODY, BODY, 1)
    for _ in range(dummies):
        strip(BODY, BODY, 1)
    summary = ", ".join(f"{resistor} {parallel}x{series}" for resistor, series, parallel in resistors)
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines,
                          description=f"resistor array of {width:g}/{length:.4g} unit strips ({summary}) with dummies",
                          generator="mound.primitives.resistor_array")
    return ports, text


def draw(tech, name, width, length, resistors, dummies=2, centre=()):
    """Layout and netlist: one row of strips in a p-tap ring on BODY, joined by met2 tracks above and below it."""
    ports, text = build(tech, name, width, length, resistors, dummies, centre)
    arrangement = plan(resistors, centre)
    nets = heads(arrangement, dummies)
    canvas = Canvas.new(tech, name)
    track = tech.routing.pitch_x
    pitch = sky130_res.pitch(tech, width)
    count = len(nets)

    # strips, centred on x = 0, under one implant cover; the sized length is drawn to the nearest grid step
    strips = [sky130_res.draw(canvas, round((index - (count - 1) / 2) * pitch, 6), 0.0, tech.snap(length), width,
                              cover=False) for index in range(count)]
    sky130_res.cover_strips(canvas, strips)

    # tracks: BODY first on each side, then the other nets packed by their extent along the row
    bottom_head = min(strip.heads[0][1] for strip in strips)
    top_head = max(strip.heads[1][3] for strip in strips)
    levels = {0: [], 1: []}
    spans = {0: {}, 1: {}}
    for strip, pair in zip(strips, nets):
        for side, net in enumerate(pair):
            spans[side].setdefault(net, []).append(strip.x)
    for side in (0, 1):
        lanes = [[BODY]]
        ends = [math.inf]
        extents = {}
        for net, xs in spans[side].items():
            low, high = min(xs), max(xs)
            if net in ports:
                point = round(round((low + high) / 2 / track) * track, 6)
                low, high = min(low, point - track), max(high, point + track)
            extents[net] = (low, high)
        for net in sorted((n for n in extents if n != BODY), key=lambda n: extents[n]):
            low, high = extents[net]
            lane = next((k for k in range(1, len(lanes)) if ends[k] + 1.0 < low), None)
            if lane is None:
                lanes.append([])
                ends.append(-math.inf)
                lane = len(lanes) - 1
            lanes[lane].append(net)
            ends[lane] = high
        levels[side] = (lanes, extents)

    first_top = mos_array.grid_up(top_head + 0.4, track)
    first_bottom = mos_array.grid_down(bottom_head - 0.4, track)
    where = {}
    for side, (lanes, extents) in levels.items():
        for position, lane in enumerate(lanes):
            y = round(first_top + position * track, 6) if side else round(first_bottom - position * track, 6)
            for net in lane:
                where[side, net] = y

    # met1 from every head to its track, a via there, and each net's track
    half = width / 2
    for strip, pair in zip(strips, nets):
        for side, net in enumerate(pair):
            y = where[side, net]
            x0, y0, x1, y1 = strip.heads[side]
            canvas.box("met1", x0, min(y0, y - 0.16), x1, max(y1, y + 0.16))
            mos_array._via(canvas, strip.x, y)
    pins = {}
    for side, (lanes, extents) in levels.items():
        for net, (low, high) in extents.items():
            if net == BODY:
                continue
            y = where[side, net]
            canvas.box("met2", low - mos_array.BUS / 2, y - mos_array.BUS / 2, high + mos_array.BUS / 2,
                       y + mos_array.BUS / 2)
            if net in ports and net not in pins:
                x = _apart(pins.values(), low, high, y, track)
                canvas.pin("met2", net, x, y, mos_array.PIN_X, mos_array.PIN)
                pins[net] = (x, y)

    # guard ring on BODY, with BODY's tracks run out to its sides
    drawn = canvas.cell.dbbox()
    gap = max(tech.rule("res_space_difftap"), tech.rule("met1_space") + 0.1) + 0.1
    reach = (drawn.left - gap - 2 * track, drawn.right + gap + 2 * track)
    inner = (tech.snap(reach[0]), mos_array.grid_down(drawn.bottom - gap - mos_array.RING / 2, track) + mos_array.RING / 2,
             tech.snap(reach[1]), tech.snap(drawn.top + gap))
    inner = tuple(round(value, 6) for value in inner)
    ring = guard_ring.draw(canvas, "p", inner, mos_array.RING)
    sides = (round(ring.outer[0] + mos_array.RING / 2, 6), round(ring.outer[2] - mos_array.RING / 2, 6))
    for side in (0, 1):
        y = where[side, BODY]
        canvas.box("met2", sides[0] - mos_array.BUS / 2, y - mos_array.BUS / 2, sides[1] + mos_array.BUS / 2,
                   y + mos_array.BUS / 2)
        for x in sides:
            mos_array._via(canvas, x, y)
    x = guard_ring.grid_point_inside(sides[0] + 1.0, sides[1] - 1.0, track, mos_array.PIN)
    canvas.pin("met2", BODY, x, where[1, BODY], mos_array.PIN_X, mos_array.PIN)
    pins[BODY] = (x, where[1, BODY])
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ValueError(f"{name}: no pin drawn for {', '.join(missing)}")
    return canvas, text, arrangement


def _apart(placed, low, high, y, track):
    """The grid point in [low, high] nearest its middle that keeps two grid steps from every pin placed."""
    middle = (low + high) / 2
    for step in sorted(range(math.ceil(low / track - 1e-9), math.floor(high / track + 1e-9) + 1),
                       key=lambda k: abs(k * track - middle)):
        x = round(step * track, 6)
        if all(max(abs(x - px), abs(y - py)) > 1.5 * track for px, py in placed):
            return x
    raise ValueError(f"no grid point between {low} and {high} um on y = {y} um keeps two steps from the other pins")
