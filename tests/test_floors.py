import ast
from pathlib import Path

import pytest

import mound

# each floor may import only from the floors below it
FLOORS = ["tech", "devices", "primitives"]
ROOT = Path(mound.__file__).parent


def imported(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module
            yield from (f"{node.module}.{alias.name}" for alias in node.names)


@pytest.mark.parametrize("floor", FLOORS)
def test_no_import_from_a_higher_floor(floor):
    higher = {f"mound.{name}" for name in FLOORS[FLOORS.index(floor) + 1:]}
    for path in sorted((ROOT / floor).glob("*.py")):
        for name in imported(path):
            assert not any(name == up or name.startswith(up + ".") for up in higher), (path.name, name)


def test_the_check_sees_an_upward_import(tmp_path):
    path = tmp_path / "unit.py"
    path.write_text("from mound.primitives import guard_ring\n")
    assert "mound.primitives.guard_ring" in set(imported(path))
