import dataclasses

import klayout.db as db
import pytest

from mound import tech as kits
from mound.devices import sky130_res
from mound.layout import Canvas

TECH = kits.get("sky130")
WIDTH = 0.69


def boxes(canvas, layer):
    region = db.Region(canvas.cell.shapes(canvas.index(layer))).merged()
    return sorted((round(box.left * 0.001, 6), round(box.bottom * 0.001, 6), round(box.right * 0.001, 6),
                   round(box.top * 0.001, 6)) for box in (polygon.bbox() for polygon in region.each()))


def layers(canvas):
    used = set()
    for index in canvas.layout.layer_indexes():
        if not canvas.cell.shapes(index).is_empty():
            info = canvas.layout.get_info(index)
            used.add((info.layer, info.datatype))
    return used


def drawn(length, width=WIDTH, x=0.0, y=0.0, tech=TECH):
    canvas = Canvas.new(tech, "strip")
    return canvas, sky130_res.draw(canvas, x, y, length, width)


@pytest.mark.parametrize("length", [26.69, 76.75, 0.5])
def test_body_marker_spans_the_asked_length(length):
    canvas, strip = drawn(length, x=1.38, y=0.46)
    (body,) = boxes(canvas, "poly_res")
    assert body[3] - body[1] == pytest.approx(length, abs=1e-6)
    assert body[2] - body[0] == pytest.approx(WIDTH, abs=1e-6)
    assert body == strip.body
    (poly,) = boxes(canvas, "poly")
    assert poly[3] - poly[1] == pytest.approx(length + 2 * 2.08, abs=1e-6)


def test_heads_hold_one_slot_each_against_the_body():
    canvas, strip = drawn(26.69)
    slots = boxes(canvas, "licon")
    assert [(round(x1 - x0, 6), round(y1 - y0, 6)) for x0, y0, x1, y1 in slots] == [(0.19, 2.0), (0.19, 2.0)]
    assert slots[0][3] == strip.body[1] and slots[1][1] == strip.body[3]
    assert slots[0][1] - strip.poly[1] == pytest.approx(0.08, abs=1e-6)
    assert strip.poly[3] - slots[1][3] == pytest.approx(0.08, abs=1e-6)

    # li1 over each head reaches li.5 into the body, 2.16 um in all as Magic's contact extension asks
    heads = boxes(canvas, "li1")
    assert [round(y1 - y0, 6) for _, y0, _, y1 in heads] == [2.16, 2.16]
    assert boxes(canvas, "met1") == heads == sorted(strip.heads)


def test_landings_on_the_manufacturing_grid():
    canvas, strip = drawn(76.75, x=0.92, y=-3.68)
    points = [value for landing in strip.landings for value in landing]
    assert all(abs(TECH.snap(value) - value) < 1e-9 for value in points)
    assert strip.landings[0][1] < strip.body[1] < strip.body[3] < strip.landings[1][1]
    assert {x for x, _ in strip.landings} == {0.92}
    for layer in ("poly", "poly_res", "licon", "li1", "mcon", "met1", "urpm", "npc", "psdm"):
        for box in boxes(canvas, layer):
            assert all(abs(TECH.snap(value) - value) < 1e-9 for value in box), (layer, box)


def test_nothing_above_met1_and_the_body_is_urpm():
    canvas, _ = drawn(26.69)
    used = layers(canvas)
    assert (79, 20) in used and (86, 20) not in used
    for layer in ("via", "met2", "via2", "met3", "nwell", "diff", "tap"):
        assert TECH.layer(layer) not in used, layer


def test_lone_strip_urpm_widened_to_urpm_1a():
    canvas, strip = drawn(26.69)
    (urpm,) = boxes(canvas, "urpm")
    assert urpm[2] - urpm[0] == pytest.approx(1.27, abs=1e-6)
    assert strip.poly[1] - urpm[1] == pytest.approx(0.2, abs=1e-6)
    assert boxes(canvas, "npc") == boxes(canvas, "psdm") == [urpm]


def test_group_cover_is_one_box_whatever_the_order():
    pitch = sky130_res.pitch(TECH, WIDTH)
    assert pitch == pytest.approx(0.9)
    covers = []
    for order in ((0, 1, 2), (2, 1, 0)):
        canvas = Canvas.new(TECH, "group")
        strips = [sky130_res.draw(canvas, index * pitch, index * 0.5, 10.0, WIDTH, cover=False) for index in order]
        covers.append(sky130_res.cover_strips(canvas, strips))
        assert boxes(canvas, "urpm") == [covers[-1]]
    assert covers[0] == covers[1]
    # wider than urpm.1a, so rpm.3 alone sets the enclosure
    assert covers[0] == pytest.approx((-0.545, -0.2, 2.345, 14.16 + 1.0 + 0.2))


def test_cover_of_nothing_fails():
    with pytest.raises(ValueError, match="no res_xhigh_po strips"):
        sky130_res.cover_strips(Canvas.new(TECH, "empty"), [])


@pytest.mark.parametrize("width, fails", [(0.35, False), (0.34, True), (0.345, True)])
def test_width_limit_from_the_slot_and_li1(width, fails):
    if fails:
        with pytest.raises(ValueError, match="res_xhigh_po width"):
            drawn(10.0, width=width)
    else:
        drawn(10.0, width=width)


@pytest.mark.parametrize("field, value", [("length", 26.691), ("x", 0.0025), ("y", 0.001), ("length", 0.0),
                                          ("length", -1.0)])
def test_garbled_placement_fails(field, value):
    values = {"length": 26.69, "x": 0.0, "y": 0.0}
    values[field] = value
    with pytest.raises(ValueError, match="res_xhigh_po"):
        drawn(values["length"], x=values["x"], y=values["y"])


def test_rules_are_looked_up_by_name():
    rules = dict(TECH.rules)
    rules["res_licon_length"] = kits.Rule(1.5, "licon.1c")
    shorter = dataclasses.replace(TECH, rules=rules)
    canvas, strip = drawn(10.0, tech=shorter)
    assert strip.body[1] - strip.poly[1] == pytest.approx(1.58, abs=1e-6)
    assert sky130_res.head_length(shorter) == pytest.approx(1.58)

    del rules["urpm_enclose_res"]
    with pytest.raises(KeyError, match="no rule 'urpm_enclose_res'"):
        drawn(10.0, tech=dataclasses.replace(TECH, rules=rules))
