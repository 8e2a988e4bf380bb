import klayout.db as db

from mound.checks import Result, load, um, where


def check(path, tech):
    """No shape of the top cell lies inside a placed primitive's outline on a layer that the primitive draws.

    The outline is the bounding box of the instance in the top cell. A shape counts when it shares area with the
    outline, and a text when its point lies inside or on the outline."""
    layout, top = load(path)
    result = Result("outline", str(path), False, "top cell shapes inside a primitive's outline", 0, "shapes")
    names = {layer: name for name, layer in tech.layers.items()}

    placed = []
    for instance in top.each_inst():
        cell = instance.cell
        drawn = [index for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty()]
        elements = list(instance.cell_inst.each_cplx_trans())
        for number, trans in enumerate(elements):
            name = cell.name if len(elements) == 1 else f"{cell.name} (element {number + 1} of {len(elements)})"
            placed.append((name, cell.bbox().transformed(trans), drawn))
    if not placed:
        result.messages.append(f"no placed primitive, the top cell {top.name} holds no instances")
        return result

    for name, outline, drawn in placed:
        inside = db.Region(outline)
        for index in drawn:
            info = layout.get_info(index)
            layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    if not outline.contains(db.Point(point.x, point.y)):
                        continue
                    text = f"text {shape.text.string} on {layer} at ({um(layout, point.x)}, {um(layout, point.y)}) um"
                elif shape.polygon is not None:
                    if (db.Region(shape.polygon) & inside).is_empty():
                        continue
                    text = f"{layer} shape at {where(layout, shape.bbox())}"
                else:
                    result.messages.append(f"a shape on {layer} at {where(layout, shape.bbox())} is of a kind the "
                                           "check cannot read")
                    continue
                result.figure += 1
                result.messages.append(f"{text} lies inside the outline of {name}, which draws on {layer}")

    result.passed = not result.messages
    return result
