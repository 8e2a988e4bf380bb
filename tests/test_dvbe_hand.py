import math
import re
import subprocess

import pytest
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Gummel-Poon card of sky130_fd_pr__pnp_05v5_W3p40L3p40 at tt, with its dk* factors applied
CARD = {
    "is": 7.1190e-18 * 1.0046,
    "bf": 16.603 * 1.1288,
    "ise": 1.0310e-15 * 0.745,
    "ne": 1.64,
    "nf": 1.000 * 1.0009,
    "var": 4.3,
    "xti": 5.0,
    "xtb": 1.692,
    "eg": 1.125,
    "tnf1": 5.972e-6,
    "tnf2": -3.0e-8,
    "tref": 30.0,
}


def hand_ratio(celsius, unit_current=0.3e-6, card=CARD, units=8):
    """dVBE/(VT ln 8) of one unit against several at equal emitter currents, from the card by hand.

    The reverse Early voltage VAR matters here: with base and collector both at ground, q1 = 1/(1 - VEB/VAR),
    and VEB differs by about 54 mV between the two sides, which adds about 0.7 % to the ratio.
    """
    kelvin, nominal = celsius + 273.15, card["tref"] + 273.15
    vt = BOLTZMANN * kelvin / CHARGE
    step = celsius - card["tref"]
    nf = card["nf"] * (1 + card["tnf1"] * step + card["tnf2"] * step ** 2)
    ratio = kelvin / nominal
    saturation = card["is"] * math.exp((ratio - 1) * card["eg"] / (nf * vt)) * ratio ** (card["xti"] / nf)
    beta = card["bf"] * ratio ** card["xtb"]
    leakage = card["ise"] * math.exp((ratio - 1) * card["eg"] / (card["ne"] * vt)) * ratio ** (card["xti"] / card["ne"]) / ratio ** card["xtb"]

    def veb(current):
        def balance(volts):
            collector = saturation * math.exp(volts / (nf * vt)) * (1 - volts / card["var"])
            return collector * (1 + 1 / beta) + leakage * math.exp(volts / (card["ne"] * vt)) - current
        return brentq(balance, 0.2, 1.0)

    return (veb(unit_current) - veb(unit_current / units)) / (vt * math.log(8))


def test_hand_ratio_sense():
    assert 1.0 < hand_ratio(27) < 1.02
    ideal = dict(CARD, var=1e12, ise=0.0, nf=1.0, tnf1=0.0, tnf2=0.0)
    assert hand_ratio(27, card=ideal) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("units", [7, 9])
def test_wrong_unit_count_leaves_the_window(units):
    assert not 0.98 <= hand_ratio(27, units=units) <= 1.06


def test_dvbe_deck_against_hand_value():
    done = subprocess.run(["signoff", "sim", "signoff/prims_sky130.toml", "dvbe", "--schematic", "--corner", "tt"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"(?m)^dvbe tt temp=27: .*\bratio=([-+.\deE]+)", done.stdout)
    assert found, done.stdout
    simulated = float(found[1])
    assert simulated == pytest.approx(hand_ratio(27), rel=0.005)
