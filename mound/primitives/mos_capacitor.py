from mound import netlist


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
