import dataclasses
import heapq
import json
import math


class RoutingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Net:
    """A net to route between pins, each an (x, y) point in um on the routing grid where a primitive's met2 pin
    lies. Supply nets are routed first and wider."""

    name: str
    pins: tuple
    supply: bool = False
    ports: tuple = ()


@dataclasses.dataclass(frozen=True)
class Pair:
    """Two nets to route as mirror images of each other about the vertical line x = axis."""

    first: str
    second: str
    axis: float


@dataclasses.dataclass
class Path:
    """A routed net: its grid nodes (layer, i, j) as runs of a tree, and its pins' nodes."""

    net: Net
    runs: list
    pins: list
    width: float


class Grid:
    """Nodes of the routing grid over an area, on the router's two layers: the first runs along x, the second
    along y."""

    def __init__(self, tech, area):
        self.tech = tech
        self.pitch = tech.routing.pitch_x
        if abs(tech.routing.pitch_y - self.pitch) > 1e-9:
            raise RoutingError("the router needs equal routing pitches in x and y")
        self.origin = tech.routing.origin
        self.layers = tuple(tech.router_layers)
        if len(self.layers) != 2:
            raise RoutingError(f"{tech.name} names no two router layers")
        x0, y0, x1, y1 = area
        self.low = (math.ceil((x0 - self.origin[0]) / self.pitch - 1e-9), math.ceil((y0 - self.origin[1]) / self.pitch - 1e-9))
        self.high = (math.floor((x1 - self.origin[0]) / self.pitch + 1e-9), math.floor((y1 - self.origin[1]) / self.pitch + 1e-9))

    def node(self, x, y, net):
        i = (x - self.origin[0]) / self.pitch
        j = (y - self.origin[1]) / self.pitch
        if abs(i - round(i)) > 1e-6 or abs(j - round(j)) > 1e-6:
            raise RoutingError(f"net {net}: the pin at ({x:g}, {y:g}) um is off the routing grid of {self.pitch:g} um")
        i, j = round(i), round(j)
        if not (self.low[0] <= i <= self.high[0] and self.low[1] <= j <= self.high[1]):
            raise RoutingError(f"net {net}: the pin at ({x:g}, {y:g}) um lies outside the routing area")
        return i, j

    def point(self, i, j):
        return round(self.origin[0] + i * self.pitch, 6), round(self.origin[1] + j * self.pitch, 6)

    def inside(self, i, j):
        return self.low[0] <= i <= self.high[0] and self.low[1] <= j <= self.high[1]

    @property
    def size(self):
        return 2 * (self.high[0] - self.low[0] + 1) * (self.high[1] - self.low[1] + 1)


class Router:
    """Routes nets one by one on a grid of two layers, each net's nodes keeping the grid nodes around them from every
    other net, so that wires of different nets stay two grid steps apart.

    Blockages are drawn shapes on the router's layers, as boxes (x0, y0, x1, y1) in um by layer name; a node is
    blocked where a wire or pad there would come within the layer's spacing of one."""

    VIA_COST = 4
    STEP_COST = 1

    def __init__(self, tech, area, blockages=None):
        self.tech = tech
        self.grid = Grid(tech, area)
        self.owner = {}
        self.blocked = set()
        for layer, boxes in (blockages or {}).items():
            if layer not in self.grid.layers:
                raise RoutingError(f"a blockage on {layer}, which is not a router layer ({', '.join(self.grid.layers)})")
            level = self.grid.layers.index(layer)
            # the widest thing at a node is a supply wire or a via's pad
            widest = max(tech.supply_width or 0, tech.rule(f"{layer}_width"), pad(tech, layer))
            reach = self.tech.rule(f"{layer}_space") + widest / 2
            for x0, y0, x1, y1 in boxes:
                for i in range(math.floor((x0 - reach) / self.grid.pitch), math.ceil((x1 + reach) / self.grid.pitch) + 1):
                    for j in range(math.floor((y0 - reach) / self.grid.pitch), math.ceil((y1 + reach) / self.grid.pitch) + 1):
                        x, y = self.grid.point(i, j)
                        if x0 - reach < x < x1 + reach and y0 - reach < y < y1 + reach:
                            self.blocked.add((level, i, j))

    def free(self, node, net):
        level, i, j = node
        if not self.grid.inside(i, j) or node in self.blocked:
            return False
        owner = self.owner
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if owner.get((level, i + di, j + dj), net) != net:
                    return False
        return True

    def route(self, nets, pairs=()):
        """Paths of all nets, or a RoutingError that names the first net that cannot be routed."""
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise RoutingError(f"a net is named twice among {', '.join(sorted(names))}")
        found = {net.name: net for net in nets}
        for pair in pairs:
            for name in (pair.first, pair.second):
                if name not in found:
                    raise RoutingError(f"the matched pair names {name}, which is no net of the description")

        # every pin's node belongs to its net from the start, which keeps other nets off its neighbours
        pins = {}
        for net in nets:
            ends = list(net.pins) + list(net.ports)
            if len(ends) < 2:
                raise RoutingError(f"net {net.name} has {len(ends)} pin, and a net needs two")
            pins[net.name] = [self.grid.node(x, y, net.name) for x, y in ends]
            if len(set(pins[net.name])) != len(pins[net.name]):
                raise RoutingError(f"net {net.name} lists a pin twice")
            for i, j in pins[net.name]:
                if (0, i, j) in self.blocked:
                    raise RoutingError(f"net {net.name}: its pin at {self.grid.point(i, j)} um lies under a blockage")
                for di in (-1, 0, 1):
                    for dj in (-1, 0, 1):
                        other = self.owner.get((0, i + di, j + dj), net.name)
                        if other != net.name:
                            raise RoutingError(f"net {net.name}: its pin at {self.grid.point(i, j)} um stands next to "
                                               f"a pin of {other}")
                self.owner[0, i, j] = net.name

        seconds = {pair.second: pair for pair in pairs}
        firsts = [found[pair.first] for pair in pairs]
        order = ([net for net in nets if net.supply] + [net for net in firsts if not net.supply]
                 + [net for net in nets if not net.supply and net not in firsts and net.name not in seconds])
        paths = {}
        for net in order:
            paths[net.name] = self._net(net, pins[net.name])
            pair = next((pair for pair in pairs if pair.first == net.name), None)
            if pair:
                paths[pair.second] = self._mirror(paths[net.name], found[pair.second], pins[pair.second], pair.axis)
        return [paths[net.name] for net in nets]

    def _take(self, node, net):
        self.owner[node] = net

    def _net(self, net, pins):
        start = (0, *pins[0])
        tree = {start}
        runs = []
        self._take(start, net.name)
        left = [(0, *pin) for pin in pins[1:]]
        while left:
            goal = min(left, key=lambda node: min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in tree))
            left.remove(goal)
            if goal in tree:
                continue
            run = self._search(tree, goal, net.name)
            if run is None:
                raise RoutingError(f"net {net.name} cannot be routed: no free path reaches its pin at "
                                   f"{self.grid.point(goal[1], goal[2])} um")
            for node in run:
                self._take(node, net.name)
                tree.add(node)
            runs.append(run)
        width = self.tech.supply_width if net.supply and self.tech.supply_width else None
        return Path(net, runs, [(0, *pin) for pin in pins], width)

    def _moves(self, node):
        level, i, j = node
        if level == 0:
            yield (0, i - 1, j), self.STEP_COST
            yield (0, i + 1, j), self.STEP_COST
        else:
            yield (1, i, j - 1), self.STEP_COST
            yield (1, i, j + 1), self.STEP_COST
        yield (1 - level, i, j), self.VIA_COST

    def _search(self, tree, goal, net):
        """Cheapest path from any node of the tree to the goal, as a list of nodes from the tree outwards."""
        def guess(node):
            # steps, and the vias that a change of row and the goal's layer ask for
            level, i, j = node
            vias = (2 - level if j != goal[2] else level) * self.VIA_COST
            return (abs(i - goal[1]) + abs(j - goal[2])) * self.STEP_COST + vias

        queue = [(guess(node), 0, node) for node in tree]
        heapq.heapify(queue)
        cost = {node: 0 for node in tree}
        back = {}
        while queue:
            _, deeper, node = heapq.heappop(queue)
            spent = -deeper
            if node == goal:
                run = [node]
                while run[-1] in back:
                    run.append(back[run[-1]])
                return run[::-1]
            if spent > cost.get(node, math.inf):
                continue
            for step, price in self._moves(node):
                total = spent + price
                if total < cost.get(step, math.inf) and self.free(step, net):
                    cost[step] = total
                    back[step] = node
                    heapq.heappush(queue, (total + guess(step), -total, step))
        return None

    def _mirror(self, path, net, pins, axis):
        """The path of the second net of a pair: the first's mirrored about x = axis, node for node."""
        centre = (axis - self.grid.origin[0]) / self.grid.pitch
        if abs(2 * centre - round(2 * centre)) > 1e-6:
            raise RoutingError(f"net {net.name}: the pair's axis at x = {axis:g} um falls between half grid steps")
        flip = lambda node: (node[0], round(2 * centre - node[1]), node[2])
        mirrored = sorted(flip(pin) for pin in path.pins)
        if mirrored != sorted((0, *pin) for pin in pins):
            raise RoutingError(f"net {net.name}: its pins are not the mirror image of {path.net.name}'s about x = {axis:g} um")
        runs = [[flip(node) for node in run] for run in path.runs]
        for node in {node for run in runs for node in run} | set(mirrored):
            if not self.free(node, net.name):
                raise RoutingError(f"net {net.name} cannot be routed as the mirror image of {path.net.name}: the node at "
                                   f"{self.grid.point(node[1], node[2])} um on {self.grid.layers[node[0]]} is taken")
        for run in runs:
            for node in run:
                self._take(node, net.name)
        for pin in mirrored:
            self._take(pin, net.name)
        return Path(net, runs, mirrored, path.width)


def segments(path):
    """Straight pieces of a path as (level, start, end) in grid nodes, and its layer changes as nodes."""
    pieces, vias = [], []
    for run in path.runs:
        start = run[0]
        for before, node in zip(run, run[1:]):
            if node[0] != before[0]:
                if before != start:
                    pieces.append((before[0], start, before))
                vias.append(node[1:])
                start = node
        if run[-1] != start:
            pieces.append((run[-1][0], start, run[-1]))
    return pieces, vias


def draw(canvas, grid, paths):
    """Wires, pads and vias of the routed paths, only on the router's layers and the cuts to them."""
    tech = canvas.tech
    lower, upper = grid.layers
    cut_down, cut_between = _cuts(tech, lower, upper)
    for path in paths:
        width = path.width or tech.rule(f"{lower}_width")
        pieces, vias = segments(path)
        for level, start, end in pieces:
            layer = grid.layers[level]
            x0, y0 = grid.point(*start[1:])
            x1, y1 = grid.point(*end[1:])
            half = (path.width or tech.rule(f"{layer}_width")) / 2
            canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        for i, j in vias:
            x, y = grid.point(i, j)
            _via(canvas, cut_between, lower, upper, x, y)
        ports = {grid.node(x, y, path.net.name) for x, y in path.net.ports}
        for _, i, j in path.pins:
            x, y = grid.point(i, j)
            size = tech.rule(f"{cut_down}_size")
            if (i, j) not in ports:
                canvas.centred(cut_down, x, y, size, size)
            side = max(pad(tech, lower), tech.ceil(width))
            canvas.centred(lower, x, y, side, side)


def _cuts(tech, lower, upper):
    below = next(names for names in tech.connectivity if names[2] == lower)
    between = next(names for names in tech.connectivity if names[0] == lower and names[2] == upper)
    return below[1], between[1]


def pad(tech, layer):
    """Side of the square pad that a via to or from the layer gets."""
    below = next((names[1] for names in tech.connectivity if names[2] == layer), None)
    above = next((names[1] for names in tech.connectivity if names[0] == layer), None)
    enclosures = [tech.rule(f"{cut}_size") + 2 * tech.rule(f"{layer}_enclose_{cut}")
                  for cut in (below, above) if cut and f"{layer}_enclose_{cut}" in tech.rules]
    return tech.ceil(max(enclosures + [math.sqrt(tech.rule(f"{layer}_area")) + 0.01]))


def _via(canvas, cut, lower, upper, x, y):
    tech = canvas.tech
    size = tech.rule(f"{cut}_size")
    canvas.centred(cut, x, y, size, size)
    for layer in (lower, upper):
        side = pad(tech, layer)
        canvas.centred(layer, x, y, side, side)


def report(grid, paths):
    """Per net: length on each router layer in um, vias (to the pins and between the layers) and bends."""
    rows = []
    for path in paths:
        pieces, vias = segments(path)
        lengths = {layer: 0.0 for layer in grid.layers}
        for level, start, end in pieces:
            lengths[grid.layers[level]] += (abs(end[1] - start[1]) + abs(end[2] - start[2])) * grid.pitch
        rows.append({"net": path.net.name, **{layer: round(length, 3) for layer, length in lengths.items()},
                     "vias": len(vias) + len(path.pins) - len(path.net.ports), "bends": len(vias)})
    return rows


def report_text(rows, layers):
    head = ["net", *(f"{layer} (um)" for layer in layers), "vias", "bends"]
    lines = ["  ".join(head)]
    for row in rows:
        lines.append("  ".join([row["net"], *(f"{row[layer]:.2f}" for layer in layers), str(row["vias"]),
                                str(row["bends"])]))
    return "\n".join(lines) + "\n"


def write_report(rows, layers, path):
    path.write_text(json.dumps(rows, indent=1) + "\n")
    path.with_suffix(".txt").write_text(report_text(rows, layers))
