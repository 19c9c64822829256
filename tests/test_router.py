import heapq
import math
import random

import pytest

from fastcarrysizer.layout.router import BUCKET, CONT, M1, M2, Box, Router, Rules


def _router(xs=(0.0, 1.0), ys=(0.0, 1.0)):
    rules = Rules(width={M1: 0.16, M2: 0.2}, space={M1: 0.18, M2: 0.21, CONT: 0.18}, via_size=0.19,
                  via_space=0.22, via_pad={M1: (0.105, 0.145), M2: (0.1, 0.145)})
    return Router(list(xs), list(ys), rules, {})


PROBE = Box(0.3, 0.0, 0.46, 1.0)
NEAR = Box(0.0, 0.0, 0.16, 1.0)


# kept clash answers
@pytest.mark.parametrize("asked_first", [True, False])
def test_answer_follows_a_shape_of_another_net(asked_first):
    router = _router()
    if asked_first:
        assert router.fits("B", M1, PROBE)
    router.add("A", M1, NEAR)
    assert router.clashes("B", M1, PROBE) == {"A"}


def test_answer_to_the_net_itself_stays_across_its_own_shape():
    router = _router()
    assert router.clashes("A", M1, PROBE) == set()
    router.add("A", M1, NEAR)
    assert router.clashes("A", M1, PROBE) == set()
    router.add("C", M1, NEAR)
    assert router.clashes("A", M1, PROBE) == {"C"}


def test_cut_of_the_net_itself_changes_its_answer():
    router = _router()
    cut = Box(0.0, 0.0, 0.16, 0.16)
    probe = Box(0.3, 0.0, 0.46, 0.16)
    assert router.clashes("A", CONT, probe) == set()
    router.add("A", CONT, cut)
    assert router.clashes("A", CONT, probe) is None


@pytest.mark.parametrize("asked_first", [True, False])
def test_rip_frees_the_space(asked_first):
    router = _router()
    router.add("A", M1, NEAR)
    if asked_first:
        assert router.clashes("B", M1, PROBE) == {"A"}
    router.rip("A")
    assert router.fits("B", M1, PROBE)


def test_fixed_shape_after_an_answer_blocks():
    router = _router()
    assert router.fits("B", M1, PROBE)
    router.add("A", M1, NEAR, fixed=True)
    assert router.clashes("B", M1, PROBE) is None


@pytest.mark.parametrize("solid", [True, False])
def test_solid_joins_set_after_an_answer(solid):
    router = _router()
    router.add("A", M1, NEAR, fixed=True)
    router.solid_joins = not solid
    router.clashes("A", M1, PROBE)
    router.solid_joins = solid
    # a fixed piece of the net itself 0.14 um away merges with a neck only under solid joins
    assert (router.clashes("A", M1, PROBE) is None) is solid


def test_answer_of_a_skipped_shape_is_not_kept():
    router = _router()
    router.add("A", M1, NEAR)
    shape = router.placed[-1]
    assert router.clashes("B", M1, PROBE, skip=shape) == set()
    assert router.clashes("B", M1, PROBE) == {"A"}


# grid boxes
def test_new_grid_drops_the_kept_boxes():
    router = _router()
    before = router.wire_box(M1, (M1, 0, 0), (M1, 1, 0))
    pads = router.via_boxes((M1, 1, 0))
    router.xs = [0.0, 2.0]
    assert router.wire_box(M1, (M1, 0, 0), (M1, 1, 0)) == Box(-0.08, -0.08, 2.08, 0.08)
    assert before == Box(-0.08, -0.08, 1.08, 0.08)
    assert router.via_boxes((M1, 1, 0)) != pads


# vias by bucket
@pytest.mark.parametrize("offset, near", [(0.405, True), (0.41, False), (-0.405, True), (-0.41, False)])
def test_via_spacing_across_bucket_edges(offset, near):
    # the first via stands just left of a bucket edge, and the second at both sides of it
    x = round(BUCKET - 0.01, 4)
    router = _router(xs=[x, round(x + offset, 4)] if offset > 0 else [round(x + offset, 4), x], ys=[0.0])
    first, second = ((0, 0), (1, 0)) if offset > 0 else ((1, 0), (0, 0))
    router.commit("A", [(M1,) + first], {first})
    found = router.via_clashes("B", (M1,) + second)
    assert ("A" in found) is near
    if near:
        assert router.via_clashes("A", (M1,) + second) is None
    router.rip("A")
    assert "A" not in router.via_clashes("B", (M1,) + second)


# the search loop against the router's own moves
def _plain_search(router, net, sources, goals):
    """The search written with neighbours, move, step_cost and price, as the router's loop must behave."""
    goal_points = [router.point(node) for node in goals]
    left, right = min(x for x, _ in goal_points), max(x for x, _ in goal_points)
    bottom, top = min(y for _, y in goal_points), max(y for _, y in goal_points)

    def estimate(node):
        x, y = router.point(node)
        if router.window_margin is not None:
            return max(0.0, left - x, x - right) + max(0.0, bottom - y, y - top)
        return min(abs(x - gx) + abs(y - gy) for gx, gy in goal_points)

    frontier, came, cost = [], {}, {}
    for node in sources:
        cost[node], came[node] = 0.0, None
        heapq.heappush(frontier, (estimate(node), 0.0, node, False))
    while frontier:
        _, spent, node, done = heapq.heappop(frontier)
        if done:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]][0])
            return path[::-1]
        if spent > cost.get(node, math.inf) + 1e-9:
            continue
        if node in goals:
            heapq.heappush(frontier, (spent + goals[node], spent + goals[node], node, True))
        for nxt, via in router.neighbours(node):
            found = router.move(net, node, nxt, via, came)
            if found is None:
                continue
            total = spent + router.step_cost(net, node, nxt, via) + router.price(found, nxt)
            if total < cost.get(nxt, math.inf) - 1e-9:
                cost[nxt], came[nxt] = total, (node, via)
                heapq.heappush(frontier, (total + estimate(nxt), total, nxt, False))
    return None


def _scene(seed, window):
    chooser = random.Random(seed)
    steps = [0.4, 0.5, 0.6]
    xs, ys = [0.0], [0.0]
    for _ in range(9):
        xs.append(round(xs[-1] + chooser.choice(steps), 4))
        ys.append(round(ys[-1] + chooser.choice(steps), 4))
    routers = []
    for _ in range(2):
        router = _router(xs, ys)
        router.window_margin = window
        routers.append(router)
    chooser = random.Random(seed)
    for _ in range(12):
        net = chooser.choice("CDE")
        layer = chooser.choice((M1, M2))
        x, y = chooser.choice(xs), chooser.choice(ys)
        fixed = chooser.random() < 0.3
        for router in routers:
            router.add(net, layer, Box.around(x, y, 0.1, 0.3), fixed=fixed)
    for node in [(M1, chooser.randrange(10), chooser.randrange(10)) for _ in range(6)]:
        net = chooser.choice("AC")
        for router in routers:
            router.reserved.setdefault(node[1:], set()).add(net)
            router.history[node] = 1.5
    return routers


@pytest.mark.parametrize("seed", range(8))
@pytest.mark.parametrize("present", [None, 0.75])
@pytest.mark.parametrize("window", [None, 0.5])
def test_search_takes_the_path_of_the_plain_moves(seed, present, window):
    loop, plain = _scene(seed, window)
    sources = {(M1, 0, 0)}
    goals = {(M2, 9, 9): 0.0, (M1, 9, 5): 0.5}
    for router in (loop, plain):
        router.present = present
        if window is not None:
            router.window = Box(-0.1, -0.1, 100.0, 100.0)
    found = loop.search("A", sources, goals)
    expected = _plain_search(plain, "A", sources, goals)
    assert (found and found[0]) == expected
