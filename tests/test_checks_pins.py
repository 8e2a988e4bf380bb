import pytest

from mound import tech as kits
from mound.checks import pins
from tests.cases import layouts

TECH = kits.get("sky130")
TRACK = 460


def check(tmp_path, **drawn):
    return pins.check(layouts.pins(tmp_path / "pins.gds", TECH, **drawn), TECH)


def test_pins_on_grid_pass(tmp_path):
    result = check(tmp_path, placed=[("A", 10 * TRACK, 4 * TRACK), ("B", 0, 0), ("C", -3 * TRACK, 7 * TRACK)])
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("x, y", [(10 * TRACK + 1, 4 * TRACK), (10 * TRACK, 4 * TRACK + 1), (-1, 0), (0, -1)])
def test_pin_one_nanometre_off_fails(tmp_path, x, y):
    result = check(tmp_path, placed=[("A", x, y)])
    assert not result.passed
    assert len(result.messages) == 1 and result.messages[0].startswith("off grid: pin A")
    assert result.figure == pytest.approx(1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_offset_is_found_in_either_order(tmp_path, order):
    placed = [("A", TRACK, TRACK), ("B", 2 * TRACK + 3, TRACK)]
    result = check(tmp_path, placed=[placed[number] for number in order])
    assert not result.passed
    assert result.figure == pytest.approx(3)
    assert len(result.messages) == 1 and "off grid: pin B" in result.messages[0]


def test_text_outside_pin_shapes_fails(tmp_path):
    result = check(tmp_path, placed=[("A", 0, 0)], loose=[("B", 4 * TRACK, 0)])
    assert not result.passed
    assert result.messages == ["pin B on met1_pin at (1.84, 0) um lies outside every pin shape"]


def test_pin_shape_without_text_fails(tmp_path):
    result = check(tmp_path, placed=[("A", 0, 0)], bare=[(4 * TRACK, 0)])
    assert not result.passed
    assert len(result.messages) == 1 and "carries no pin text" in result.messages[0]


def test_file_without_pins_fails(tmp_path):
    result = check(tmp_path)
    assert not result.passed
    assert result.messages[0].startswith("no pin texts")
