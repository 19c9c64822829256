"""M1.e: Metal1 beside a wide line, with the parallel run counted over the whole stretch of one neighbour."""

import klayout.db as db
import pytest

from fastcarrysizer import kit
from fastcarrysizer.layout import rowcell

import conftest
from conftest import ROOT, built, built_gds

CELLS = sorted(path.name for path in (ROOT / "cells").iterdir())
BLOCK = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "adder_rows" / "base" / "6_final.gds"
BLOCK_CELLS = ("aoi21_x1", "oai21_x1", "carry_direct_x1")


def metal1(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.DBox(*box).to_itype(rowcell.DBU))
    return region


def runs(region, template):
    return sorted(round(run, 3) for _, run in rowcell.wide_spacing_faults(region, template.rules))


# a wide line 0.44 um wide and 2 um long, as the Metal1 of a gate net that loops on itself
LINE = (0.0, 0.0, 0.44, 2.0)


@pytest.mark.parametrize("space, run, found", [(0.215, 1.01, [1.01]), (0.22, 1.2, []), (0.215, 1.0, [])])
def test_straight_neighbour_of_a_wide_line(template, space, run, found):
    assert runs(metal1(LINE, (-space - 0.16, 0.3, -space, 0.3 + run)), template) == found


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second, found", [(0.51, [1.01]), (0.5, [])])
def test_neighbour_stepping_along_a_wide_line(template, order, second, found):
    # a neighbour 0.185 um from the line for one piece and 0.21 um for the next
    spaces, lengths = [0.185, 0.21][::order], [0.5, second][::order]
    boxes, bottom = [], 0.3
    for space, length in zip(spaces, lengths):
        boxes.append((-space - 0.16, bottom, -space, bottom + length))
        bottom += length
    assert runs(metal1(LINE, *boxes), template) == found


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second, found", [(0.51, [1.01]), (0.5, [])])
def test_wide_line_stepping_along_a_straight_neighbour(template, order, second, found):
    # the line's side 0.21 um from the neighbour for one piece and 0.20 um for the next
    shifts, lengths = [0.0, -0.01][::order], [0.5, second][::order]
    boxes, bottom = [(-0.37, 0.3, -0.21, 0.3 + sum(lengths))], 0.3
    for shift, length in zip(shifts, lengths):
        boxes.append((shift, bottom, 0.44 + shift, bottom + length))
        bottom += length
    boxes += [(0.0, 0.0, 0.44, 0.3), (0.0, bottom, 0.44, bottom + 0.7)]
    assert runs(metal1(*boxes), template) == found


@pytest.mark.parametrize("width, found", [(0.3, []), (0.31, [1.2])])
def test_line_of_m1_e_w_is_not_wide(template, width, found):
    assert runs(metal1((0.0, 0.0, width, 2.0), (-0.37, 0.3, -0.21, 1.5)), template) == found


def test_runs_apart_or_on_two_sides_are_not_added(template):
    # one neighbour leaves M1_e between two runs of 0.6 um; two others run 0.6 um on the line's two sides
    apart = metal1(LINE, (-0.37, 0.1, -0.21, 0.7), (-0.38, 0.7, -0.22, 0.8), (-0.37, 0.8, -0.21, 1.4))
    sides = metal1(LINE, (-0.37, 0.3, -0.21, 0.9), (0.65, 0.3, 0.81, 0.9))
    assert runs(apart, template) == runs(sides, template) == []


def test_runs_on_two_sides_are_each_found(template):
    region = metal1(LINE, (-0.37, 0.3, -0.21, 1.4), (0.65, 0.2, 0.81, 1.5))
    assert runs(region, template) == [1.1, 1.3]


@pytest.mark.parametrize("value, message", [(None, "is not in"), ("1.0", "has no number")])
def test_wide_spacing_without_its_rule_fails(template, value, message):
    values = dict(template.rules.values)
    if value is None:
        del values["M1_e_cr"]
    else:
        values["M1_e_cr"] = value
    with pytest.raises(kit.KitError, match=f"rule M1_e_cr .*{message}"):
        rowcell.wide_spacing_faults(metal1(LINE, (-0.37, 0.3, -0.21, 1.5)), kit.Rules(values, "a copy"))


def metal1_of(path, template):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*template.layer("Metal1.drawing"))
    if index is None:
        pytest.fail(f"{conftest.shown(path)} has no Metal1", pytrace=False)
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def faults_of(path, template):
    return [f"{run:.3f} um at ({box.center().x:.3f}, {box.center().y:.3f})"
            for box, run in rowcell.wide_spacing_faults(metal1_of(path, template), template.rules)]


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_keeps_m1_e(template, name):
    assert faults_of(built_gds(name), template) == []


def test_routed_block_keeps_m1_e(template):
    sources = [built_gds(name) for name in BLOCK_CELLS] + [ROOT / "lef" / f"{name}.lef" for name in BLOCK_CELLS]
    assert faults_of(built(BLOCK, "make block", sources), template) == []


def test_layout_without_metal1_fails(template, tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(pytest.fail.Exception, match="has no Metal1"):
        faults_of(tmp_path / "empty.gds", template)


def test_garbled_layout_fails(template, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        faults_of(tmp_path / "garbled.gds", template)
