from mound import netlist
from mound.devices import sky130_mos
from mound.devices.sky130_mos import Finger
from mound.primitives import mos_array


def build(tech, name, role, width, length, fingers):
    """Netlist of a thick-oxide gate capacitor: the gates on TOP, drain, source and body of every finger on BOTTOM."""
    ports = ["TOP", "BOTTOM"]
    lines = []
    for index in range(fingers):
        lines.extend(netlist.mos(tech, role, f"M{index + 1}", "BOTTOM", "TOP", "BOTTOM", "BOTTOM", width, length))
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines,
                          description=f"{role} gate capacitor of {fingers} {width:g}/{length:g} fingers",
                          generator="mound.primitives.mos_capacitor")
    return ports, text


def draw(tech, name, role, width, length, fingers):
    """Layout and netlist: the fingers in one row sharing their strips, inside a ring of the body's tap on BOTTOM."""
    ports, text = build(tech, name, role, width, length, fingers)
    row = [Finger(f"M{index + 1}", "BOTTOM", "TOP", "BOTTOM", "BOTTOM", 1, length, width) for index in range(fingers)]
    built = sky130_mos.arrange(tech, row)
    array = mos_array.draw(tech, name, [built], role, source="BOTTOM", body="BOTTOM", bar_net="TOP", order=["TOP"])
    return array, text
