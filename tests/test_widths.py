import klayout.db as db
import pytest

from fastcarrysizer import topology
from fastcarrysizer.template import TemplateError, snap_width, split_width

from conftest import built_gds

GRID = 0.01


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def test_fingers_under_300nm_snap_to_10nm(template):
    grid = template.sizing.width_grid
    assert grid == pytest.approx(GRID)
    for step in range(150, 300, 5):
        width = step / 1000
        assert on_grid(snap_width(width, grid)), width


@pytest.mark.parametrize("total", [0.45, 0.50, 0.74, 0.9, 1.12, 1.49, 2.0])
@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 5])
def test_split_never_under_minimum(template, total, fingers):
    minimum = template.rules["Act_a"]
    try:
        per_finger = split_width(total, fingers, template.sizing.width_grid, minimum)
    except TemplateError as error:
        assert "under the kit's minimum" in str(error)
        assert total / fingers < minimum + GRID
        return
    assert per_finger >= minimum
    assert on_grid(per_finger)
    assert per_finger * fingers <= total + 1e-9


def test_split_of_the_review_case(template):
    # 0.50 um in three fingers lands on an odd multiple of 5 nm unless it is snapped
    assert split_width(0.50, 3, 0.01, template.rules["Act_a"]) == pytest.approx(0.16)


def test_split_just_under_minimum(template):
    with pytest.raises(TemplateError):
        split_width(0.44, 3, 0.01, template.rules["Act_a"])
    assert split_width(0.45, 3, 0.01, template.rules["Act_a"]) == pytest.approx(0.15)


def test_topology_snaps_widths(template):
    text = ".subckt t A Y VDD VSS\nmn Y A VSS VSS sg13_lv_nmos w={wn} nf={fn}\n.ends\n"
    _, devices = topology.parse_topology(text, {"wn": 0.235, "fn": 2}, 0.01, 0.13)
    assert on_grid(devices[0].width)
    assert devices[0].fingers == 2


@pytest.mark.parametrize("text, sizing, words", [
    ("mn Y A VSS VSS sg13_lv_nmos w={wn} nf={fn}\n", {"wn": 0.5, "fn": 1}, "outside .subckt"),
    (".subckt t A Y VDD VSS\nmn Y A VSS VSS sg13_lv_nmos w=0.5u nf={fn}\n.ends\n", {"fn": 1}, "parameter"),
    (".subckt t A Y VDD VSS\nmn Y A VSS VSS sg13_lv_nmos w={wn} nf={fn}\n.ends\n", {"fn": 1}, "no value"),
    (".subckt t A Y VDD VSS\nmn Y A VSS VSS sg13_lv_nmos w={wn} nf={fn}\n.ends\n", {"wn": 0.5, "fn": 1.5}, "whole"),
    (".subckt t A Y VDD VSS\nmn Y A VSS VSS nokit_nmos w={wn} nf={fn}\n.ends\n", {"wn": 0.5, "fn": 1}, "expected"),
    (".subckt t A Y VDD VSS\n.ends\n", {}, "no devices"),
])
def test_topology_refuses(text, sizing, words):
    with pytest.raises(topology.TopologyError, match=words):
        topology.parse_topology(text, sizing, 0.01, 0.13)


@pytest.mark.parametrize("name", ["aoi21_x1", "oai21_x1"])
def test_drawn_gates_on_10nm_grid(template, name):
    """Every channel width drawn in the cell lies on the 10 nm grid."""
    cell = topology.load(name, template)
    layout = db.Layout()
    layout.read(str(built_gds(name)))
    top = layout.cell(name)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*template.layer("Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*template.layer("GatPoly.drawing"))))
    gates = (activ & poly).merged()
    assert gates.count() == sum(device.fingers for device in cell.devices)
    for gate in gates.each():
        box = gate.bbox()
        assert box.width() * layout.dbu == pytest.approx(template.sizing.length)
        assert on_grid(box.height() * layout.dbu), (name, box)
