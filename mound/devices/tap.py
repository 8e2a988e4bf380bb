import dataclasses


@dataclasses.dataclass(frozen=True)
class Ring:
    kind: str
    inner: tuple
    outer: tuple
    width: float


def min_width(tech, kind):
    """The narrowest ring that holds a contact row and, for an n-tap ring, a legal well."""
    width = tech.rule("licon_size") + 2 * tech.rule("tap_enclose_licon")
    if kind == "n":
        width = max(width, tech.rule("nwell_width") - 2 * tech.rule("nwell_enclose_ntap"))
    return tech.ceil(width)


def ring(canvas, kind, inner, width, implant=True):
    """A closed tap ring around the inner box, contacted on every side, with li1 and met1 over the contacts.

    The ring draws no well: a device base brings its own, and a guard ring adds one."""
    tech = canvas.tech
    if kind not in ("p", "n"):
        raise ValueError(f"tap ring kind is 'p' or 'n', not {kind!r}")
    if width < min_width(tech, kind) - 1e-9:
        raise ValueError(f"a {kind}-tap ring is at least {min_width(tech, kind)} um wide")
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if implant:
        grow = tech.rule("implant_enclose_difftap")
        canvas.ring("psdm" if kind == "p" else "nsdm", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow,
                    width + 2 * grow)
    for side in sides(outer, width):
        strip(canvas, *side)
    return Ring(kind, inner, outer, width)


def sides(outer, width):
    """The four sides of a ring as boxes: bottom and top run the full width, left and right fit between them."""
    x0, y0, x1, y1 = outer
    return [
        ("bottom", (x0, y0, x1, y0 + width)),
        ("right", (x1 - width, y0 + width, x1, y1 - width)),
        ("top", (x0, y1 - width, x1, y1)),
        ("left", (x0, y0 + width, x0 + width, y1 - width)),
    ]


def strip(canvas, where, box):
    """Tap, a row of contacts along the middle, li1, mcons and met1 over one straight strip."""
    tech = canvas.tech
    x0, y0, x1, y1 = box
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box("li1", x0, y0, x1, y1)
    canvas.box("met1", x0, y0, x1, y1)
    along = "x" if where in ("bottom", "top") else "y"
    for cut, size, space, clear in (("licon", "licon_size", "licon_space", "tap_enclose_licon"),
                                    ("mcon", "mcon_size", "mcon_space", "met1_enclose_mcon")):
        size, space, clear = tech.rule(size), tech.rule(space), tech.rule(clear)
        if along == "x":
            middle = (y0 + y1) / 2
            cuts = (x0 + clear, middle - size / 2, x1 - clear, middle + size / 2)
        else:
            middle = (x0 + x1) / 2
            # the corner squares belong to the bottom and top sides, so keep a cut space from their rows
            cuts = (middle - size / 2, y0 + space, middle + size / 2, y1 - space)
        canvas.cuts(cut, *cuts, size, space, along=along)
