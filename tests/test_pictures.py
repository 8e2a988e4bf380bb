import struct
import zlib

import klayout.db as db
import klayout.lay as lay
import pytest

from mound import pictures
from mound import tech as kits
from mound.pictures import PictureError, main, render
from tests.cases import layouts
from tests.cases.layouts import Drawing

TECH = kits.get("sky130")
SIGNATURE = b"\x89PNG\r\n\x1a\n"
WHITE = 0xFFFFFF


def transistor(path):
    """A pmos in an n-well, 4 x 3 um, with its drain on met1 running out over bare well."""
    drawing = Drawing(TECH)
    drawing.box("nwell", 0, 0, 4000, 3000)
    drawing.box("diff", 800, 800, 3200, 2200)
    drawing.box("psdm", 675, 675, 3325, 2325)
    drawing.box("poly", 1800, 400, 2200, 2600)
    for x in (1200, 2800):
        drawing.box("li1", x - 200, 1200, x + 200, 1800)
        drawing.square("licon", x, 1500, 85)
    drawing.square("mcon", 1200, 1500, 85)
    drawing.box("met1", 200, 1300, 1500, 1700)
    drawing.text("met1_label", "D", 400, 1500)
    drawing.text("met1_pin", "D", 400, 1500)
    return drawing.write(path)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def colour(path, x, y):
    """The picture's colour at (x, y) nm of a 4 x 3 um cell drawn 424 px wide, so 10 nm a pixel."""
    pixels = lay.PixelBuffer.read_png(str(path))
    return pixels.pixel((x + 120) // 10, (3120 - y) // 10) & 0xFFFFFF


def channels(value):
    return value >> 16, (value >> 8) & 0xFF, value & 0xFF


def test_transistor_picture(tmp_path):
    picture = render(transistor(tmp_path / "pmos.gds"), tmp_path / "pmos.png", TECH, width=424)
    assert png_size(picture.path) == (424, 324)
    assert (picture.width, picture.height) == (424, 324)
    assert picture.size == picture.path.stat().st_size
    assert picture.skipped == []
    assert picture.line().startswith(f"{picture.path}: 424 x 324 px, ")


def test_layer_colours(tmp_path):
    path = render(transistor(tmp_path / "pmos.gds"), tmp_path / "pmos.png", TECH, width=424).path
    assert colour(path, -100, 3100) == WHITE
    assert colour(path, 1000, 1000) == pictures.SKY130["diff"].colour
    assert colour(path, 2000, 2450) == pictures.SKY130["poly"].colour
    # poly lies on top of diff
    assert colour(path, 2000, 1500) == pictures.SKY130["poly"].colour
    # met1 alone over the well is a tint between white and its colour, nearer white
    tint = channels(colour(path, 450, 1350))
    for got, metal in zip(tint, channels(pictures.SKY130["met1"].colour)):
        assert metal < got < 255 and got - metal > 255 - got, (tint, metal)


@pytest.mark.parametrize("size, expected", [((4000, 2000), (400, 211)), ((2000, 4000), (400, 757))])
def test_height_follows_the_cell(tmp_path, size, expected):
    drawing = Drawing(TECH)
    drawing.box("diff", 0, 0, *size)
    picture = render(drawing.write(tmp_path / "cell.gds"), tmp_path / "cell.png", TECH, width=400)
    assert png_size(picture.path) == expected


def test_width_limits(tmp_path):
    gds = transistor(tmp_path / "pmos.gds")
    assert png_size(render(gds, tmp_path / "pmos.png", TECH, width=100).path) == (100, 76)
    for width in (99, 4001):
        with pytest.raises(PictureError, match=f"a width of {width} px"):
            render(gds, tmp_path / "pmos.png", TECH, width=width)


def test_height_limit():
    assert pictures.pixel_size(db.DBox(0, 0, 1, 40), 100) == (100, 4000)
    with pytest.raises(PictureError, match="4001 px high"):
        pictures.pixel_size(db.DBox(0, 0, 1, 40.01), 100)


@pytest.mark.parametrize("width", ["99", "4001", "wide"])
def test_command_refuses_width(tmp_path, width):
    with pytest.raises(SystemExit) as exit:
        main([str(transistor(tmp_path / "pmos.gds")), "--out", str(tmp_path), "--width", width])
    assert exit.value.code == 2


def test_command_writes_one_picture_per_file(tmp_path, capsys):
    first = transistor(tmp_path / "bor33_pg_mirror.gds")
    second = layouts.guard_rings(tmp_path / "rings.gds", TECH)
    out = tmp_path / "pictures"
    assert main([str(first), str(second), "--out", str(out), "--width", "300"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["bor33_pg_mirror.png", "rings.png"]
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{out / 'bor33_pg_mirror.png'}: 300 x 229 px, ")
    assert lines[0].endswith(" kB")
    assert len(lines) == 2


def test_command_goes_on_past_a_bad_file(tmp_path, capsys):
    missing = tmp_path / "missing.gds"
    good = transistor(tmp_path / "pmos.gds")
    assert main([str(missing), str(good), "--out", str(tmp_path / "pictures")]) == 1
    captured = capsys.readouterr()
    assert str(missing) in captured.err
    assert (tmp_path / "pictures" / "pmos.png").is_file()
    assert not (tmp_path / "pictures" / "missing.png").exists()


def empty(path):
    return Drawing(TECH).write(path)


def undrawn(path):
    drawing = Drawing(TECH)
    drawing.box("boundary", 0, 0, 1000, 1000)
    return drawing.write(path)


def labels_only(path):
    drawing = Drawing(TECH)
    drawing.text("met1_label", "A", 0, 0)
    return drawing.write(path)


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "does not exist"),
    (layouts.garbled, "KLayout cannot read"),
    (lambda path: layouts.two_tops(path, TECH), "2 top cells"),
    (empty, "is empty"),
    (undrawn, "no shapes on a layer"),
    (labels_only, "no shapes on a layer"),
])
def test_bad_layouts_fail(tmp_path, capsys, make, message):
    gds = make(tmp_path / "bad.gds")
    with pytest.raises(PictureError, match=message) as error:
        render(gds, tmp_path / "bad.png", TECH)
    assert str(gds) in str(error.value)
    assert not (tmp_path / "bad.png").exists()
    assert main([str(gds), "--out", str(tmp_path)]) == 1
    assert str(gds) in capsys.readouterr().err


def test_unwritable_picture_fails(tmp_path):
    with pytest.raises(PictureError, match="cannot write"):
        render(transistor(tmp_path / "pmos.gds"), tmp_path / "no" / "pmos.png", TECH)


def test_other_layers_are_named(tmp_path):
    drawing = Drawing(TECH)
    drawing.box("diff", 0, 0, 1000, 1000)
    drawing.box("boundary", 0, 0, 1000, 1000)
    picture = render(drawing.write(tmp_path / "cell.gds"), tmp_path / "cell.png", TECH, width=200)
    assert picture.skipped == ["235/4"]
    assert picture.line().endswith("layers not drawn: 235/4")


@pytest.mark.parametrize("kit, message", [("nokit", "unknown kit"), ("sg13g2", "no picture styles for sg13g2")])
def test_kit_without_styles_fails(tmp_path, capsys, kit, message):
    with pytest.raises(SystemExit) as exit:
        main([str(transistor(tmp_path / "pmos.gds")), "--out", str(tmp_path), "--kit", kit])
    assert exit.value.code == 2
    assert message in capsys.readouterr().err


def cut_shapes(tmp_path, boxes, pixel):
    drawing = Drawing(TECH)
    for box in boxes:
        drawing.box("licon", *box)
    layout, top = pictures.load(drawing.write(tmp_path / "cuts.gds"))
    layer = ("licon", TECH.layers["licon"], pictures.SKY130["licon"])
    [(_, _, style, region)] = pictures.shapes(layout, top, [layer], pixel)
    return style.fill, region.count()


def test_cuts_at_four_pixels_stay_single(tmp_path):
    assert cut_shapes(tmp_path, [(0, 0, 170, 170), (340, 0, 510, 170)], 42.5) == ("solid", 2)


def test_cuts_under_four_pixels_join(tmp_path):
    assert cut_shapes(tmp_path, [(0, 0, 170, 170), (340, 0, 510, 170)], 42.6) == ("ninth", 1)


@pytest.mark.parametrize("boxes", [
    [(0, 0, 170, 170), (340, 0, 640, 300)],
    [(0, 0, 300, 300), (470, 0, 640, 170)],
    [(0, 0, 170, 400)],
    [(0, 0, 400, 170)],
])
def test_narrowest_cut_decides(tmp_path, boxes):
    # 170 nm is under four pixels of 50 nm, 300 and 400 nm are not
    assert cut_shapes(tmp_path, boxes, 50)[0] == "ninth"


def test_wide_cuts_stay_single(tmp_path):
    assert cut_shapes(tmp_path, [(0, 0, 300, 300), (470, 0, 770, 300)], 50) == ("solid", 2)


def test_labels_are_drawn_once_at_their_origin(tmp_path):
    layout, top = pictures.load(transistor(tmp_path / "pmos.gds"))
    region = pictures.labels(layout, top, TECH, 10)
    box = region.bbox()
    assert box.center().x == pytest.approx(400, abs=5)
    assert box.center().y == pytest.approx(1500, abs=5)
    assert box.height() == pytest.approx(pictures.LABEL_PIXELS * 10 * 0.7 / 0.8, rel=0.1)
    single = db.TextGenerator.default_generator().text("D", layout.dbu, pictures.LABEL_PIXELS * 10 * 0.001 / 0.8)
    assert region.count() == single.count()
    assert region.area() == single.area()


def chunks(path):
    data = path.read_bytes()
    found, start = [], 8
    while start < len(data):
        (length,) = struct.unpack(">I", data[start:start + 4])
        kind, body = data[start + 4:start + 8], data[start + 8:start + 8 + length]
        (crc,) = struct.unpack(">I", data[start + 8 + length:start + 12 + length])
        assert crc == zlib.crc32(kind + body)
        found.append((kind, body))
        start += 12 + length
    return found


def test_picture_names_its_generator(tmp_path):
    path = render(transistor(tmp_path / "pmos.gds"), tmp_path / "pmos.png", TECH, width=200).path
    found = chunks(path)
    assert [kind for kind, _ in found[:2]] == [b"IHDR", b"tEXt"]
    assert found[1][1] == b"Comment\0generated by python -m mound.pictures from pmos.gds"
    assert found[-1][0] == b"IEND"


def test_garbled_png_from_klayout_fails():
    with pytest.raises(PictureError, match="no PNG header"):
        pictures.png_with_comment(b"\x89PNG\r\n\x1a\n" + b"\0" * 30, "generated")


def test_labels_have_a_halo(tmp_path):
    layout, top = pictures.load(transistor(tmp_path / "pmos.gds"))
    texts = pictures.labels(layout, top, TECH, 10)
    flat = pictures.flattened(top, layout.dbu, [], texts, 10)
    halo = db.Region(flat.top_cell().shapes(flat.layer(db.LayerInfo("halo"))))
    assert halo.bbox() == texts.bbox().enlarged(15, 15)
