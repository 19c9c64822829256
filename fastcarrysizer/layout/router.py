"""Grid router for the wiring inside one cell, on Metal1 and Metal2.

Every wire, pad and via is a box of its net. A move is legal only when its boxes keep the
kit's spacing from every box of another net on the same layer, so the result needs no repair
beyond closing notches inside a net.
"""

import heapq
import math
from dataclasses import dataclass, field

M1, M2, POLY, VIA, CONT = "Metal1", "Metal2", "GatPoly", "Via1", "Cont"

# cuts keep their spacing within one net too
CUTS = (CONT,)


class RouteError(RuntimeError):
    pass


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

    @staticmethod
    def around(x, y, half_width, half_height):
        return Box(round(x - half_width, 4), round(y - half_height, 4),
                   round(x + half_width, 4), round(y + half_height, 4))


@dataclass
class Terminal:
    """Nodes where a net may be joined, and the pads that joining there adds."""
    net: str
    kind: str                     # "diffusion", "gate" or "rail"
    nodes: list
    pads: dict = field(default_factory=dict)   # node -> [(layer, Box)]
    chosen: tuple | None = None


@dataclass
class Rules:
    width: dict          # layer -> wire width
    space: dict          # layer -> spacing to another net
    via_size: float
    via_space: float
    via_pad: dict        # layer -> (half width, half height) of the via's landing pad


class Router:
    def __init__(self, xs, ys, rules, bounds):
        self.xs = list(xs)
        self.ys = list(ys)
        self.rules = rules
        self.bounds = bounds                  # layer -> Box the layer's shapes must stay inside
        self.shapes = {M1: [], M2: [], POLY: [], CONT: []}   # (net, Box)
        self.vias = []                        # (net, x, y)
        self.nodes = {}                       # (layer, ix, iy) -> net
        self.reserved = {}                    # node -> set of nets whose terminals may use it

    # geometry
    def point(self, node):
        layer, ix, iy = node
        return self.xs[ix], self.ys[iy]

    def wire_box(self, layer, a, b):
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        half = self.rules.width[layer] / 2
        return Box(round(min(xa, xb) - half, 4), round(min(ya, yb) - half, 4),
                   round(max(xa, xb) + half, 4), round(max(ya, yb) + half, 4))

    def via_boxes(self, node):
        x, y = self.point(node)
        boxes = []
        for layer in (M1, M2):
            half_width, half_height = self.rules.via_pad[layer]
            boxes.append((layer, Box.around(x, y, half_width, half_height)))
        return boxes

    def fits(self, net, layer, box):
        bound = self.bounds.get(layer)
        if bound and (box.left < bound.left - 1e-6 or box.right > bound.right + 1e-6 or
                      box.bottom < bound.bottom - 1e-6 or box.top > bound.top + 1e-6):
            return False
        space = self.rules.space[layer] - 1e-6
        for other, placed in self.shapes[layer]:
            if (other != net or layer in CUTS) and placed.distance(box) < space:
                return False
        return True

    def via_fits(self, net, node):
        x, y = self.point(node)
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        for _, vx, vy in self.vias:
            if abs(vx - x) < limit and abs(vy - y) < limit and (vx, vy) != (x, y):
                return False
        return all(self.fits(net, layer, box) for layer, box in self.via_boxes(node))

    def add(self, net, layer, box):
        self.shapes[layer].append((net, box))

    def add_fixed(self, net, layer, box):
        self.add(net, layer, box)
        if layer in (M1, M2):
            for ix, x in enumerate(self.xs):
                for iy, y in enumerate(self.ys):
                    if box.left <= x <= box.right and box.bottom <= y <= box.top:
                        self.nodes[(layer, ix, iy)] = net

    def pads_fit(self, terminal, node):
        return all(self.fits(terminal.net, layer, box) for layer, box in terminal.pads.get(node, []))

    # search
    def neighbours(self, node):
        layer, ix, iy = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield (layer, jx, jy), False
        yield ((M2 if layer == M1 else M1), ix, iy), True

    def step_cost(self, net, node, nxt, via):
        if via:
            return 1.2
        (xa, ya), (xb, yb) = self.point(node), self.point(nxt)
        cost = abs(xa - xb) + abs(ya - yb)
        if nxt[0] == M2:
            cost *= 3.0
        others = self.reserved.get(nxt[1:], set()) - {net}
        if others:
            cost += 0.6
        return cost

    def legal(self, net, node, nxt, via):
        owner = self.nodes.get(nxt)
        if owner is not None and owner != net:
            return False
        if via:
            return self.via_fits(net, node)
        return self.fits(net, nxt[0], self.wire_box(nxt[0], node, nxt))

    def search(self, net, sources, goals):
        goal_points = [self.point(node) for node in goals]

        def estimate(node):
            x, y = self.point(node)
            return min(abs(x - gx) + abs(y - gy) for gx, gy in goal_points)

        frontier = []
        came = {}
        cost = {}
        for node in sources:
            cost[node] = 0.0
            came[node] = None
            heapq.heappush(frontier, (estimate(node), 0.0, node))
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, math.inf) + 1e-9:
                continue
            if node in goals:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]][0])
                path.reverse()
                vias = set()
                walk = node
                while came[walk] is not None:
                    previous, via = came[walk]
                    if via:
                        vias.add(previous[1:])
                    walk = previous
                return path, vias
            for nxt, via in self.neighbours(node):
                if not self.legal(net, node, nxt, via):
                    continue
                total = spent + self.step_cost(net, node, nxt, via)
                if total < cost.get(nxt, math.inf) - 1e-9:
                    cost[nxt] = total
                    came[nxt] = (node, via)
                    heapq.heappush(frontier, (total + estimate(nxt), total, nxt))
        return None

    def commit(self, net, path, vias):
        points = [self.point((M1,) + spot) for spot in vias]
        limit = self.rules.via_size + self.rules.via_space - 1e-6
        for index, (xa, ya) in enumerate(points):
            for xb, yb in points[index + 1:]:
                if abs(xa - xb) < limit and abs(ya - yb) < limit:
                    raise RouteError(f"{net}: two vias of one path too close at ({xa}, {ya})")
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                self.add(net, a[0], self.wire_box(a[0], a, b))
        for node in path:
            self.nodes[node] = net
            half = self.rules.width[node[0]] / 2
            x, y = self.point(node)
            self.add(net, node[0], Box.around(x, y, half, half))
        for spot in vias:
            node = (M1,) + spot
            x, y = self.point(node)
            self.vias.append((net, x, y))
            for layer, box in self.via_boxes(node):
                self.add(net, layer, box)

    def attach(self, terminal, node):
        terminal.chosen = node
        for layer, box in terminal.pads.get(node, []):
            self.add(terminal.net, layer, box)
        self.nodes[node] = terminal.net
        half = self.rules.width[node[0]] / 2
        x, y = self.point(node)
        self.add(terminal.net, node[0], Box.around(x, y, half, half))

    def usable(self, terminal):
        return [node for node in terminal.nodes
                if self.nodes.get(node) in (None, terminal.net) and self.pads_fit(terminal, node)]

    def route_net(self, net, terminals, tree):
        """Join every terminal of a net to its tree; tree holds the nodes already joined."""
        tree = set(tree)
        pending = list(terminals)
        if not tree:
            first = min(pending, key=lambda terminal: len(terminal.nodes))
            options = self.usable(first)
            if not options:
                raise RouteError(f"{net}: no free node for its {first.kind} terminal")
            self.attach(first, options[len(options) // 2])
            tree.add(first.chosen)
            pending.remove(first)
        while pending:
            goals = {}
            for terminal in pending:
                for node in self.usable(terminal):
                    goals.setdefault(node, terminal)
            if not goals:
                raise RouteError(f"{net}: a terminal has no free node left")
            found = self.search(net, tree, set(goals))
            if found is None:
                raise RouteError(f"{net}: no path")
            path, vias = found
            terminal = goals[path[-1]]
            self.commit(net, path, vias)
            self.attach(terminal, path[-1])
            tree.update(path)
            pending.remove(terminal)
        return tree

    def grow(self, net, start, length=math.inf, rows=None):
        """Extend a net's wire along its column from start until it spans length.

        With rows, only those grid rows may be taken, and the wire grows as far as it can.
        """
        layer, ix, iy = start
        low = high = iy
        while self.ys[high] - self.ys[low] < length - 1e-6:
            moved = False
            for direction in (1, -1):
                edge = high if direction > 0 else low
                nxt = (layer, ix, edge + direction)
                if not 0 <= nxt[2] < len(self.ys) or (rows is not None and nxt[2] not in rows):
                    continue
                if self.legal(net, (layer, ix, edge), nxt, False):
                    self.commit(net, [(layer, ix, edge), nxt], set())
                    if direction > 0:
                        high += 1
                    else:
                        low -= 1
                    moved = True
                    break
            if not moved:
                return False
        return True
