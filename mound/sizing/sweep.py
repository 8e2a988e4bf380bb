import dataclasses

import numpy as np

from mound.sizing import ngspice
from mound.sizing.kits import LN8, thermal_voltage

TEMPERATURES = tuple(range(-40, 126, 5))
NAMES = ("vbe1", "vbe2", "current", "gap", "rdivider")


@dataclasses.dataclass
class Sweep:
    kit: str
    corner: str
    temperatures: np.ndarray
    vbe1: np.ndarray
    vbe2: np.ndarray
    current: np.ndarray
    divider: np.ndarray

    @property
    def dvbe(self):
        return self.vbe1 - self.vbe2

    def at(self, name, celsius):
        return float(np.interp(celsius, self.temperatures, getattr(self, name)))


@dataclasses.dataclass(frozen=True)
class Fit:
    """value(T) = value0 + slope*(T - 27) + curvature*(T - 27)**2, T in C."""

    value0: float
    slope: float
    curvature: float

    def __call__(self, celsius):
        step = np.asarray(celsius, dtype=float) - 27.0
        return self.value0 + self.slope * step + self.curvature * step ** 2

    def slope_at(self, celsius):
        return self.slope + 2 * self.curvature * (celsius - 27.0)


def run(kit, corner, tile_current, r1_tile, divider_ohms, temperatures=TEMPERATURES, folder=None):
    """VBE of Q1 and Q2 of one tile over temperature, at the current that the core itself sets, I = dVBE/R1(T).

    A loop of ideal elements has the core's zero state as a second solution and lands in it, so each temperature
    is solved by iterating I <- dVBE(I)/R1, which converges in a few steps because dVBE hardly depends on I."""
    log = ngspice.run(kit.name, "vbe_sweep.sp.j2", folder=folder, corner=kit.corners[corner], mismatch=False,
                      current=tile_current, iterations=8, guess=0.6, temperatures=temperatures, ratio=8,
                      r1=r1_tile, divider=divider_ohms,
                      resistor=kit.resistor_line, bipolar=kit.bipolar_line)
    found = ngspice.points(log, NAMES)
    keys = sorted(found)
    if [round(key) for key in keys] != sorted(round(value) for value in temperatures):
        raise ngspice.SimulationError(f"ngspice printed temperatures {keys}, not the {len(temperatures)} asked for")
    for key in keys:
        point = found[key]
        if not 0.2 < point["vbe1"] < 1.1 or point["current"] <= 0:
            raise ngspice.SimulationError(f"the core did not settle at {key:g} C: {point}")
        if abs(point["gap"]) > 1e-5:
            raise ngspice.SimulationError(f"the core current did not converge at {key:g} C, X - Y = {point['gap']:.3g} V")
    column = lambda name: np.array([found[key][name] for key in keys])
    return Sweep(kit.name, corner, np.array(keys), column("vbe1"), column("vbe2"), column("current"), column("rdivider"))


def fit(temperatures, values):
    curvature, slope, value0 = np.polyfit(np.asarray(temperatures) - 27.0, values, 2)
    return Fit(float(value0), float(slope), float(curvature))


def slope_by_difference(kit, corner, tile_current, r1_tile, divider_ohms, celsius=27.0, step=1.0):
    """dVBE1/dT from two operating points a step either side, as a second simulation against the fit."""
    pair = run(kit, corner, tile_current, r1_tile, divider_ohms, temperatures=(celsius - step, celsius + step))
    return (pair.vbe1[1] - pair.vbe1[0]) / (2 * step)


def hand_dvbe(celsius, emission=1.0):
    """NF*VT*ln 8, the dVBE of eight units against one at equal currents with the model's emission coefficient."""
    return emission * thermal_voltage(celsius) * LN8
