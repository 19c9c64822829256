import copy
import json
import shutil
from pathlib import Path

import pytest

from conftest import BUILD
from fastcarrysizer import skeleton, topology
from fastcarrysizer.layout import rowcell, slice
from fastcarrysizer.layout.rowcell import LayoutError, Span
from test_fingers import check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fingers"


def test_dogbone_is_a_contact_and_its_enclosure(template):
    rules = template.rules
    assert skeleton.dogbone(rules) == pytest.approx(rules["Cnt_a"] + 2 * rules["Cnt_c"])
    assert skeleton.dogbone(rules) == pytest.approx(0.30)


# a module of the finger cases, placed and routed as a skeleton on the slice's rows

def module(template, folder, name, spans_of):
    shutil.copytree(CASES / "cells" / name, folder / "cells" / name)
    cell = topology.load(name, template, folder)
    cell = skeleton.widest(cell, spans_of)
    rows = slice.slice_rows(template, template.slice.pitch)
    plan = slice._plan(cell, template, rows, spans_of)
    return cell, slice.route_module(plan)


def spans(template, n_side="over", p_side="over", n_groups=("a", "b"), p_groups=("a", "b")):
    edge = skeleton.dogbone(template.rules)
    sides = {"over": {"n": (edge, 0.74), "p": (edge, 1.12)}, "under": {"n": (0.15, 0.29), "p": (0.15, 0.29)}}
    found = {}
    for device, kind, group in (("MN_A", "n", n_groups[0]), ("MN_B", "n", n_groups[1]),
                                ("MP_A", "p", p_groups[0]), ("MP_B", "p", p_groups[1])):
        side = n_side if kind == "n" else p_side
        found[device] = Span(f"w{kind}{group}", *sides[side][kind])
    return found


def stretched_layout(wiring, widths):
    stretched = copy.copy(wiring)
    stretched.plan = wiring.plan.stretched(widths)
    return slice.ModuleDrawing(stretched).draw(), stretched.plan


def corners(spans_of):
    """Every device at the least or the widest of its span, in all combinations."""
    names = sorted(spans_of)
    for number in range(2 ** len(names)):
        yield {name: (spans_of[name].widest if number >> index & 1 else spans_of[name].least)
               for index, name in enumerate(names)}


@pytest.mark.parametrize("name", ["fingers_nand2", "fingers_nor2"])
@pytest.mark.parametrize("n_side, p_side", [("over", "over"), ("under", "over"), ("over", "under")])
def test_every_corner_of_the_spans_draws_from_one_wiring(template, tmp_path, name, n_side, p_side):
    spans_of = spans(template, n_side, p_side)
    _, wiring = module(template, tmp_path, name, spans_of)
    shapes = copy.deepcopy(wiring.router.shapes)
    for widths in corners(spans_of):
        layout, plan = stretched_layout(wiring, widths)
        check(layout, template)
        for column in plan.columns:
            for slot in (column.nmos, column.pmos):
                if slot:
                    assert slot.finger.width == widths[slot.finger.device]
        assert plan.offsets == wiring.plan.offsets and plan.ys == wiring.plan.ys
    assert wiring.router.shapes == shapes


def test_diffusion_joins_inside_the_least_activ(template, tmp_path):
    spans_of = spans(template)
    _, wiring = module(template, tmp_path, "fingers_nor2", spans_of)
    plan = wiring.plan
    for terminal in wiring.terminals:
        if terminal.kind != "diffusion":
            continue
        x, y = wiring.router.point(terminal.chosen)
        index = [plan.gap_x(number) for number in range(len(plan.columns) + 1)].index(x)
        kind = "n" if y < plan.band[0] else "p"
        low, high = plan.activ_span(kind, plan.least_height[kind][index])
        assert low + plan.reach - 1e-6 <= y <= high - plan.reach + 1e-6


def test_gaps_between_groups_take_room_on_both_sides(template, tmp_path):
    rules = template.rules
    _, apart = module(template, tmp_path / "apart", "fingers_nor2", spans(template))
    _, tied = module(template, tmp_path / "tied", "fingers_nor2", spans(template, n_groups=("a", "a"),
                                                                          p_groups=("a", "a")))
    # the nmos of fingers_nor2 share a contacted gap, whose Activ may step on either side between groups
    middle = next(index for index in range(1, len(apart.plan.columns))
                  if apart.plan.nets["n"][index] and apart.plan.contacts["n"][index])
    room = round(rules["Gat_d"] - (rules["Cnt_f"] - rules["Cnt_c"]), 4)
    assert apart.plan.room["left"][middle] == pytest.approx(room)
    assert apart.plan.room["right"][middle] == pytest.approx(room)
    assert tied.plan.room["left"][middle] == tied.plan.room["right"][middle] == 0.0


def test_a_tied_group_under_the_dogbone_takes_its_room(template, tmp_path):
    _, wiring = module(template, tmp_path, "fingers_nor2", spans(template, "under", "over", ("a", "a"), ("a", "a")))
    plan = wiring.plan
    middle = next(index for index in range(1, len(plan.columns)) if plan.nets["n"][index] and plan.contacts["n"][index])
    assert plan.room["left"][middle] > 0 and plan.room["right"][middle] > 0


@pytest.mark.parametrize("device, width, words", [
    ("MN_A", 0.29, "outside its skeleton's 0.3 to 0.74 um"), ("MN_B", 0.75, "outside its skeleton's 0.3 to 0.74 um"),
    ("MP_A", 1.13, "outside its skeleton's 0.3 to 1.12 um"), ("MP_B", None, "no width for MP_B")])
def test_width_outside_the_span_refused(template, tmp_path, device, width, words):
    spans_of = spans(template)
    _, wiring = module(template, tmp_path, "fingers_nand2", spans_of)
    widths = {name: span.least for name, span in spans_of.items()}
    if width is None:
        del widths[device]
    else:
        widths[device] = width
    with pytest.raises(LayoutError, match=words):
        wiring.plan.stretched(widths)


def test_only_a_skeleton_stretches(template, tmp_path):
    shutil.copytree(CASES / "cells" / "fingers_nand2", tmp_path / "cells" / "fingers_nand2")
    cell = topology.load("fingers_nand2", template, tmp_path)
    _, drawing = rowcell.draw(cell, template)
    with pytest.raises(LayoutError, match="only a skeleton"):
        drawing.plan.stretched({device.name: device.width for device in cell.devices})


def test_a_skeleton_drawn_off_its_widest_refused(template, tmp_path):
    spans_of = spans(template)
    shutil.copytree(CASES / "cells" / "fingers_nand2", tmp_path / "cells" / "fingers_nand2")
    cell = topology.load("fingers_nand2", template, tmp_path)
    rows = slice.slice_rows(template, template.slice.pitch)
    with pytest.raises(LayoutError, match="not at the widest"):
        slice._plan(cell, template, rows, spans_of)


# plans and bounds

def committed():
    return json.loads((ROOT / "cells" / "fa_slice" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def groups(template):
    return skeleton.kinds(topology.load("fa_slice", template))


def test_bounds_follow_the_side_and_the_template(template, groups):
    plan = skeleton.plan_of(committed(), groups)
    limits = skeleton.bounds(template, plan, groups)
    widest = template.loop["plans"][plan.name]
    assert limits["nc"] == (0.30, widest["n"]) and limits["pc"] == (0.30, widest["p"])
    assert limits["nx"] == (0.30, widest["nx"]) and limits["pr"] == (0.30, widest["pr"])
    under = skeleton.bounds(template, skeleton.FingerPlan(plan.name, plan.fingers, plan.sides | {"nc": "under"}),
                            groups)
    assert under["nc"] == (0.15, 0.29)


@pytest.mark.parametrize("width, fits", [(0.29, False), (0.30, True), (0.90, True), (0.91, False)])
def test_a_width_off_its_side_refused(template, groups, width, fits):
    sizing = committed() | {"wnc": width}
    if fits:
        skeleton.check(sizing, template, groups)
    else:
        with pytest.raises(skeleton.PlanError, match="lies outside its over side"):
            skeleton.check(sizing, template, groups)


def test_the_committed_sizing_lies_inside_its_bounds(template, groups):
    plan = skeleton.check(committed(), template, groups)
    assert plan.name == "one_finger" and set(plan.sides.values()) == {"over"}


# the kept skeleton of make cells

@pytest.fixture(scope="module")
def kept(template):
    path = ROOT / "cells" / "fa_slice" / "sizing.json"
    plan = skeleton.plan_of(json.loads(path.read_text()), skeleton.kinds(topology.load("fa_slice", template)))
    folder = BUILD / "skeletons" / skeleton.key("fa_slice", template, plan)
    if not (folder / "skeleton.pickle").is_file():
        pytest.fail(f"{folder.relative_to(ROOT)} holds no skeleton: run make cells first", pytrace=False)
    return skeleton.load("fa_slice", template, path)


def test_the_kept_skeleton_is_read_not_routed(kept):
    assert set(kept.slices) == {"fa_slice", "fa_slice_m"}
    assert kept.slices["fa_slice"].width == kept.slices["fa_slice_m"].width


def test_a_skeleton_that_does_not_route_is_kept_as_a_failure(template, tmp_path):
    path = ROOT / "cells" / "fa_slice" / "sizing.json"
    plan = skeleton.plan_of(json.loads(path.read_text()), skeleton.kinds(topology.load("fa_slice", template)))
    place = tmp_path / skeleton.key("fa_slice", template, plan)
    place.mkdir()
    (place / "failed.json").write_text(json.dumps({"reason": "the modules could not be joined"}))
    with pytest.raises(LayoutError, match="could not be joined"):
        skeleton.load("fa_slice", template, path, folder=tmp_path)
