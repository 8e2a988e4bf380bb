import pytest

from mound import tech as kits
from mound.checks import CheckError, centroid, pins, ring
from mound.checks.__main__ import main
from tests.cases import layouts

TECH = kits.get("sky130")
CHECKS = {"centroid": centroid.check, "ring": ring.check, "pins": pins.check}


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_missing_file_fails(tmp_path, capsys, name):
    with pytest.raises(CheckError, match="does not exist"):
        CHECKS[name](tmp_path / "absent.gds", TECH)
    assert main([name, str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {name}")


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_garbled_file_fails(tmp_path, capsys, name):
    path = layouts.garbled(tmp_path / "garbled.gds")
    with pytest.raises(CheckError, match="cannot read"):
        CHECKS[name](path, TECH)
    assert main([name, str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {name}")


def test_unknown_kit_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["ring", str(tmp_path / "absent.gds"), "--kit", "nokit"])
    assert "unknown kit 'nokit'" in capsys.readouterr().err


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return layouts.real(tmp_path_factory.mktemp("build"))


@pytest.mark.parametrize("name, cell", [
    ("centroid", "bipolar_array"), ("centroid", "bipolar_array_4x4"),
    ("ring", "bipolar_array"), ("ring", "bipolar_array_4x4"), ("ring", "guard_ring"),
    ("pins", "bipolar_array"), ("pins", "bipolar_array_4x4"), ("pins", "guard_ring"),
])
def test_generated_cell_passes(real, capsys, name, cell):
    result = CHECKS[name](real / f"{cell}.gds", TECH)
    assert result.passed, result.messages
    assert main([name, str(real / f"{cell}.gds")]) == 0
    assert capsys.readouterr().out.startswith(f"PASS {name}")


def test_one_failure_fails_the_command(real, tmp_path, capsys):
    assert main(["pins", str(real / "guard_ring.gds"), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL"]
