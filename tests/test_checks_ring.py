import klayout.db as db
import pytest

from mound import tech as kits
from mound.checks import ring
from tests.cases import layouts
from tests.cases.layouts import SIDES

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


def test_ring_without_opposite_sides_fails(tmp_path):
    result = rings(tmp_path, {}, {"without": {("left", "tap"), ("right", "tap")}})
    assert not result.passed
    assert any(message.startswith("ring open at (10, ") for message in result.messages)


@pytest.mark.parametrize("removed, pieces", [
    ({"bottom", "top"}, 2), ({"left", "bottom"}, 1), ({"left", "bottom", "right"}, 1), (set(SIDES), 0),
])
def test_ring_in_pieces_fails(tmp_path, removed, pieces):
    result = rings(tmp_path, {"without": {(side, "tap") for side in removed}})
    assert not result.passed
    assert result.messages[0] == "no guard ring, no piece of tap closes around a device"
    assert result.messages[-1].startswith("ring open around the device at (5, 5)")
    assert sum("encloses no device" in message for message in result.messages) == pieces
    assert len(result.messages) == 2 + pieces


@pytest.mark.parametrize("corner", ["bottom left", "bottom right", "top left", "top right"])
def test_ring_without_a_corner_fails(tmp_path, corner):
    result = rings(tmp_path, {"corners": {corner}})
    assert not result.passed
    assert result.messages[0].startswith("ring open at (2, 2)")


def test_empty_ring_fails(tmp_path):
    result = rings(tmp_path, {"device": False})
    assert not result.passed
    assert "encloses no device" in " ".join(result.messages)


def test_device_outside_every_ring_fails(tmp_path):
    result = ring.check(layouts.bare_device(tmp_path / "bare.gds", TECH), TECH)
    assert not result.passed
    assert result.messages == ["ring open around the device at (12, 5) um, no closed tap ring encloses it"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return layouts.real(tmp_path_factory.mktemp("build"))


def test_built_array_without_licons_on_one_side_fails(built, tmp_path):
    """The outer n-tap ring of the built array keeps its tap whole but loses the licons of its left side."""
    source = built / "bipolar_array.gds"
    layout = db.Layout()
    layout.read(str(source))
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*TECH.layer("tap")))).merged()
    outermost = max(tap.each(), key=lambda polygon: polygon.bbox().area())
    outer, hole = outermost.bbox(), db.Region(outermost).holes().bbox()
    band = [value * layout.dbu for value in (outer.left, hole.bottom, hole.left, hole.top)]
    assert ring.check(source, TECH).passed

    result = ring.check(layouts.without_licons(source, tmp_path / "altered.gds", TECH, band), TECH)
    assert not result.passed
    assert len(result.messages) == 1
    assert result.messages[0].startswith("ring side left") and "no licon" in result.messages[0]


def test_resistor_body_inside_a_ring_passes(tmp_path):
    result = ring.check(layouts.resistor_ring(tmp_path / "res.gds", TECH), TECH)
    assert result.passed, result.messages


def test_resistor_body_outside_every_ring_fails(tmp_path):
    result = ring.check(layouts.resistor_ring(tmp_path / "res.gds", TECH, inside=False), TECH)
    assert not result.passed
    assert any("no closed tap ring encloses it" in message for message in result.messages)
