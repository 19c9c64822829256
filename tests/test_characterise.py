import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from fastcarrysizer import characterise as char
from fastcarrysizer.characterise import CharacteriseError, Result
from fastcarrysizer.measure import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
PDK_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.fixture(scope="module")
def corners():
    return char.read_corners()


@pytest.fixture(scope="module")
def grid(corners):
    return char.kit_grid(corners["tt"].kit_liberty(PDK_ROOT))


def inverter(name, netlist=None):
    return char.Cell(name, ("A",), {"Y": "!A"}, ("A", "Y", "VDD", "VSS"), 1.0,
                     Path(netlist or CASES / f"{name}.spice"))


def aoi21():
    return char.Cell("aoi21_x1", ("A1", "A2", "B1"), {"Y": "!((A1 & A2) | B1)"},
                     ("A1", "A2", "B1", "Y", "VDD", "VSS"), 9.072, Path("aoi21_x1.spice"))


# corners, grid and cells

def test_corner_names(corners):
    assert corners["tt"].library == "fastcarry_tt_1p20V_25C"
    assert corners["ss"].library == "fastcarry_ss_1p08V_125C"
    assert corners["ss"].kit_liberty("/kit").name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_header_follows_the_corner(corners):
    tt, ss = (char.header_lines(corners[name], "/kit") for name in ("tt", "ss"))
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in tt[0]
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in tt)
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in ss)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in ss)
    assert tt[-3:] == [".option seed=1", ".temp 25", ".param vdd=1.2"]
    assert ss[-2:] == [".temp 125", ".param vdd=1.08"]


def test_kit_grid(grid):
    assert grid.slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert grid.loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert grid.extremes == [(0, 0), (6, 6)]
    assert len(grid.points) == 49


def test_garbled_kit_index_fails():
    with pytest.raises(CharacteriseError, match="no index_2"):
        char.kit_grid(CASES / "kit_without_index.lib")


def test_cells_come_from_the_makefile(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("PY := python\nCELLS := aoi21_x1 nand4_x1\n")
    assert char.listed_cells(makefile) == ["aoi21_x1", "nand4_x1"]
    assert "carry_direct_x1" in char.listed_cells(tmp_path / "none")


def test_netlist_without_a_port_fails(tmp_path):
    (tmp_path / "cells" / "aoi21_x1").mkdir(parents=True)
    (tmp_path / "cells" / "aoi21_x1" / "cell.toml").write_text((ROOT / "cells/aoi21_x1/cell.toml").read_text())
    (tmp_path / "aoi21_x1.spice").write_text(".subckt aoi21_x1 A1 A2 Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no port B1"):
        char.load_cell("aoi21_x1", tmp_path, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        char.load_cell("aoi21_x1", tmp_path)


# arcs and side states

def test_arcs_of_aoi21():
    found = {arc.pin: arc for arc in char.arcs(aoi21())}
    assert {arc.sense for arc in found.values()} == {"negative_unate"}
    assert [case.label for case in found["A1"].cases] == ["a1_r_a21b10", "a1_f_a21b10"]
    assert len(found["B1"].cases) == 6
    assert [case.label for case in found["B1"].by_edge("rise")] == ["b1_f_a10a20", "b1_f_a10a21", "b1_f_a11a20"]


def test_senses_from_the_function():
    carry = char.Cell("carry", ("A", "B", "CI"), {"CO": "(A & B) | (A & CI) | (B & CI)"}, (), 1.0, Path("x"))
    assert {arc.sense for arc in char.arcs(carry)} == {"positive_unate"}
    xor = char.Cell("xor", ("A", "B"), {"Y": "(A & !B) | (!A & B)"}, (), 1.0, Path("x"))
    assert {arc.sense for arc in char.arcs(xor)} == {"non_unate"}


@pytest.mark.parametrize("small, large, chosen", [
    ({"s1": 2.0, "s2": 1.0}, {"s1": 5.0, "s2": 4.0}, ["s1"]),
    ({"s1": 1.0, "s2": 2.0}, {"s1": 4.0, "s2": 5.0}, ["s2"]),
    ({"s1": 2.0, "s2": 1.0}, {"s1": 4.0, "s2": 5.0}, ["s1", "s2"]),
    ({"s1": 1.0, "s2": 2.0}, {"s1": 5.0, "s2": 4.0}, ["s2", "s1"]),
])
def test_side_state_choice(small, large, chosen):
    assert char.chosen_states(small, large) == chosen


def test_side_states_must_match():
    with pytest.raises(CharacteriseError):
        char.chosen_states({"s1": 1.0}, {"s2": 1.0})


@pytest.mark.parametrize("first, second", [([[1, 5]], [[2, 4]]), ([[2, 4]], [[1, 5]])])
def test_slowest_point_by_point(first, second):
    assert char.slowest([first, second]) == [[2, 5]]


class Scripted:
    """A stand-in for simulate: each case's delay is a * slew + b * load, with (a, b) from its own script."""

    def __init__(self, scripts):
        self.scripts = scripts
        self.runs = []

    def __call__(self, cell, corner, cases, settings, folder, pdk_root):
        self.runs.append(([case.label for case in cases], len(settings)))
        found = {}
        for (number, case), (at, (slew, load)) in itertools.product(enumerate(cases), enumerate(settings)):
            a, b = self.scripts[case.label]
            found[number, at] = Result(a * slew + b * load, slew, 0.0, 0.0)
        return found


def test_sweep_of_one_state_where_the_extremes_agree(grid, corners):
    arc = next(arc for arc in char.arcs(aoi21()) if arc.pin == "B1")
    scripts = {case.label: (1.0, 1.0) for case in arc.cases}
    scripts["b1_f_a11a20"] = (2.0, 2.0)
    scripts["b1_r_a10a21"] = (1.5, 1.5)
    run = Scripted(scripts)
    tables = char.characterise_arc(aoi21(), corners["tt"], arc, grid, "unused", PDK_ROOT, run)
    assert run.runs[0] == ([case.label for case in arc.cases], 2)
    assert run.runs[1] == (["b1_f_a11a20", "b1_r_a10a21"], 49)
    assert tables.swept == {"rise": ["b1_f_a11a20"], "fall": ["b1_r_a10a21"]}
    assert tables.delay["rise"][6][6] == pytest.approx(2.0 * (2.5074e-9 + 0.3e-12))
    assert tables.delay["fall"][0][0] == pytest.approx(1.5 * (18.6e-12 + 1e-15))


@pytest.mark.parametrize("light, heavy", [("b1_f_a10a20", "b1_f_a11a20"), ("b1_f_a11a20", "b1_f_a10a20")])
def test_full_grid_sweep_of_both_where_the_extremes_disagree(grid, corners, light, heavy):
    arc = next(arc for arc in char.arcs(aoi21()) if arc.pin == "B1")
    scripts = {case.label: (0.0, 0.0) for case in arc.cases}
    # the first is the slower at the smallest point, the second at the largest
    scripts[light] = (1.0, 0.0)
    scripts[heavy] = (0.0, 1.2e4)
    run = Scripted(scripts)
    tables = char.characterise_arc(aoi21(), corners["tt"], arc, grid, "unused", PDK_ROOT, run)
    assert tables.swept["rise"] == [light, heavy]
    assert run.runs[1][0][:2] == [light, heavy]
    assert run.runs[1][1] == 49
    for row, column in ((0, 0), (6, 6), (3, 4), (6, 0), (0, 6)):
        slew, load = grid.slews[row] * 1e-9, grid.loads[column] * 1e-12
        assert tables.delay["rise"][row][column] == pytest.approx(max(slew, 1.2e4 * load))
    assert tables.delay["rise"][0][0] == pytest.approx(18.6e-12)
    assert tables.delay["rise"][6][6] == pytest.approx(1.2e4 * 0.3e-12)


# transients

def test_stop_and_step_scale_with_slew_and_load():
    stop, step = char.span(18.6e-12, 1e-15)
    assert stop == pytest.approx(10e-12 + 31e-12 + 600e-12 + 40e-12)
    assert step == pytest.approx(stop / 200)
    slower, _ = char.span(2.5074e-9, 1e-15)
    heavier, _ = char.span(18.6e-12, 300e-15)
    assert slower - stop == pytest.approx((2.5074e-9 - 18.6e-12) / 0.6)
    assert heavier - stop == pytest.approx(299 * 40e-12)


def test_deck_ramps_and_runs_each_point(corners):
    cell = aoi21()
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[0]
    text, names = char.transient_deck(cell, corners["tt"], [case], [(18.6e-12, 1e-15), (2.5074e-9, 300e-15)], "/kit", "t")
    assert "vin_0 a1_0 0 pwl(0 0 1e-11 0 4.1e-11 1.2)" in text
    assert "va2_0 a2_0 0 1.2" in text and "vb1_0 b1_0 0 0" in text
    stop, step = char.span(2.5074e-9, 300e-15)
    assert f"tran {step:.4g} {stop:.6g} 0 {step:.4g}" in text
    assert "alter cload_y_0 = 3e-13" in text
    assert "meas tran t50_0_1 when v(y_0)=0.6 fall=last" in text
    assert {"t20_0_1", "t80_0_1", "qdd_0_1", "vend_0_1"} <= set(names)


def log_for(names, values):
    return "\n".join(f"{name} = {values.get(name, values.get(name.split('_')[0]))}" for name in names)


def test_figures_from_a_run(corners):
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[1]
    assert (case.rising, case.output_edge) == (False, "rise")
    settings = [(60e-12, 10e-15)]
    _, names = char.transient_deck(cell, corner, [case], settings, "/kit", "t")
    stop, step = char.span(*settings[0])
    values = {"vend": 1.19, "t50": 200e-12, "t20": 150e-12, "t80": 260e-12, "qdd": -20e-15, "idd": -1e-9,
              "qin": 3e-15, "iin": 0.0}
    found = char.results(log_for(names, values), names, cell, corner, [case], settings, "here")[0, 0]
    # ramp of 100 ps from 10 ps: its middle is at 60 ps
    assert found.delay == pytest.approx(140e-12)
    assert found.slew == pytest.approx(110e-12)
    window = stop - step / 2 - 10e-12
    assert found.energy == pytest.approx(1.2 * (20e-15 - 1e-9 * window) - 10e-15 * 1.44)
    assert found.charge == pytest.approx(-3e-15)


def test_garbled_figure_fails(corners):
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[0]
    _, names = char.transient_deck(cell, corner, [case], [(60e-12, 10e-15)], "/kit", "t")
    values = {"vend": 0.0, "t50": "2.0e-1O", "t20": 1e-10, "t80": 1e-10, "qdd": 0, "idd": 0, "qin": 0, "iin": 0}
    with pytest.raises(CharacteriseError, match="t50_0_0 = '2.0e-1O' is not a number"):
        char.results(log_for(names, values), names, cell, corner, [case], [(60e-12, 10e-15)], "here")


def test_missing_figure_fails(corners):
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[0]
    _, names = char.transient_deck(cell, corner, [case], [(60e-12, 10e-15)], "/kit", "t")
    text = log_for([name for name in names if not name.startswith("t80")], {"vend": 0.0, "t50": 1e-10, "t20": 1e-10,
                                                                           "qdd": 0, "idd": 0, "qin": 0, "iin": 0})
    with pytest.raises(CharacteriseError, match="no line 't80_0_0 = number'"):
        char.results(text, names, cell, corner, [case], [(60e-12, 10e-15)], "here")


# ngspice runs that must fail

def test_output_that_never_switches_fails(tmp_path, corners, grid):
    cell = inverter("stuck_x1")
    arc, = char.arcs(cell)
    with pytest.raises(CharacteriseError, match=r"measure t50_0_0 \(a_r_none at slew 18\.6 ps, load 1 fF\).* and 9 more failed"):
        char.characterise_arc(cell, corners["tt"], arc, grid, tmp_path, PDK_ROOT)


def test_output_that_does_not_settle_fails(tmp_path, corners, grid):
    cell = inverter("slow_x1")
    arc, = char.arcs(cell)
    with pytest.raises(CharacteriseError, match=r"Y of case a_r_none is 0\.1\d\d V .* slew 18\.6 ps, load 1 fF.* not settled"):
        char.characterise_arc(cell, corners["tt"], arc, grid, tmp_path, PDK_ROOT)


def test_ngspice_error_fails(tmp_path, corners, grid):
    cell = inverter("broken_x1")
    arc, = char.arcs(cell)
    with pytest.raises(CharacteriseError, match="broken_x1 at tt: ngspice: "):
        char.characterise_arc(cell, corners["tt"], arc, grid, tmp_path, PDK_ROOT)


def test_failed_cell_stops_the_library(tmp_path):
    for folder in ("spec", "cells/stuck_x1", "lef"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "spec" / "fastcarry.limits.toml").write_text((ROOT / "spec/fastcarry.limits.toml").read_text())
    (tmp_path / "cells" / "stuck_x1" / "cell.toml").write_text('inputs = ["A"]\n[function]\nY = "!A"\n')
    (tmp_path / "lef" / "stuck_x1.lef").write_text("MACRO stuck_x1\n  SIZE 1.44 BY 3.78 ;\nEND stuck_x1\n")
    with pytest.raises(CharacteriseError, match=r"stuck_x1 at tt \(.*\): measure .* failed"):
        char.characterise(["stuck_x1"], ["tt"], tmp_path / "lib", 1, CASES, tmp_path / "work", tmp_path)
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_fails_on_the_command_line(capsys):
    assert char.main(["aoi21_x1", "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# the written library

def test_library_reads_in_opensta_without_warning(tmp_path, corners, grid):
    cell = aoi21()
    rows = [[1e-10 + row * 1e-11 + column * 1e-12 for column in range(7)] for row in range(7)]
    timing = []
    for arc in char.arcs(cell):
        edges = ("rise", "fall")
        timing.append(char.ArcTables(arc, dict.fromkeys(edges, rows), dict.fromkeys(edges, rows),
                                     dict.fromkeys(edges, rows), {}))
    hidden = {pin: [("!A2", {"rise": [1e-15] * 7, "fall": [2e-15] * 7})] for pin in cell.inputs}
    pins = char.PinTables({pin: {"rise": 2e-15, "fall": 3e-15} for pin in cell.inputs}, hidden)
    leakage = {"!A1&!A2&!B1": 1e-10, "A1&A2&B1": 3e-10}
    text = char.library_text(corners["tt"], grid, [(cell, timing, pins, leakage)])
    assert "cell_leakage_power : 200;" in text
    assert "capacitance : 0.0025;" in text
    assert text.count("cell_rise (TIMING_DELAY_7x7ds1)") == 3
    path = tmp_path / "one.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_splash", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert "CELLS 1" in output
    assert not re.search(r"(?i)warning|error", output), output


# second simulation: a plain deck, written apart from the characteriser

PLAIN = """carry_direct_x1 CI to CO at tt, A and B at 01 and at 10
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
vdd vdd 0 1.2
vlow low 0 0
vhigh high 0 1.2
vup ci_up 0 pwl(0 0 100p 0 {end_ps}p 1.2)
vdown ci_down 0 pwl(0 1.2 100p 1.2 {end_ps}p 0)
xr01 low high ci_up co_r01 vdd 0 carry_direct_x1
xr10 high low ci_up co_r10 vdd 0 carry_direct_x1
xf01 low high ci_down co_f01 vdd 0 carry_direct_x1
xf10 high low ci_down co_f10 vdd 0 carry_direct_x1
cr01 co_r01 0 {load}
cr10 co_r10 0 {load}
cf01 co_f01 0 {load}
cf10 co_f10 0 {load}
.option method=gear reltol=1e-4
.tran 0.1p 1.5n 0 0.5p
.meas tran rise01 trig v(ci_up) val=0.6 rise=1 targ v(co_r01) val=0.6 rise=1
.meas tran rise10 trig v(ci_up) val=0.6 rise=1 targ v(co_r10) val=0.6 rise=1
.meas tran fall01 trig v(ci_down) val=0.6 fall=1 targ v(co_f01) val=0.6 fall=1
.meas tran fall10 trig v(ci_down) val=0.6 fall=1 targ v(co_f10) val=0.6 fall=1
.end
"""


def committed_entry(cell, related, kind, row, column):
    text = (ROOT / "lib" / "fastcarry_tt_1p20V_25C.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    timing = body[body.index(f'related_pin : "{related}"'):]
    table = timing[timing.index(f"{kind} ("):]
    rows = re.search(r"values \(([^;]*)\);", table)[1]
    return float(re.findall(r'"([^"]*)"', rows)[row].split(",")[column]) * 1e-9


def test_carry_delay_against_a_plain_deck(tmp_path):
    """CI to CO of carry_direct_x1 at 18.6 ps and the middle load, 64.8 fF, where rise and fall differ by 30 ps."""
    netlist = ROOT / "build" / "extracted" / "carry_direct_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run signoff extract (make liberty) first"
    deck = tmp_path / "plain.sp"
    deck.write_text(PLAIN.format(models=MODELS, netlist=netlist, end_ps=100 + 18.6 / 0.6, load="64.8f"))
    log = run_ngspice(deck, tmp_path)
    found = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in ("rise01", "rise10", "fall01", "fall10")}
    rise, fall = max(found["rise01"], found["rise10"]), max(found["fall01"], found["fall10"])

    table_rise = committed_entry("carry_direct_x1", "CI", "cell_rise", 0, 3)
    table_fall = committed_entry("carry_direct_x1", "CI", "cell_fall", 0, 3)
    tolerance = 0.01
    assert abs(fall - rise) > 4 * tolerance * rise
    assert table_rise == pytest.approx(rise, rel=tolerance)
    assert table_fall == pytest.approx(fall, rel=tolerance)
