import os
import re
from pathlib import Path

import pytest

from mound import tech


def test_sky130_table():
    sky130 = tech.get("sky130")
    assert sky130.grid == 0.005
    assert sky130.layer("pnp_marker") == (82, 44)
    assert sky130.layer("tap") == (65, 44)
    assert sky130.device("pnp_05v5").model == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_xhigh_po", "pnp_05v5"):
        assert sky130.device(name).recognition


def test_every_rule_cites_a_kit_rule():
    for name, rule in tech.get("sky130").rules.items():
        assert re.fullmatch(r"[A-Za-z0-9]+\.[0-9a-z]+", rule.name), name
        assert rule.value > 0


def test_routing_pitch_on_manufacturing_grid():
    sky130 = tech.get("sky130")
    for pitch in (sky130.routing.pitch_x, sky130.routing.pitch_y, *sky130.pitches.values()):
        assert abs(pitch / sky130.grid - round(pitch / sky130.grid)) < 1e-9


def test_unknown_kit():
    with pytest.raises(tech.UnknownKit, match="unknown kit 'nokit'.*sky130"):
        tech.get("nokit")


def test_unknown_layer_and_rule():
    sky130 = tech.get("sky130")
    with pytest.raises(KeyError, match="no layer"):
        sky130.layer("metal9")
    with pytest.raises(KeyError, match="no rule"):
        sky130.rule("poly_width_huge")


@pytest.mark.parametrize("value, snapped, raised", [
    (0.4125, 0.415, 0.415),
    (0.41, 0.41, 0.41),
    (0.4101, 0.41, 0.415),
    (-0.0025, -0.005, -0.0),
    (1.7, 1.7, 1.7),
])
def test_grid_rounding(value, snapped, raised):
    sky130 = tech.get("sky130")
    assert sky130.snap(value) == pytest.approx(snapped, abs=1e-9)
    assert sky130.ceil(value) == pytest.approx(raised, abs=1e-9)


def test_rule_names_are_the_decks_own():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    decks = [Path(root, "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"), Path(root, "sky130A/libs.tech/magic/sky130A.tech")]
    text = "\n".join(deck.read_text(errors="replace") for deck in decks)
    for name, rule in tech.get("sky130").rules.items():
        spellings = {rule.name, rule.name.replace("difftap.", "diff/tap.")}
        assert any(re.search(rf"(?<![\w.]){re.escape(spelling)}(?![0-9])", text) for spelling in spellings), (name, rule.name)
