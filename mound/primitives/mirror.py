from mound import netlist


def build(tech, name, role, width, length, reference, outputs, dummies=1):
    """Netlist of a current mirror of equal unit devices.

    `reference` units are diode-connected on IN, and each output OUTn is `outputs[n]` units in parallel. The
    `dummies` units at each end have every terminal on S, so they carry no current."""
    outputs = list(outputs)
    ports = ["IN"] + [f"OUT{index + 1}" for index in range(len(outputs))] + ["S", "B"]
    devices = netlist.Units(tech, role, width, length, "B")
    for _ in range(dummies):
        devices.add("S", "S", "S")
    for _ in range(reference):
        devices.add("IN", "IN", "S")
    for index, units in enumerate(outputs):
        for _ in range(units):
            devices.add(f"OUT{index + 1}", "IN", "S")
    for _ in range(dummies):
        devices.add("S", "S", "S")
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=devices.lines,
                          description=f"{role} mirror {reference}:{':'.join(map(str, outputs))} of {width:g}/{length:g} units",
                          generator="mound.primitives.mirror")
    return ports, text
