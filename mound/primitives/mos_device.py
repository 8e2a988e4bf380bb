from mound import netlist
from mound.devices import sky130_mos
from mound.devices.sky130_mos import Finger
from mound.primitives import mos_array


def build(tech, name, role, width, length):
    """Netlist of one transistor, a series stack where its channel is longer than the kit's models bin."""
    ports = ["D", "G", "S", "B"]
    lines = netlist.mos(tech, role, "M1", "D", "G", "S", "B", width, length)
    text = netlist.render("primitive.spice.j2", name=name, ports=ports, lines=lines,
                          description=f"{role} of {width:g}/{length:g}", generator="mound.primitives.mos_device")
    return ports, text


def draw(tech, name, role, width, length):
    """Layout and netlist of one transistor in a ring of its body's tap: the stack's segments share one diffusion."""
    ports, text = build(tech, name, role, width, length)
    stack = netlist.stack(tech, length)
    finger = Finger("M1", "D", "G", "", "", stack, length / stack, width)
    built = sky130_mos.arrange(tech, sky130_mos.orient([finger], "S"))
    array = mos_array.draw(tech, name, [built], role, source="S", body="B", bar_net="G", down=("S",),
                           order=["G", "D", "S"])
    return array, text
