from mound.devices import tap


def draw(canvas, kind, inner, width, implant=True):
    """A closed guard ring of p-tap or n-tap around the inner box; an n-tap ring sits in a well of its own."""
    ring = tap.ring(canvas, kind, inner, width, implant)
    if kind == "n":
        grow = canvas.tech.rule("nwell_enclose_ntap")
        x0, y0, x1, y1 = ring.outer
        canvas.ring("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow, width + 2 * grow)
    return ring


def grid_point_inside(low, high, pitch, size):
    """The grid point nearest the middle of [low, high] that keeps a pin of this size inside it."""
    middle = (low + high) / 2
    for step in sorted(range(int(low / pitch) - 1, int(high / pitch) + 2), key=lambda k: abs(k * pitch - middle)):
        point = round(step * pitch, 6)
        if low + size / 2 <= point <= high - size / 2:
            return point
    raise ValueError(f"no routing grid point fits a {size} um pin between {low} and {high}")
