import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from fastcarrysizer import liberty, topology, verilog
from fastcarrysizer.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "liberty" / "rowcells_tt.lib"
ADDER_CASE = ROOT / "tests" / "cases" / "liberty" / "fa_slice_tt.lib"
# a column has no function of its own, and so no Liberty and no Verilog model
ROW_CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml")
                   if "function" in tomllib.loads(path.read_text()))
CI_CAPACITANCE = "      capacitance : 0.015;"

# (cell, input): rise and fall as (slew index, load index, value, when) with CI at 15 fF, nearest load above
ABOVE = {
    ("aoi21_x1", "A1"): ((0, 1, 0.075, ""), (0, 1, 0.068, "")),
    ("aoi21_x1", "A2"): ((0, 1, 0.082, ""), (0, 1, 0.072, "")),
    ("aoi21_x1", "B1"): ((0, 1, 0.091, ""), (0, 1, 0.063, "")),
    ("oai21_x1", "A1"): ((0, 1, 0.086, ""), (0, 1, 0.065, "")),
    ("oai21_x1", "A2"): ((0, 1, 0.089, ""), (0, 1, 0.067, "")),
    ("oai21_x1", "B1"): ((0, 1, 0.078, ""), (0, 1, 0.07, "")),
    ("carry_direct_x1", "A"): ((0, 1, 0.12, "B&!CI"), (0, 1, 0.117, "!B&CI")),
    ("carry_direct_x1", "B"): ((0, 1, 0.118, ""), (0, 1, 0.121, "")),
    ("carry_direct_x1", "CI"): ((0, 0, 0.07, ""), (0, 1, 0.105, "")),
}
# the same with CI at 9 fF, nearest load below; CI's cell_rise has its own index (12, 23.4, 39 fF)
BELOW = {
    ("aoi21_x1", "A1"): ((0, 0, 0.045, ""), (0, 0, 0.038, "")),
    ("aoi21_x1", "A2"): ((0, 0, 0.052, ""), (0, 0, 0.042, "")),
    ("aoi21_x1", "B1"): ((0, 0, 0.061, ""), (0, 0, 0.033, "")),
    ("oai21_x1", "A1"): ((0, 0, 0.056, ""), (0, 0, 0.035, "")),
    ("oai21_x1", "A2"): ((0, 0, 0.059, ""), (0, 0, 0.037, "")),
    ("oai21_x1", "B1"): ((0, 0, 0.048, ""), (0, 0, 0.04, "")),
    ("carry_direct_x1", "A"): ((0, 0, 0.09, "B&!CI"), (0, 0, 0.087, "!B&CI")),
    ("carry_direct_x1", "B"): ((0, 0, 0.088, ""), (0, 0, 0.091, "")),
    ("carry_direct_x1", "CI"): ((0, 0, 0.07, ""), (0, 0, 0.075, "")),
}


# fa_slice with its own CI at 33 fF, nearest the third load; the positive arc of each input is
# the slower on one edge only, so each conditional path must keep its own entry
ADDER = {
    ("A", "S", "!B&!CI|B&CI"): ("+", (0, 2, 0.161), (0, 2, 0.154)),
    ("A", "S", "!B&CI|B&!CI"): ("-", (0, 2, 0.157), (0, 2, 0.168)),
    ("B", "S", "!A&!CI|A&CI"): ("+", (0, 2, 0.171), (0, 2, 0.162)),
    ("B", "S", "!A&CI|A&!CI"): ("-", (0, 2, 0.166), (0, 2, 0.173)),
    ("CI", "S", "!A&!B|A&B"): ("+", (0, 2, 0.143), (0, 2, 0.139)),
    ("CI", "S", "!A&B|A&!B"): ("-", (0, 2, 0.147), (0, 2, 0.136)),
    ("A", "CO", ""): ("+", (0, 2, 0.181), (0, 2, 0.177)),
    ("B", "CO", ""): ("+", (0, 2, 0.179), (0, 2, 0.184)),
    ("CI", "CO", ""): ("+", (0, 2, 0.131), (0, 2, 0.128)),
}
ADDER_SPECIFY = [
    "    if (~B & ~CI | B & CI) (A +=> S) = (0.161, 0.154);",
    "    if (~B & CI | B & ~CI) (A -=> S) = (0.157, 0.168);",
    "    if (~A & ~CI | A & CI) (B +=> S) = (0.171, 0.162);",
    "    if (~A & CI | A & ~CI) (B -=> S) = (0.166, 0.173);",
    "    if (~A & ~B | A & B) (CI +=> S) = (0.143, 0.139);",
    "    if (~A & B | A & ~B) (CI -=> S) = (0.147, 0.136);",
    "    (A +=> CO) = (0.181, 0.177);",
    "    (B +=> CO) = (0.179, 0.184);",
    "    (CI +=> CO) = (0.131, 0.128);",
]


@pytest.fixture(scope="module")
def cells(template):
    return {name: topology.load(name, template) for name in ("aoi21_x1", "oai21_x1", "carry_direct_x1", "fa_slice")}


def adder_entries(cell, library):
    return {(path.source, path.output, path.condition): (path.polarity, *((delay.slew_index, delay.load_index, delay.value)
                                                                          for delay in (path.rise, path.fall)))
            for path in verilog.paths(cell, library)}


def variant(tmp_path, *replacements, case=CASE):
    text = case.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def entries(cells, library):
    return {(name, path.source): tuple((delay.slew_index, delay.load_index, delay.value, delay.arc.when)
                                       for delay in (path.rise, path.fall))
            for name, cell in cells.items() if name != "fa_slice" for path in verilog.paths(cell, library)}


# nearest load

@pytest.mark.parametrize("points, value, position", [
    ((0.001, 0.0234, 0.039), 0.009, 0), ((0.001, 0.0234, 0.039), 0.015, 1),
    ((0.039, 0.0234, 0.001), 0.009, 2), ((0.039, 0.0234, 0.001), 0.015, 1),
    ((0.001, 0.0234, 0.039), 0.5, 2), ((0.001, 0.0234, 0.039), 0.0, 0),
    ((0.25, 0.75), 0.5, 0), ((0.75, 0.25), 0.5, 0)])
def test_nearest(points, value, position):
    assert verilog.nearest(points, value) == position


# table entries of the specify delays

def test_entries_nearest_load_above(cells):
    library = liberty.read(CASE)
    assert verilog.load_pin(library) == ("carry_direct_x1", "CI")
    assert verilog.load_capacitance(library) == 0.015
    assert entries(cells, library) == ABOVE


def test_entries_nearest_load_below(cells, tmp_path):
    library = liberty.read(variant(tmp_path, (CI_CAPACITANCE, "      capacitance : 0.009;")))
    assert verilog.load_capacitance(library) == 0.009
    assert entries(cells, library) == BELOW


def test_slower_side_state_in_either_order(cells, tmp_path):
    swapped = variant(tmp_path, ('when : "B&!CI"', 'when : "first"'), ('when : "!B&CI"', 'when : "B&!CI"'),
                      ('when : "first"', 'when : "!B&CI"'))
    found = entries({"carry_direct_x1": cells["carry_direct_x1"]}, liberty.read(swapped))
    assert found[("carry_direct_x1", "A")] == ((0, 1, 0.12, "!B&CI"), (0, 1, 0.117, "B&!CI"))


def test_module_text(cells):
    text = verilog.module(cells["carry_direct_x1"], CASE)
    assert "  assign CO = (A & B) | (A & CI) | (B & CI);" in text
    block = re.search(r"(?s)\n  specify\n(.*)  endspecify\nendmodule\n", text)
    assert block[1].splitlines() == ["    (A +=> CO) = (0.12, 0.117);",
                                     "    (B +=> CO) = (0.118, 0.121);",
                                     "    (CI +=> CO) = (0.07, 0.105);"]
    assert "(A1 -=> Y) = (0.075, 0.068);" in verilog.module(cells["aoi21_x1"], CASE)


def test_mixed_senses_under_when_are_conditional(cells, tmp_path):
    library = liberty.read(variant(tmp_path, ('when : "!B&CI";\n        timing_sense : positive_unate;',
                                              'when : "!B&CI";\n        timing_sense : negative_unate;')))
    found = [(path.source, path.condition, path.polarity) for path in verilog.paths(cells["carry_direct_x1"], library)]
    assert found == [("A", "B&!CI", "+"), ("A", "!B&CI", "-"), ("B", "", "+"), ("CI", "", "+")]
    text = verilog.module(cells["carry_direct_x1"], library)
    assert "    if (B & ~CI) (A +=> CO) = (0.12, 0.11);" in text
    assert "    if (~B & CI) (A -=> CO) = (0.115, 0.117);" in text


def test_mixed_senses_without_when_have_no_polarity(cells, tmp_path):
    library = liberty.read(variant(tmp_path, ('when : "!B&CI";\n        timing_sense : positive_unate;',
                                              'timing_sense : negative_unate;')))
    senses = {path.source: path.polarity for path in verilog.paths(cells["carry_direct_x1"], library)}
    assert senses == {"A": "", "B": "+", "CI": "+"}


def test_arc_outside_the_function_is_written():
    narrower = SimpleNamespace(name="aoi21_x1", inputs=("A1", "A2", "B1"), functions={"Y": "!(A1 & A2)"})
    assert [path.source for path in verilog.paths(narrower, liberty.read(CASE))] == ["A1", "A2", "B1"]


# fa_slice

def test_adder_entries(cells):
    library = liberty.read(ADDER_CASE)
    assert verilog.load_pin(library) == ("fa_slice", "CI")
    assert verilog.load_capacitance(library) == 0.033
    assert adder_entries(cells["fa_slice"], library) == ADDER


@pytest.mark.parametrize("capacitance, load_index", [("0.0311", 1), ("0.0313", 2)])
def test_adder_load_either_side_of_the_midpoint(cells, tmp_path, capacitance, load_index):
    """23.4 and 39 fF lie 15.6 fF apart, so 31.2 fF is the last load that takes the second."""
    library = liberty.read(variant(tmp_path, ("capacitance : 0.033;", f"capacitance : {capacitance};"), case=ADDER_CASE))
    assert {entry[1][1] for entry in adder_entries(cells["fa_slice"], library).values()} == {load_index}


def test_adder_module_text(cells):
    text = verilog.module(cells["fa_slice"], ADDER_CASE)
    assert "module fa_slice (S, CO, A, B, CI);" in text
    assert "  output S, CO;\n  input A, B, CI;\n" in text
    assert "  assign S = A ^ B ^ CI;\n  assign CO = (A & B) | (A & CI) | (B & CI);\n" in text
    block = re.search(r"(?s)\n  specify\n(.*)  endspecify\nendmodule\n", text)
    assert block[1].splitlines() == ADDER_SPECIFY


def test_adder_ci_without_capacitance_fails(cells, tmp_path):
    """fa_slice is in the library, so a CI without capacitance fails rather than falling back on carry_direct_x1."""
    path = variant(tmp_path, ("      capacitance : 0.033;\n", ""), case=ADDER_CASE)
    with pytest.raises(VerilogError, match="pin CI of fa_slice has no capacitance"):
        verilog.module(cells["fa_slice"], path)


def test_adder_when_outside_the_inputs_fails(cells, tmp_path):
    path = variant(tmp_path, ('when : "!B&CI|B&!CI";', 'when : "!B&CIN|B&!CI";'), case=ADDER_CASE)
    with pytest.raises(VerilogError, match=r"the when of A to S at line \d+: CIN in '!B&CIN\|B&!CI' is not an input"):
        verilog.module(cells["fa_slice"], path)


def test_picoseconds_are_converted(cells, tmp_path):
    library = liberty.read(variant(tmp_path, ('time_unit : "1ns";', 'time_unit : "1ps";')))
    assert "(A1 -=> Y) = (7.5e-05, 6.8e-05);" in verilog.module(cells["aoi21_x1"], library)


# no module without specify

def test_no_liberty_file(cells, tmp_path):
    with pytest.raises(VerilogError, match="no Liberty at"):
        verilog.module(cells["aoi21_x1"], tmp_path / "absent.lib")


def test_default_is_the_committed_typical_liberty(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "ROOT", tmp_path)
    with pytest.raises(VerilogError, match=re.escape(f"no Liberty at {tmp_path / verilog.TYPICAL}")):
        verilog.module(cells["aoi21_x1"])


def test_cell_not_in_liberty():
    stranger = SimpleNamespace(name="nand2_x1", inputs=("A", "B"), functions={"Y": "!(A & B)"})
    with pytest.raises(VerilogError, match="no cell nand2_x1, so its Verilog would have no specify block"):
        verilog.module(stranger, CASE)


def test_garbled_liberty(cells, tmp_path):
    with pytest.raises(VerilogError, match="unterminated string"):
        verilog.module(cells["aoi21_x1"], variant(tmp_path, ('function : "!((A1&A2)|B1)";', 'function : "!(')))


@pytest.mark.parametrize("old, new, message", [
    ('        related_pin : "A2";\n', '        related_pin : "B1";\n', "no arc from A2 to Y"),
    ('        related_pin : "A2";\n', '        related_pin : "C1";\n', "from C1, which are not inputs"),
    ("cell_fall (delay_3x3) {", "cell_fell (delay_3x3) {", "has no cell_fall"),
    ("timing_type : combinational;", "timing_type : setup_rising;", "setup_rising arcs, which are not written"),
])
def test_incomplete_arcs(cells, tmp_path, old, new, message):
    path = variant(tmp_path, (old, new))
    with pytest.raises(VerilogError, match=message):
        verilog.module(cells["aoi21_x1"], path)


@pytest.mark.parametrize("old, new, message", [
    (CI_CAPACITANCE, "", "pin CI of carry_direct_x1 has no capacitance"),
    ("pin (CI)", "pin (CIN)", "no pin CI of carry_direct_x1"),
    ("cell (carry_direct_x1)", "cell (carry_other_x1)", "no pin CI of fa_slice or pin CI of carry_direct_x1"),
])
def test_no_load_pin(cells, tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        verilog.module(cells["aoi21_x1"], variant(tmp_path, (old, new)))


# the committed views against the committed typical Liberty

def written_delays(text):
    """{(source, output, when): (polarity, rise, fall)}, the when written back in Liberty's form."""
    block = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", text)
    assert block, "no specify block"
    found = {}
    for line in filter(str.strip, block[1].splitlines()):
        match = re.fullmatch(r"\s*(?:if \(([~&|\w ]+)\) )?\((\w+) ([+-]?)=> (\w+)\) = \(([-+.\deE]+), ([-+.\deE]+)\);", line)
        assert match, f"cannot read {line!r}"
        when = (match[1] or "").replace(" ", "").replace("~", "!")
        found[match[2], match[4], when] = (match[3], float(match[5]), float(match[6]))
    return found


@pytest.mark.parametrize("name", ROW_CELLS)
def test_committed_specify_entries(name):
    library = liberty.read(ROOT / verilog.TYPICAL)
    assert library.units["time_unit"] == 1e-9
    loaded = "fa_slice" if "fa_slice" in library.cells else "carry_direct_x1"
    capacitance = library.cell(loaded).pins["CI"].capacitance
    written = written_delays((ROOT / "verilog" / f"{name}.v").read_text())
    arcs = library.cell(name).arcs()
    assert {(source, output) for source, output, _ in written} == {(arc.related_pin, arc.pin) for arc in arcs}
    for (source, output, when), (polarity, rise, fall) in written.items():
        joined = [arc for arc in arcs if (arc.related_pin, arc.pin) == (source, output) and when in ("", arc.when)]
        senses = {arc.timing_sense for arc in joined}
        unate = {"positive_unate": "+", "negative_unate": "-"}.get(next(iter(senses)), "") if len(senses) == 1 else ""
        assert polarity == unate
        if when:
            assert len(joined) == 1, f"if ({when}) ({source} => {output})"
        for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
            candidates = []
            for arc in joined:
                table = arc.tables[kind]
                load_index = sorted(range(len(table.loads)), key=lambda k: (abs(table.loads[k] - capacitance), k))[0]
                candidates.append(table.entry(0, load_index))
            assert value == max(candidates), f"({source} => {output}) {kind}"
