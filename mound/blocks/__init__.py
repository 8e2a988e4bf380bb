import dataclasses

from mound import netlist
from mound.primitives import abba_pair, bipolar_array, mirror, mos_capacitor, resistor_array


@dataclasses.dataclass
class Instance:
    """One primitive or device of a block: its parameters and the net on each of its pins."""

    name: str
    primitive: str
    params: dict
    pins: dict


@dataclasses.dataclass
class Block:
    name: str
    ports: tuple
    instances: list
    placements: dict = dataclasses.field(default_factory=dict)
    constraints: dict = dataclasses.field(default_factory=dict)

    @property
    def nets(self):
        found = []
        for instance in self.instances:
            for net in instance.pins.values():
                if net not in found:
                    found.append(net)
        return found

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(f"{self.name} has no instance {name!r}")


# each primitive: (builder of its subcircuit, its ports in order)
def _subcircuit(tech, block, instance):
    name = f"{block.name}_{instance.name}"
    params = dict(instance.params)
    if instance.primitive == "mirror":
        return mirror.build(tech, name, **params)
    if instance.primitive == "abba_pair":
        return abba_pair.build(tech, name, **params)
    if instance.primitive == "resistor_array":
        return resistor_array.build(tech, name, **params)
    if instance.primitive == "mos_capacitor":
        return mos_capacitor.build(tech, name, **params)
    if instance.primitive == "bipolar_array":
        text = bipolar_array.netlist(tech, name=name, **params)
        return list(bipolar_array.ports(tech)), text
    raise ValueError(f"instance {instance.name} of {block.name} is of no known primitive: {instance.primitive!r}")


def render(tech, block):
    """The block's SPICE netlist: a subcircuit of every primitive instance, then the block itself."""
    parts, lines = [], []
    for instance in block.instances:
        if instance.primitive in ("nmos", "pmos"):
            pins = instance.pins
            lines.extend(netlist.mos(tech, instance.primitive, instance.name, pins["d"], pins["g"], pins["s"], pins["b"],
                                     instance.params["width"], instance.params["length"]))
            continue
        ports, text = _subcircuit(tech, block, instance)
        missing = [port for port in ports if port not in instance.pins]
        extra = [pin for pin in instance.pins if pin not in ports]
        if missing or extra:
            raise ValueError(f"instance {instance.name} of {block.name}: pins {missing} not connected, {extra} unknown")
        parts.append(text)
        lines.append(f"x{instance.name} {' '.join(instance.pins[port] for port in ports)} {block.name}_{instance.name}")
    body = netlist.render("primitive.spice.j2", name=block.name, ports=block.ports, lines=lines,
                          description=f"block on {tech.name}", generator=f"mound.blocks.{block.name}")
    return "\n".join([body] + parts)
