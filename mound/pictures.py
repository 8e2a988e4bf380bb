import argparse
import dataclasses
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from mound import tech as kits

WIDTHS = range(100, 4001)
HEIGHTS = range(1, 4001)
MARGIN = 0.03
LABEL_PIXELS = 11
LABEL_COLOUR = 0x202020
HALO_PIXELS = 1.5
SIGNATURE = b"\x89PNG\r\n\x1a\n"

# every output pixel averages 3x3 sub-pixels, and each metal fills one sub-pixel diagonal of its own, so a
# metal alone reads as a one-third tint over what lies below and stacked metals mix
OVERSAMPLING = 3
MASKS = {
    "third": "*..\n.*.\n..*",
    "second third": ".*.\n..*\n*..",
    "last third": "..*\n*..\n.*.",
    "ninth": "*..\n...\n...",
}

# cuts narrower than this in the picture are drawn as their arrays
CUT_PIXELS = 4


@dataclasses.dataclass(frozen=True)
class Style:
    colour: int
    fill: str = "solid"
    frame: int | None = None
    width: int = 1
    cut: bool = False


# first entry on top
SKY130 = {
    "met4_pin": Style(0x146b3a, "none"),
    "met3_pin": Style(0x6b1470, "none"),
    "via3": Style(0x0e4d2a, cut=True),
    "met4": Style(0x1fa05a, "second third", 0x146b3a),
    "via2": Style(0x4d0e50, cut=True),
    "met3": Style(0xb030b8, "third", 0x7a1a80),
    "met2_pin": Style(0x8a3c00, "none"),
    "met1_pin": Style(0x0b3d91, "none"),
    "li1_pin": Style(0x5b2a86, "none"),
    "via": Style(0x7a3a00, cut=True),
    "met2": Style(0xf07a10, "third", 0xc05a00),
    "mcon": Style(0x0b3d91, cut=True),
    "met1": Style(0x2a6ff0, "second third", 0x1a4fb0),
    "licon": Style(0x3a3a3a, cut=True),
    "li1": Style(0x8030c0, "last third", 0x6a2aa0),
    "poly_res": Style(0x8a1a4a),
    "poly": Style(0xd42a2a),
    "diff": Style(0x2fa040),
    "tap": Style(0x9ad27a),
    "psdm": Style(0xe0709a, "none"),
    "nsdm": Style(0x40a0a0, "none"),
    "npc": Style(0xc08040, "none"),
    "rpm": Style(0x6a6ad0, "none"),
    "urpm": Style(0x6a6ad0, "none"),
    "nwell": Style(0xc8a000, "none", width=2),
    "hvi": Style(0x909090, "none"),
    "pnp_marker": Style(0x8a4fc0, "none", width=2),
}
STYLES = {"sky130": SKY130}


class PictureError(Exception):
    pass


@dataclasses.dataclass
class Picture:
    path: Path
    width: int
    height: int
    size: int
    skipped: list

    def line(self):
        text = f"{self.path}: {self.width} x {self.height} px, {self.size / 1000:.1f} kB"
        if self.skipped:
            text += f", layers not drawn: {', '.join(self.skipped)}"
        return text


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"KLayout cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{path} has {len(tops)} top cells ({names}) where a picture shows exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise PictureError(f"{path}: cell {top.name} is empty")
    return layout, top


def styled_layers(tech):
    if tech.name not in STYLES:
        raise PictureError(f"there are no picture styles for {tech.name} layers")
    missing = [name for name in STYLES[tech.name] if name not in tech.layers]
    if missing:
        raise PictureError(f"the {tech.name} picture styles name layers the kit lacks: {', '.join(missing)}")
    return [(name, tech.layers[name], style) for name, style in STYLES[tech.name].items()]


def label_layers(tech):
    return [tech.layers[name] for pair in tech.labels.values() for name in pair]


def used_layers(layout, cell):
    used = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    return used


def window(box):
    grow = MARGIN * max(box.width(), box.height())
    return box.enlarged(grow, grow)


def pixel_size(box, width):
    if width not in WIDTHS:
        raise PictureError(f"a width of {width} px is outside {WIDTHS.start} to {WIDTHS.stop - 1} px")
    height = max(1, round(width * box.height() / box.width()))
    if height not in HEIGHTS:
        raise PictureError(f"the cell would be {height} px high at {width} px wide, more than {HEIGHTS.stop - 1} px")
    return width, height


def shapes(layout, cell, layers, pixel):
    """Each layer merged, so that polygons with holes and shapes drawn side by side show no cut lines.
    pixel is the picture's pixel in database units."""
    drawn = []
    for name, (number, datatype), style in layers:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if style.cut and not region.is_empty():
            narrowest = min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each())
            if narrowest < CUT_PIXELS * pixel:
                # small cuts come out as noise and cost PNG size, so each array is closed over gaps of up to
                # twice the cut width and drawn as a light tint
                region = region.sized(narrowest).merged().sized(-narrowest)
                style = dataclasses.replace(style, fill="ninth", width=0)
        drawn.append((name, (number, datatype), style, region))
    return drawn


def labels(layout, cell, tech, pixel):
    """Label texts as polygons, LABEL_PIXELS high in the picture and centred on their origin."""
    generator = db.TextGenerator.default_generator()
    magnification = LABEL_PIXELS * pixel * layout.dbu / generator.dheight()
    seen = set()
    region = db.Region()
    for layer in label_layers(tech):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            key = (text.string, text.trans.disp.x, text.trans.disp.y)
            if key in seen or not text.string.strip():
                continue
            seen.add(key)
            glyphs = generator.text(text.string, layout.dbu, magnification)
            centre = glyphs.bbox().center()
            region.insert(glyphs.moved(text.trans.disp.x - centre.x, text.trans.disp.y - centre.y))
    return region


def flattened(cell, dbu, drawn, texts, pixel):
    flat = db.Layout()
    flat.dbu = dbu
    target = flat.create_cell(cell.name)
    for _, (number, datatype), _, region in drawn:
        target.shapes(flat.layer(number, datatype)).insert(region)
    # a white halo keeps the labels legible over metal edges
    target.shapes(flat.layer(db.LayerInfo("halo"))).insert(texts.sized(round(HALO_PIXELS * pixel)))
    target.shapes(flat.layer(db.LayerInfo("labels"))).insert(texts)
    return flat


def layer_properties(name, source, style, patterns):
    properties = lay.LayerProperties()
    properties.name = name
    properties.source = source
    properties.fill_color = style.colour
    properties.frame_color = style.colour if style.frame is None else style.frame
    properties.dither_pattern = patterns[style.fill]
    properties.width = style.width
    return properties


def view_of(layout, drawn):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    patterns = {"solid": 0, "none": 1}
    for name, mask in MASKS.items():
        patterns[name] = view.add_stipple(name, mask)
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()

    # KLayout draws the last entry of its layer list on top
    for name, (number, datatype), style, _ in reversed(drawn):
        view.insert_layer(view.end_layers(), layer_properties(name, f"{number}/{datatype}@1", style, patterns))
    view.insert_layer(view.end_layers(), layer_properties("halo", "halo@1", Style(0xFFFFFF), patterns))
    view.insert_layer(view.end_layers(), layer_properties("labels", "labels@1", Style(LABEL_COLOUR), patterns))
    return view


def png_with_comment(data, comment):
    """PNG bytes with a tEXt chunk holding comment placed after the header chunk."""
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise PictureError("KLayout wrote no PNG header")
    body = b"Comment\0" + comment.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    return data[:end] + chunk + data[end:]


def render(path, out, tech, width=800):
    layers = styled_layers(tech)
    layout, top = load(path)
    used = used_layers(layout, top)
    if not used & {layer for _, layer, _ in layers}:
        raise PictureError(f"{path}: cell {top.name} has no shapes on a layer that the {tech.name} picture draws")
    known = {layer for _, layer, _ in layers} | set(label_layers(tech))
    skipped = [f"{number}/{datatype}" for number, datatype in sorted(used - known)]

    box = window(top.dbbox())
    width, height = pixel_size(box, width)
    pixel = box.width() / width / layout.dbu
    drawn = shapes(layout, top, layers, pixel)
    view = view_of(flattened(top, layout.dbu, drawn, labels(layout, top, tech, pixel), pixel), drawn)
    view.zoom_box(box)
    # line width and resolution count in sub-pixels, so frames stay one output pixel wide and the masks
    # are not scaled up with the oversampling
    pixels = view.get_pixels_with_options(width, height, OVERSAMPLING, OVERSAMPLING, 1.0, box)
    if (pixels.width(), pixels.height()) != (width, height):
        raise PictureError(f"{path}: KLayout drew {pixels.width()} x {pixels.height()} px for {width} x {height}")
    out = Path(out)
    data = png_with_comment(bytes(pixels.to_png_data()), f"generated by python -m mound.pictures from {Path(path).name}")
    try:
        out.write_bytes(data)
    except OSError as error:
        raise PictureError(f"{path}: cannot write {out}: {error.strerror}") from None
    return Picture(out, width, height, out.stat().st_size, skipped)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.pictures", description="draw a PNG picture of each GDS cell")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder of the pictures, one PNG per GDS named after its stem")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels; the height follows the cell")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        tech = kits.get(args.kit)
    except kits.UnknownKit as error:
        parser.error(str(error))
    if args.width not in WIDTHS:
        parser.error(f"--width must be {WIDTHS.start} to {WIDTHS.stop - 1} px, not {args.width}")
    try:
        styled_layers(tech)
    except PictureError as error:
        parser.error(str(error))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for path in args.gds:
        try:
            picture = render(path, out / f"{Path(path).stem}.png", tech, args.width)
        except PictureError as error:
            print(f"pictures: {error}", file=sys.stderr)
            failed = True
            continue
        print(picture.line())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
