import pytest

from mound import tech as kits
from mound.checks import ring
from tests.cases import layouts

TECH = kits.get("sky130")


def rings(tmp_path, *faults):
    return ring.check(layouts.guard_rings(tmp_path / "rings.gds", TECH, faults or ({},)), TECH)


def test_clean_ring_passes(tmp_path):
    result = rings(tmp_path)
    assert result.passed, result.messages
    assert result.figure > 1


@pytest.mark.parametrize("side", layouts.SIDES)
def test_ring_without_a_side_is_open(tmp_path, side):
    result = rings(tmp_path, {"without": {(side, "tap")}})
    assert not result.passed
    assert any(message.startswith("ring open at (2, ") for message in result.messages)


@pytest.mark.parametrize("side", layouts.SIDES)
def test_side_without_licons_fails(tmp_path, side):
    result = rings(tmp_path, {"without": {(side, "licon")}})
    assert not result.passed
    assert [message.split()[2] for message in result.messages] == [side]
    assert "ring side" in result.messages[0] and "no licon" in result.messages[0]


@pytest.mark.parametrize("side", layouts.SIDES)
def test_side_with_one_contact_passes(tmp_path, side):
    result = rings(tmp_path, {"cuts": {side: 1}})
    assert result.passed, result.messages
    assert result.figure == 1


@pytest.mark.parametrize("side", layouts.SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    result = rings(tmp_path, {"cuts": {side: 0}})
    assert not result.passed
    assert len(result.messages) == 1
    assert result.messages[0].startswith(f"ring side {side}")
    assert "no licon" in result.messages[0] and "no mcon" in result.messages[0]


def test_side_with_li1_but_no_met1_fails(tmp_path):
    result = rings(tmp_path, {"without": {("top", "met1")}})
    assert not result.passed
    assert len(result.messages) == 1
    assert result.messages[0].startswith("ring side top") and "no mcon under li1 and met1" in result.messages[0]


def test_licon_without_li1_fails(tmp_path):
    result = rings(tmp_path, {"without": {("left", "li1")}})
    assert not result.passed
    assert result.messages[0].startswith("ring side left") and "without li1" in result.messages[0]


@pytest.mark.parametrize("order, corner", [((0, 1), "(2, 2.6)"), ((1, 0), "(10, 2.6)")])
def test_bad_ring_is_found_in_either_place(tmp_path, order, corner):
    faults = ({"without": {("left", "licon")}}, {})
    result = rings(tmp_path, *(faults[number] for number in order))
    assert not result.passed
    assert len(result.messages) == 1
    assert result.messages[0].startswith(f"ring side left at {corner}")


def test_file_without_rings_fails(tmp_path):
    result = ring.check(layouts.plain_tap(tmp_path / "tap.gds", TECH), TECH)
    assert not result.passed
    assert "no guard ring" in result.messages[0]


@pytest.mark.xfail(strict=True, reason="a ring without two opposite sides leaves two plain tap rectangles, "
                                       "which the check skips as taps")
def test_ring_without_opposite_sides_fails(tmp_path):
    result = rings(tmp_path, {}, {"without": {("left", "tap"), ("right", "tap")}})
    assert not result.passed
