import math
import re

import pytest

from mound.sizing import kits
from studies import core_mc

AREA = 1.2


def area_step_shift(group, area, gain, celsius=27.0, emission=1.0):
    """VREF shift when every unit of one side has `area` times the nominal area, with A1 holding X = Y.

    VREF = VBE1 + gain dVBE with dVBE = n VT ln(8 a2/a1). The PTAT current follows dVBE, and VBE1 follows
    the log of that current as well as its own area."""
    vt = emission * kits.thermal_voltage(celsius)
    q1, q2 = (area, 1.0) if group == "Q1" else (1.0, area)
    current = math.log(math.log(8 * q2 / q1) / math.log(8))
    return vt * (current - math.log(q1) + gain * math.log(q2 / q1))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return core_mc.run(tmp_path_factory.mktemp("core_mc"), 1, keep=core_mc.KEEP["none"])["vref"]


def test_hand_shift_sense():
    assert area_step_shift("Q1", AREA, 8.67) < -0.04
    assert area_step_shift("Q2", AREA, 8.67) > 0.04
    assert area_step_shift("Q1", 1.0, 8.67) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("group", ["Q1", "Q2"])
def test_area_step_moves_vref_by_the_hand_value(tmp_path, nominal, group):
    stepped = core_mc.run(tmp_path, 1, keep=core_mc.KEEP["none"], areas={group: AREA})["vref"]
    hand = area_step_shift(group, AREA, core_mc.drawn_ratio(), emission=kits.get("sg13g2").emission)
    assert stepped - nominal == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("choice, quiet", [("all", 0), ("Q1", 192 + 64), ("Q2", 24 + 64), ("none", 24 + 192 + 64)])
def test_mismatch_off_on_the_other_units(choice, quiet):
    text = core_mc.core(core_mc.KEEP[choice])
    assert len(re.findall(r"(?m)^X[QD]\S+ .*npn13G2 .*\bmm_ok=0$", text)) == quiet
    assert "\nxbipolar " in text and "\nxcore_resistors " in text
