import pytest

from mound import tech as kits
from mound.checks import CheckError, centroid
from tests.cases import layouts

TECH = kits.get("sky130")


def test_clean_array_passes(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH), TECH)
    assert result.passed, result.messages
    assert result.figure == 0


@pytest.mark.parametrize("move", [(5, 0), (0, 5), (-5, 0), (0, -5)])
def test_one_grid_step_passes(tmp_path, move):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": move}), TECH)
    assert result.passed, result.messages
    assert result.figure == pytest.approx(5)


@pytest.mark.parametrize("move", [(6, 0), (0, 6), (-6, 0), (0, -6)])
def test_one_step_and_a_nanometre_fails(tmp_path, move):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": move}), TECH)
    assert not result.passed
    assert any("centroid off" in message and "E1" in message for message in result.messages)
    assert not any("no dummy at" in message for message in result.messages)
    assert result.figure == pytest.approx(6)


def test_diagonal_shift_is_measured_as_a_distance(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": (4, 4)}), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(32 ** 0.5)


@pytest.mark.parametrize("moves, name", [({"E1": (6, 0)}, "E1"), ({"E2": (6, 0)}, "E2")])
def test_worst_group_is_reported_in_either_order(tmp_path, moves, name):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves=moves), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(6)
    assert [message for message in result.messages if "centroid off" in message][0].startswith(f"centroid off: {name}")


def test_half_unit_centre_is_kept_exact(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, moves={"E1": (5, 0)}, odd="E1"), TECH)
    assert not result.passed
    assert result.figure == pytest.approx(5.5)


@pytest.mark.parametrize("ends, line", [(((0, 2), (4, 2)), "row"), (((2, 0), (2, 4)), "column")])
def test_end_without_dummy_fails(tmp_path, ends, line):
    nets = layouts.roles()
    for place in ends:
        nets[place] = "E2"
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, nets=nets), TECH)
    assert not result.passed
    ends_found = [message for message in result.messages if "no dummy at" in message]
    assert len(ends_found) == 2 and all(f"of a {line}" in message for message in ends_found)
    assert not any("centroid off" in message for message in result.messages)


def test_group_without_units_fails(tmp_path):
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH), TECH, groups=("E1", "E3"))
    assert not result.passed
    assert "no units on E3" in result.messages


def test_file_without_units_fails(tmp_path):
    result = centroid.check(layouts.no_units(tmp_path / "empty.gds", TECH), TECH)
    assert not result.passed
    assert "no pnp units" in result.messages[0]


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(CheckError, match="2 top cells"):
        centroid.check(layouts.two_tops(tmp_path / "tops.gds", TECH), TECH)


@pytest.mark.parametrize("net", ["FLOAT", "E3"])
def test_dummy_off_the_base_fails(tmp_path, net):
    nets = layouts.roles()
    nets[0, 0] = net
    result = centroid.check(layouts.pnp_array(tmp_path / "array.gds", TECH, nets=nets), TECH)
    assert not result.passed
    assert any("neither matched nor a dummy tied to B" in message for message in result.messages)
