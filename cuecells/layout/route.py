"""Grid maze router on Metal1 and Metal2 with Via1.

Nets are routed one after another on a square grid of routing nodes. A node is free for a net when
a via landing of that net, centred on the node, keeps the rule spacing to every other net's metal
and either overlaps or keeps clear of its own. Each net grows a tree from its first terminal by
Dijkstra searches to the nearest unreached terminal. A net that fails is moved to the front and
the whole set is routed again, a fixed number of times. The search is plain Python, and `draw`
turns a result into KLayout shapes.
"""

import heapq
from dataclasses import dataclass, field

from cuecells.kit import SG13G2

LAYERS = ("Metal1", "Metal2")


class RoutingError(ValueError):
    def __init__(self, net, reason):
        super().__init__(f"net {net!r} could not be routed: {reason}")
        self.net = net


@dataclass(frozen=True)
class Rect:
    """A box on a metal layer in database units; net None is a blockage of no net."""

    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def min_side(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)


@dataclass(frozen=True)
class LayerRules:
    width: int
    space: int
    wide_space: int
    wide_width: int


@dataclass(frozen=True)
class Rules:
    layers: dict
    via: int
    via_landing: int

    @classmethod
    def from_kit(cls, tech=SG13G2):
        layers = {
            "Metal1": LayerRules(tech.rule("M1.a"), tech.rule("M1.b"), tech.rule("M1.e"), tech.rule("M1.e.width")),
            "Metal2": LayerRules(tech.rule("M2.a"), tech.rule("M2.b"), tech.rule("M2.e"), tech.rule("M2.e.width")),
        }
        # one landing size on both metals, wide enough for the endcap enclosure on every side
        enclosure = max(tech.rule("V1.c1"), tech.rule("M2.c1"))
        return cls(layers, tech.rule("V1.a"), tech.rule("V1.a") + 2 * enclosure)


@dataclass
class Routing:
    """Wires and vias by net, each as Rect in database units."""

    wires: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def shapes(self, net):
        return self.wires.get(net, []) + self.vias.get(net, [])


class Grid:
    """Routing nodes at origin + pitch * (i, j) inside an area."""

    def __init__(self, area, pitch, origin=(0, 0)):
        x0, y0, x1, y1 = area
        if pitch <= 0:
            raise ValueError("the routing pitch must be positive")
        self.pitch = pitch
        self.ox, self.oy = origin
        self.i0 = -((self.ox - x0) // pitch)
        self.j0 = -((self.oy - y0) // pitch)
        self.i1 = (x1 - self.ox) // pitch
        self.j1 = (y1 - self.oy) // pitch
        if self.i1 < self.i0 or self.j1 < self.j0:
            raise ValueError(f"the routing area {area} holds no grid node")

    def x(self, i):
        return self.ox + i * self.pitch

    def y(self, j):
        return self.oy + j * self.pitch

    def i_range(self, low, high):
        """Indices i with low < x(i) < high."""
        first = max(self.i0, (low - self.ox) // self.pitch + 1)
        last = min(self.i1, -((self.ox - high) // self.pitch) - 1)
        return range(first, last + 1)

    def j_range(self, low, high):
        first = max(self.j0, (low - self.oy) // self.pitch + 1)
        last = min(self.j1, -((self.oy - high) // self.pitch) - 1)
        return range(first, last + 1)

    def inside(self, i, j):
        return self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1


def _spacing(rules, layer, width, rect):
    layer_rules = rules.layers[layer]
    wide = width > layer_rules.wide_width or rect.min_side > layer_rules.wide_width
    return layer_rules.wide_space if wide else layer_rules.space


def blocked_nodes(grid, rules, net, width, shapes):
    """Nodes where a landing of net would break spacing, per layer: {layer: set((i, j))}.

    A node whose centre lies on the net's own metal joins it. Any other node within spacing of
    its own metal is blocked too, because the gap between them would be a notch.
    """
    half = max(width, rules.via_landing) // 2 + max(width, rules.via_landing) % 2
    blocked = {layer: set() for layer in LAYERS}
    inside = {layer: set() for layer in LAYERS}
    near_own = {layer: set() for layer in LAYERS}
    for rect in shapes:
        if rect.layer not in blocked:
            continue
        space = _spacing(rules, rect.layer, width, rect)
        reach = half + space
        near = {(i, j) for i in grid.i_range(rect.x0 - reach, rect.x1 + reach)
                for j in grid.j_range(rect.y0 - reach, rect.y1 + reach)}
        if rect.net != net:
            blocked[rect.layer] |= near
            continue
        inside[rect.layer] |= {(i, j) for i in grid.i_range(rect.x0 - 1, rect.x1 + 1)
                               for j in grid.j_range(rect.y0 - 1, rect.y1 + 1)}
        near_own[rect.layer] |= near
    for layer in LAYERS:
        blocked[layer] |= near_own[layer] - inside[layer]
    return blocked


def terminal_nodes(grid, terminal):
    return {(terminal.layer, i, j)
            for i in grid.i_range(terminal.x0 - 1, terminal.x1 + 1)
            for j in grid.j_range(terminal.y0 - 1, terminal.y1 + 1)}


# step costs: each metal prefers one direction
_STEP = {("Metal1", 1, 0): 10, ("Metal1", 0, 1): 14, ("Metal2", 1, 0): 14, ("Metal2", 0, 1): 10}
_VIA = 40


_MOVES = {layer: [(di, dj, _STEP[(layer, abs(di), abs(dj))]) for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))]
          for layer in LAYERS}
_OTHER = {LAYERS[0]: LAYERS[1], LAYERS[1]: LAYERS[0]}


def _search(grid, blocked, tree, targets):
    """Cheapest path from any node of tree to any node of targets, or None.

    A* with the Manhattan distance to the targets' bounding box at the cheapest step cost, which
    never overestimates, so the path found is a cheapest one.
    """
    i_low = min(node[1] for node in targets)
    i_high = max(node[1] for node in targets)
    j_low = min(node[2] for node in targets)
    j_high = max(node[2] for node in targets)
    cheapest = min(_STEP.values())

    def estimate(i, j):
        return cheapest * (max(0, i_low - i, i - i_high) + max(0, j_low - j, j - j_high))

    cost = {node: 0 for node in tree}
    previous = {}
    queue = [(estimate(node[1], node[2]), 0, node) for node in tree]
    heapq.heapify(queue)
    i0, i1, j0, j1 = grid.i0, grid.i1, grid.j0, grid.j1
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > cost[node]:
            continue
        if node in targets:
            path = [node]
            while path[-1] in previous:
                path.append(previous[path[-1]])
            return path[::-1]
        layer, i, j = node
        steps = [((layer, i + di, j + dj), price) for di, dj, price in _MOVES[layer]]
        steps.append(((_OTHER[layer], i, j), _VIA))
        for step, price in steps:
            step_layer, si, sj = step
            if not (i0 <= si <= i1 and j0 <= sj <= j1) or (si, sj) in blocked[step_layer]:
                continue
            total = spent + price
            if total < cost.get(step, total + 1):
                cost[step] = total
                previous[step] = node
                heapq.heappush(queue, (total + estimate(si, sj), total, step))
    return None


def _geometry(grid, rules, net, width, path):
    """Wire and via boxes of a node path."""
    wires, vias = [], []
    half_wire = width // 2
    landing = rules.via_landing // 2
    via = rules.via // 2
    for (layer_a, ia, ja), (layer_b, ib, jb) in zip(path, path[1:]):
        if layer_a != layer_b:
            x, y = grid.x(ia), grid.y(ja)
            vias.append(Rect("Via1", x - via, y - via, x + via, y + via, net))
            for layer in LAYERS:
                wires.append(Rect(layer, x - landing, y - landing, x + landing, y + landing, net))
            continue
        xa, ya, xb, yb = grid.x(ia), grid.y(ja), grid.x(ib), grid.y(jb)
        wires.append(Rect(layer_a, min(xa, xb) - half_wire, min(ya, yb) - half_wire,
                          max(xa, xb) + half_wire, max(ya, yb) + half_wire, net))
    return _merged(wires), vias


def _merged(rects):
    """Join collinear wire pieces that overlap end to end, to keep the shape count small."""
    kept = []
    for rect in sorted(set(rects), key=lambda r: (r.layer, r.y0, r.y1, r.x0, r.x1)):
        if kept:
            last = kept[-1]
            if (last.layer, last.y0, last.y1) == (rect.layer, rect.y0, rect.y1) and rect.x0 <= last.x1:
                kept[-1] = Rect(last.layer, last.x0, last.y0, max(last.x1, rect.x1), last.y1, last.net)
                continue
        kept.append(rect)
    return kept


def _route_net(grid, rules, net, width, terminals, shapes):
    blocked = blocked_nodes(grid, rules, net, width, shapes)
    groups = []
    for terminal in terminals:
        nodes = {node for node in terminal_nodes(grid, terminal) if node[1:] not in blocked[node[0]]}
        if not nodes:
            raise RoutingError(net, f"its terminal at ({terminal.x0}, {terminal.y0}) to ({terminal.x1}, {terminal.y1}) "
                                    f"on {terminal.layer} reaches no free grid node")
        groups.append(nodes)
    tree = set(groups[0])
    left = groups[1:]
    paths = []
    while left:
        targets = set().union(*left)
        path = _search(grid, blocked, tree, targets)
        if path is None:
            raise RoutingError(net, f"{len(left)} of its {len(groups)} terminals cannot be reached")
        paths.append(path)
        tree |= set(path)
        end = path[-1]
        reached = [group for group in left if end in group]
        tree |= set().union(*reached)
        left = [group for group in left if end not in group]
    return paths


def route(nets, shapes, area, pitch=500, widths=None, rules=None, origin=(0, 0), attempts=None):
    """Route every net of nets ({net: [terminal Rect]}) among shapes; returns a Routing.

    Terminals are also obstacles to other nets, so they are added to shapes here.
    """
    rules = rules or Rules.from_kit()
    widths = dict(widths or {})
    grid = Grid(area, pitch, origin)
    for net, terminals in nets.items():
        if not terminals:
            raise ValueError(f"net {net!r} has no terminal")
        for terminal in terminals:
            if terminal.layer not in LAYERS:
                raise ValueError(f"net {net!r} has a terminal on {terminal.layer}, which the router does not use")
        width = widths.setdefault(net, max(rule.width for rule in rules.layers.values()))
        for layer, layer_rules in rules.layers.items():
            if width < layer_rules.width:
                raise ValueError(f"net {net!r} is {width} nm wide, under the {layer} minimum {layer_rules.width} nm")
    landing_space = max(rule.space for rule in rules.layers.values())
    if pitch < rules.via_landing + landing_space:
        raise ValueError(f"pitch {pitch} nm leaves adjacent via landings closer than {landing_space} nm")
    fixed = list(shapes) + [Rect(t.layer, t.x0, t.y0, t.x1, t.y1, net) for net, ts in nets.items() for t in ts]
    order = sorted(nets, key=lambda net: (-len(nets[net]), net))
    attempts = attempts if attempts is not None else len(nets) + 2
    failure = None
    for _ in range(max(1, attempts)):
        routing, failure = Routing(), None
        placed = list(fixed)
        for net in order:
            if len(nets[net]) < 2:
                routing.wires[net], routing.vias[net] = [], []
                continue
            try:
                paths = _route_net(grid, rules, net, widths[net], nets[net], placed)
            except RoutingError as error:
                failure = error
                break
            wires, vias = [], []
            for path in paths:
                path_wires, path_vias = _geometry(grid, rules, net, widths[net], path)
                wires += path_wires
                vias += path_vias
            routing.wires[net], routing.vias[net] = wires, vias
            placed += wires
        if failure is None:
            return routing
        order.remove(failure.net)
        order.insert(0, failure.net)
    raise failure


def draw(layout, cell, routing, tech=SG13G2):
    """Insert a routing's wires and vias into a KLayout cell."""
    import klayout.db as db

    for net in routing.wires:
        for rect in routing.shapes(net):
            layer = tech.layer(rect.layer)
            cell.shapes(layout.layer(layer.number, layer.datatype)).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
