import dataclasses

from mound.devices import tap


@dataclasses.dataclass(frozen=True)
class PnpGeometry:
    """Half-widths in um from the unit's centre, each built on the one inside it."""

    emitter: float
    emitter_implant: float
    emitter_li1: float
    emitter_met1: float
    base_inner: float
    base_width: float
    base_outer: float
    nwell: float
    collector_inner: float


def geometry(tech):
    device = tech.device("pnp_05v5")
    snap = tech.snap
    emitter = device.params["emitter"] / 2
    grow = tech.rule("implant_enclose_difftap")
    # the emitter's and the base ring's implants stay apart by a little more than difftap.3 asks
    base_inner = snap(emitter + max(tech.rule("difftap_space"), 2 * grow) + 0.03)
    base_width = tap.min_width(tech, "n")
    base_width = snap(max(base_width, tech.rule("licon_size") + 2 * tech.rule("tap_enclose_licon")))
    base_outer = base_inner + base_width
    nwell = base_outer + tech.rule("nwell_enclose_ntap")
    return PnpGeometry(
        emitter=emitter,
        emitter_implant=emitter + grow,
        emitter_li1=snap(emitter + 0.035),
        emitter_met1=snap(emitter - 0.175),
        base_inner=base_inner,
        base_width=base_width,
        base_outer=base_outer,
        nwell=nwell,
        collector_inner=nwell + tech.rule("ptap_space_nwell"),
    )


def draw(canvas, x, y, emitter_to_base=False):
    """One pnp_05v5 unit (W3p40L3p40 emitter) centred at (x, y): emitter and base, without the collector ring."""
    tech = canvas.tech
    shape = geometry(tech)
    e = shape.emitter

    canvas.centred("diff", x, y, 2 * e, 2 * e)
    canvas.centred("psdm", x, y, 2 * shape.emitter_implant, 2 * shape.emitter_implant)
    inset = tech.rule("diff_enclose_licon")
    canvas.cuts("licon", x - e + inset, y - e + inset, x + e - inset, y + e - inset, tech.rule("licon_size"), tech.rule("licon_space"))
    canvas.centred("li1", x, y, 2 * shape.emitter_li1, 2 * shape.emitter_li1)
    m = shape.emitter_met1
    inset = tech.rule("met1_enclose_mcon")
    canvas.cuts("mcon", x - m + inset, y - m + inset, x + m - inset, y + m - inset, tech.rule("mcon_size"), tech.rule("mcon_space"))
    canvas.centred("met1", x, y, 2 * m, 2 * m)

    inner = (x - shape.base_inner, y - shape.base_inner, x + shape.base_inner, y + shape.base_inner)
    tap.ring(canvas, "n", inner, shape.base_width)
    canvas.centred("nwell", x, y, 2 * shape.nwell, 2 * shape.nwell)

    if emitter_to_base:
        canvas.box("met1", x + m - 0.1, y - 0.3, x + shape.base_inner + 0.1, y + 0.3)
    return shape
