import shutil

import klayout.db as db
import pytest

from fastcarrysizer import build, column, topology
from fastcarrysizer.layout import column as columnlayout
from fastcarrysizer.layout import slice
from fastcarrysizer.layout.rowcell import LayoutError

from conftest import ROOT, built_gds

GDS = ROOT / "build" / "gds"


def read(name):
    path = built_gds(name)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def labels(layout, cell, template, metal):
    index = layout.find_layer(*template.layer(f"{metal}.text"))
    if index is None:
        return {}
    found = {}
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        found.setdefault(shape.text_string, []).append((round(shape.text_pos.x * layout.dbu, 3),
                                                        round(shape.text_pos.y * layout.dbu, 3)))
    return found


def height(layout, cell, template):
    return columnlayout.boundary(layout, cell, template).height() * layout.dbu


# descriptions

def test_mirror_takes_the_topology_of_its_source(template):
    whole = topology.load("fa_slice", template)
    mirror = topology.load("fa_slice_m", template)
    assert mirror.name == "fa_slice_m"
    assert (mirror.ports, mirror.devices, mirror.functions) == (whole.ports, whole.devices, whole.functions)
    assert topology.cdl(mirror).replace("fa_slice_m", "fa_slice") == topology.cdl(whole)
    assert build.modules("fa_slice_m") == build.modules("fa_slice")


def test_mirror_of_itself_fails(tmp_path):
    (tmp_path / "cells" / "loop").mkdir(parents=True)
    (tmp_path / "cells" / "loop" / "cell.toml").write_text('mirror_of = "loop"\n')
    with pytest.raises(topology.TopologyError, match="mirror_of must name another cell"):
        topology.source("loop", tmp_path)


def test_unknown_block_key_fails(template, tmp_path):
    shutil.copytree(ROOT / "cells" / "slice_end", tmp_path / "cells" / "slice_end")
    path = tmp_path / "cells" / "slice_end" / "cell.toml"
    path.write_text(path.read_text().replace("end = true", "end = true\nflip = true"))
    with pytest.raises(topology.TopologyError, match=r"unknown \[block\] keys \['flip'\]"):
        build.block_options("slice_end", template, tmp_path)


def test_end_takes_the_planned_width_of_fa_slice(template):
    options = build.block_options("slice_end", template)
    assert options == {"mirror": True, "end": True, "width": pytest.approx(18.72)}
    layout, cell = read("fa_slice")
    assert columnlayout.boundary(layout, cell, template).width() * layout.dbu == pytest.approx(options["width"])


@pytest.mark.parametrize("width", [0.96, 18.75])
def test_width_under_its_own_or_off_the_grid_fails(template, width):
    cell = topology.load("slice_end", template)
    with pytest.raises(LayoutError, match="under its own .* or off the 0.48 um grid"):
        slice.Slice(cell, template, build.modules("slice_end"), end=True, mirror=True, width=width, workers=1)


# drawn blocks

@pytest.mark.parametrize("name, bottom, top", [("fa_slice", "VSS", "VDD"), ("fa_slice_m", "VDD", "VSS"),
                                               ("slice_end", "VDD", "VSS")])
def test_rails(template, name, bottom, top):
    layout, cell = read(name)
    rails = labels(layout, cell, template, "Metal1")
    size = height(layout, cell, template)
    assert [y for _, y in rails[bottom]] == [0.0]
    assert [y for _, y in rails[top]] == [pytest.approx(size)]


@pytest.mark.parametrize("name", ["fa_slice", "fa_slice_m"])
def test_carry_enters_at_the_bottom_in_both_slices(template, name):
    layout, cell = read(name)
    carry = labels(layout, cell, template, "Metal2")
    size = height(layout, cell, template)
    x = template.slice.carry_x
    assert carry["CI"] == [(x, pytest.approx(template.slice.carry_length / 2))]
    assert carry["CO"] == [(x, pytest.approx(size - template.slice.carry_length / 2))]
    pins = labels(layout, cell, template, "Metal3")
    assert {net: xy[0][0] for net, xy in pins.items()} == template.slice.pin_x


def test_end_has_its_carry_in_on_metal3_and_only_co_on_the_carry_column(template):
    layout, cell = read("slice_end")
    assert list(labels(layout, cell, template, "Metal2")) == ["CO"]
    pins = labels(layout, cell, template, "Metal3")
    assert list(pins) == [template.slice.end_pin]
    assert pins[template.slice.end_pin][0][0] == template.slice.end_x


def test_mirror_is_fa_slice_flipped_outside_the_joining(template):
    """Diffusion, poly and contacts of fa_slice_m are those of fa_slice mirrored about x."""
    whole, whole_cell = read("fa_slice")
    mirror, mirror_cell = read("fa_slice_m")
    flip = db.Trans(db.Trans.M0, db.Vector(0, round(height(whole, whole_cell, template) / whole.dbu)))
    for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing", "pSD.drawing"):
        spec = template.layer(name)
        ours = db.Region(mirror_cell.begin_shapes_rec(mirror.find_layer(*spec)))
        theirs = db.Region(whole_cell.begin_shapes_rec(whole.find_layer(*spec))).transformed(flip)
        assert (ours ^ theirs).is_empty(), name


# the column

def test_column_stacks_its_cells_by_abutment(template):
    layout, cell = read("column8")
    built = column.load()
    placed = sorted((instance.trans.disp.y * layout.dbu, layout.cell(instance.cell_index).name)
                    for instance in cell.each_inst())
    pitch = template.slice.pitch
    assert placed == [(pytest.approx(pitch * row), instance.cell) for row, instance in enumerate(built.instances)]
    assert all(instance.trans.disp.x == 0 and instance.trans.rot == 0 and not instance.trans.is_mirror()
               for instance in cell.each_inst())
    assert height(layout, cell, template) == pytest.approx(pitch * len(built.instances))


def test_column_labels_each_port_on_its_own_bit(template):
    layout, cell = read("column8")
    pitch = template.slice.pitch
    pins = labels(layout, cell, template, "Metal3")
    for bit in range(8):
        for pin in "ABS":
            (x, y), = pins[f"{pin}{bit}"]
            assert x == template.slice.pin_x[pin]
            assert pitch * (bit + 1) < y < pitch * (bit + 2)
    (x, y), = pins["CI"]
    assert x == template.slice.end_x and 0 < y < pitch
    carry = labels(layout, cell, template, "Metal2")
    assert carry == {"CO": [(template.slice.carry_x, pytest.approx(9 * pitch - template.slice.carry_length / 2))]}
    rails = labels(layout, cell, template, "Metal1")
    assert sorted({round(y / pitch) for _, y in rails["VDD"]}) == [0, 2, 4, 6, 8]
    assert sorted({round(y / pitch) for _, y in rails["VSS"]}) == [1, 3, 5, 7, 9]


def test_column_pins_take_their_direction_from_the_slices(template):
    pins = columnlayout.pins(column.load(), template)
    assert {name for name, pin in pins.items() if pin["direction"] == "OUTPUT"} == {
        *(f"S{bit}" for bit in range(8)), "CO"}
    assert pins["CI"]["direction"] == "INPUT"
    assert (pins["VDD"]["use"], pins["VSS"]["use"]) == ("POWER", "GROUND")


def test_column_without_a_drawn_slice_fails(template, tmp_path):
    shutil.copy(GDS / "slice_end.gds", tmp_path / "slice_end.gds")
    with pytest.raises(LayoutError, match="fa_slice.gds is missing"):
        columnlayout.draw(column.load(), tmp_path, template)


def test_unequal_neighbouring_fingers_keep_the_gate_to_activ_spacing(template, tmp_path):
    shutil.copytree(ROOT / "cells" / "slice_end", tmp_path / "cells" / "slice_end")
    (tmp_path / "cells" / "slice_end" / "sizing.json").write_text(
        '{"wni": 0.42, "fni": 1, "wpi": 0.64, "fpi": 1, "wno": 0.74, "fno": 1, "wpo": 1.12, "fpo": 1}')
    cell = topology.load("slice_end", template, tmp_path)
    layout = slice.Slice(cell, template, build.modules("slice_end", tmp_path), end=True, mirror=True,
                         workers=1).draw()
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*template.layer("Activ.drawing")))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*template.layer("GatPoly.drawing")))).merged()
    assert poly.separation_check(activ, round(template.rules["Gat_d"] / layout.dbu)).is_empty()


def test_drawn_slice_end_keeps_the_gate_to_activ_spacing(template):
    layout, cell = read("slice_end")
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*template.layer("Activ.drawing")))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*template.layer("GatPoly.drawing")))).merged()
    assert poly.separation_check(activ, round(template.rules["Gat_d"] / layout.dbu)).is_empty()
