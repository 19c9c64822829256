import os
import random
from pathlib import Path

import klayout.db as db
import pytest

from fastcarrysizer import kit, topology
from fastcarrysizer.lef import LefError, write_lef

from conftest import built_gds, built_view

LAYERS = kit.load_layers("ihp-sg13g2")
TECH_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL = "fcs_probe"
WIDTH, HEIGHT = 1.44, 3.78

# metal1 rectangles in um, by pin (None: unlabelled wire)
METAL1 = {
    "VSS": (0, -0.22, 1.44, 0.22),
    "VDD": (0, 3.56, 1.44, 4.0),
    "A": (0.2, 1.3, 0.46, 1.9),
    "Y": (0.98, 0.7, 1.24, 3.1),
    None: (0.6, 2.3, 0.8, 2.9),
}
LABELS = {"VSS": (0.7, 0), "VDD": (0.7, 3.78), "A": (0.33, 1.6), "Y": (1.11, 1.6)}
PINS = {
    "A": dict(direction="INPUT", use="SIGNAL"),
    "Y": dict(direction="OUTPUT", use="SIGNAL"),
    "VDD": dict(direction="INOUT", use="POWER"),
    "VSS": dict(direction="INOUT", use="GROUND"),
}


def _draw(path, labels=LABELS, boundary=True, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    metal1 = layout.layer(*LAYERS["Metal1.drawing"])
    pin1 = layout.layer(*LAYERS["Metal1.pin"])
    text1 = layout.layer(*LAYERS["Metal1.text"])

    if boundary:
        cell.shapes(layout.layer(*LAYERS["prBoundary.boundary"])).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    for name, box in METAL1.items():
        cell.shapes(metal1).insert(db.DBox(*box))
        if name:
            cell.shapes(pin1).insert(db.DBox(*box))
    cell.shapes(layout.layer(*LAYERS["Activ.drawing"])).insert(db.DBox(0.2, 0.4, 1.24, 1.0))
    for name, (x, y) in labels.items():
        cell.shapes(text1).insert(db.DText(name, db.DTrans(x, y)))
    for layer, shape in extra:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    layout.write(str(path))
    return path


def _parse(text):
    """SIZE, pins and OBS shapes of the one macro, with a check that every block is closed."""
    size, pins, obstructions = None, {}, {}
    blocks, shapes, pin, layer = [], None, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words or words[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            continue
        key = words[0]
        if key in ("MACRO", "PIN"):
            blocks.append(words[1])
            if key == "PIN":
                pin = words[1]
                pins[pin] = {"rects": {}}
        elif key in ("PORT", "OBS"):
            blocks.append(key)
            shapes = pins[pin]["rects"] if key == "PORT" else obstructions
        elif words == ["END", "LIBRARY"]:
            assert not blocks
        elif key == "END":
            opened = blocks.pop()
            assert words == (["END"] if opened in ("PORT", "OBS") else ["END", opened])
        elif key == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif key in ("DIRECTION", "USE", "SHAPE"):
            pins[pin][key.lower()] = words[1]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            shapes.setdefault(layer, set()).add(tuple(float(word) for word in words[1:]))
    assert not blocks
    return size, pins, obstructions


@pytest.fixture
def probe(tmp_path):
    return _draw(tmp_path / "probe.gds")


def test_size_matches_boundary(probe):
    size, _, _ = _parse(write_lef(probe, CELL, PINS))
    assert size == (WIDTH, HEIGHT)


def test_pin_rects_match_drawing(probe):
    text = write_lef(probe, CELL, PINS)
    _, pins, _ = _parse(text)
    assert list(pins) == list(PINS)
    for name in PINS:
        assert pins[name]["rects"] == {"Metal1": {METAL1[name]}}
    assert "RECT 0 -0.22 1.44 0.22 ;" in text


def test_unlabelled_metal_in_obs(probe):
    _, pins, obstructions = _parse(write_lef(probe, CELL, PINS))
    assert obstructions == {"Metal1": {METAL1[None]}}
    for pin in pins.values():
        assert METAL1[None] not in pin["rects"]["Metal1"]


def test_power_pins(probe):
    _, pins, _ = _parse(write_lef(probe, CELL, PINS))
    assert (pins["VDD"]["direction"], pins["VDD"]["use"], pins["VDD"]["shape"]) == ("INOUT", "POWER", "ABUTMENT")
    assert (pins["VSS"]["direction"], pins["VSS"]["use"], pins["VSS"]["shape"]) == ("INOUT", "GROUND", "ABUTMENT")
    assert "shape" not in pins["A"]


def test_via_and_metal2_in_obs(tmp_path):
    extra = [("Via1.drawing", db.DBox(0.61, 2.61, 0.79, 2.79)), ("Metal2.drawing", db.DBox(0.5, 2.6, 1.3, 2.8))]
    path = _draw(tmp_path / "probe.gds", extra=extra)
    text = write_lef(path, CELL, PINS)
    _, _, obstructions = _parse(text)
    assert obstructions["Via1"] == {(0.61, 2.61, 0.79, 2.79)}
    assert obstructions["Metal2"] == {(0.5, 2.6, 1.3, 2.8)}
    assert text.index("LAYER Metal1") < text.index("LAYER Via1") < text.index("LAYER Metal2")


def test_split_pin_one_port(tmp_path):
    extra = [("Metal1.drawing", db.DBox(0.2, 2.3, 0.46, 2.9)), ("Metal1.text", db.DText("A", db.DTrans(0.33, 2.6)))]
    path = _draw(tmp_path / "probe.gds", extra=extra)
    _, pins, obstructions = _parse(write_lef(path, CELL, PINS))
    assert pins["A"]["rects"]["Metal1"] == {METAL1["A"], (0.2, 2.3, 0.46, 2.9)}
    assert obstructions == {"Metal1": {METAL1[None]}}


def test_metal2_pin(tmp_path):
    extra = [("Metal2.drawing", db.DBox(0.1, 2.0, 1.3, 2.2)), ("Metal2.text", db.DText("B", db.DTrans(0.7, 2.1)))]
    path = _draw(tmp_path / "probe.gds", extra=extra)
    _, pins, _ = _parse(write_lef(path, CELL, {**PINS, "B": dict(direction="INPUT", use="SIGNAL")}))
    assert pins["B"]["rects"] == {"Metal2": {(0.1, 2.0, 1.3, 2.2)}}


def test_reads_back_with_klayout(probe, tmp_path):
    lef = tmp_path / f"{CELL}.lef"
    lef.write_text(write_lef(probe, CELL, PINS))
    options = db.LoadLayoutOptions()
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(TECH_LEF)]
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(lef), options)
    cell = layout.cell(CELL)
    assert cell is not None
    assert cell.dbbox() == db.DBox(0, -0.22, WIDTH, 4.0)


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


@pytest.mark.parametrize(
    "case, match",
    [
        ("no label", "no labelled metal for pin A"),
        ("label off metal", "touches no Metal1"),
        ("shorted pins", "share one Metal1 piece"),
        ("no boundary", "no prBoundary"),
        ("no cell", "is not in"),
        ("no file", "not found"),
        ("garbled", "cannot be read"),
    ],
)
def test_errors(tmp_path, case, match):
    path = tmp_path / "probe.gds"
    cell = CELL
    labels = dict(LABELS)
    if case == "no label":
        del labels["A"]
        _draw(path, labels=labels)
    elif case == "label off metal":
        labels["A"] = (0.7, 1.6)
        _draw(path, labels=labels)
    elif case == "shorted pins":
        _draw(path, extra=[("Metal1.text", db.DText("Y", db.DTrans(0.33, 1.5)))])
    elif case == "no boundary":
        _draw(path, boundary=False)
    elif case == "no cell":
        _draw(path)
        cell = "fcs_absent"
    elif case == "garbled":
        path = _garbled(tmp_path)
    with pytest.raises(LefError, match=match):
        write_lef(path, cell, PINS)


def test_aoi21_x1_against_template(template):
    """LEF of a drawn cell against numbers worked out from the template."""
    cell = topology.load("aoi21_x1", template)
    gds = built_gds("aoi21_x1")
    size, pins, _ = _parse(built_view("aoi21_x1", "lef").read_text())

    # three gate columns of 0.51 um, 0.15 um of Activ beyond the outer contacts and
    # 0.11 um to each edge make 2.05 um, five 0.48 um sites
    assert size == pytest.approx((2.4, 3.78))
    half = template.row.rail_width / 2
    assert (0, -half, 2.4, half) in pins["VSS"]["rects"]["Metal1"]
    assert (0, round(3.78 - half, 3), 2.4, round(3.78 + half, 3)) in pins["VDD"]["rects"]["Metal1"]

    # input pins are the drawn Metal1 under each label, at least the template's pin length
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("aoi21_x1")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1.drawing"]))).merged()
    for name in cell.inputs:
        rects = pins[name]["rects"]["Metal1"]
        drawn = db.Region()
        for rect in rects:
            drawn.insert(db.DBox(*rect).to_itype(layout.dbu))
        assert (drawn - metal).is_empty()
        tallest = max(rect[3] - rect[1] for rect in rects)
        assert tallest >= template.row.pin_min_length
        assert min(rect[2] - rect[0] for rect in rects) >= template.rules["M1_a"] - 1e-9


def test_pin_shape_as_overlapping_rectangles():
    """A pin bar beside a wider pad, as aoi21_x1's A1 was drawn, gives no slice narrower than the metal."""
    from fastcarrysizer import lef

    shape = db.Region()
    for box in (db.Box(725, 430, 1165, 1570), db.Box(880, 430, 1040, 1950), db.Box(880, 430, 1165, 1610)):
        shape.insert(box)
    shape.merge()
    lines = lef._geometry(list(shape.each()), 0.001, "")
    rects = [tuple(float(value) for value in line.split()[1:5]) for line in lines]
    assert min(min(right - left, top - bottom) for left, bottom, right, top in rects) >= 0.16
    covered = db.Region()
    for left, bottom, right, top in rects:
        covered.insert(db.DBox(left, bottom, right, top).to_itype(0.001))
    assert (covered.merged() ^ shape).is_empty()
