import dataclasses
import importlib
import math


class UnknownKit(ValueError):
    pass


KITS = {"sky130": "sky130", "sg13g2": "sg13g2"}


@dataclasses.dataclass(frozen=True)
class Rule:
    value: float
    name: str


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    recognition: tuple
    params: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class RoutingGrid:
    pitch_x: float
    pitch_y: float
    horizontal: str
    vertical: str
    origin: tuple = (0.0, 0.0)


@dataclasses.dataclass(frozen=True)
class Tech:
    name: str
    pdk: str
    dbu: float
    grid: float
    layers: dict
    rules: dict
    routing: RoutingGrid
    pitches: dict
    devices: dict
    connectivity: tuple = ()
    labels: dict = dataclasses.field(default_factory=dict)
    pins: dict = dataclasses.field(default_factory=dict)
    roles: dict = dataclasses.field(default_factory=dict)
    size_suffix: str = ""
    longest_channel: float | None = None
    mos_body: str | None = None
    primitive_top: str | None = None
    router_layers: tuple = ()
    supply_width: float | None = None

    def layer(self, name):
        return _lookup(self.layers, name, self.name, "layer")

    def rule(self, name):
        return _lookup(self.rules, name, self.name, "rule").value

    def device(self, name):
        return _lookup(self.devices, name, self.name, "device")

    def role(self, role):
        """The device that plays a role of the block (nmos, pmos, resistor, bipolar) on this kit."""
        return self.device(_lookup(self.roles, role, self.name, "device role"))

    def snap(self, value):
        """value in um on the manufacturing grid, rounding half away from zero."""
        steps = math.floor(abs(value) / self.grid + 0.5 + 1e-9)
        return round(math.copysign(steps * self.grid, value), 6)

    def ceil(self, value):
        """value in um, raised to the manufacturing grid."""
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def to_dbu(self, value):
        return int(round(self.snap(value) / self.dbu))


def _lookup(table, name, kit, what):
    try:
        return table[name]
    except KeyError:
        raise KeyError(f"{kit} has no {what} {name!r}") from None


def get(kit):
    if kit not in KITS:
        raise UnknownKit(f"unknown kit {kit!r}; this package has technology tables for: {', '.join(sorted(KITS))}")
    return importlib.import_module(f"mound.tech.{KITS[kit]}").TECH
