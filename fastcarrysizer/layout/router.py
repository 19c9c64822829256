"""Grid router for the wiring inside one cell, on Metal1 and Metal2.

Every wire, pad and via is a box of its net, and spacing is judged between boxes. Nets are
routed by negotiation: a net may cross another net's routed shapes at a price that grows with
every pass, and the nets still in conflict are ripped up and routed again until none is left.
Rails, gate lines, same-net cuts and same-net gate pads that do not line up are hard limits. The
result keeps the kit's spacing and needs no repair beyond closing notches inside a net.
"""

import heapq
import math
from dataclasses import dataclass, field

M1, M2, M3, POLY, VIA, CONT = "Metal1", "Metal2", "Metal3", "GatPoly", "Via1", "Cont"
LAYERS = (M1, M2, M3, POLY, CONT)

# cuts keep their spacing within one net too
CUTS = (CONT,)

# pads of one net on these layers keep their spacing too unless they span the same rows or columns.
# The drawing fills the gap between pads that line up with a rectangle, but between offset pads
# the fill has slanted edges and a neck under the kit's width.
SQUARE = (POLY,)

# a pad of this layer keeps every net's Metal2 away, its own too, so that a block's router
# can land a via on the pin
KEEPOUT = "Metal2.keepout"
KEPT = "#keepout"

BUCKET = 0.3

MISSING = object()


class RouteError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def distance(self, other):
        dx = max(0.0, other.left - self.right, self.left - other.right)
        dy = max(0.0, other.bottom - self.top, self.bottom - other.top)
        return math.hypot(dx, dy)

    def overlaps(self, other):
        return self.distance(other) == 0.0

    def lines_up(self, other):
        return (self.bottom, self.top) == (other.bottom, other.top) or \
            (self.left, self.right) == (other.left, other.right)

    @staticmethod
    def around(x, y, half_width, half_height):
        return Box(round(x - half_width, 4), round(y - half_height, 4),
                   round(x + half_width, 4), round(y + half_height, 4))


@dataclass
class Terminal:
    """Nodes where a net may be joined, and the pads that joining there adds."""
    net: str
    kind: str                     # "diffusion", "gate", "pin" or "rail"
    nodes: list
    pads: dict = field(default_factory=dict)   # node -> [(layer, Box)], layer M1, M2, POLY, CONT or KEEPOUT
    chosen: tuple | None = None
    # grid rows that a diffusion strap may grow over, where they differ from the nodes' own
    rows: frozenset | None = None


@dataclass
class Rules:
    width: dict          # layer -> wire width
    space: dict          # layer -> spacing to another net
    via_size: float
    via_space: float
    via_pad: dict        # layer -> (half width, half height) of the via's landing pad


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    box: Box
    fixed: bool


def _runs(path):
    """Straight runs of a path on one layer, each as its list of nodes."""
    runs = []
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            continue
        direction = (b[1] - a[1], b[2] - a[2])
        if runs and runs[-1][-1] == a and runs[-1][0][0] == a[0] and \
                (runs[-1][1][1] - runs[-1][0][1], runs[-1][1][2] - runs[-1][0][2]) == direction:
            runs[-1].append(b)
        else:
            runs.append([a, b])
    return runs


class Router:
    """Routes on two layers joined by one via layer: the first layer prefers y, the second x.

    The row cells route on Metal1 and Metal2, and the joining of a slice's modules on Metal2 and
    Metal3.
    """

    def __init__(self, xs, ys, rules, bounds, layers=(M1, M2), window=None):
        self.xs = list(xs)
        self.ys = list(ys)
        self.rules = rules
        self.layers = tuple(layers)
        self.bounds = bounds                  # layer -> Box the layer's shapes must stay inside
        self.placed = []                      # Shape, in the order added
        self.wires = {}                       # (layer, node, node) -> wire box and node -> via boxes, on wires_on
        self.wires_on = (self.xs, self.ys)
        self.index = {layer: {} for layer in LAYERS}          # routed shapes by bucket
        self.fixed_index = {layer: {} for layer in LAYERS}    # fixed shapes by bucket
        self.fixed_found = {}                 # (net, layer, box) -> True where a fixed shape blocks it
        self.found = {layer: {} for layer in LAYERS}          # layer -> net -> box -> what clashes gave
        self.vias = []                        # (net, x, y)
        self.via_index = {}                   # bucket -> vias in it
        self.nodes = {}                       # (layer, ix, iy) -> net
        self.fixed_nodes = set()
        self.reserved = {}                    # (ix, iy) -> nets whose terminals may use it
        self.history = {}                     # node -> cost left by earlier conflicts
        self.present = None                   # price of crossing a routed net; None forbids it
        self.against = 3.0                    # cost factor of the first layer along x and the second along y
        # with a window margin in um, a search first stays inside the box around its ends grown
        # by the margin and is led by the distance to the box around its goals
        self.window_margin = window
        self.window = None
        # with solid joins, a fixed shape of the net itself must be a spacing away or overlap by a
        # full wire width both ways, because a nearer piece of one net merges with a narrow neck
        self.solid_joins = False

    @property
    def solid_joins(self):
        return self._solid_joins

    @solid_joins.setter
    def solid_joins(self, value):
        self._solid_joins = value
        self.fixed_found = {}
        self.forget()

    @property
    def shapes(self):
        result = {layer: [] for layer in LAYERS}
        for shape in self.placed:
            if not shape.net.endswith(KEPT):
                result[shape.layer].append((shape.net, shape.box))
        return result

    # geometry
    def point(self, node):
        layer, ix, iy = node
        return self.xs[ix], self.ys[iy]

    def grid_boxes(self):
        """The wire and via boxes kept for the grid, none where the grid was given after the router was made."""
        if self.wires_on[0] is not self.xs or self.wires_on[1] is not self.ys:
            self.wires, self.wires_on = {}, (self.xs, self.ys)
        return self.wires

    def wire_box(self, layer, a, b):
        wires = self.grid_boxes()
        key = (layer, a, b)
        box = wires.get(key)
        if box is None:
            (xa, ya), (xb, yb) = self.point(a), self.point(b)
            half = self.rules.width[layer] / 2
            box = wires[key] = Box(round(min(xa, xb) - half, 4), round(min(ya, yb) - half, 4),
                                   round(max(xa, xb) + half, 4), round(max(ya, yb) + half, 4))
        return box

    def via_boxes(self, node):
        wires = self.grid_boxes()
        boxes = wires.get(node)
        if boxes is None:
            x, y = self.point(node)
            boxes = []
            for layer in self.layers:
                half_width, half_height = self.rules.via_pad[layer]
                boxes.append((layer, Box.around(x, y, half_width, half_height)))
            wires[node] = boxes
        return list(boxes)

    def _keys(self, box, margin):
        columns = range(math.floor((box.left - margin) / BUCKET), math.floor((box.right + margin) / BUCKET) + 1)
        rows = range(math.floor((box.bottom - margin) / BUCKET), math.floor((box.top + margin) / BUCKET) + 1)
        return [(bx, by) for bx in columns for by in rows]

    def _inside(self, layer, box):
        bound = self.bounds.get(layer)
        return not bound or (box.left >= bound.left - 1e-6 and box.right <= bound.right + 1e-6 and
                             box.bottom >= bound.bottom - 1e-6 and box.top <= bound.top + 1e-6)

    def clashes(self, net, layer, box, skip=None):
        """None where the box breaks a hard limit, else the routed nets it comes too close to.

        The answer is kept until a shape that can change it is added or ripped (see forget), and
        the caller must not change the set it gets.
        """
        if skip is not None:
            return self._clashes(net, layer, box, skip)
        kept = self.found[layer].setdefault(net, {})
        if box in kept:
            return kept[box]
        found = kept[box] = self._clashes(net, layer, box)
        return found

    def forget(self, layer=None, net=None):
        """Drop the kept answers of clashes that a shape of net on layer can change.

        A routed shape of the asking net itself is passed over on a layer without cuts or square
        pads, so the answers to that net stay. Without a net every answer of the layer goes, and
        without a layer all of them.
        """
        for name in (LAYERS if layer is None else (layer,)):
            kept = self.found[name].get(net) if net is not None and name not in CUTS + SQUARE else None
            self.found[name] = {net: kept} if kept is not None else {}

    def _clashes(self, net, layer, box, skip=None):
        if not self._inside(layer, box):
            return None
        space = self.rules.space[layer] - 1e-6
        cut = layer in CUTS
        square = layer in SQUARE
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        keys = self._keys(box, space)

        # fixed shapes never move, so what they block is kept
        found = (net, layer, box)
        blocked = self.fixed_found.get(found)
        if blocked is None:
            blocked = False
            buckets = self.fixed_index[layer]
            width = self.rules.width.get(layer, 0.0) - 1e-6
            for key in keys:
                for shape in buckets.get(key, ()):
                    if shape.net == net and not cut and not self.solid_joins:
                        continue
                    other = shape.box
                    dx = max(0.0, other.left - right, left - other.right)
                    dy = max(0.0, other.bottom - top, bottom - other.top)
                    if dx >= space or dy >= space or dx * dx + dy * dy >= space * space:
                        continue
                    if shape.net == net and not cut and \
                            min(right, other.right) - max(left, other.left) >= width and \
                            min(top, other.top) - max(bottom, other.bottom) >= width:
                        continue
                    blocked = True
                    break
                if blocked:
                    break
            self.fixed_found[found] = blocked
        if blocked:
            return None

        others = set()
        buckets = self.index[layer]
        for key in keys:
            for shape in buckets.get(key, ()):
                if shape is skip or (shape.net == net and not cut and not square):
                    continue
                other = shape.box
                # the same test as above, the far shapes passed over first
                before, after = other.left - right, left - other.right
                if before >= space or after >= space:
                    continue
                below, above = other.bottom - top, bottom - other.top
                if below >= space or above >= space:
                    continue
                dx = max(0.0, before, after)
                dy = max(0.0, below, above)
                if dx * dx + dy * dy >= space * space:
                    continue
                if square and shape.net == net and box.lines_up(other):
                    continue
                if shape.fixed or shape.net == net:
                    return None
                others.add(shape.net)
        return others

    def fits(self, net, layer, box):
        return self.clashes(net, layer, box) == set()

    def via_clashes(self, net, node):
        x, y = self.point(node)
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        others = set()
        for key in self._keys(Box(x, y, x, y), limit):
            for owner, vx, vy in self.via_index.get(key, ()):
                if abs(vx - x) < limit and abs(vy - y) < limit and (vx, vy) != (x, y):
                    if owner == net:
                        return None
                    others.add(owner)
        found = self.clashes_of(net, self.via_boxes(node))
        return None if found is None else others | found

    def clashes_of(self, net, shapes):
        """The routed nets that any of (layer, box) comes too close to, or None past a hard limit."""
        others = set()
        for layer, box in shapes:
            found = self.clashes(net, layer, box)
            if found is None:
                return None
            others |= found
        return others

    def add(self, net, layer, box, fixed=False):
        shape = Shape(net, layer, box, fixed)
        self.placed.append(shape)
        if fixed:
            self.fixed_found = {}
            self.forget(layer)
        else:
            self.forget(layer, net)
        self._file(shape)

    def _file(self, shape):
        index = self.fixed_index if shape.fixed else self.index
        for key in self._keys(shape.box, 0.0):
            index[shape.layer].setdefault(key, []).append(shape)

    def add_fixed(self, net, layer, box):
        self.add(net, layer, box, fixed=True)
        if layer in self.layers:
            for node in self._nodes_in(box):
                if node[0] == layer:
                    self.nodes[node] = net
                    self.fixed_nodes.add(node)

    def rip(self, net):
        """Remove every routed shape, via and node of a net; fixed shapes stay."""
        self.placed = [shape for shape in self.placed
                       if shape.net not in (net, net + KEPT) or shape.fixed]
        self.index = {layer: {} for layer in LAYERS}
        self.forget()
        for shape in self.placed:
            if not shape.fixed:
                self._file(shape)
        self.vias = [via for via in self.vias if via[0] != net]
        self.via_index = {}
        for via in self.vias:
            self._file_via(via)
        for node in [node for node, owner in self.nodes.items() if owner == net]:
            if node not in self.fixed_nodes:
                del self.nodes[node]

    def _file_via(self, via):
        _, x, y = via
        self.via_index.setdefault(self._keys(Box(x, y, x, y), 0.0)[0], []).append(via)

    def pad_clashes(self, terminal, node):
        pads = terminal.pads.get(node, [])
        others = self.clashes_of(terminal.net, [(layer, box) for layer, box in pads if layer != KEEPOUT])
        keepout = self.clashes_of(terminal.net + KEPT, [(M2, box) for layer, box in pads if layer == KEEPOUT])
        return None if others is None or keepout is None else others | keepout

    # search
    def neighbours(self, node):
        layer, ix, iy = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                if self.window is None or self.window.left <= self.xs[jx] <= self.window.right and \
                        self.window.bottom <= self.ys[jy] <= self.window.top:
                    yield (layer, jx, jy), False
        lower, upper = self.layers
        yield ((upper if layer == lower else lower), ix, iy), True

    def price(self, others, node):
        """Cost of taking a node in negotiation: its history, and the nets it would cross."""
        if self.present is None:
            return 0.0
        return self.present * len(others) + self.history.get(node, 0.0)

    def step_cost(self, net, node, nxt, via):
        if via:
            return 1.2
        (xa, ya), (xb, yb) = self.point(node), self.point(nxt)
        preferred, crossing = (abs(ya - yb), abs(xa - xb)) if nxt[0] == self.layers[0] else (abs(xa - xb), abs(ya - yb))
        cost = preferred + crossing * self.against
        others = self.reserved.get(nxt[1:], set()) - {net}
        if others:
            cost += 0.6
        return cost

    def move(self, net, node, nxt, via, came=None):
        """The nets a move crosses, or None where it is not allowed at all."""
        owner = self.nodes.get(nxt)
        if owner is not None and owner != net and (nxt in self.fixed_nodes or self.present is None):
            return None
        if via:
            if came and self.via_behind(node, came):
                return None
            found = self.via_clashes(net, node)
        else:
            found = self.clashes(net, nxt[0], self.wire_box(nxt[0], node, nxt))
        if found is None or (found and self.present is None):
            return None
        return found

    def legal(self, net, node, nxt, via, came=None):
        return self.move(net, node, nxt, via, came) is not None

    def via_behind(self, node, came):
        """True when the path that reaches node has a via closer than the via spacing."""
        xs, ys = self.xs, self.ys
        _, ix, iy = node
        x, y = xs[ix], ys[iy]
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        step = came.get(node)
        while step is not None:
            previous, via = step
            if via:
                _, px, py = previous
                if abs(xs[px] - x) < limit and abs(ys[py] - y) < limit and (px, py) != (ix, iy):
                    return True
            step = came.get(previous)
        return False

    def search(self, net, sources, goals):
        """Cheapest path from the tree to a goal node; goals maps each goal to the price of its pads."""
        goal_points = [self.point(node) for node in goals]
        left, right = min(x for x, _ in goal_points), max(x for x, _ in goal_points)
        bottom, top = min(y for _, y in goal_points), max(y for _, y in goal_points)

        def estimate(node):
            x, y = self.point(node)
            if self.window_margin is not None:
                return max(0.0, left - x, x - right) + max(0.0, bottom - y, y - top)
            return min(abs(x - gx) + abs(y - gy) for gx, gy in goal_points)

        # the moves of neighbours, move, step_cost and price, written out here because this loop
        # takes most of the routing time; they must stay the same as those methods
        xs, ys, nodes, fixed_nodes = self.xs, self.ys, self.nodes, self.fixed_nodes
        reserved, history, present, against = self.reserved, self.history, self.present, self.against
        lower, upper = self.layers
        window = self.window
        last_x, last_y = len(xs) - 1, len(ys) - 1
        wires = self.grid_boxes()
        kept = {layer: self.found[layer].setdefault(net, {}) for layer in self.layers}
        push, pop, infinity = heapq.heappush, heapq.heappop, math.inf

        frontier = []
        came = {}
        cost = {}
        for node in sources:
            cost[node] = 0.0
            came[node] = None
            push(frontier, (estimate(node), 0.0, node, False))
        while frontier:
            _, spent, node, done = pop(frontier)
            if done:
                path = [node]
                vias = set()
                while came[path[-1]] is not None:
                    previous, via = came[path[-1]]
                    if via:
                        vias.add(previous[1:])
                    path.append(previous)
                path.reverse()
                return path, vias
            if spent > cost.get(node, infinity) + 1e-9:
                continue
            if node in goals:
                push(frontier, (spent + goals[node], spent + goals[node], node, True))
            layer, ix, iy = node
            steps = []
            for jx, jy in ((ix + 1, iy), (ix - 1, iy), (ix, iy + 1), (ix, iy - 1)):
                if 0 <= jx <= last_x and 0 <= jy <= last_y:
                    if window is None or window.left <= xs[jx] <= window.right and \
                            window.bottom <= ys[jy] <= window.top:
                        steps.append(((layer, jx, jy), False))
            steps.append((((upper if layer == lower else lower), ix, iy), True))
            for nxt, via in steps:
                owner = nodes.get(nxt)
                if owner is not None and owner != net and (nxt in fixed_nodes or present is None):
                    continue
                if via:
                    if self.via_behind(node, came):
                        continue
                    found = self.via_clashes(net, node)
                else:
                    box = wires.get((layer, node, nxt))
                    if box is None:
                        box = self.wire_box(layer, node, nxt)
                    found = kept[layer].get(box, MISSING)
                    if found is MISSING:
                        found = self.clashes(net, layer, box)
                if found is None or (found and present is None):
                    continue
                if via:
                    step = 1.2
                else:
                    xa, ya, xb, yb = xs[ix], ys[iy], xs[nxt[1]], ys[nxt[2]]
                    preferred, crossing = (abs(ya - yb), abs(xa - xb)) if layer == lower else \
                        (abs(xa - xb), abs(ya - yb))
                    step = preferred + crossing * against
                    nets = reserved.get(nxt[1:])
                    if nets and (len(nets) > 1 or net not in nets):
                        step += 0.6
                price = 0.0 if present is None else present * len(found) + history.get(nxt, 0.0)
                total = spent + step + price
                if total < cost.get(nxt, infinity) - 1e-9:
                    cost[nxt] = total
                    came[nxt] = (node, via)
                    push(frontier, (total + estimate(nxt), total, nxt, False))
        return None

    def windowed_search(self, net, sources, goals):
        """A search kept near its ends first, and over the whole grid where that finds no path."""
        if self.window_margin is None:
            return self.search(net, sources, goals)
        margin = self.window_margin
        points = [self.point(node) for node in (*sources, *goals)]
        self.window = Box(min(x for x, _ in points) - margin, min(y for _, y in points) - margin,
                          max(x for x, _ in points) + margin, max(y for _, y in points) + margin)
        try:
            found = self.search(net, sources, goals)
        finally:
            self.window = None
        return found if found is not None else self.search(net, sources, goals)

    def commit(self, net, path, vias):
        points = [self.point((self.layers[0],) + spot) for spot in vias]
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        for index, (xa, ya) in enumerate(points):
            for xb, yb in points[index + 1:]:
                if abs(xa - xb) < limit and abs(ya - yb) < limit:
                    raise RouteError(f"{net}: two vias of one path too close at ({xa}, {ya})", net)
        covered = set()
        for run in _runs(path):
            self.add(net, run[0][0], self.wire_box(run[0][0], run[0], run[-1]))
            covered.update(run)
        for node in path:
            if node not in self.fixed_nodes:
                self.nodes[node] = net
            if node not in covered:
                half = self.rules.width[node[0]] / 2
                x, y = self.point(node)
                self.add(net, node[0], Box.around(x, y, half, half))
        for spot in vias:
            node = (self.layers[0],) + spot
            x, y = self.point(node)
            self.vias.append((net, x, y))
            self._file_via(self.vias[-1])
            for layer, box in self.via_boxes(node):
                self.add(net, layer, box)

    def attach(self, terminal, node):
        terminal.chosen = node
        for layer, box in terminal.pads.get(node, []):
            if layer == KEEPOUT:
                self.add(terminal.net + KEPT, M2, box)
                continue
            self.add(terminal.net, layer, box)
            if layer in self.layers:
                for inside in self._nodes_in(box):
                    if inside[0] == layer and inside not in self.fixed_nodes:
                        self.nodes[inside] = terminal.net
        self.nodes[node] = terminal.net
        half = self.rules.width[node[0]] / 2
        x, y = self.point(node)
        self.add(terminal.net, node[0], Box.around(x, y, half, half))

    def usable(self, terminal):
        """Nodes of a terminal with the price of joining there."""
        result = {}
        for node in terminal.nodes:
            owner = self.nodes.get(node)
            if owner not in (None, terminal.net) and (node in self.fixed_nodes or self.present is None):
                continue
            found = self.pad_clashes(terminal, node)
            if found is None or (found and self.present is None):
                continue
            result[node] = self.price(found, node)
        return result

    def route_net(self, net, terminals, tree):
        """Join every terminal of a net to its tree; tree holds the nodes already joined."""
        tree = set(tree)
        pending = list(terminals)
        if not tree:
            first = min(pending, key=lambda terminal: len(terminal.nodes))
            options = self.usable(first)
            if not options:
                raise RouteError(f"{net}: no free node for its {first.kind} terminal", net)
            cheapest = min(options.values())
            nodes = [node for node in first.nodes if options.get(node) == cheapest]
            self.attach(first, nodes[len(nodes) // 2])
            tree.add(first.chosen)
            pending.remove(first)
        while pending:
            goals, owners = {}, {}
            for terminal in pending:
                for node, price in self.usable(terminal).items():
                    if node not in goals or price < goals[node]:
                        goals[node], owners[node] = price, terminal
            if not goals:
                raise RouteError(f"{net}: a terminal has no free node left", net)
            found = self.windowed_search(net, tree, goals)
            if found is None:
                raise RouteError(f"{net}: no path", net)
            path, vias = found
            terminal = owners[path[-1]]
            self.commit(net, path, vias)
            self.attach(terminal, path[-1])
            tree.update(path)
            pending.remove(terminal)
        return tree

    def conflicts(self):
        """Routed nets whose shapes or vias come too close to another net's."""
        found = set()
        for shape in self.placed:
            if shape.fixed:
                continue
            others = self.clashes(shape.net, shape.layer, shape.box, shape)
            if others is None or others:
                found.add(shape.net)
                found |= others or set()
                for node in self._nodes_in(shape.box):
                    self.history[node] = self.history.get(node, 0.0) + 1.0
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        for index, (net, x, y) in enumerate(self.vias):
            for other, vx, vy in self.vias[index + 1:]:
                if abs(vx - x) < limit and abs(vy - y) < limit and (vx, vy) != (x, y):
                    found |= {net, other}
        return found

    def _nodes_in(self, box):
        for ix, x in enumerate(self.xs):
            if box.left - 1e-6 <= x <= box.right + 1e-6:
                for iy, y in enumerate(self.ys):
                    if box.bottom - 1e-6 <= y <= box.top + 1e-6:
                        for layer in self.layers:
                            yield (layer, ix, iy)

    def negotiate(self, order, terminals, trees, passes=12, start=0.5, growth=1.5):
        """Route every net, then rip up and route every net again while any are in conflict.

        terminals maps a net to its terminals and trees a net to its fixed nodes. Conflicted nets
        go first in the next pass. Returns the number of passes taken.
        """
        self.present = start
        todo = list(order)
        for number in range(1, passes + 1):
            for net in todo:
                self.rip(net)
                for terminal in terminals.get(net, []):
                    terminal.chosen = None
                self.route_net(net, terminals.get(net, []), trees.get(net, ()))
            left = self.conflicts()
            if not left:
                self.present = None
                return number
            todo = [net for net in order if net in left] + [net for net in order if net not in left]
            self.present *= growth
        self.present = None
        raise RouteError(f"nets still in conflict after {passes} passes: {sorted(left)}", todo[0])

    def grow(self, net, start, rows, accept=None):
        """Extend a net's wire along its column from start over the given grid rows, as far as it can, and
        where accept, given the box of a step, allows it."""
        layer, ix, iy = start
        low = high = iy
        while True:
            for direction in (1, -1):
                edge = high if direction > 0 else low
                nxt = (layer, ix, edge + direction)
                if nxt[2] in rows and 0 <= nxt[2] < len(self.ys) and \
                        self.legal(net, (layer, ix, edge), nxt, False) and \
                        (accept is None or accept(self.wire_box(layer, (layer, ix, edge), nxt))):
                    self.commit(net, [(layer, ix, edge), nxt], set())
                    if direction > 0:
                        high += 1
                    else:
                        low -= 1
                    break
            else:
                return
