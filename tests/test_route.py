import klayout.db as db
import pytest

from mound import route
from mound import tech as kits
from mound.blocks import Block, Instance
from mound.layout import Canvas
from mound.route import cell
from studies import route_benchmark

TECH = kits.get("sky130")
TRACK = TECH.routing.pitch_x
AREA = (0, 0, 40 * TRACK, 40 * TRACK)
NAMES = {number: name for name, number in TECH.layers.items()}
MIRROR = {"role": "pmos", "width": 2, "length": 4, "reference": 1, "outputs": [1]}


def at(i, j):
    return round(i * TRACK, 6), round(j * TRACK, 6)


def box(i0, j0, i1, j1, half=0.15):
    """A drawn box around the grid nodes from (i0, j0) to (i1, j1), half a wire wide beyond them."""
    return (round(i0 * TRACK - half, 6), round(j0 * TRACK - half, 6), round(i1 * TRACK + half, 6),
            round(j1 * TRACK + half, 6))


def wall(i0, j0, i1, j1):
    """Four boxes enclosing the nodes from (i0, j0) to (i1, j1), each side on their outermost row or column."""
    return {"bottom": box(i0, j0, i1, j0), "top": box(i0, j1, i1, j1), "left": box(i0, j0, i0, j1),
            "right": box(i1, j0, i1, j1)}


def route_all(nets, pairs=(), blockages=None):
    router = route.Router(TECH, AREA, blockages)
    return router, router.route(nets, pairs)


def drawn(router, paths):
    canvas = Canvas.new(TECH, "routed")
    route.draw(canvas, router.grid, paths)
    return canvas


def layers(canvas):
    found = set()
    for index in canvas.layout.layer_indexes():
        if not canvas.cell.shapes(index).is_empty():
            info = canvas.layout.get_info(index)
            found.add(NAMES[info.layer, info.datatype])
    return found


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))


def nodes(path):
    return {node for run in path.runs for node in run}


def row(rows, name):
    return next(found for found in rows if found["net"] == name)


def write_routed(target, nets, blockages):
    """The routed nets drawn and written to target, which is written only once every net is routed."""
    router, paths = route_all(nets, blockages=blockages)
    drawn(router, paths).write(target)


def build_and_write(block, target):
    canvas, _text, _rows, _grid = cell.build(TECH, block)
    canvas.write(target)


# two pins

def test_two_pins_are_joined_by_one_run_from_pin_to_pin():
    router, [path] = route_all([route.Net("A", (at(4, 4), at(20, 12)))])
    assert path.pins == [(0, 4, 4), (0, 20, 12)]
    assert len(path.runs) == 1
    run = path.runs[0]
    assert run[0] == (0, 4, 4) and run[-1] == (0, 20, 12)
    for before, node in zip(run, run[1:]):
        if node[0] != before[0]:
            assert node[1:] == before[1:]
        elif node[0] == 0:
            assert abs(node[1] - before[1]) == 1 and node[2] == before[2]
        else:
            assert abs(node[2] - before[2]) == 1 and node[1] == before[1]


def test_two_pins_draw_only_the_router_layers_and_their_cuts():
    router, paths = route_all([route.Net("A", (at(4, 4), at(20, 12)))])
    canvas = drawn(router, paths)
    assert layers(canvas) == {"met3", "met4", "via2", "via3"}
    cuts = sorted((round(shape.bbox().center().x * TECH.dbu, 6), round(shape.bbox().center().y * TECH.dbu, 6))
                  for shape in canvas.cell.shapes(canvas.index("via2")).each())
    assert cuts == [at(4, 4), at(20, 12)]


def test_two_pin_report_counts_the_pin_vias_and_the_bends():
    router, paths = route_all([route.Net("A", (at(4, 4), at(20, 12)))])
    [found] = route.report(router.grid, paths)
    assert found["met3"] == pytest.approx(16 * TRACK)
    assert found["met4"] == pytest.approx(8 * TRACK)
    assert found["bends"] == 2 and found["vias"] == 4


# crossing nets

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossing_nets_take_both_layers(order):
    nets = [route.Net("ACROSS", (at(2, 10), at(30, 10))), route.Net("UP", (at(16, 2), at(16, 24)))]
    router, paths = route_all([nets[number] for number in order])
    across = next(path for path in paths if path.net.name == "ACROSS")
    up = next(path for path in paths if path.net.name == "UP")
    assert {node[0] for node in nodes(across)} == {0}
    assert (0, 16, 10) in nodes(across)
    assert (1, 16, 10) in nodes(up)
    assert not any(node[0] == 0 and node[2] == 10 for node in nodes(up))

    rows = route.report(router.grid, paths)
    assert row(rows, "ACROSS")["met3"] == pytest.approx(28 * TRACK) and row(rows, "ACROSS")["met4"] == 0
    assert row(rows, "UP")["met4"] == pytest.approx(22 * TRACK) and row(rows, "UP")["met3"] == 0

    canvas = drawn(router, paths)
    crossing = region(canvas, "met3") & region(canvas, "met4")
    assert crossing.interacting(db.Region(db.Box(*[canvas.dbu(value) for value in box(16, 10, 16, 10, 0.01)])))


# walled in

def walled_nets():
    return [route.Net("INSIDE", (at(10, 10), at(30, 10)))]


def walls(open_side=None, open_layer=None):
    sides = wall(6, 6, 14, 14)
    return {layer: [shape for side, shape in sides.items() if (side, layer) != (open_side, open_layer)]
            for layer in ("met3", "met4")}


def test_walled_in_net_is_named():
    with pytest.raises(route.RoutingError, match=r"^net INSIDE cannot be routed: no free path reaches its pin at"):
        route_all(walled_nets(), blockages=walls())


@pytest.mark.parametrize("side, layer", [("top", "met3"), ("right", "met4")])
def test_wall_opened_across_the_layer_direction_still_holds(side, layer):
    with pytest.raises(route.RoutingError, match=r"^net INSIDE cannot be routed"):
        route_all(walled_nets(), blockages=walls(side, layer))


@pytest.mark.parametrize("side, layer", [("top", "met4"), ("right", "met3")])
def test_wall_opened_along_the_layer_direction_lets_the_net_out(side, layer):
    router, [path] = route_all(walled_nets(), blockages=walls(side, layer))
    assert path.runs[-1][-1] == (0, 30, 10)
    assert not nodes(path) & router.blocked


def test_walled_in_net_leaves_no_layout(tmp_path):
    target = tmp_path / "walled.gds"
    with pytest.raises(route.RoutingError, match="net INSIDE"):
        write_routed(target, walled_nets(), walls())
    assert not target.exists()


def test_opened_wall_writes_the_layout(tmp_path):
    target = tmp_path / "opened.gds"
    write_routed(target, walled_nets(), walls("top", "met4"))
    assert target.exists()


def test_blocked_pin_is_reported():
    blocked = {"met3": [box(30, 10, 30, 10)]}
    with pytest.raises(route.RoutingError, match=r"^net A: its pin at \(13.8, 4.6\) um lies under a blockage"):
        route_all([route.Net("A", (at(10, 10), at(30, 10)))], blockages=blocked)


def test_blocked_first_pin_is_reported():
    blocked = {"met3": [box(10, 10, 10, 10)]}
    with pytest.raises(route.RoutingError, match="net A"):
        route_all([route.Net("A", (at(10, 10), at(30, 10)))], blockages=blocked)


@pytest.mark.parametrize("supply", [False, True])
def test_wire_beside_a_blockage_keeps_the_spacing(supply):
    # a node keeps the reach of the widest thing it can hold, a supply wire or a via's pad, from a blockage
    blockage = (10 * TRACK, 0, 20 * TRACK, 8 * TRACK)
    router, paths = route_all([route.Net("A", (at(2, 10), at(30, 10)), supply)], blockages={"met3": [blockage]})
    assert paths[0].runs == [[(0, i, 10) for i in range(2, 31)]]
    canvas = drawn(router, paths)
    shapes = region(canvas, "met3")
    blocked = db.Region(db.Box(*[canvas.dbu(value) for value in blockage]))
    assert (shapes & blocked).is_empty()
    assert shapes.separation_check(blocked, canvas.dbu(TECH.rule("met3_space"))).is_empty()


def test_blockage_on_another_layer_is_refused():
    with pytest.raises(route.RoutingError, match="met2, which is not a router layer"):
        route.Router(TECH, AREA, {"met2": [box(1, 1, 2, 2)]})


# pins off the grid

@pytest.mark.parametrize("pin", [(at(10, 4)[0] + TECH.grid, at(10, 4)[1]), (at(10, 4)[0], at(10, 4)[1] + TECH.grid),
                                 (at(10, 4)[0] - TECH.grid, at(10, 4)[1])])
def test_pin_one_grid_step_off_the_tracks_is_named(pin):
    with pytest.raises(route.RoutingError, match=r"^net A: the pin at \(.*\) um is off the routing grid of 0.46 um"):
        route_all([route.Net("A", (pin, at(20, 4)))])


def test_pin_on_the_last_track_is_routed():
    router, [path] = route_all([route.Net("A", (at(40, 40), at(30, 40)))])
    assert path.runs[0][0] == (0, 40, 40)


@pytest.mark.parametrize("pin", [at(41, 4), at(4, 41), at(-1, 4)])
def test_pin_outside_the_area_is_named(pin):
    with pytest.raises(route.RoutingError, match=r"^net A: the pin at .* lies outside the routing area"):
        route_all([route.Net("A", (pin, at(20, 4)))])


def test_pins_of_two_nets_side_by_side_are_refused():
    nets = [route.Net("A", (at(10, 10), at(20, 10))), route.Net("B", (at(11, 11), at(11, 20)))]
    with pytest.raises(route.RoutingError, match=r"^net B: its pin at .* stands next to a pin of A"):
        route_all(nets)


def test_pins_of_two_nets_two_tracks_apart_are_routed():
    nets = [route.Net("A", (at(10, 10), at(20, 10))), route.Net("B", (at(12, 12), at(12, 20)))]
    _router, paths = route_all(nets)
    assert not nodes(paths[0]) & nodes(paths[1])


# symmetric pairs

LEFT = (at(12, 6), at(16, 14))
RIGHT = (at(28, 6), at(24, 14))


@pytest.mark.parametrize("first, second", [("L", "R"), ("R", "L")])
def test_pair_is_routed_as_mirror_images(first, second):
    nets = [route.Net("L", LEFT), route.Net("R", RIGHT)]
    router, paths = route_all(nets, [route.Pair(first, second, 20 * TRACK)])
    left, right = paths
    assert nodes(right) == {(level, 40 - i, j) for level, i, j in nodes(left)}
    assert not nodes(left) & nodes(right)

    rows = route.report(router.grid, paths)
    assert row(rows, "L")["met3"] > 0 and row(rows, "L")["met4"] > 0
    for key in ("met3", "met4", "vias", "bends"):
        assert row(rows, "L")[key] == row(rows, "R")[key]


def test_pair_about_a_half_track_axis_is_routed():
    nets = [route.Net("L", LEFT), route.Net("R", (at(29, 6), at(25, 14)))]
    _router, (left, right) = route_all(nets, [route.Pair("L", "R", 20.5 * TRACK)])
    assert nodes(right) == {(level, 41 - i, j) for level, i, j in nodes(left)}


@pytest.mark.parametrize("pins", [(at(28, 6), at(24, 15)), (at(29, 6), at(24, 14)), RIGHT + (at(34, 30),)])
def test_pair_whose_pins_are_not_mirror_images_is_refused(pins):
    nets = [route.Net("L", LEFT), route.Net("R", pins)]
    with pytest.raises(route.RoutingError, match=r"^net R: its pins are not the mirror image of L's about x = 9.2 um"):
        route_all(nets, [route.Pair("L", "R", 20 * TRACK)])


def test_pair_axis_off_the_half_tracks_is_refused():
    nets = [route.Net("L", LEFT), route.Net("R", RIGHT)]
    with pytest.raises(route.RoutingError, match=r"^net R: the pair's axis at x = 9.3 um falls between half grid steps"):
        route_all(nets, [route.Pair("L", "R", 9.3)])


def test_pair_whose_mirror_image_is_blocked_is_refused():
    nets = [route.Net("L", LEFT), route.Net("R", RIGHT)]
    blockages = {"met3": [box(25, 9, 27, 11)], "met4": [box(25, 9, 27, 11)]}
    with pytest.raises(route.RoutingError, match=r"^net R cannot be routed as the mirror image of L"):
        route_all(nets, [route.Pair("L", "R", 20 * TRACK)], blockages)


# garbled descriptions

def test_net_with_one_pin_is_refused():
    with pytest.raises(route.RoutingError, match=r"^net A has 1 pin, and a net needs two"):
        route_all([route.Net("A", (at(2, 2),))])


def test_net_with_one_pin_and_one_port_is_routed():
    _router, [path] = route_all([route.Net("A", (at(2, 2),), ports=(at(2, 20),))])
    assert path.runs[0][-1] == (0, 2, 20)


def test_net_with_its_one_pin_listed_twice_is_refused():
    with pytest.raises(route.RoutingError, match="net A"):
        route_all([route.Net("A", (at(2, 2), at(2, 2)))])


def test_net_named_twice_is_refused():
    nets = [route.Net("A", (at(2, 2), at(2, 20))), route.Net("B", (at(8, 2), at(8, 20))),
            route.Net("A", (at(14, 2), at(14, 20)))]
    with pytest.raises(route.RoutingError, match=r"^a net is named twice among A, A, B"):
        route_all(nets)


@pytest.mark.parametrize("pair", [route.Pair("L", "Q", 9.2), route.Pair("Q", "R", 9.2)])
def test_pair_naming_an_unknown_net_is_refused(pair):
    nets = [route.Net("L", LEFT), route.Net("R", RIGHT)]
    with pytest.raises(route.RoutingError, match=r"^the matched pair names Q, which is no net of the description"):
        route_all(nets, [pair])


def small_block(placements):
    instances = [Instance("left", "mirror", dict(MIRROR), {"IN": "IN", "OUT1": "OUT", "S": "VDD", "B": "VDD"}),
                 Instance("right", "mirror", dict(MIRROR), {"IN": "IN", "OUT1": "OUT", "S": "VDD", "B": "VDD"})]
    return Block("small_cell", ("VDD", "IN", "OUT"), instances, placements=placements,
                 constraints={"supplies": ["VDD"]})


def test_placement_of_an_unknown_instance_is_refused(tmp_path):
    target = tmp_path / "small_cell.gds"
    block = small_block({"left": {"at": (0, 0)}, "ghost": {"right_of": "left", "gap": 8},
                         "right": {"right_of": "left", "gap": 8}})
    with pytest.raises(route.RoutingError, match=r"^the placement names ghost, which is no instance of small_cell"):
        build_and_write(block, target)
    assert not target.exists()


def test_instance_left_unplaced_is_refused(tmp_path):
    target = tmp_path / "small_cell.gds"
    with pytest.raises(route.RoutingError, match=r"^small_cell places none of right"):
        build_and_write(small_block({"left": {"at": (0, 0)}}), target)
    assert not target.exists()


def test_placed_block_is_routed_and_written(tmp_path):
    target = tmp_path / "small_cell.gds"
    build_and_write(small_block({"left": {"at": (0, 0)}, "right": {"right_of": "left", "gap": 8}}), target)
    assert target.exists()


# helpers of the routing benchmark

def benchmark_pins():
    return [("a", "X", at(2, 2)), ("a", "VDD", at(4, 2)), ("a", "Y", at(6, 2)), ("b", "X", at(2, 8)),
            ("b", "VSS", at(4, 8)), ("b", "Z", at(6, 8)), ("c", "VDD", at(2, 14)), ("c", "Z", at(4, 14)),
            ("c", "VSS", at(6, 14))]


def test_benchmark_pairs_pins_of_different_instances():
    pins = benchmark_pins()
    nets = route_benchmark.paired_nets(pins, 3)
    supplies = {net.name: net for net in nets if net.supply}
    assert sorted(supplies["VDD"].pins) == [at(2, 14), at(4, 2)] and sorted(supplies["VSS"].pins) == [at(4, 8), at(6, 14)]
    owner = {point: instance for instance, _net, point in pins}
    signals = [net for net in nets if not net.supply]
    assert sorted(point for net in signals for point in net.pins) == sorted(
        point for _instance, net, point in pins if net not in ("VDD", "VSS"))
    for net in signals:
        assert len(net.pins) >= 2 and len({owner[point] for point in net.pins}) >= 2
    assert route_benchmark.paired_nets(pins, 3) == nets


def test_benchmark_pairs_refuse_pins_of_one_instance():
    with pytest.raises(route.RoutingError, match="the pins of a have no pin of another instance"):
        route_benchmark.paired_nets([("a", "X", at(2, 2)), ("a", "Y", at(6, 2)), ("a", "VDD", at(4, 2))], 3)


def benchmark_block(names):
    block = Block("rows", (), [Instance(name, "nmos", {}, {}) for name in names])
    drawn = {}
    for number, name in enumerate(names):
        canvas = Canvas.new(TECH, name)
        canvas.box("met1", -1.07, -0.5, 2 + number % 5, 1 + number % 3)
        drawn[name] = canvas, {}
    return block, drawn


def test_benchmark_rows_keep_the_gap_on_whole_tracks():
    names = [name for row in route_benchmark.ROWS for name in row]
    block, drawn = benchmark_block(names)
    placed = route_benchmark.place_rows(TECH, block, drawn)
    for row in route_benchmark.ROWS:
        for before, after in zip(row, row[1:]):
            right = drawn[before][0].cell.dbbox().right + placed[before][0]
            left = drawn[after][0].cell.dbbox().left + placed[after][0]
            assert left - right >= route_benchmark.GAP * TRACK - 1e-6
    for dx, dy in placed.values():
        assert abs(dx / TRACK - round(dx / TRACK)) < 1e-6 and abs(dy / TRACK - round(dy / TRACK)) < 1e-6


@pytest.mark.parametrize("rows, message", [
    (route_benchmark.ROWS[1:], "list twice: none; list no instance: none; leave out: bipolar, "),
    (route_benchmark.ROWS + (("extra",),), "list twice: none; list no instance: extra; leave out: none"),
    (route_benchmark.ROWS + (("pg_cap",),), "list twice: pg_cap; list no instance: none; leave out: none"),
])
def test_benchmark_rows_refuse_another_set_of_instances(rows, message):
    block, drawn = benchmark_block([name for row in route_benchmark.ROWS for name in row])
    with pytest.raises(route.RoutingError, match=f"^the rows of rows {message}"):
        route_benchmark.place_rows(TECH, block, drawn, rows)


def test_placed_cells_block_the_router_on_its_own_layers():
    from mound.layout import Canvas
    from mound.route import cell as route_cell
    canvas = Canvas.new(TECH, "blocker")
    canvas.box("met3", 1.0, 2.0, 3.0, 4.0)
    canvas.box("met2", 0.0, 0.0, 5.0, 5.0)
    found = route_cell._blockages(TECH, {"a": (canvas, {}), "b": (canvas, {})},
                                  {"a": (False, 10.0, 0.0), "b": (True, 10.0, 0.0)})
    assert sorted(found) == ["met3"]
    assert sorted(found["met3"]) == [(7.0, 2.0, 9.0, 4.0), (11.0, 2.0, 13.0, 4.0)]
