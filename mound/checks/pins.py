import math

from mound.checks import Result, load, region, steps, texts, um, where


def check(path, tech):
    layout, top = load(path)
    result = Result("pins", str(path), False, "worst pin offset from the routing grid", 0.0, "nm")
    routing = tech.routing
    pitch = (steps(layout, routing.pitch_x, "routing pitch in x"), steps(layout, routing.pitch_y, "routing pitch in y"))
    origin = (steps(layout, routing.origin[0], "routing origin in x"), steps(layout, routing.origin[1], "routing origin in y"))
    nm = layout.dbu * 1000

    found = 0
    for name in tech.pins.values():
        shapes, names = region(layout, top, tech, name).merged(), texts(layout, top, tech, name)
        found += names.count()

        # pins on the grid
        for text in names.each():
            dx, dy = (_offset(value - start, step) for value, start, step in zip((text.x, text.y), origin, pitch))
            result.figure = max(result.figure, math.hypot(dx, dy) * nm)
            if dx or dy:
                result.messages.append(f"off grid: pin {text.string} on {name} at ({um(layout, text.x)}, "
                                       f"{um(layout, text.y)}) um misses the nearest track by "
                                       f"{dx * nm:g} nm in x and {dy * nm:g} nm in y")

        # texts and shapes in pairs
        for text in names.not_interacting(shapes).each():
            result.messages.append(f"pin {text.string} on {name} at ({um(layout, text.x)}, {um(layout, text.y)}) um "
                                   "lies outside every pin shape")
        for polygon in shapes.not_interacting(names).each():
            result.messages.append(f"pin shape on {name} at {where(layout, polygon.bbox())} carries no pin text")

    if not found:
        result.messages.append(f"no pin texts on {', '.join(tech.pins.values())}")
    result.passed = not result.messages
    return result


def _offset(value, step):
    rest = value % step
    return min(rest, step - rest)
