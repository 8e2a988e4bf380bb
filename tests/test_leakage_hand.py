import math
import re
from pathlib import Path

import pytest

from mound.blocks import operating
from mound.sizing import ngspice

CONTINUOUS = Path(ngspice.pdk_root()) / "sky130A" / "libs.tech" / "combined" / "continuous"
CHARGE, BOLTZMANN, EPSILON0 = 1.602176634e-19, 1.380649e-23, 8.8541878128e-12

# release_hold as the leakage bench finds it at ff and 125 C: gate at SU, drain at VDD
WIDTH, LENGTH, VGS, VDS, CELSIUS = 2e-6, 8e-6, 0.029, 3.3, 125.0


def card(text, model, width, length):
    """Parameters of the bin of `model` that holds a device of this size; braced sums keep their first term."""
    for block in re.split(r"(?m)^\.model ", text):
        if not re.match(rf"{re.escape(model)}\.\d+ ", block):
            continue
        values = {}
        for name, value in re.findall(r"(\w+)\s*=\s*\{?\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", block):
            values.setdefault(name.lower(), float(value))
        if values.get("lmin", 1) <= length < values.get("lmax", 0) and values.get("wmin", 1) <= width < values.get("wmax", 0):
            return values
    raise ValueError(f"no bin of {model} holds W = {width:g}, L = {length:g}")


def corner_shift(text, name):
    found = re.search(rf"^\.param {re.escape(name)} = \{{0\.0\+corner_factor\*([-+\d.eE]+)\}}", text, re.MULTILINE)
    if found is None:
        raise ValueError(f"the corner file sets no {name}")
    return float(found[1])


def subthreshold(values, shift, width, length, vgs, vds, celsius):
    """BSIM4 weak-inversion drain current, I0 (1 - exp(-Vds/vt)) exp((Vgs - Vth - Voff') / (n vt)).

    Vth = vth0 + delvto + kt1 (T/Tnom - 1), n = 1 + nfactor (eps_si/Xdep)/Cox + cit/Cox and Voff' = voff + voffl/Leff.
    DIBL and body effect are left out."""
    temperature, nominal = celsius + 273.15, values["tnom"] + 273.15 if "tnom" in values else 303.15
    vt, vt_nominal = BOLTZMANN * temperature / CHARGE, BOLTZMANN * nominal / CHARGE
    silicon, oxide = 11.7 * EPSILON0, 3.9 * EPSILON0 / values["toxe"]
    doping = values["ndep"] * 1e6
    band_gap = 1.16 - 7.02e-4 * nominal ** 2 / (nominal + 1108)
    intrinsic = 1.45e16 * (nominal / 300.15) ** 1.5 * math.exp(21.5565981 - band_gap / (2 * vt_nominal))
    surface = 0.4 + vt_nominal * math.log(doping / intrinsic)
    depletion = math.sqrt(2 * silicon * surface / (CHARGE * doping))
    slope = 1 + values["nfactor"] * (silicon / depletion) / oxide + values["cit"] / oxide
    effective_length, effective_width = length - 2 * values["lint"], width - 2 * values["wint"]
    delvto = shift * (0.10 * 8 / (length * 1e6) + 0.90) * (0.045 * 7 / (width * 1e6) + 0.955)
    threshold = values["vth0"] + delvto + values["kt1"] * (temperature / nominal - 1)
    offset = values["voff"] + values["voffl"] / effective_length
    mobility = values["u0"] * (temperature / nominal) ** values["ute"]
    current = mobility * effective_width / effective_length * math.sqrt(CHARGE * silicon * doping / (2 * surface)) * vt ** 2
    return current * (1 - math.exp(-vds / vt)) * math.exp((vgs - threshold - offset) / (slope * vt))


def simulated():
    """Channel current alone, as the leakage bench reads it; the supply current also carries gmin across the drain junction."""
    body = "\n".join([
        f"xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={WIDTH * 1e6:g} l={LENGTH * 1e6:g}",
        f"vd d 0 {VDS}", f"vg g 0 {VGS}",
        ".control", "save @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]", "op",
        "let id = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]", "echo point 0", "print id", ".endc"])
    log = operating.run("sky130", "", body, "ff", CELSIUS, title="off-state current of release_hold")
    return ngspice.points(log, ["id"])[0]["id"]


def test_release_hold_leakage_within_three_times_the_hand_estimate():
    values = card((CONTINUOUS / "models_fet.spice").read_text(), "nhv_model", WIDTH, LENGTH)
    shift = corner_shift((CONTINUOUS / "parameters_fet_ff.spice").read_text(), "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5")
    hand = subthreshold(values, shift, WIDTH, LENGTH, VGS, VDS, CELSIUS)
    found = simulated()
    assert 0.2e-12 < hand < 5e-12
    assert 1 / 3 < found / hand < 3


def test_the_estimate_falls_with_a_raised_threshold():
    values = card((CONTINUOUS / "models_fet.spice").read_text(), "nhv_model", WIDTH, LENGTH)
    base = subthreshold(values, -0.02, WIDTH, LENGTH, VGS, VDS, CELSIUS)
    raised = subthreshold(dict(values, vth0=values["vth0"] + 0.1), -0.02, WIDTH, LENGTH, VGS, VDS, CELSIUS)
    assert raised < base / 3


def test_a_size_of_no_bin_or_a_missing_corner_fails():
    text = (CONTINUOUS / "models_fet.spice").read_text()
    with pytest.raises(ValueError, match="no bin"):
        card(text, "nhv_model", 2e-6, 1e-3)
    with pytest.raises(ValueError, match="sets no"):
        corner_shift("* nothing here\n", "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5")


# release_hold in the SG13G2 leakage bench at ff and 125 C: gate at SU, drain at REL, and the channel current
# that the bench reads from the device's ids (hold_na = 0.0313747)
SG13G2_VGS, SG13G2_VDS, SG13G2_BENCH = 0.0521936, 3.29974, 31.37e-12


def alone_sg13g2():
    """release_hold alone at the bench's bias: the current of its source pin and the model's own ids.

    The bulk is tied apart from the source, so the drain junction and the avalanche current return through the bulk
    and the source pin carries the channel current alone."""
    body = "\n".join([
        f"xm d g s 0 sg13_hv_nmos w={WIDTH * 1e6:g}u l={LENGTH * 1e6:g}u",
        f"vd d 0 {SG13G2_VDS}", f"vg g 0 {SG13G2_VGS}", "vs s 0 0",
        ".control", "save all @n.xm.nsg13_hv_nmos[ids]", "op",
        "let pin = abs(i(vs))", "let channel = abs(@n.xm.nsg13_hv_nmos[ids])",
        "echo point 0", "print pin channel", ".endc"])
    log = operating.run("sg13g2", "", body, "ff", CELSIUS, title="off-state current of release_hold alone")
    return ngspice.points(log, ["pin", "channel"])[0]


def test_sg13g2_release_hold_leakage_matches_the_device_alone():
    found = alone_sg13g2()
    assert 0.8 < found["pin"] / SG13G2_BENCH < 1.25
    assert found["channel"] == pytest.approx(found["pin"], rel=0.01)
