from mound import netlist


def build(tech, name, width, length, resistors, dummies=2):
    """Netlist of resistors made of equal unit strips, each `parallel` strings of `series` units.

    A resistor NAME has the ports NAME_A and NAME_B. The dummy strips at both ends of the array have both ends
    and the body on BODY. Each string is written as one device of the string's length. LVS merges series
    resistors, the kit's mismatch scales with the whole area either way, and on SKY130 every device is a
    behavioural source in ngspice, so a deck with a device for each unit runs several times slower."""
    ports = [port for resistor, _series, _parallel in resistors for port in (f"{resistor}_A", f"{resistor}_B")]
    ports.append("BODY")
    lines, count = [], 0

    def strip(first, second, units):
        nonlocal count
        count += 1
        lines.extend(netlist.resistor(tech, f"R{count}", first, second, "BODY", width, units * length))

    for _ in range(dummies):
        strip("BODY", "BODY", 1)
    for resistor, series, parallel in resistors:
        for _ in range(parallel):
            strip(f"{resistor}_A", f"{resistor}_B", series)
    for _ in range(dummies):
        strip("BODY", "BODY", 1)
    summary = ", ".join(f"{resistor} {parallel}x{series}" for resistor, series, parallel in resistors)
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines,
                          description=f"resistor array of {width:g}/{length:.4g} unit strips ({summary}) with dummies",
                          generator="mound.primitives.resistor_array")
    return ports, text
