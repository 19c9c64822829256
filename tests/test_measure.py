import os
import re
import shutil
from pathlib import Path

import pytest

from fastcarrysizer import measure
from fastcarrysizer.measure import PATTERNS, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


class Scripted:
    """Crossings whose A to CI gap follows a script, one entry a pass, whatever the source delays."""

    def __init__(self, gaps, delays=None, sides=None):
        self.gaps = gaps
        self.delays = delays or {}
        self.sides = sides or {}
        self.runs = []

    def __call__(self, chains, number):
        self.runs.append([chain.name for chain in chains])
        found = {}
        for chain in chains:
            if chain.name in self.sides:
                found[chain.name] = {"ci": 500.0, "co": 500.0 + self.sides[chain.name]}
                continue
            pattern = chain.name[1:]
            gaps = self.gaps.get(pattern, self.gaps.get("*"))
            gap = gaps[min(number, len(gaps) - 1)]
            found[chain.name] = {"a": 300.0, "b": 300.0, "ci": 300.0 + gap,
                                 "co": 300.0 + gap / 3 + self.delays.get(pattern, 150.0)}
        return found


class Chained:
    """Pins that arrive after a fixed latency from their sources, where CI's latency grows with A's delay
    (the Miller charge of the gate that switches with it), and `jitter` that moves A's pin each pass."""

    def __init__(self, miller, jitter=0.0):
        self.miller = miller
        self.jitter = jitter

    def __call__(self, chains, number):
        found = {}
        for chain in chains:
            a, b, ci = chain.delays
            found[chain.name] = {"a": a + 50.0 + self.jitter * (-1) ** number, "b": b + 50.0,
                                 "ci": ci + 250.0 + self.miller * a}
            found[chain.name]["co"] = max(found[chain.name][pin] for pin in chain.switching) + 150.0
        return found


SIDES = {"ci_rise_ab01": 160.0, "ci_rise_ab10": 150.0, "ci_fall_ab01": 190.0, "ci_fall_ab10": 200.0}


def calibrated(simulate):
    return simulate([measure.pattern_chain(pattern) for pattern in PATTERNS], 0)


# alignment

def test_alignment_converges_in_passes():
    crossings, passes = measure.align(Chained(0.15), calibrated(Chained(0.15)))
    assert passes == {pattern: 3 for pattern in PATTERNS}
    assert all(measure.misalignment(crossings[pattern]) <= 1.0 for pattern in PATTERNS)


def test_skewed_source_that_cannot_align_fails():
    simulate = Chained(0.15, jitter=1.5)
    with pytest.raises(MeasureError, match=r"did not align within 1 ps after 4 passes: 000 3\.00 ps"):
        measure.align(simulate, calibrated(simulate))


def test_slow_alignment_fails_after_four_passes():
    simulate = Chained(0.5)
    with pytest.raises(MeasureError, match="did not align"):
        measure.align(simulate, calibrated(simulate))


@pytest.mark.parametrize("last, passes", [(0.99, 4), (1.0, 4), (1.01, None)])
def test_tolerance_at_the_fourth_pass(last, passes):
    simulate = Scripted({"*": [200.0, 0.5], "011": [200.0, 13.2, 5.0, 2.5, last]}, sides=SIDES)
    if passes is None:
        with pytest.raises(MeasureError, match="011 1.01 ps"):
            measure.carry_cell(simulate)
        return
    figures = measure.carry_cell(simulate)
    assert figures["passes_011"] == passes
    assert figures["passes_000"] == 1
    assert figures["misalign_011_ps"] == pytest.approx(last)


def test_converged_patterns_are_not_simulated_again():
    simulate = Scripted({"*": [200.0, 0.5], "110": [200.0, 3.0, 0.4]}, sides=SIDES)
    figures = measure.carry_cell(simulate)
    assert simulate.runs[1] == [f"p{pattern}" for pattern in PATTERNS]
    assert simulate.runs[2] == ["p110"]
    assert len(simulate.runs) == 3
    assert figures["passes_110"] == 2 and figures["passes_000"] == 1


def test_next_delays_hold_back_the_early_pins():
    delays = measure.next_delays({"a": 0.0, "b": 0.0, "ci": 0.0}, {"a": 50.0, "b": 60.0, "ci": 250.0})
    assert delays == {"a": 200.0, "b": 190.0, "ci": 0.0}
    delays = measure.next_delays({"a": 200.0, "b": 190.0, "ci": 0.0}, {"a": 250.0, "b": 250.0, "ci": 280.0})
    assert delays == {"a": 230.0, "b": 220.0, "ci": 0.0}


# figures

@pytest.mark.parametrize("sides, rise, fall", [
    (SIDES, 160.0, 200.0),
    ({"ci_rise_ab01": 150.0, "ci_rise_ab10": 160.0, "ci_fall_ab01": 200.0, "ci_fall_ab10": 190.0}, 160.0, 200.0),
])
def test_slower_side_state_in_both_orders(sides, rise, fall):
    figures = measure.carry_cell(Scripted({"*": [200.0, 0.0]}, sides=sides))
    assert figures["ci_co_rise_ps"] == pytest.approx(rise)
    assert figures["ci_co_fall_ps"] == pytest.approx(fall)


@pytest.mark.parametrize("rise, fall, skew", [(110.0, 100.0, 100 * 10 / 105), (100.0, 110.0, -100 * 10 / 105)])
def test_skew_sign_in_both_orders(rise, fall, skew):
    sides = {"ci_rise_ab01": rise, "ci_rise_ab10": rise - 5, "ci_fall_ab01": fall - 5, "ci_fall_ab10": fall}
    figures = measure.carry_cell(Scripted({"*": [200.0, 0.0]}, sides=sides))
    assert figures["cout_skew_pct"] == pytest.approx(skew)
    assert figures["cout_mismatch_pct"] == pytest.approx(abs(skew))
    assert measure.skew_pct(rise, fall) == pytest.approx(skew)


@pytest.mark.parametrize("slow", ["000", "111"])
def test_spread_from_unequal_delays_in_both_orders(slow):
    fast = "111" if slow == "000" else "000"
    delays = {pattern: 150.0 for pattern in PATTERNS} | {slow: 180.0, fast: 120.0}
    figures = measure.carry_cell(Scripted({"*": [200.0, 0.0]}, delays=delays, sides=SIDES))
    assert figures["cout_spread_pct"] == pytest.approx(100 * 60 / 150)
    assert figures[f"d_{slow}_ps"] == pytest.approx(180.0)
    assert measure.spread_pct([120.0, 180.0]) == measure.spread_pct([180.0, 120.0])


def test_pattern_delay_starts_at_the_common_crossing():
    figures = measure.carry_cell(Scripted({"*": [200.0, 0.9]}, sides=SIDES))
    assert figures["d_000_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("delays, sides, words", [
    ({"101": -5.0}, SIDES, "pattern 101"),
    ({}, SIDES | {"ci_fall_ab10": -3.0}, "ci_fall_ab10"),
])
def test_carry_before_its_inputs_fails(delays, sides, words):
    with pytest.raises(MeasureError, match=f"CO crossed before its inputs in {words}"):
        measure.carry_cell(Scripted({"*": [200.0, 0.0]}, delays=delays, sides=sides))


# reading ngspice output

def test_figures_read():
    text = "Doing analysis at TEMP = 25.000000\np000_a              =  4.257270e-10\np000_co = 6.2e-10 targ= 1\n"
    assert measure.read_figures(text, ["p000_a", "p000_co"]) == {"p000_a": 4.25727e-10, "p000_co": 6.2e-10}


@pytest.mark.parametrize("text, words", [
    ("p000_a = 4.2.5e-10\n", "not a number"),
    ("p000_a = nan\n", "not finite"),
    ("p000_a =\n", "not a number"),
    ("p000_a = 1e-10\np000_a = 2e-10\n", "printed 2 times"),
    ("p000_b = 1e-10\n", "no line 'p000_a = number'"),
    ("Error: measure  p000_a  when(WHEN) : out of interval\n .meas tran p000_a when v(a)=0.6 rise=1 failed!\n",
     "measure p000_a failed"),
])
def test_garbled_or_missing_figure_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        measure.read_figures(text, ["p000_a"])


@pytest.mark.parametrize("text", ["96..6p", "", "p", "p96", "1e999"])
def test_garbled_number_fails(text):
    with pytest.raises(MeasureError):
        measure.spice_number(text)


def test_spice_numbers():
    assert measure.spice_number("161p") == pytest.approx(161e-12)
    assert measure.spice_number("1.2") == pytest.approx(1.2)
    assert measure.spice_number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("level, when", [(0.6, "end"), (1.2, "start")])
def test_unsettled_carry_fails(level, when):
    chain = measure.pattern_chain("011")
    values = {"p011_a": 1e-10, "p011_b": 1e-10, "p011_ci": 1e-10, "p011_co": 3e-10,
              "p011_co_start": 0.0, "p011_co_end": 1.2, f"p011_co_{when}": level}
    with pytest.raises(MeasureError, match=f"CO is .* at the {when}"):
        measure.crossings_of(chain, values, 1.2)


def test_settled_carry_gives_crossings_in_ps():
    chain = measure.pattern_chain("011")
    values = {"p011_a": 1e-10, "p011_b": 2e-10, "p011_ci": 3e-10, "p011_co": 4e-10,
              "p011_co_start": 0.11, "p011_co_end": 1.09}
    assert measure.crossings_of(chain, values, 1.2) == pytest.approx({"a": 100.0, "b": 200.0, "ci": 300.0, "co": 400.0})


# decks and ngspice runs

def test_one_thread_even_where_the_start_file_lacks_it(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=2\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = measure.spiceinit_lines(os.environ.get("PDK_ROOT", ""))
    assert lines[-1] == "set num_threads=1"
    assert "set num_threads=2" not in lines


def test_own_start_file_loads_the_kit_models(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lines = measure.spiceinit_lines(os.environ["PDK_ROOT"])
    assert any(line.endswith("psp103.osdi") for line in lines)
    assert lines[-1] == "set num_threads=1"


def test_deck_scales_to_the_edge_and_seeds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    setup = measure.Setup(ROOT / "benches" / "carry_cell.sp", header, netlist, tmp_path / "run")
    text = measure.deck_text(setup, [measure.pattern_chain("011", {"a": 200.0, "b": 190.0, "ci": 0.0})], 1)
    assert text.startswith("carry_cell pass 1\n")
    assert ".option seed=1" in text
    step, stop = map(float, re.search(r"(?m)^\.tran (\S+) (\S+) 0 \S+$", text).groups())
    assert step == pytest.approx(161e-12 / 32, rel=1e-3)
    assert stop == pytest.approx(320e-12 + 200e-12 + 9 * 161e-12, rel=1e-3)
    mark = re.search(r"(?m)^vmark mark 0 pwl\(0 0 (\S+) 0 (\S+) 0\)$", text)
    assert float(mark[1]) == pytest.approx(stop - step / 2, rel=1e-6)
    assert float(mark[2]) == pytest.approx(stop, rel=1e-6)
    assert "a_from=1 a_to=0 a_delay=200.0000p" in text
    assert ".meas tran p011_ci when v(ci_p011)=0.6 rise=1" in text
    assert ".meas tran p011_co when v(co_p011)=0.6 rise=last" in text


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="header .* does not exist"):
        measure.Setup(ROOT / "benches" / "carry_cell.sp", tmp_path / "none.spice", tmp_path / "none.spice", tmp_path)


def test_cli_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert measure.main(["carry_cell", "benches/carry_cell.sp"]) == 1
    assert "no header" in capsys.readouterr().err


def copy_case(name, folder):
    deck = folder / f"{name}.sp"
    shutil.copy(CASES / f"{name}.sp", deck)
    return deck


def test_failed_measure_fails(tmp_path):
    text = measure.run_ngspice(copy_case("failed_measure", tmp_path), tmp_path)
    assert measure.read_figures(text, ["out_end"])["out_end"] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(MeasureError, match="measure out_rise failed"):
        measure.read_figures(text, ["out_end", "out_rise"])


def test_missing_measure_fails(tmp_path):
    text = measure.run_ngspice(copy_case("failed_measure", tmp_path), tmp_path)
    with pytest.raises(MeasureError, match="no line 'out_fall = number'"):
        measure.read_figures(text, ["out_fall"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown subckt"):
        measure.run_ngspice(copy_case("ngspice_error", tmp_path), tmp_path)


def schematic_cells(path):
    """carry_direct_x1 from its CDL and the kit's sg13g2_inv_1, with the kit's MOS subcircuits called as such."""
    cdl = re.sub(r"(?m)^M", "XM", (ROOT / "cdl" / "carry_direct_x1.cdl").read_text())
    cdl = re.sub(r"(?m)^\*\.PININFO.*\n", "", cdl)
    kit = (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    inverter = re.search(r"(?ims)^\.subckt sg13g2_inv_1 .*?^\.ends", kit)[0]
    path.write_text(f"{cdl}\n{inverter}\n")
    return path


def test_one_pattern_on_the_schematic(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".option seed=1\n.temp 25\n.param vdd=1.2\n")
    setup = measure.Setup(ROOT / "benches" / "carry_cell.sp", header, schematic_cells(tmp_path / "cells.spice"),
                          tmp_path / "run")
    found = measure.ngspice_simulator(setup)([measure.pattern_chain("011")], 0)["p011"]
    assert found["a"] < found["ci"] and found["b"] < found["ci"]
    assert 20.0 < found["co"] - found["ci"] < 1000.0


