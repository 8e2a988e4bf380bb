import re
from collections import Counter

import pytest

from mound import tech
from mound.primitives import bipolar_array, testcells

SKY130 = tech.get("sky130")


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line[:1].lower() == "x"]


def test_array_netlist_one_tile():
    _, netlist, units, _ = bipolar_array.build(SKY130)
    found = instances(netlist)
    assert len(found) == 25
    assert Counter(words[3] for words in found) == {"B": 16, "E2": 8, "E1": 1}
    assert {words[4] for words in found} == {SKY130.device("pnp_05v5").model}
    assert re.search(r"(?m)^\.subckt bipolar_array E1 E2 B C VDD$", netlist)
    assert "generated" in netlist.splitlines()[0]


@pytest.mark.parametrize("tiles, q1, q2, dummies", [((1, 1), 1, 8, 16), ((4, 4), 16, 128, 52), ((5, 4), 20, 160, 58)])
def test_roles_for_n_tiles(tiles, q1, q2, dummies):
    grid, columns, rows = bipolar_array.roles(tiles)
    assert Counter(grid.values()) == {"q1": q1, "q2": q2, "dummy": dummies}
    q1_places = [place for place, role in grid.items() if role == "q1"]
    assert sum(column for column, _ in q1_places) * 2 == len(q1_places) * (columns - 1)
    assert sum(row for _, row in q1_places) * 2 == len(q1_places) * (rows - 1)


def test_no_multiplier_on_any_instance():
    for netlist in (bipolar_array.build(SKY130)[1], testcells.guard_ring_cell(SKY130)[1]):
        for words in instances(netlist):
            assert not any(re.match(r"(?i)m\s*=", word) for word in words[1:]), words


def test_guard_ring_cell_netlist():
    _, netlist = testcells.guard_ring_cell(SKY130)
    assert [words[1:4] for words in instances(netlist)] == [["C", "B", "E"]]
