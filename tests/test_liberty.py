import os
from pathlib import Path

import pytest

from fastcarrysizer import liberty
from fastcarrysizer.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
CASE = CASES / "rowcells_tt.lib"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


@pytest.fixture(scope="module")
def case():
    return liberty.read(CASE)


@pytest.fixture(scope="module")
def kit():
    return liberty.read(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib")


def arc(library, cell, source, output, when=""):
    found = [arc for arc in library.cell(cell).arcs(output) if arc.related_pin == source and arc.when == when]
    assert len(found) == 1
    return found[0]


# our own case

def test_library_header(case):
    assert case.name == "fastcarry_case_tt"
    assert case.units == {"time_unit": 1e-9, "voltage_unit": 1.0, "current_unit": 1e-6,
                          "leakage_power_unit": 1e-12, "pulling_resistance_unit": 1e3,
                          "capacitive_load_unit": 1e-12}
    assert case.energy_unit == 1e-12
    assert case.thresholds["input_threshold_pct_rise"] == 50
    assert case.thresholds["slew_lower_threshold_pct_fall"] == 20
    assert case.thresholds["slew_upper_threshold_pct_rise"] == 80
    assert (case.voltage, case.temperature) == (1.2, 25)
    assert set(case.cells) == {"aoi21_x1", "oai21_x1", "carry_direct_x1"}


def test_cell_and_pins(case):
    cell = case.cell("aoi21_x1")
    assert cell.area == 6.3504
    assert cell.leakage == 95.5
    assert cell.leakage_states == [("!A1&!A2&!B1", 80.5), ("A1&A2&!B1", 120.25), ("!A1&!A2&B1", 101.0)]
    assert {name: pin.direction for name, pin in cell.pins.items()} == {
        "A1": "input", "A2": "input", "B1": "input", "Y": "output"}
    assert cell.pins["B1"].capacitance == 0.0024
    assert cell.pins["Y"].function == "!((A1&A2)|B1)"
    assert cell.pins["Y"].max_capacitance == 0.3
    with pytest.raises(LibertyError, match="no cell nand2_x1"):
        case.cell("nand2_x1")


def test_arcs(case):
    found = arc(case, "aoi21_x1", "B1", "Y")
    assert (found.timing_sense, found.timing_type) == ("negative_unate", "combinational")
    assert set(found.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    rise = found.tables["cell_rise"]
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert rise.indices == ((0.0186, 0.174, 0.6408), (0.001, 0.0234, 0.039))
    assert rise.values[2] == (0.161, 0.191, 0.221)
    sides = [arc.when for arc in case.cell("carry_direct_x1").arcs("CO") if arc.related_pin == "A"]
    assert sides == ["B&!CI", "!B&CI"]


def test_table_index_overrides_template(case):
    table = arc(case, "carry_direct_x1", "CI", "CO").tables["cell_rise"]
    assert table.loads == (0.012, 0.0234, 0.039)
    assert arc(case, "carry_direct_x1", "CI", "CO").tables["cell_fall"].loads == (0.001, 0.0234, 0.039)


def test_internal_power(case):
    output = case.cell("aoi21_x1").pins["Y"].power
    assert [(power.related_pin, sorted(power.tables)) for power in output] == [("A1", ["fall_power", "rise_power"])]
    assert output[0].tables["rise_power"].entry(2, 1) == 0.0049
    passive = case.cell("aoi21_x1").pins["A1"].power[0]
    assert passive.related_pin == ""
    assert passive.tables["fall_power"].entry(1) == 0.0003


def test_two_outputs():
    cell = liberty.read(CASES / "fa_slice_tt.lib").cell("fa_slice")
    assert [name for name, pin in cell.pins.items() if pin.direction == "output"] == ["S", "CO"]
    assert (cell.pins["S"].function, cell.pins["CO"].function) == ("A^B^CI", "(A&B)|(A&CI)|(B&CI)")
    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in cell.arcs("S")][:2] == [
        ("A", "positive_unate", "!B&!CI|B&CI"), ("A", "negative_unate", "!B&CI|B&!CI")]
    assert len(cell.arcs("S")) == 6 and len(cell.arcs("CO")) == 3 and len(cell.arcs()) == 9
    assert {arc.pin for arc in cell.arcs("CO")} == {"CO"}
    negative = arc(liberty.read(CASES / "fa_slice_tt.lib"), "fa_slice", "A", "S", "!B&CI|B&!CI")
    assert negative.tables["cell_fall"].entry(0, 2) == 0.168
    power, = cell.pins["S"].power
    assert (power.related_pin, power.when) == ("A", "!B&CI|B&!CI")
    assert cell.pins["CO"].power == []


def test_output_twice_is_refused(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text((CASES / "fa_slice_tt.lib").read_text().replace("pin (CO)", "pin (S)"))
    with pytest.raises(LibertyError, match="pin S of fa_slice appears twice"):
        liberty.read(path)


# table positions and interpolation

@pytest.mark.parametrize("cell, template", [("aoi21_x1", "delay_3x3"), ("oai21_x1", "delay_3x3_load_first")])
def test_entry_follows_the_variable_order(case, cell, template):
    table = arc(case, cell, "A1", "Y").tables["cell_rise"]
    base = {"aoi21_x1": 0.045, "oai21_x1": 0.056}[cell]
    assert table.template == template
    assert table.slews == (0.0186, 0.174, 0.6408)
    assert table.loads == (0.001, 0.0234, 0.039)
    assert table.entry(2, 0) == pytest.approx(base + 0.1)
    assert table.entry(0, 2) == pytest.approx(base + 0.06)
    assert table.lookup(0.6408, 0.001) == pytest.approx(base + 0.1)
    assert table.lookup(0.0186, 0.039) == pytest.approx(base + 0.06)


def test_at_reads_the_written_order(case):
    aoi = arc(case, "aoi21_x1", "A1", "Y").tables["cell_rise"]
    oai = arc(case, "oai21_x1", "A1", "Y").tables["cell_rise"]
    assert aoi.at(0, 1) == 0.075
    assert oai.at(0, 1) == 0.106
    assert oai.entry(1, 0) == 0.106


def test_bilinear(case):
    table = arc(case, "aoi21_x1", "A1", "Y").tables["cell_rise"]
    slew = (0.0186 + 0.174) / 2
    load = (0.0234 + 0.039) / 2
    assert table.lookup(slew, 0.0234) == pytest.approx((0.075 + 0.125) / 2)
    assert table.lookup(0.174, load) == pytest.approx((0.125 + 0.155) / 2)
    assert table.lookup(slew, load) == pytest.approx((0.075 + 0.105 + 0.125 + 0.155) / 4)
    quarter = 0.0186 + (0.174 - 0.0186) / 4
    assert table.lookup(quarter, 0.001) == pytest.approx(0.045 + 0.05 / 4)


def test_lookup_one_axis(case):
    table = case.cell("aoi21_x1").pins["A1"].power[0].tables["rise_power"]
    assert table.lookup((0.174 + 0.6408) / 2) == pytest.approx(0.0007)


@pytest.mark.parametrize("slew, load", [(0.01, 0.01), (0.7, 0.01), (0.1, 0.0005), (0.1, 0.05)])
def test_lookup_outside_the_grid(case, slew, load):
    table = arc(case, "aoi21_x1", "A1", "Y").tables["cell_rise"]
    with pytest.raises(LibertyError, match="outside"):
        table.lookup(slew, load)


def test_extrapolation_continues_the_edge(case):
    table = arc(case, "aoi21_x1", "A1", "Y").tables["cell_rise"]
    load = 0.039 + (0.039 - 0.0234)
    assert table.lookup(0.0186, load, extrapolate=True) == pytest.approx(0.105 + 0.03)


def test_slowest_and_fastest_entries(case):
    table = arc(case, "carry_direct_x1", "B", "CO").tables["cell_fall"]
    assert (table.minimum(), table.maximum()) == (0.091, 0.251)


# the kit's Liberty, read in place

def test_kit_cells(kit):
    assert kit.units["time_unit"] == 1e-9
    assert kit.units["capacitive_load_unit"] == 1e-12
    assert (kit.voltage, kit.temperature) == (1.2, 25)
    assert len(kit.cells) == 84
    a21oi = kit.cell("sg13g2_a21oi_1")
    assert a21oi.area == 9.072
    assert a21oi.leakage == 114.477
    assert len(a21oi.leakage_states) == 8
    assert a21oi.pins["A1"].capacitance == 0.00301392
    assert a21oi.pins["Y"].function == "!((A1*A2)+B1)"
    rise = arc(kit, "sg13g2_a21oi_1", "A1", "Y").tables["cell_rise"]
    assert rise.entry(0, 0) == 0.0469064
    assert rise.entry(6, 1) == 0.610371
    assert rise.lookup(0.0186, 0.001) == 0.0469064
    energy = [power for power in a21oi.pins["Y"].power if power.related_pin == "A1"][0]
    assert energy.tables["rise_power"].entry(0, 0) == 0.00445114
    o21ai = kit.cell("sg13g2_o21ai_1")
    assert {arc.related_pin for arc in o21ai.arcs("Y")} == {"A1", "A2", "B1"}
    assert {arc.timing_sense for arc in o21ai.arcs("Y")} == {"negative_unate"}


def test_kit_conditional_arcs(kit):
    sides = [arc.when for arc in kit.cell("sg13g2_a21o_1").arcs("X") if arc.related_pin == "A1"]
    assert "!B1" in sides


def test_kit_slow_corner():
    slow = liberty.read(KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib")
    assert (slow.voltage, slow.temperature) == (1.08, 125)
    assert "sg13g2_o21ai_1" in slow.cells


# garbled files

GARBLED = [
    ("missing semicolon", "    area : 6.3504;\n    cell_leakage_power : 95.5;",
     "    area : 6.3504\n    cell_leakage_power : 95.5;", r":51: unexpected ':' in attribute area"),
    ("unterminated string", 'function : "!((A1&A2)|B1)";', 'function : "!((A1&A2)|B1);', "unterminated string"),
    ("unterminated comment", "/* oai21_x1 uses this one: load first */", "/* oai21_x1 uses this one",
     "unterminated comment"),
    ("short row", '"0.0450, 0.0750, 0.1050"', '"0.0450, 0.0750"', "3 rows of \\[2, 3\\] values"),
    ("extra row", '"0.1450, 0.1750, 0.2050" \\', '"0.1450, 0.1750, 0.2050", "0.3, 0.3, 0.3" \\', "4 rows"),
    ("word in a table", '"0.0950, 0.1250, 0.1550"', '"0.0950, 0.12x50, 0.1550"', "not a number: '0.12x50'"),
    ("nan in a table", '"0.0950, 0.1250, 0.1550"', '"0.0950, nan, 0.1550"', "not a number: 'nan'"),
    ("empty value", '"0.0950, 0.1250, 0.1550"', '"0.0950, , 0.1550"', "not a number: ''"),
    ("unknown template", "cell_rise (delay_3x3) {\n          values", "cell_rise (delay_4x4) {\n          values",
     "unknown template 'delay_4x4'"),
    ("index not increasing", 'index_2 ("0.012, 0.0234, 0.039")', 'index_2 ("0.0234, 0.012, 0.039")',
     "does not increase"),
    ("no related pin", '        related_pin : "B1";\n', "", "no related_pin"),
    ("no direction", '    pin (A2) {\n      direction : "input";\n', "    pin (A2) {\n", "pin A2 has no direction"),
    ("area not a number", "area : 12.7008;", "area : big;", "area is not a number"),
    ("unit", 'time_unit : "1ns";', 'time_unit : "1 parsec";', "cannot read the unit"),
    ("stray brace", "  default_operating_conditions : typical;\n",
     "  default_operating_conditions : typical;\n  }\n", "text after the library group"),
    ("cell twice", "cell (oai21_x1)", "cell (aoi21_x1)", "cell aoi21_x1 appears twice"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_is_refused(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message) as raised:
        liberty.read(path)
    assert str(path) in str(raised.value)


def test_truncated_file_is_refused(tmp_path):
    path = tmp_path / "truncated.lib"
    text = CASE.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError, match="unexpected end of file"):
        liberty.read(path)


@pytest.mark.parametrize("text, message", [("", "empty file"), ("cell (x) { }", "expected 'library'"),
                                           ("library (x) { area : 1; ", "end of file in library")])
def test_not_a_library(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.loads(text)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "absent.lib")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(LibertyError, match="not text"):
        liberty.read(path)


@pytest.mark.parametrize("text, base, value", [("1ns", "s", 1e-9), ("1ps", "s", 1e-12), ("10ps", "s", 1e-11),
                                               ("1ff", "f", 1e-15), ("1pf", "f", 1e-12), ("1kohm", "ohm", 1e3),
                                               ("1mW", "w", 1e-3)])
def test_units(text, base, value):
    assert liberty.unit(text, base, "case") == pytest.approx(value)


@pytest.mark.parametrize("text, base", [("1xs", "s"), ("ns", "v"), ("1..2ns", "s")])
def test_bad_units(text, base):
    with pytest.raises(LibertyError):
        liberty.unit(text, base, "case")
