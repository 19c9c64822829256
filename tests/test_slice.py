import dataclasses
import re
import tomllib

import klayout.db as db
import pytest

from fastcarrysizer import topology
from fastcarrysizer.layout import placement, rowcell, slice

from conftest import ROOT, built_gds, built_view


def _modules():
    return tomllib.loads((ROOT / "cells" / "fa_slice" / "cell.toml").read_text())["modules"]


def _part(cell, names):
    devices = {device.name.lower(): device for device in cell.devices}
    return dataclasses.replace(cell, devices=tuple(devices[name] for name in names))


def test_carry_gate_is_one_run_of_diffusion(template):
    cell = topology.load("fa_slice", template)
    columns = placement.euler_columns(_part(cell, _modules()["carry"]))
    assert len(columns) == 9
    assert all(column.nmos and column.pmos for column in columns)
    for kind in "np":
        placement.gap_nets(columns, kind)


def test_pass_devices_share_their_sources(template):
    cell = topology.load("fa_slice", template)
    columns = placement.euler_columns(_part(cell, _modules()["xor"]))
    nmos = [column for column in columns if column.nmos]
    assert len(nmos) == 4
    assert sum(column.gate is None for column in columns) == 0


def test_device_in_no_module_fails(template):
    cell = topology.load("fa_slice", template)
    modules = dict(_modules())
    modules["sum"] = [name for name in modules["sum"] if name != "mn_s"]
    with pytest.raises(rowcell.LayoutError, match="mn_s"):
        slice.module_cells(cell, modules)


def test_device_in_two_modules_fails(template):
    cell = topology.load("fa_slice", template)
    modules = dict(_modules())
    modules["input"] = modules["input"] + ["mn_s"]
    with pytest.raises(rowcell.LayoutError, match="two modules"):
        slice.module_cells(cell, modules)


def test_module_ports_are_the_shared_nets(template):
    cell = topology.load("fa_slice", template)
    ports = {part.name: set(part.ports) for part in slice.module_cells(cell, _modules())}
    assert ports["fa_slice_xor"] == {"AI", "AN", "B", "BN", "H", "HN", "VDD", "VSS"}
    assert ports["fa_slice_carry"] == {"A", "AN", "B", "BN", "CI", "CO", "VDD", "VSS"}


def test_slice_frame(template):
    size = re.search(r"(?m)^\s*SIZE (\S+) BY (\S+) ;", built_view("fa_slice", "lef").read_text())
    assert size, "the LEF of fa_slice has no SIZE"
    width, height = float(size[1]), float(size[2])
    assert height == pytest.approx(template.slice.pitch)
    grid = template.slice.width_grid
    assert round(width / grid, 6) == round(width / grid)
    layout = db.Layout()
    layout.read(str(built_gds("fa_slice")))
    top = layout.top_cell()
    assert top.bbox().top == round(template.slice.pitch / layout.dbu) + round(0.22 / layout.dbu)
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*template.layer("NWell.drawing"))))
    assert nwell.bbox().top == round(template.slice.pitch / layout.dbu)


def test_slice_pins(template):
    layout = db.Layout()
    layout.read(str(built_gds("fa_slice")))
    top = layout.top_cell()
    found = {}
    for name in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*template.layer(f"{name}.text"))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text_string] = (name, shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    assert {name: layer for name, (layer, _, _) in found.items()} == {
        "A": "Metal3", "B": "Metal3", "S": "Metal3", "CI": "Metal2", "CO": "Metal2",
        "VDD": "Metal1", "VSS": "Metal1"}
    for name in ("A", "B", "S"):
        assert found[name][1] == pytest.approx(template.slice.pin_x[name])
    assert found["CI"][1] == found["CO"][1] == pytest.approx(template.slice.carry_x)

    # the carry pins touch the edges, so that abutment chains the carry
    metal2 = db.Region(top.begin_shapes_rec(layout.find_layer(*template.layer("Metal2.drawing"))))
    assert metal2.bbox().bottom == 0
    assert metal2.bbox().top == round(template.slice.pitch / layout.dbu)


def test_slice_lef_is_a_block():
    text = built_view("fa_slice", "lef").read_text()
    assert "CLASS BLOCK ;" in text
    assert "SITE" not in text
    assert "LAYER Metal3 ;" in text


def _with_pins(template, **pins):
    return dataclasses.replace(template, slice=dataclasses.replace(
        template.slice, pin_x=template.slice.pin_x | pins))


def test_pin_outside_the_slice_fails(template):
    # the width comes from the module plans, so the pin check fails before any module is routed.
    # A miss would route in this process, because a pytest-xdist worker has threads that a fork can deadlock
    cell = topology.load("fa_slice", template)
    with pytest.raises(rowcell.LayoutError, match="pin column"):
        slice.draw(cell, _with_pins(template, S=200.0), _modules(), workers=1)


def test_pin_just_past_the_right_edge_fails(template):
    cell = topology.load("fa_slice", template)
    width = slice.planned_width(cell, template, _modules())
    assert width == pytest.approx(18.72)
    with pytest.raises(rowcell.LayoutError, match=r"outside 0.21 to 18.51 um, the 18.72 um slice"):
        slice.draw(cell, _with_pins(template, S=18.515), _modules(), workers=1)


@pytest.mark.parametrize("columns, refused", [
    ([0.96, 1.44, 18.51], False), ([0.21, 1.44, 18.51], False), ([0.96, 18.515, 1.44], True),
    ([0.205, 1.44, 2.40], True), ([1.44, 0.205], True), ([18.515, 0.96], True)])
def test_pin_columns_against_the_width(template, columns, refused):
    if refused:
        with pytest.raises(rowcell.LayoutError, match="pin column"):
            slice.check_columns("fa_slice", columns, 18.72, template.rules)
    else:
        slice.check_columns("fa_slice", columns, 18.72, template.rules)


def _boxes(*boxes):
    region = db.Region()
    for left, bottom, right, top in boxes:
        region.insert(db.DBox(left, bottom, right, top).to_itype(0.001))
    return region


def test_neck_between_pieces_of_one_net_fails():
    # two 0.2 um wires that meet corner to corner over 0.005 um leave a neck under the width,
    # and the same wires joined by a 0.2 um bar do not
    assert slice.metal_faults(_boxes((0, 0, 0.2, 1), (0, 1, 0.2, 2)), 0.2, 0.21) == []
    assert slice.metal_faults(_boxes((0, 0, 0.2, 1), (0.005, 0.8, 1.0, 1.0), (0.195, 1.0, 0.395, 2)),
                              0.2, 0.21) == []
    assert slice.metal_faults(_boxes((0, 0, 0.2, 1), (0.195, 1, 0.395, 2)), 0.2, 0.21)


def test_pieces_just_under_the_spacing_fail():
    assert slice.metal_faults(_boxes((0, 0, 0.2, 1), (0.41, 0, 0.61, 1)), 0.2, 0.21) == []
    assert slice.metal_faults(_boxes((0, 0, 0.2, 1), (0.405, 0, 0.605, 1)), 0.2, 0.21)


@pytest.mark.parametrize("nets", [["CO"], ["CI"], ["CO", "CI"], ["CI", "CO"]])
def test_joining_stops_when_an_order_comes_round_again(template, monkeypatch, nets):
    from fastcarrysizer import build
    from fastcarrysizer.layout.router import RouteError, Router

    joins = []

    class Failing(Router):
        def negotiate(self, order, terminals, trees, passes=12, start=0.5, growth=1.5):
            joins.append(list(order))
            raise RouteError("stand-in conflict", nets[(len(joins) - 1) % len(nets)])

    cell = topology.load("slice_end", template)
    rows = slice.slice_rows(template, template.slice.pitch)
    routed = [slice._routed((part, template, rows)) for part in slice.module_cells(cell, build.modules("slice_end"))]
    monkeypatch.setattr(slice, "Router", Failing)
    with pytest.raises(rowcell.LayoutError, match="could not be joined"):
        slice.Slice(cell, template, build.modules("slice_end"), end=True, mirror=True, routed=routed)
    # two nets give two orders at most, and none is joined twice
    assert 1 <= len(joins) <= 2
    assert len({tuple(order) for order in joins}) == len(joins)
