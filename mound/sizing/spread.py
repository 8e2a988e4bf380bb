import numpy as np

from mound.sizing import ngspice

COUNT = 200
SEED = 11


def _voltages(kit, label, device, current, mismatch=True, count=COUNT, seed=SEED):
    log = ngspice.run(kit.name, "device_spread.sp.j2", corner=kit.corners["tt"], mismatch=mismatch, seed=seed,
                      count=count, label=label, current=current, device=device)
    found = ngspice.points(log, [f"v{index}" for index in range(count)])
    return np.array([found[0.0][f"v{index}"] for index in range(count)])


def bipolar(kit, unit_current):
    """Sample sigma of one unit's VBE at its current, in V."""
    values = _voltages(kit, "bipolar units", kit.bipolar_line, unit_current)
    return float(np.std(values, ddof=1))


def resistor(kit, ohms, width=None):
    """Sample sigma of R/R of one straight resistor."""
    current = 0.1 / ohms
    line = lambda name, node: kit.resistor_line(name, node, "0", ohms, width)
    values = _voltages(kit, "resistors", line, current)
    return float(np.std(values, ddof=1) / np.mean(values))


def mos(kit, planned):
    """Sample sigma of VGS of a diode-connected device at its planned current, and its gm/I by a 5 % step."""
    def line(name, node):
        if planned.device == "nmos":
            return kit.mos_line(name, node, node, "0", "0", "nmos", planned.width, planned.length, planned.stack)
        return kit.mos_line(name, node, "0", "0", node, "pmos", planned.width, planned.length, planned.stack)

    spread = _voltages(kit, f"{planned.device} {planned.width}/{planned.length}", line, planned.current)
    low = _voltages(kit, "nominal", line, planned.current, mismatch=False, count=1)[0]
    high = _voltages(kit, "nominal", line, planned.current * 1.05, mismatch=False, count=1)[0]
    return float(np.std(spread, ddof=1)), float(0.05 / (high - low))
