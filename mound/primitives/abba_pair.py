from mound import netlist


def build(tech, name, role, width, length, fingers, dummies=1):
    """Netlist of a differential pair whose halves A and B are `fingers` unit devices each, in the order ABBA.

    The dummies at both ends have every terminal on the body B."""
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    order = ("A", "B", "B", "A")
    sides = [order[index % 4] for index in range(2 * fingers)]
    devices = netlist.Units(tech, role, width, length, "B")
    for _ in range(dummies):
        devices.add("B", "B", "B")
    for side in sides:
        devices.add(f"D{side}", f"G{side}", "S")
    for _ in range(dummies):
        devices.add("B", "B", "B")
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=devices.lines,
                          description=f"{role} pair of {fingers} {width:g}/{length:g} units a side, ABBA",
                          generator="mound.primitives.abba_pair")
    return ports, text
