import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from fastcarrysizer import characterise as char
from fastcarrysizer import liberty
from fastcarrysizer.characterise import CharacteriseError, Result
from fastcarrysizer.measure import run_ngspice

from conftest import extracted_netlist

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


def full_adder():
    return char.Cell("fa_slice", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
                     ("A", "B", "CI", "S", "CO", "VDD", "VSS"), 80.8704, CASES / "fa_slice.spice")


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
    assert grid.extremes == [(0, 0), (0, 6), (6, 0), (6, 6)]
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
    assert {arc.when for arc in char.arcs(carry)} == {""}
    xor = char.Cell("xor", ("A", "B"), {"Y": "(A & !B) | (!A & B)"}, (), 1.0, Path("x"))
    assert [(arc.pin, arc.sense, arc.when) for arc in char.arcs(xor)] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]


def test_arcs_of_the_full_adder():
    found = char.arcs(full_adder())
    assert [(arc.pin, arc.output, arc.sense, arc.when) for arc in found] == [
        ("A", "S", "positive_unate", "!B&!CI|B&CI"), ("A", "S", "negative_unate", "!B&CI|B&!CI"),
        ("B", "S", "positive_unate", "!A&!CI|A&CI"), ("B", "S", "negative_unate", "!A&CI|A&!CI"),
        ("CI", "S", "positive_unate", "!A&!B|A&B"), ("CI", "S", "negative_unate", "!A&B|A&!B"),
        ("A", "CO", "positive_unate", ""), ("B", "CO", "positive_unate", ""), ("CI", "CO", "positive_unate", "")]
    by_key = {arc.key: arc for arc in found}
    positive, negative = by_key["A", "S", "positive_unate"], by_key["A", "S", "negative_unate"]
    assert [case.label for case in positive.by_edge("rise")] == ["a_r_b0ci0", "a_r_b1ci1"]
    assert [case.label for case in negative.by_edge("rise")] == ["a_f_b0ci1", "a_f_b1ci0"]
    assert [case.label for case in by_key["CI", "CO", "positive_unate"].by_edge("fall")] == ["ci_f_a0b1", "ci_f_a1b0"]
    # the when of each arc allows exactly its own side states
    for arc in found:
        allowed = {case.side for case in arc.cases}
        for levels in itertools.product((0, 1), repeat=2):
            side = tuple(zip([name for name in ("A", "B", "CI") if name != arc.pin], levels))
            text = arc.when.replace("!", " not ").replace("&", " and ").replace("|", " or ") or "True"
            assert eval(text, {}, dict(side)) == (not arc.when or side in allowed), (arc.key, side)


def test_every_input_edge_once():
    adder = char.input_edges(full_adder())
    assert len(adder) == len({case.event for case in adder}) == 24
    # S switches on every edge, so every edge is a case of S
    assert {case.output for case in adder} == {"S"} and all(case.switches for case in adder)
    row = char.input_edges(aoi21())
    assert len(row) == 24
    assert sum(case.switches for case in row) == 10


@pytest.mark.parametrize("points, chosen", [
    ([{"s1": 2.0, "s2": 1.0}, {"s1": 5.0, "s2": 4.0}], ["s1"]),
    ([{"s1": 1.0, "s2": 2.0}, {"s1": 4.0, "s2": 5.0}], ["s2"]),
    ([{"s1": 2.0, "s2": 1.0}, {"s1": 4.0, "s2": 5.0}], ["s1", "s2"]),
    ([{"s1": 1.0, "s2": 2.0}, {"s1": 5.0, "s2": 4.0}], ["s2", "s1"]),
    # the greater at one point of four only
    ([{"s1": 2.0, "s2": 1.0}, {"s1": 3.0, "s2": 1.0}, {"s1": 3.0, "s2": 4.0}, {"s1": 5.0, "s2": 4.0}], ["s1", "s2"]),
    ([{"s1": 1.0, "s2": 2.0}, {"s1": 1.0, "s2": 3.0}, {"s1": 4.0, "s2": 3.0}, {"s1": 4.0, "s2": 5.0}], ["s2", "s1"]),
    ([{"s1": 1.0, "s2": 2.0, "s3": 3.0}, {"s1": 3.0, "s2": 2.0, "s3": 1.0}], ["s3", "s1"]),
])
def test_side_state_choice(points, chosen):
    assert char.chosen_states(points) == chosen


@pytest.mark.parametrize("points", [[], [{}], [{"s1": 1.0}, {"s2": 1.0}], [{"s1": 1.0, "s2": 2.0}, {"s1": 1.0}]])
def test_side_states_must_match(points):
    with pytest.raises(CharacteriseError):
        char.chosen_states(points)


@pytest.mark.parametrize("first, second", [([[1, 5]], [[2, 4]]), ([[2, 4]], [[1, 5]])])
def test_slowest_point_by_point(first, second):
    assert char.slowest([first, second]) == [[2, 5]]


class Scripted:
    """A stand-in for simulate: each output's delay is a * slew + b * load, with (a, b) from the script
    of (case label, output), else of the case label, else (1, 1). Each output's slew and the edge's
    energy are the same sum with (a, b) from slews and energies by case label, else the delay (of the
    case's own output for the energy). A point settles in the settling time that windows gives for
    (case label, setting number), else in the one it was asked for."""

    def __init__(self, scripts, windows=None, slews=None, energies=None):
        self.scripts = scripts
        self.windows = windows or {}
        self.slews = slews or {}
        self.energies = energies or {}
        self.runs = []
        self.settles = []

    def __call__(self, cell, corner, cases, settings, folder, pdk_root, settle=char.SETTLE):
        self.runs.append(([case.label for case in cases], len(settings)))
        self.settles.append(settle)
        found = {}
        for (number, case), (at, (slew, load)) in itertools.product(enumerate(cases), enumerate(settings)):
            delays = {}
            for output, (before, after) in char.case_outputs(cell, case).items():
                if before != after:
                    a, b = self.scripts.get((case.label, output), self.scripts.get(case.label, (1.0, 1.0)))
                    delays[output] = a * slew + b * load
            slews = dict(delays)
            if case.label in self.slews:
                a, b = self.slews[case.label]
                slews = dict.fromkeys(delays, a * slew + b * load)
            energy = delays.get(case.output, 0.0)
            if case.label in self.energies:
                a, b = self.energies[case.label]
                energy = a * slew + b * load
            found[number, at] = Result(delays, slews, energy, 0.0,
                                       max(settle, self.windows.get((case.label, at), settle)))
        return found


def sweeps(run):
    return [labels for labels, settings in run.runs if settings == 49]


def arc_tables(found, *key):
    return next(tables for tables in found if tables.arc.key == key)


def test_sweep_of_one_state_where_the_extremes_agree(grid, corners):
    arc = next(arc for arc in char.arcs(aoi21()) if arc.pin == "B1")
    scripts = {case.label: (1.0, 1.0) for case in arc.cases}
    scripts["b1_f_a11a20"] = (2.0, 2.0)
    scripts["b1_r_a10a21"] = (1.5, 1.5)
    run = Scripted(scripts)
    tables = arc_tables(char.characterise_timing(aoi21(), corners["tt"], grid, "unused", PDK_ROOT, run), "B1", "Y", "negative_unate")
    assert run.runs[:3] == [(["a1_r_a21b10", "a1_f_a21b10"], 4), (["a2_r_a11b10", "a2_f_a11b10"], 4),
                            ([case.label for case in arc.cases], 4)]
    assert ["b1_f_a11a20"] in sweeps(run) and ["b1_r_a10a21"] in sweeps(run)
    assert all(len(labels) == 1 for labels in sweeps(run))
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
    tables = arc_tables(char.characterise_timing(aoi21(), corners["tt"], grid, "unused", PDK_ROOT, run), "B1", "Y", "negative_unate")
    assert tables.swept["rise"] == [light, heavy]
    assert [light] in sweeps(run) and [heavy] in sweeps(run)
    for row, column in ((0, 0), (6, 6), (3, 4), (6, 0), (0, 6)):
        slew, load = grid.slews[row] * 1e-9, grid.loads[column] * 1e-12
        assert tables.delay["rise"][row][column] == pytest.approx(max(slew, 1.2e4 * load))
    assert tables.delay["rise"][0][0] == pytest.approx(18.6e-12)
    assert tables.delay["rise"][6][6] == pytest.approx(1.2e4 * 0.3e-12)


@pytest.mark.parametrize("usual, other", [("b1_f_a10a20", "b1_f_a11a20"), ("b1_f_a11a20", "b1_f_a10a20")])
@pytest.mark.parametrize("point, late", [((6, 0), (1.1, 0.0)), ((0, 6), (0.0, 2e4))])
@pytest.mark.parametrize("figure", ["delay", "slew", "energy"])
def test_side_state_greatest_at_one_corner_only(grid, corners, figure, point, late, usual, other):
    """usual has the greatest delay, slew and energy everywhere but at one corner of the grid, where other
    has the greatest of one figure. Both are swept, and only that figure's table takes other there."""
    scripted = {name: {usual: (1.0, 1.2e4), other: (0.5, 0.5e4)} for name in ("delay", "slew", "energy")}
    scripted[figure][other] = late
    run = Scripted(scripted["delay"], slews=scripted["slew"], energies=scripted["energy"])
    tables = arc_tables(char.characterise_timing(aoi21(), corners["tt"], grid, "unused", PDK_ROOT, run),
                        "B1", "Y", "negative_unate")
    assert tables.swept["rise"] == [usual, other]
    assert [other] in sweeps(run)

    def value(script, row, column):
        a, b = script
        return a * grid.slews[row] * 1e-9 + b * grid.loads[column] * 1e-12

    found = {"delay": tables.delay["rise"], "slew": tables.slew["rise"], "energy": tables.energy["rise"]}
    for name, table in found.items():
        for row, column in grid.extremes + [(3, 3), (1, 5)]:
            expected = max(value(scripted[name][usual], row, column), value(scripted[name][other], row, column))
            assert table[row][column] == pytest.approx(expected), (name, row, column)
        expected = late if name == figure else scripted[name][usual]
        assert table[point[0]][point[1]] == pytest.approx(value(expected, *point)), name


@pytest.mark.parametrize("slow, fast", [("a_r_b0ci1", "a_r_b1ci0"), ("a_r_b1ci0", "a_r_b0ci1")])
def test_slowest_side_state_of_each_sense(grid, corners, slow, fast):
    """A to S falls in two side states (B ^ CI); the slower one makes the table of the negative arc alone."""
    scripts = {(slow, "S"): (2.0, 2.0), (fast, "S"): (1.5, 1.5),
               # slower still, but S rises there, under the other when
               ("a_r_b0ci0", "S"): (3.0, 3.0), ("a_r_b1ci1", "S"): (3.0, 3.0),
               # CO of the same edges, with the order turned round
               (slow, "CO"): (0.5, 0.5), (fast, "CO"): (0.7, 0.7)}
    run = Scripted(scripts)
    found = char.characterise_timing(full_adder(), corners["tt"], grid, "unused", PDK_ROOT, run)
    negative = arc_tables(found, "A", "S", "negative_unate")
    assert negative.swept["fall"] == [slow]
    assert negative.delay["fall"][6][6] == pytest.approx(2.0 * (2.5074e-9 + 0.3e-12))
    positive = arc_tables(found, "A", "S", "positive_unate")
    assert positive.delay["rise"][0][0] == pytest.approx(3.0 * (18.6e-12 + 1e-15))
    assert positive.delay["fall"][0][0] == pytest.approx(18.6e-12 + 1e-15)
    carry = arc_tables(found, "A", "CO", "positive_unate")
    # the energy of an edge follows the delay of S here, so the carry arc sweeps slow for its energy table
    assert carry.swept["rise"] == [fast, slow]
    assert carry.delay["rise"][0][0] == pytest.approx(0.7 * (18.6e-12 + 1e-15))
    assert carry.energy["rise"][0][0] == pytest.approx(2.0 * (18.6e-12 + 1e-15))
    # one transient serves both outputs of an edge that two arcs choose
    assert negative.swept["rise"] == arc_tables(found, "A", "CO", "positive_unate").swept["fall"] == ["a_f_b0ci1"]
    assert sum(labels == ["a_f_b0ci1"] for labels in sweeps(run)) == 1
    assert len(sweeps(run)) == len({tuple(labels) for labels in sweeps(run)})
    assert [settings for _, settings in run.runs[:3]] == [4, 4, 4]
    assert all(len(labels) == 8 for labels, _ in run.runs[:3])


@pytest.mark.parametrize("small, large", [(1200e-12, 600e-12), (600e-12, 1200e-12), (1200e-12, 2400e-12),
                                          (2400e-12, 1200e-12)])
def test_first_window_follows_the_extremes(grid, corners, small, large):
    """b1_f_a11a20 settled in a longer run at the least or the largest grid point or both; the sweep of
    b1_r_a10a21 settled in the first."""
    arc = next(arc for arc in char.arcs(aoi21()) if arc.pin == "B1")
    scripts = {case.label: (1.0, 1.0) for case in arc.cases}
    scripts["b1_f_a11a20"] = (2.0, 2.0)
    scripts["b1_r_a10a21"] = (1.5, 1.5)
    run = Scripted(scripts, {("b1_f_a11a20", 0): small, ("b1_f_a11a20", 3): large})
    char.characterise_timing(aoi21(), corners["tt"], grid, "unused", PDK_ROOT, run)
    first = {tuple(labels): settle for (labels, settings), settle in zip(run.runs, run.settles) if settings == 49}
    assert first[("b1_f_a11a20",)] == max(small, large)
    assert first[("b1_r_a10a21",)] == 600e-12
    assert all(settle == 600e-12 for (_, settings), settle in zip(run.runs, run.settles) if settings == 4)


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
    values = {"vend": 1.19, "t50": 200e-12, "t20": 150e-12, "t80": 260e-12, "qdd": -20e-15, "idd": -1e-9, "iddearly": -1e-9,
              "qin": 3e-15, "iin": 0.0}
    found = char.results(log_for(names, values), names, cell, corner, [case], settings, "here")[0, 0]
    # ramp of 100 ps from 10 ps: its middle is at 60 ps
    assert found.delay == pytest.approx({"Y": 140e-12})
    assert found.slew == pytest.approx({"Y": 110e-12})
    window = stop - step / 2 - 10e-12
    assert found.energy == pytest.approx(1.2 * (20e-15 - 1e-9 * window) - 10e-15 * 1.44)
    assert found.charge == pytest.approx(-3e-15)


@pytest.mark.parametrize("move, settled", [(0.0, True), (0.99, True), (1.01, False), (1000.0, False)])
def test_supply_current_must_settle(corners, move, settled):
    # move is the current's move over the last tenth of the run, in parts of the 5% of the edge's
    # energy that it may account for over the whole run
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[1]
    settings = [(60e-12, 10e-15)]
    _, names = char.transient_deck(cell, corner, [case], settings, "/kit", "t")
    stop, step = char.span(*settings[0])
    window = stop - step / 2 - 10e-12
    late = -1e-9
    energy = 1.2 * (20e-15 - 1e-9 * window)
    early = late - move * 0.05 * energy / (window * 1.2)
    values = {"vend": 1.19, "t50": 200e-12, "t20": 150e-12, "t80": 260e-12, "qdd": -20e-15, "idd": late,
              "iddearly": early, "qin": 3e-15, "iin": 0.0}
    if settled:
        char.results(log_for(names, values), names, cell, corner, [case], settings, "here")
    else:
        with pytest.raises(char.Unsettled, match="supply current"):
            char.results(log_for(names, values), names, cell, corner, [case], settings, "here")


def test_garbled_figure_fails(corners):
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[0]
    _, names = char.transient_deck(cell, corner, [case], [(60e-12, 10e-15)], "/kit", "t")
    values = {"vend": 0.0, "t50": "2.0e-1O", "t20": 1e-10, "t80": 1e-10, "qdd": 0, "idd": 0, "iddearly": 0, "qin": 0,
              "iin": 0}
    with pytest.raises(CharacteriseError, match="t50_0_0 = '2.0e-1O' is not a number"):
        char.results(log_for(names, values), names, cell, corner, [case], [(60e-12, 10e-15)], "here")


def test_missing_figure_fails(corners):
    cell, corner = aoi21(), corners["tt"]
    case = next(arc for arc in char.arcs(cell) if arc.pin == "A1").cases[0]
    _, names = char.transient_deck(cell, corner, [case], [(60e-12, 10e-15)], "/kit", "t")
    text = log_for([name for name in names if not name.startswith("t80")], {"vend": 0.0, "t50": 1e-10, "t20": 1e-10,
                                                                           "qdd": 0, "idd": 0, "iddearly": 0,
                                                                           "qin": 0, "iin": 0})
    with pytest.raises(CharacteriseError, match="no line 't80_0_0 = number'"):
        char.results(text, names, cell, corner, [case], [(60e-12, 10e-15)], "here")


def adder_case(label):
    return next(case for case in char.input_edges(full_adder()) if case.label == label)


def adder_figures(case, settings, values):
    cell, corner = full_adder(), char.read_corners()["tt"]
    _, names = char.transient_deck(cell, corner, [case], settings, "/kit", "t")
    return char.results("\n".join(f"{name} = {values[name.rsplit('_', 2)[0]]}" for name in names), names, cell,
                        corner, [case], settings, "here")[0, 0]


def test_deck_measures_both_outputs(corners):
    cell = full_adder()
    text, names = char.transient_deck(cell, corners["tt"], [adder_case("a_r_b1ci0")], [(60e-12, 10e-15)], "/kit", "t")
    assert "meas tran t50_0_0 when v(s_0)=0.6 fall=last" in text
    assert "meas tran t50_co_0_0 when v(co_0)=0.6 rise=last" in text
    assert "alter cload_co_0 = 1e-14" in text and "alter cload_s_0 = 1e-14" in text
    # CO stays low when A rises with B and CI low: its level is read, its edge is not
    _, quiet = char.transient_deck(cell, corners["tt"], [adder_case("a_r_b0ci0")], [(60e-12, 10e-15)], "/kit", "t")
    assert "vend_co_0_0" in quiet and "t50_co_0_0" not in quiet


ADDER_RUN = {"t50": 200e-12, "t20": 150e-12, "t80": 260e-12, "t50_co": 230e-12, "t20_co": 190e-12, "t80_co": 270e-12,
             "qdd": -40e-15, "idd": 0.0, "iddearly": 0.0, "qin": 3e-15, "iin": 0.0}


def test_edge_that_switches_both_outputs():
    """A rises with B high and CI low: S falls and CO rises, and the energy is shared between them."""
    settings = [(60e-12, 10e-15)]
    found = adder_figures(adder_case("a_r_b1ci0"), settings, ADDER_RUN | {"vend": 0.01, "vend_co": 1.19})
    assert found.delay == pytest.approx({"S": 140e-12, "CO": 170e-12})
    assert found.slew == pytest.approx({"S": 110e-12, "CO": 80e-12})
    # 1.2 V * 40 fC from the supply, less the 10 fF * (1.2 V)^2 of CO's load, over two outputs
    assert found.energy == pytest.approx((48e-15 - 14.4e-15) / 2)


def test_edge_that_switches_one_output():
    """A rises with B and CI low: S rises and CO stays low, so S has the whole energy less its own load."""
    found = adder_figures(adder_case("a_r_b0ci0"), [(60e-12, 10e-15)], ADDER_RUN | {"vend": 1.19, "vend_co": 0.01})
    assert set(found.delay) == {"S"}
    assert found.energy == pytest.approx(48e-15 - 14.4e-15)


@pytest.mark.parametrize("level, fails", [(0.061, True), (0.059, False)])
def test_other_output_must_settle(level, fails):
    """The limit is 5% of VDD (60 mV): CO, which the case does not time, ends just past it and just within it."""
    values = ADDER_RUN | {"vend": 1.19, "vend_co": level}
    if fails:
        with pytest.raises(CharacteriseError, match=r"CO of case a_r_b0ci0 is 0\.061 V .* has not settled"):
            adder_figures(adder_case("a_r_b0ci0"), [(60e-12, 10e-15)], values)
    else:
        assert adder_figures(adder_case("a_r_b0ci0"), [(60e-12, 10e-15)], values).delay


def test_missing_edge_of_the_other_output_fails():
    case = adder_case("a_r_b1ci0")
    cell, corner = full_adder(), char.read_corners()["tt"]
    _, names = char.transient_deck(cell, corner, [case], [(60e-12, 10e-15)], "/kit", "t")
    values = ADDER_RUN | {"vend": 0.01, "vend_co": 1.19}
    text = "\n".join(f"{name} = {values[name.rsplit('_', 2)[0]]}" for name in names if name != "t80_co_0_0")
    with pytest.raises(CharacteriseError, match="no line 't80_co_0_0 = number'"):
        char.results(text, names, cell, corner, [case], [(60e-12, 10e-15)], "here")


# ngspice runs that must fail

def test_output_that_never_switches_fails(tmp_path, corners, grid):
    cell = inverter("stuck_x1")
    with pytest.raises(CharacteriseError, match=r"measure t50_0_0 \(a_r_none at slew 18\.6 ps, load 1 fF\).* and 21 more failed"):
        char.characterise_timing(cell, corners["tt"], grid, tmp_path, PDK_ROOT)


@pytest.mark.parametrize("name, runs", [("slow_x1", 2), ("late_x1", 3)])
def test_slow_output_settles_in_a_longer_run(tmp_path, corners, grid, name, runs):
    """The settling time doubles from 600 ps at each run; late_x1 needs the last of the three. The largest
    grid point settles in the first run, so only the smallest runs again."""
    cell = inverter(name)
    extremes = [char.seconds(grid, 0, 0), char.seconds(grid, 6, 6)]
    found = char.simulate(cell, corners["tt"], char.input_edges(cell), extremes, tmp_path, PDK_ROOT)
    assert found[0, 0].delay["Y"] > 0
    assert [found[number, 0].settle for number in (0, 1)] == [600e-12 * 2 ** (runs - 1)] * 2
    assert [found[number, 1].settle for number in (0, 1)] == [600e-12] * 2
    decks = ["run.sp", "run2.sp", "run3.sp"][:runs]
    assert sorted(path.name for path in tmp_path.glob("run*.sp")) == decks
    last = (tmp_path / decks[-1]).read_text()
    assert f"tran {char.span(*extremes[0], 600e-12 * 2 ** (runs - 1))[1]:.4g} " in last
    for deck in decks[1:]:
        assert len(re.findall(r"(?m)^tran ", (tmp_path / deck).read_text())) == 1


@pytest.mark.parametrize("name, settle", [("quick_x1", 600e-12), ("slow_x1", 1200e-12)])
def test_sweep_starts_with_the_window_of_its_extremes(tmp_path, corners, grid, name, settle):
    """slow_x1 needs a second run at the smallest grid point, so its sweeps start there and run once."""
    cell = inverter(name)
    char.characterise_timing(cell, corners["tt"], grid, tmp_path, PDK_ROOT)
    for label in ("a_r_none", "a_f_none"):
        folder = tmp_path / "sweep" / label
        assert sorted(path.name for path in folder.glob("run*.sp")) == ["run.sp"]
        assert f"tran {char.span(*char.seconds(grid, 0, 0), settle)[1]:.4g} " in (folder / "run.sp").read_text()


RISING = {"vend": 1.19, "t50": 200e-12, "t20": 150e-12, "t80": 260e-12, "qdd": -20e-15, "idd": -1e-9,
          "iddearly": -1e-9, "qin": 3e-15, "iin": 0.0}


class Printed:
    """A stand-in for run_ngspice that prints every measure of a deck with the figures of RISING, each as
    lines gives it for (deck name, measure name, figure): a figure, None for no line, or "failed" for
    ngspice's line of a failed measure."""

    def __init__(self, lines=lambda deck, name, figure: figure):
        self.lines = lines
        self.decks = {}

    def __call__(self, deck, folder):
        text = Path(deck).read_text()
        self.decks[Path(deck).name] = text
        printed = []
        for name in re.findall(r"(?m)^meas tran (\S+)", text):
            figure = self.lines(Path(deck).name, name, RISING[name.split("_")[0]])
            if figure == "failed":
                printed.append(f"Error: measure {name} failed")
            elif figure is not None:
                printed.append(f"{name} = {figure}")
        return "\n".join(printed) + "\n"


def rising_cases():
    """Y of aoi21_x1 rising on A1 and on B1."""
    return [next(case for case in char.input_edges(aoi21()) if case.label == label)
            for label in ("a1_f_a21b10", "b1_f_a10a20")]


TWO_POINTS = [(60e-12, 10e-15), (2.5074e-9, 300e-15)]


def test_only_the_unsettled_point_runs_again(tmp_path, corners, monkeypatch):
    def lines(deck, name, figure):
        return 0.5 if deck == "run.sp" and name == "vend_0_1" else figure

    printed = Printed(lines)
    monkeypatch.setattr(char, "run_ngspice", printed)
    found = char.simulate(aoi21(), corners["tt"], rising_cases()[:1], TWO_POINTS, tmp_path, "/kit")
    assert sorted(printed.decks) == ["run.sp", "run2.sp"]
    rerun = printed.decks["run2.sp"]
    assert len(re.findall(r"(?m)^tran ", rerun)) == 1
    assert f"tran {char.span(*TWO_POINTS[1], 1200e-12)[1]:.4g} " in rerun
    assert (found[0, 0].settle, found[0, 1].settle) == (600e-12, 1200e-12)
    assert found[0, 1].delay["Y"] == pytest.approx(200e-12 - (10e-12 + 2.5074e-9 / 0.6 / 2))


def test_settled_points_keep_their_first_figures(tmp_path, corners, monkeypatch):
    """A1 is off its rail at the first setting and B1's supply current still moves at the second, so both
    cases run again at both settings. The two points that had settled keep the figures of the first run."""
    def lines(deck, name, figure):
        if deck == "run.sp" and name == "vend_0_0":
            return 0.5
        if deck == "run.sp" and name == "iddearly_1_1":
            return -1e-6
        return figure * 1.1 if deck == "run2.sp" and name.startswith("t50") else figure

    printed = Printed(lines)
    monkeypatch.setattr(char, "run_ngspice", printed)
    found = char.simulate(aoi21(), corners["tt"], rising_cases(), TWO_POINTS, tmp_path, "/kit")
    assert len(re.findall(r"(?m)^tran ", printed.decks["run2.sp"])) == 2
    assert {point: result.settle for point, result in found.items()} == {
        (0, 0): 1200e-12, (1, 0): 600e-12, (0, 1): 600e-12, (1, 1): 1200e-12}
    middle = 10e-12 + 60e-12 / 0.6 / 2
    assert found[1, 0].delay["Y"] == pytest.approx(200e-12 - middle)
    assert found[0, 0].delay["Y"] == pytest.approx(220e-12 - middle)


@pytest.mark.parametrize("failed", [False, True])
def test_point_unsettled_after_the_last_run_fails(tmp_path, corners, monkeypatch, failed):
    """The second setting is off its rail, or its delay measure fails, in every run. From run2.sp on it is
    alone in the deck, as point 0."""
    def lines(deck, name, figure):
        if name == ("vend_0_1" if deck == "run.sp" else "vend_0_0") and not failed:
            return 0.5
        if name == ("t50_0_1" if deck == "run.sp" else "t50_0_0") and failed:
            return "failed"
        return figure

    printed = Printed(lines)
    monkeypatch.setattr(char, "run_ngspice", printed)
    reason = r"measure t50_0_0 \(a1_f_a21b10 at slew 2507 ps, load 300 fF\) failed" if failed else \
        r"Y of case a1_f_a21b10 is 0\.500 V .* slew 2507 ps, load 300 fF"
    with pytest.raises(char.Unsettled, match=rf"run3\.log, settling time 2400 ps\): {reason}"):
        char.simulate(aoi21(), corners["tt"], rising_cases()[:1], TWO_POINTS, tmp_path, "/kit")
    assert sorted(printed.decks) == ["run.sp", "run2.sp", "run3.sp"]
    assert all(len(re.findall(r"(?m)^tran ", printed.decks[deck])) == 1 for deck in ("run2.sp", "run3.sp"))


@pytest.mark.parametrize("deck, figure, reason", [
    ("run.sp", "2.0e-1O", "t50_0_0 = '2.0e-1O' is not a number"),
    ("run2.sp", "2.0e-1O", "t50_0_0 = '2.0e-1O' is not a number"),
    ("run.sp", None, "no line 't50_0_0 = number'"),
    ("run2.sp", None, "no line 't50_0_0 = number'"),
])
def test_garbled_or_missing_figure_fails_without_a_rerun(tmp_path, corners, monkeypatch, deck, figure, reason):
    """The second setting is off its rail in the first run, so run2.sp holds it alone, as t50_0_0."""
    def lines(name_of_deck, name, value):
        if name_of_deck == "run.sp" and name == "vend_0_1":
            return 0.5
        return figure if (name_of_deck, name) == (deck, "t50_0_0") else value

    printed = Printed(lines)
    monkeypatch.setattr(char, "run_ngspice", printed)
    with pytest.raises(CharacteriseError, match=re.escape(reason)) as raised:
        char.simulate(aoi21(), corners["tt"], rising_cases()[:1], TWO_POINTS, tmp_path, "/kit")
    assert not isinstance(raised.value, char.Unsettled)
    assert sorted(printed.decks) == ["run.sp", "run2.sp"][:1 + (deck == "run2.sp")]


def test_output_that_does_not_settle_fails(tmp_path, corners, grid):
    cell = inverter("sluggish_x1")
    with pytest.raises(CharacteriseError, match=r"run3\.log, settling time 2400 ps\): Y of case a_r_none is 0\.0[78]\d V .* "
                                                 r"slew 18\.6 ps, load 1 fF.* not settled"):
        char.characterise_timing(cell, corners["tt"], grid, tmp_path, PDK_ROOT)


def test_ngspice_error_fails(tmp_path, corners, grid):
    cell = inverter("broken_x1")
    with pytest.raises(CharacteriseError, match="broken_x1 at tt: ngspice: "):
        char.characterise_timing(cell, corners["tt"], grid, tmp_path, PDK_ROOT)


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

def sta_read(path):
    script = Path(path).with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_splash", str(script)], capture_output=True, text=True)
    return done.stdout + done.stderr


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
    output = sta_read(path)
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
    netlist = extracted_netlist("carry_direct_x1")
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


# fa_slice on its CDL netlist and a small grid, written apart from the characteriser

SMALL = char.Grid((0.0186, 0.0966), (0.001, 0.0648))


pytestmark = pytest.mark.shared_fixtures("small_library")


@pytest.fixture(scope="module")
def small_library(tmp_path_factory):
    """fa_slice characterised at tt on a 2 by 2 grid, with the LEF of the case folder."""
    root = tmp_path_factory.mktemp("adder")
    for folder in ("spec", "cells/fa_slice", "lef"):
        (root / folder).mkdir(parents=True)
    (root / "spec" / "fastcarry.limits.toml").write_text((ROOT / "spec/fastcarry.limits.toml").read_text())
    (root / "cells" / "fa_slice" / "cell.toml").write_text((ROOT / "cells/fa_slice/cell.toml").read_text())
    (root / "lef" / "fa_slice.lef").write_text((CASES / "fa_slice.lef").read_text())
    # one ngspice run at a time, because pytest-xdist already keeps every processor busy
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(char, "kit_grid", lambda path: SMALL)
        written, = char.characterise(["fa_slice"], ["tt"], root / "lib", 1, CASES, root / "work", root, log=lambda text: None)
    return written


def test_adder_library(small_library):
    output = sta_read(small_library)
    assert "CELLS 1" in output
    assert not re.search(r"(?i)warning|error", output), output
    cell = liberty.read(small_library).cell("fa_slice")
    assert cell.area == pytest.approx(18.72 * 4.32, rel=1e-5)
    assert (cell.pins["S"].function, cell.pins["CO"].function) == ("A^B^CI", "(A&B)|(A&CI)|(B&CI)")
    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in cell.arcs("S")] == [
        ("A", "positive_unate", "!B&!CI|B&CI"), ("A", "negative_unate", "!B&CI|B&!CI"),
        ("B", "positive_unate", "!A&!CI|A&CI"), ("B", "negative_unate", "!A&CI|A&!CI"),
        ("CI", "positive_unate", "!A&!B|A&B"), ("CI", "negative_unate", "!A&B|A&!B")]
    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in cell.arcs("CO")] == [
        ("A", "positive_unate", ""), ("B", "positive_unate", ""), ("CI", "positive_unate", "")]
    assert [(power.related_pin, power.when) for power in cell.pins["S"].power][:2] == [("A", "!B&!CI|B&CI"), ("A", "!B&CI|B&!CI")]
    assert len(cell.leakage_states) == 8
    # every edge switches S, so no input has energy of its own
    assert all(not cell.pins[pin].power and cell.pins[pin].capacitance > 0 for pin in ("A", "B", "CI"))


ADDER_PLAIN = """fa_slice A to S and CO at tt, every side state, both edges
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
vdd vdd 0 1.2
vlow low 0 0
vhigh high 0 1.2
vup a_up 0 pwl(0 0 100p 0 {end_ps}p 1.2)
vdown a_down 0 pwl(0 1.2 100p 1.2 {end_ps}p 0)
{instances}
.option method=gear reltol=1e-4
.tran 0.1p 1.5n 0 0.5p
{measures}
.end
"""


def test_adder_delay_against_a_plain_deck(small_library, tmp_path):
    """A to S of both senses and A to CO at 18.6 ps and 1 fF on S and CO, against one deck of every side state."""
    instances, measures = [], []
    for (b, ci), (edge, source) in itertools.product(itertools.product((0, 1), repeat=2), (("rise", "up"), ("fall", "down"))):
        tag = f"{source}{b}{ci}"
        levels = " ".join("high" if level else "low" for level in (b, ci))
        instances += [f"x{tag} a_{source} {levels} s_{tag} co_{tag} vdd 0 fa_slice", f"cs{tag} s_{tag} 0 1f",
                      f"cc{tag} co_{tag} 0 1f"]
        s_edge = edge if b == ci else {"rise": "fall", "fall": "rise"}[edge]
        measures.append(f".meas tran s_{tag} trig v(a_{source}) val=0.6 {edge}=1 targ v(s_{tag}) val=0.6 {s_edge}=1")
        if b != ci:
            measures.append(f".meas tran co_{tag} trig v(a_{source}) val=0.6 {edge}=1 targ v(co_{tag}) val=0.6 {edge}=1")
    deck = tmp_path / "plain.sp"
    deck.write_text(ADDER_PLAIN.format(models=MODELS, netlist=CASES / "fa_slice.spice", end_ps=100 + 18.6 / 0.6,
                                       instances="\n".join(instances), measures="\n".join(measures)))
    log = run_ngspice(deck, tmp_path)
    found = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in
             (measure.split()[2] for measure in measures)}
    plain = {("positive_unate", "cell_rise"): max(found["s_up00"], found["s_up11"]),
             ("positive_unate", "cell_fall"): max(found["s_down00"], found["s_down11"]),
             ("negative_unate", "cell_rise"): max(found["s_down01"], found["s_down10"]),
             ("negative_unate", "cell_fall"): max(found["s_up01"], found["s_up10"]),
             ("carry", "cell_rise"): max(found["co_up01"], found["co_up10"]),
             ("carry", "cell_fall"): max(found["co_down01"], found["co_down10"])}

    cell = liberty.read(small_library).cell("fa_slice")
    tables = {(arc.timing_sense if arc.pin == "S" else "carry", kind): arc.tables[kind].entry(0, 0) * 1e-9
              for arc in cell.arcs() if arc.related_pin == "A" for kind in ("cell_rise", "cell_fall")}
    tolerance = 0.01
    # a table swapped between the edges of an arc, or between the two senses, would miss by over 4 tolerances
    for first, second in [(("positive_unate", "cell_rise"), ("positive_unate", "cell_fall")),
                          (("negative_unate", "cell_rise"), ("negative_unate", "cell_fall")),
                          (("carry", "cell_rise"), ("carry", "cell_fall")),
                          (("positive_unate", "cell_rise"), ("negative_unate", "cell_rise")),
                          (("positive_unate", "cell_fall"), ("negative_unate", "cell_fall"))]:
        assert abs(plain[first] - plain[second]) > 4 * tolerance * max(plain[first], plain[second]), plain
    for key, value in plain.items():
        assert tables[key] == pytest.approx(value, rel=tolerance), key
