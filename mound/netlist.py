import math
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, **values):
    return _environment.get_template(template).render(**values)


def _size(tech, value):
    return f"{value:.6g}{tech.size_suffix}"


def mos(tech, role, name, drain, gate, source, bulk, width, length):
    """Card lines of one transistor, as a series stack of equal devices where its channel is longer than the
    longest the kit's models bin. Inner nets of a stack are NAME_s1, NAME_s2 and so on."""
    model = tech.role(role).model
    count = stack(tech, length)
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, count)] + [source]
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
    return [f"x{names[index]} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} "
            f"w={_size(tech, width)} l={_size(tech, length / count)}" for index in range(count)]


def stack(tech, length):
    """Devices in series that make a channel of this length on the kit."""
    if tech.longest_channel and length > tech.longest_channel + 1e-9:
        return math.ceil(length / tech.longest_channel - 1e-9)
    return 1


class Units:
    """Equal transistors of one role and size, numbered M1, M2 and so on in the order they are added."""

    def __init__(self, tech, role, width, length, bulk):
        self.tech, self.role, self.width, self.length, self.bulk = tech, role, width, length, bulk
        self.lines = []
        self.count = 0

    def add(self, drain, gate, source):
        self.count += 1
        self.lines.extend(mos(self.tech, self.role, f"M{self.count}", drain, gate, source, self.bulk,
                              self.width, self.length))


def resistor(tech, name, first, second, body, width, length):
    return [f"x{name} {first} {second} {body} {tech.role('resistor').model} "
            f"w={_size(tech, width)} l={_size(tech, length)}"]
