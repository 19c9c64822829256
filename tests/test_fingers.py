import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fastcarrysizer import topology
from fastcarrysizer.layout import rowcell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fingers"


SIZINGS = sorted((CASES / "sizings").glob("*.json"))


def widest(template, kind):
    rows = rowcell.rows(template)
    room = rows.nmos_top_limit - rows.nmos_bottom if kind == "n" else rows.pmos_top - rows.pmos_bottom_limit
    return round(int(room / template.sizing.width_grid + 1e-6) * template.sizing.width_grid, 6)


def test_the_cases_span_the_row(template):
    # least beside widest, least beside 10 nm wider, and a middle pair, in both orders
    least, grid = template.rules["Act_a"], template.sizing.width_grid
    pairs = {"least_widest": {kind: (least, widest(template, kind)) for kind in "np"},
             "least_next": {kind: (least, round(least + grid, 6)) for kind in "np"},
             "middle": {"n": (0.42, 0.74), "p": (0.64, 1.12)}}
    for pair, kinds in pairs.items():
        for order in ("narrow_first", "wide_first"):
            sizing = json.loads((CASES / "sizings" / f"{pair}_{order}.json").read_text())
            for kind, (narrow, wide) in kinds.items():
                first, second = (narrow, wide) if order == "narrow_first" else (wide, narrow)
                assert (sizing[f"w{kind}a"], sizing[f"w{kind}b"]) == (first, second)
    assert len(SIZINGS) == 6


def draw(template, folder, name, widths):
    shutil.copytree(CASES / "cells" / name, folder / "cells" / name)
    path = folder / "cells" / name / "sizing.json"
    sizing = json.loads(path.read_text()) | widths
    path.write_text(json.dumps(sizing))
    cell = topology.load(name, template, folder)
    layout, drawing = rowcell.draw(cell, template)
    return layout, drawing


def region(layout, template, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.find_layer(*template.layer(name)))).merged()


def steps(activ):
    """Vertical Activ edges inside an island, where its height changes."""
    found = []
    for polygon in activ.each():
        box = polygon.bbox()
        for edge in polygon.each_edge():
            if edge.dx() == 0 and box.left < edge.p1.x < box.right:
                found.append(edge)
    return found


def outside(activ, edge, reach):
    """The strip beyond a step edge, on its side without Activ, reach wide."""
    low, high = sorted((edge.p1.y, edge.p2.y))
    middle = db.Point(edge.p1.x - 1, (low + high) // 2)
    side = -1 if activ.interacting(db.Region(db.Box(middle, middle + db.Vector(1, 1)))).is_empty() else 1
    if side < 0:
        return db.Box(edge.p1.x - reach, low, edge.p1.x, high)
    return db.Box(edge.p1.x, low, edge.p1.x + reach, high)


def check(layout, template):
    """Every Activ step and end against the kit's Gat.d and Act.c; returns the number of steps."""
    dbu = layout.dbu
    activ = region(layout, template, "Activ.drawing")
    poly = region(layout, template, "GatPoly.drawing")
    spacing = round(template.rules["Gat_d"] / dbu)
    found = steps(activ)
    for edge in found:
        strip = db.Region(outside(activ, edge, spacing))
        assert (strip & poly).is_empty(), f"an Activ step at x = {edge.p1.x * dbu:.3f} um lies within Gat.d of a gate"
    assert poly.separation_check(activ, spacing).is_empty(), "Activ lies within Gat.d of a gate"

    extension = round(template.rules["Act_c"] / dbu)
    for gate in (poly & activ).each():
        box = gate.bbox()
        for strip in (db.Box(box.left - extension, box.bottom, box.left, box.top),
                      db.Box(box.right, box.bottom, box.right + extension, box.top)):
            assert (db.Region(strip) - activ).is_empty(), \
                f"the gate at x = {box.center().x * dbu:.3f} um has less than Act.c of diffusion beside it"
    return len(found)


@pytest.mark.parametrize("name", ["fingers_nand2", "fingers_nor2"])
@pytest.mark.parametrize("sizing", SIZINGS, ids=[path.stem for path in SIZINGS])
def test_unequal_fingers_keep_gate_to_activ_spacing(template, tmp_path, name, sizing):
    layout, drawing = draw(template, tmp_path, name, json.loads(sizing.read_text()))
    assert check(layout, template) > 0

    # both rows step between the two fingers, one across a contacted gap and one across a gap without
    plan = drawing.plan
    middle = [index for index in range(1, len(plan.columns)) if all(plan.nets[kind][index] for kind in "np")]
    assert len(middle) == 1
    assert sorted(plan.contacts[kind][middle[0]] for kind in "np") == [False, True]


def spacings(plan):
    return [round(right - left, 4) for left, right in zip(plan.offsets, plan.offsets[1:])]


@pytest.mark.parametrize("order", [(0.42, 0.74), (0.74, 0.42)])
def test_contacted_step_widens_only_its_own_side(template, tmp_path, order):
    _, drawing = draw(template, tmp_path, "fingers_nor2", {"wna": order[0], "wnb": order[1]})
    plan = drawing.plan
    room = round(template.rules["Gat_d"] - (template.rules["Cnt_f"] - template.rules["Cnt_c"]), 4)
    narrow = [column.nmos.finger.width for column in plan.columns].index(min(order))
    expected = [plan.pitch] * len(plan.columns)
    expected[narrow] = round(plan.pitch + room, 4)
    assert spacings(plan) == expected


def test_equal_fingers_keep_the_gate_pitch(template, tmp_path):
    _, drawing = draw(template, tmp_path, "fingers_nand2", {"wna": 0.74, "wnb": 0.74, "wpa": 1.12, "wpb": 1.12})
    assert spacings(drawing.plan) == [drawing.plan.pitch] * len(drawing.plan.columns)


def test_a_step_within_gat_d_is_found(template, tmp_path):
    layout, _ = draw(template, tmp_path, "fingers_nand2", {"wna": 0.42, "wnb": 0.74})
    activ_layer = layout.find_layer(*template.layer("Activ.drawing"))
    poly = region(layout, template, "GatPoly.drawing")
    gate = sorted((poly & region(layout, template, "Activ.drawing")).each(), key=lambda p: p.bbox().left)[0].bbox()
    # a wider piece of Activ 0.01 um short of Gat.d beside the first gate
    spacing = round(template.rules["Gat_d"] / layout.dbu) - 10
    layout.top_cell().shapes(activ_layer).insert(
        db.Box(gate.right + spacing, gate.bottom, gate.right + spacing + 300, gate.top + 200))
    with pytest.raises(AssertionError, match="Gat.d"):
        check(layout, template)
