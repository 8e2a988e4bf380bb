import dataclasses
import math

from mound import tech as kits


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    temp: float


@dataclasses.dataclass(frozen=True)
class Planned:
    """A matched device as the block is planned to use it, for the mismatch budget."""

    device: str
    width: float
    length: float
    current: float
    stack: int = 1

    @property
    def area(self):
        return self.width * self.length


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    bipolar: str
    resistor: str
    nmos: str
    pmos: str
    corners: dict
    resistor_width: float
    tiles_fixed: int | None
    emission: float
    amplifier_pair: Planned
    amplifier_load: Planned
    comparator_pair: Planned
    comparator_load: Planned

    @property
    def tech(self):
        return kits.get(self.name)

    def model(self, device):
        return self.tech.device(getattr(self, device)).model

    def bipolar_line(self, name, node):
        """One bipolar unit with its emitter (SKY130 pnp) or collector and base (SG13G2 npn) on node."""
        if self.name == "sky130":
            return f"x{name} 0 0 {node} {self.model('bipolar')}"
        return f"x{name} {node} {node} 0 0 {self.model('bipolar')}"

    def resistor_line(self, name, a, b, ohms, width=None):
        width = width or self.resistor_width
        length = self.resistor_length(ohms, width)
        if self.name == "sky130":
            return f"x{name} {a} {b} 0 {self.model('resistor')} w={width:g} l={length:.4f}"
        return f"x{name} {a} {b} 0 {self.model('resistor')} w={width:g}u l={length:.4f}u"

    def mos_line(self, name, drain, gate, source, bulk, device, width, length, stack=1):
        """A device, or a stack of equal devices in series where its length passes the longest the models bin."""
        unit = "" if self.name == "sky130" else "u"
        nodes = [drain] + [f"{name}_{index}" for index in range(1, stack)] + [source]
        return "\n".join(f"x{name}{'' if stack == 1 else '_' + str(index)} {nodes[index]} {gate} {nodes[index + 1]} "
                         f"{bulk} {self.model(device)} w={width:g}{unit} l={length / stack:g}{unit}"
                         for index in range(stack))

    @property
    def tc_dropped(self):
        """True where ngspice drops the resistor model's tc1 and tc2.

        The SKY130 res_xhigh_po body has a voltage-dependent value, which ngspice turns into a behavioural source
        that ignores the model card's temperature terms, so the simulated resistor has no temperature coefficient."""
        return self.name == "sky130"

    def card_resistance(self, corner, celsius):
        """Body resistance relative to nominal sheet at 25 C, with the model card's sheet corner, tc1 and tc2."""
        if self.name == "sky130":
            sheet = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}[corner.res]
            tc1, tc2, nominal = -1.47e-3 - 5e-7 * sheet, 2.7e-6, 25.0
            sheet /= 2000.0
        else:
            sheet = {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}[corner.res] / 1360.0
            tc1, tc2, nominal = -2.3e-3, 2.1e-6, 27.0
        step = celsius - nominal
        return sheet * (1 + tc1 * step + tc2 * step ** 2)

    def resistor_length(self, ohms, width):
        """Drawn length in um of a straight resistor of the kit's high-resistance poly, from its model's nominal terms."""
        if self.name == "sky130":
            sheet, effective = 2000.0, width - 0.056
            heads = 2 * 188.2 / (effective + 1.41)
            length = (ohms - heads) * effective / sheet + 0.0592
        else:
            sheet, effective = 1360.0, width - 0.04
            heads = 2 * 80.0 / width
            length = (ohms - heads) * effective / sheet
        if length <= 0:
            raise ValueError(f"{ohms:g} ohm is below the heads of a {width} um wide {self.resistor}")
        return length

    def resistor_area(self, ohms, width=None):
        width = width or self.resistor_width
        return width * self.resistor_length(ohms, width)


KITS = {
    "sky130": Kit(
        name="sky130", bipolar="pnp_05v5", resistor="res_xhigh_po", nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5",
        corners={"tt": Corner("tt", "tt", "typical", 27), "ss": Corner("ss", "ss", "high", -40),
                 "ff": Corner("ff", "ff", "low", 125)},
        resistor_width=0.69, tiles_fixed=1, emission=1.0009,
        amplifier_pair=Planned("pmos", 70, 20, 75e-9), amplifier_load=Planned("nmos", 4, 160, 75e-9, stack=8),
        comparator_pair=Planned("nmos", 20, 10, 100e-9), comparator_load=Planned("pmos", 4, 40, 100e-9, stack=2),
    ),
    "sg13g2": Kit(
        name="sg13g2", bipolar="npn13G2", resistor="rhigh", nmos="sg13_hv_nmos", pmos="sg13_hv_pmos",
        corners={"tt": Corner("tt", "tt", "typ", 27), "ss": Corner("ss", "ss", "wcs", -40),
                 "ff": Corner("ff", "ff", "bcs", 125)},
        resistor_width=1.0, tiles_fixed=None, emission=1.018,
        amplifier_pair=Planned("pmos", 30, 30, 75e-9), amplifier_load=Planned("nmos", 4, 160, 75e-9, stack=4),
        comparator_pair=Planned("nmos", 10, 10, 100e-9), comparator_load=Planned("pmos", 2, 40, 100e-9, stack=2),
    ),
}


def get(name):
    if name not in KITS:
        raise kits.UnknownKit(f"unknown kit {name!r}; the sizing knows: {', '.join(sorted(KITS))}")
    return KITS[name]


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


LN8 = math.log(8)
