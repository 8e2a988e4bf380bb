import math

from mound.devices import sky130_pnp
from mound.layout import Canvas
from mound.netlist import render
from mound.primitives import guard_ring
from mound.primitives.bipolar_array import STRAP, ring_pin, strap_offsets


def guard_ring_cell(tech, name="guard_ring"):
    """One pnp_05v5 unit inside a p-tap ring and an n-tap ring in its own well: the rings' sign-off cell."""
    canvas = Canvas.new(tech, name)
    track = tech.routing.pitch_x
    shape = sky130_pnp.geometry(tech)
    width = 0.6
    centre = round(math.ceil((shape.collector_inner + 4 * width + 3) / track) * track, 6)
    sky130_pnp.draw(canvas, centre, centre)

    # the p-tap ring is what keeps the unit's well and the guard ring's well apart by nwell.2a
    p_width = max(width, tech.ceil(tech.rule("nwell_space") - 2 * tech.rule("ptap_space_nwell")))
    c = shape.collector_inner
    p_ring = guard_ring.draw(canvas, "p", (centre - c, centre - c, centre + c, centre + c), p_width)
    canvas.box("pnp_marker", *p_ring.outer)
    well_gap = tech.rule("ptap_space_nwell") + tech.rule("nwell_enclose_ntap")
    n_inner = tuple(value + sign * well_gap for value, sign in zip(p_ring.outer, (-1, -1, 1, 1)))
    n_ring = guard_ring.draw(canvas, "n", n_inner, width)

    # emitter and base leave on met2 straps over the rings
    via, space = tech.rule("via_size"), tech.rule("via_space")
    pin_y = round(math.ceil((n_ring.outer[3] + tech.rule("met2_space") + STRAP) / track) * track, 6)
    offsets = strap_offsets(tech)
    for net, low, reach in (("E", centre - shape.emitter_met1, shape.emitter_met1 - 0.2),
                            ("B", centre - shape.base_outer, shape.base_inner - 0.1)):
        x = round(centre + offsets["E2" if net == "E" else "B"], 6)
        canvas.box("met2", x - STRAP / 2, low, x + STRAP / 2, pin_y + STRAP / 2)
        canvas.cuts("via", x - via / 2, centre - reach, x + via / 2, centre + reach, via, space, along="y")
        canvas.pin("met2", net, x, pin_y, STRAP, STRAP)

    for ring, net in ((p_ring, "C"), (n_ring, "VDD")):
        ring_pin(canvas, ring, net)

    netlist = render("guard_ring.spice.j2", name=name, ports=("E", "B", "C", "VDD"),
                     model=tech.device("pnp_05v5").model)
    return canvas, netlist
