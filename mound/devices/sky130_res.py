import dataclasses


@dataclasses.dataclass(frozen=True)
class Strip:
    """A drawn res_xhigh_po strip, its boxes given as (x0, y0, x1, y1) in um. `heads` holds the met1 over the
    bottom and the top contact head, in that order."""

    x: float
    width: float
    length: float
    poly: tuple
    body: tuple
    heads: tuple

    @property
    def landings(self):
        """Centre of the met1 over each head, bottom first."""
        return tuple((round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6)) for x0, y0, x1, y1 in self.heads)


def head_length(tech):
    """Poly beyond each end of the body: the contact slot and the poly's end enclosure of it."""
    return round(tech.rule("res_licon_length") + tech.rule("poly_enclose_licon_end"), 6)


def height(tech, length):
    return round(length + 2 * head_length(tech), 6)


def min_width(tech):
    return round(tech.rule("res_licon_width") + 2 * tech.rule("li1_enclose_licon"), 6)


def pitch(tech, width):
    """Closest centre-to-centre distance of two parallel strips."""
    return round(width + tech.rule("res_space"), 6)


def draw(canvas, x, y, length, width, cover=True):
    """One vertical strip centred on x whose poly starts at y, with a body of `length` between its two heads.

    The body's marker spans exactly `length`, which is the l that Magic extracts. Each head holds one slot contact
    under li1, and mcons up to met1. With cover=False the caller draws one cover_strips() over a group, because
    strips closer than urpm.2 and npc.2 allow must share their implants."""
    tech = canvas.tech
    for name, value in (("x", x), ("y", y), ("length", length)):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"res_xhigh_po strip {name} of {value} um is off the {tech.grid} um grid")
    if abs(tech.snap(width / 2) - width / 2) > 1e-9:
        raise ValueError(f"res_xhigh_po width {width} um leaves its edges off the grid about a grid centre")
    if width < min_width(tech) - 1e-9:
        raise ValueError(f"res_xhigh_po width {width} um is below the {min_width(tech)} um that its contact head needs")
    if length <= 0:
        raise ValueError(f"res_xhigh_po length {length} um must be positive")

    head = head_length(tech)
    half = width / 2
    left, right = round(x - half, 6), round(x + half, 6)
    bottom, top = y, round(y + height(tech, length), 6)
    body = (left, round(y + head, 6), right, round(y + head + length, 6))
    canvas.box("poly", left, bottom, right, top)
    canvas.box("poly_res", *body)

    slot_half = tech.rule("res_licon_width") / 2
    slot = tech.rule("res_licon_length")
    enclose = tech.rule("li1_enclose_licon")
    inset = tech.rule("met1_enclose_mcon")
    mcon, mcon_space = tech.rule("mcon_size"), tech.rule("mcon_space")
    heads = []
    for inner, outer in ((body[1], bottom), (body[3], top)):
        step = 1 if outer > inner else -1
        canvas.box("licon", x - slot_half, inner, x + slot_half, inner + step * slot)

        # li1 reaches into the body by li.5 so that it covers the slot's inner end
        box = (left, min(outer, inner - step * enclose), right, max(outer, inner - step * enclose))
        box = tuple(round(value, 6) for value in box)
        canvas.box("li1", *box)
        canvas.box("met1", *box)
        canvas.cuts("mcon", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset, mcon, mcon_space)
        heads.append(box)

    strip = Strip(x, width, length, (left, bottom, right, top), body, tuple(heads))
    if cover:
        cover_strips(canvas, [strip])
    return strip


def cover_strips(canvas, strips):
    """URPM, NPC and PSDM over a group of strips as one box each.

    NPC and PSDM take URPM's outline, which encloses the poly by more than their own rules ask."""
    tech = canvas.tech
    if not strips:
        raise ValueError("no res_xhigh_po strips to cover")
    x0 = min(strip.poly[0] for strip in strips)
    y0 = min(strip.poly[1] for strip in strips)
    x1 = max(strip.poly[2] for strip in strips)
    y1 = max(strip.poly[3] for strip in strips)
    box = outline(tech, (x0, y0, x1, y1))
    for layer in ("urpm", "npc", "psdm"):
        canvas.box(layer, *box)
    return box


def outline(tech, poly):
    """The URPM box around a poly extent: enclosed by rpm.3 and at least urpm.1a wide each way."""
    grow = tech.rule("urpm_enclose_res")
    least = tech.rule("urpm_width")
    box = list(poly)
    for low, high in ((0, 2), (1, 3)):
        extra = max(grow, (least - (poly[high] - poly[low])) / 2)
        box[low], box[high] = tech.snap(poly[low] - tech.ceil(extra)), tech.snap(poly[high] + tech.ceil(extra))
    return tuple(box)
