import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from mound import tech

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT = KIT / "libs.tech/klayout/tech"
DRC = KLAYOUT / "drc"
MODELS = KIT / "libs.tech/ngspice/models"

# table names that do not follow from the kit's layer name
LAYER_NAMES = {"metal1_label": "Metal1.text", "metal2_label": "Metal2.text", "boundary": "prBoundary.boundary"}


@pytest.fixture(scope="module")
def sg13g2():
    return tech.get("sg13g2")


def kit_files(folder, pattern):
    files = sorted(path for path in folder.rglob(pattern) if path.is_file())
    assert files, f"no {pattern} under {folder}"
    return files


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def model_definitions():
    """lower-case name -> set of pin tuples, one per definition (empty for a .model)"""
    definitions = {}
    for path in kit_files(MODELS, "*"):
        for line in logical_lines(path.read_text(errors="replace")):
            match = re.match(r"\s*\.(subckt|model)\s+(\S+)(.*)", line, re.IGNORECASE)
            if not match:
                continue
            pins = ()
            if match.group(1).lower() == "subckt":
                for token in match.group(3).split():
                    if "=" in token or token.lower() == "params:":
                        break
                    pins += (token,)
            definitions.setdefault(match.group(2).lower(), set()).add(pins)
    return definitions


def undefined(names):
    definitions = model_definitions()
    return [name for name in names if name.lower() not in definitions]


def model_file(name):
    return (MODELS / name).read_text(errors="replace")


def deck_rule_names():
    names = set()
    for deck in kit_files(DRC, "*.drc"):
        text = deck.read_text(errors="replace")

        # the Metal2 to Metal5 deck prints its names through a loop over these layers
        layers = re.search(r"mets_lay\s*=\s*\[(.*?)\]", text)
        metals = [int(number) for number in re.findall(r"metal(\d)_drw", layers.group(1))] if layers else []

        for name in re.findall(r"\.output\(\s*[\"']([^\"']+)[\"']", text):
            if "#{met_no}" in name:
                names.update(name.replace("#{met_no}", str(number)) for number in metals)
            else:
                names.add(name)
    return names


def kit_rule_value(key, rule, values, maximal):
    name = re.sub(r"^M[2-5]\.", "Mn.", rule.name).replace(".", "_")
    threshold = re.search(r"_wide_(width|run)$", key)
    if threshold:
        name += {"width": "_w", "run": "_cr"}[threshold.group(1)]
    if name in values:
        return float(values[name])
    message = re.search(rf"output\(\"{re.escape(rule.name)}\",\s*\"[^\"]*=\s*([0-9.]+)\"\)", maximal)
    return float(message.group(1)) if message else None


def lyp_layers():
    layers = {}
    for entry in ElementTree.parse(KLAYOUT / "sg13g2.lyp").getroot().iter("properties"):
        source = re.match(r"(\d+)/(\d+)", entry.findtext("source") or "")
        if source:
            layers[(int(source.group(1)), int(source.group(2)))] = entry.findtext("name")
    assert layers, "no layers in sg13g2.lyp"
    return layers


def library_section(text, name):
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\b", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    assert match, f"no .LIB {name}"
    return match.group(1)


def number(pattern, text):
    match = re.search(pattern, text)
    assert match, pattern
    return float(match.group(1))


# table

def test_table_loads(sg13g2):
    assert (sg13g2.name, sg13g2.pdk, sg13g2.dbu, sg13g2.grid) == ("sg13g2", "ihp-sg13g2", 0.001, 0.005)
    assert set(sg13g2.devices) == {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "npn13G2"}
    assert sg13g2.layer("metal1_pin") == (8, 2)
    assert sg13g2.rule("latchup_nactiv_to_ptap") == 20.0


def test_unknown_kit():
    with pytest.raises(tech.UnknownKit, match="unknown kit 'nokit'.*sg13g2"):
        tech.get("nokit")


def test_every_layer_named_is_in_the_table(sg13g2):
    used = set(sg13g2.pins.values()) | {sg13g2.routing.horizontal, sg13g2.routing.vertical} | set(sg13g2.pitches)
    for device in sg13g2.devices.values():
        used.update(device.recognition, device.params.get("emitter_layers", ()))
    for layers in (*sg13g2.connectivity, *sg13g2.labels.values()):
        used.update(layers)
    assert used - set(sg13g2.layers) == set()


# kit files

def test_layers_are_in_the_kit_layer_map(sg13g2):
    kit = lyp_layers()
    for name, pair in sg13g2.layers.items():
        assert pair in kit, (name, pair)
        expected = LAYER_NAMES.get(name) or re.sub(r"\.drawing$", "", kit[pair]).replace(".", "_").lower()
        assert expected in (name, kit[pair]), (name, kit[pair])


def test_connectivity_follows_the_kit(sg13g2):
    text = (KLAYOUT / "sg13g2.lyt").read_text()
    kit = {tuple(part.lower() for part in connection.split(","))
           for connection in re.findall(r"<connection>(.*?)</connection>", text)}
    assert kit
    # the kit joins activ outside the gate, which it calls Diff
    kit = {tuple("activ" if part == "diff" else part for part in connection) for connection in kit}
    assert set(sg13g2.connectivity) == kit


def test_rule_names_are_the_decks_own(sg13g2):
    names = deck_rule_names()
    for key, rule in sg13g2.rules.items():
        assert rule.name in names, (key, rule.name)


def test_rule_values_are_the_kits(sg13g2):
    values = json.loads((DRC / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    maximal = (DRC / "rule_decks/sg13g2_maximal.drc").read_text(errors="replace")
    for key, rule in sg13g2.rules.items():
        assert rule.value >= 0, key
        assert kit_rule_value(key, rule, values, maximal) == pytest.approx(rule.value), (key, rule.name)


def test_device_models_are_defined(sg13g2):
    assert undefined(device.model for device in sg13g2.devices.values()) == []


def test_made_up_model_is_not_defined():
    assert undefined(["nokit", "NPN13G2"]) == ["nokit"]


def test_device_pins_follow_the_models(sg13g2):
    definitions = model_definitions()
    for name, device in sg13g2.devices.items():
        assert definitions[device.model.lower()] == {device.params["pins"]}, name


def test_rhigh_parameters(sg13g2):
    rhigh = sg13g2.device("rhigh").params
    corners = model_file("cornerRES.lib")
    assert number(r"rsh_rhigh\s*=\s*([0-9.]+)", library_section(corners, "res_typ")) == rhigh["sheet_ohm"]
    for corner, sheet in rhigh["sheet_ohm_corners"].items():
        assert number(r"rsh_rhigh\s*=\s*([0-9.]+)", library_section(corners, corner)) == sheet, corner

    resistors = model_file("resistors_mod.lib")
    subcircuit = re.search(r"^\.subckt rhigh\b(.*?)^\.ends rhigh", resistors, re.MULTILINE | re.DOTALL).group(1)
    card = re.search(r"^\.model rmod_rhigh\b(.*?)^\s*$", subcircuit, re.MULTILINE | re.DOTALL).group(1)
    assert number(r"\+tc1=([-0-9.e]+)", card) == pytest.approx(rhigh["tc1"])
    assert number(r"\+tc2=([-0-9.e]+)", card) == pytest.approx(rhigh["tc2"])
    assert number(r"\+weff=w-([0-9.e-]+)", subcircuit) * 1e6 == pytest.approx(-rhigh["width_offset"])
    assert number(r"\+rzspec=([0-9.e-]+)", subcircuit) * 1e6 == pytest.approx(rhigh["end_ohm_um"])


def test_npn13g2_parameters(sg13g2):
    npn = sg13g2.device("npn13G2").params
    text = model_file("sg13g2_hbt_mod.lib")
    header = text[:re.search(r"^\.subckt npn13G2 ", text, re.MULTILINE).start()]
    size = re.findall(r"Emitter size \(mask\):\s*Nx\s*\*\s*\(([0-9.]+) x ([0-9.]+)\)", header)[-1]
    span = re.findall(r"Valid numbers: NX = (\d+) - (\d+)", header, re.IGNORECASE)[-1]
    assert tuple(float(value) for value in size) == npn["emitter"]
    assert tuple(int(value) for value in span) == npn["nx"]
    assert npn["collector_tied_to"] in npn["pins"]


# routing

def test_routing_pitch_on_manufacturing_grid(sg13g2):
    for pitch in (sg13g2.routing.pitch_x, sg13g2.routing.pitch_y, *sg13g2.pitches.values()):
        assert abs(pitch / sg13g2.grid - round(pitch / sg13g2.grid)) < 1e-9


def test_routing_pitch_fits_via1_on_adjacent_tracks(sg13g2):
    rule = sg13g2.rule
    via = rule("via1_size")
    needed = max(via + rule("via1_space"),
                 via + 2 * rule("metal1_enclose_via1") + rule("metal1_space"),
                 via + 2 * rule("metal2_enclose_via1") + rule("metal2_space"))
    assert min(sg13g2.routing.pitch_x, sg13g2.routing.pitch_y) >= needed - 1e-9
    assert via + 2 * rule("metal1_enclose_via1") <= rule("metal1_wide_width")
    assert via + 2 * rule("metal2_enclose_via1") <= rule("metal2_wide_width")
