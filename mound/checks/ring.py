import klayout.db as db

from mound.checks import Result, load, region, um, where


def check(path, tech):
    """Every device diffusion and resistor body sits inside a closed, contacted tap ring, and every piece of tap is
    such a ring.

    Rings are found from the devices they enclose, so a ring broken into pieces of any shape leaves tap that
    encloses nothing, and that is reported as an open ring."""
    layout, top = load(path)
    result = Result("ring", str(path), False, "fewest contacts on a ring side", None, "cuts")
    tap = region(layout, top, tech, "tap").merged()
    devices = region(layout, top, tech, "diff")
    if "poly_res" in tech.layers:
        devices += region(layout, top, tech, "poly") & region(layout, top, tech, "poly_res")
    devices = devices.merged()
    licon, mcon = region(layout, top, tech, "licon"), region(layout, top, tech, "mcon")
    li1, met1 = region(layout, top, tech, "li1").merged(), region(layout, top, tech, "met1").merged()

    # rings: tap pieces whose holes hold a device
    rings, enclosed = [], db.Region()
    for polygon in tap.each():
        holes = db.Region(polygon).holes()
        inside = devices.inside(holes)
        if inside.is_empty():
            continue
        rings.append(polygon)
        enclosed += inside

    if not rings:
        result.messages.append("no guard ring, no piece of tap closes around a device")
    for polygon in tap.each():
        if not any(polygon == ring for ring in rings):
            result.messages.append(f"ring open at {where(layout, polygon.bbox())}, the tap there encloses no device")
    for polygon in devices.not_inside(enclosed).each():
        box = polygon.bbox()
        result.messages.append(f"ring open around the device at ({um(layout, box.left + box.right, True)}, "
                               f"{um(layout, box.bottom + box.top, True)}) um, no closed tap ring encloses it")

    for polygon in rings:
        shape = db.Region(polygon)
        hole = shape.holes()
        if polygon.holes() != 1 or not shape.hulls().is_box() or not hole.is_box():
            result.messages.append(f"ring open at {where(layout, polygon.bbox())}, "
                                   "the tap is not a rectangle with one rectangular hole")
            continue

        # contacts on each side
        for side, band in _sides(polygon.bbox(), hole.bbox()):
            inside = db.Region(band)
            contacts = licon.inside(inside)
            covered = mcon.inside(inside).inside(li1).inside(met1)
            problems = []
            if contacts.is_empty():
                problems.append("no licon in its tap")
            elif not contacts.not_inside(li1).is_empty():
                problems.append("licon without li1 over it")
            if covered.is_empty():
                problems.append("no mcon under li1 and met1")
            if problems:
                result.messages.append(f"ring side {side} at {where(layout, band)} has {' and '.join(problems)}")
            fewest = min(contacts.count(), covered.count())
            result.figure = fewest if result.figure is None else min(result.figure, fewest)

    result.passed = not result.messages
    return result


def _sides(outer, hole):
    """Bands between the hole and the outline: bottom and top run the full width, left and right fit between."""
    return (
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom)),
        ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top)),
        ("top", db.Box(outer.left, hole.top, outer.right, outer.top)),
        ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top)),
    )
