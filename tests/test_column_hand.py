import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import PLAIN_HEADER, bench_run, extracted_cell, run_plain_deck

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("column8", "fa_slice", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21oi_1",
         "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1")
VDD = 1.2
HALF = VDD / 2

# the deck differs from the bench in time step, start time and stop time, which moved the delays by less than 1 ps
# on a stand-in column and by 0.1 ps on the extracted column at tt
TOLERANCE_PS = 2.0
SETTLE_TOLERANCE_PS = 5.0
OUTPUTS = tuple(f"s{bit}" for bit in range(8)) + ("co",)
STOP_NS = 5.0

HEADER = PLAIN_HEADER

FIGURES = ("carry_rise_ps", "carry_fall_ps", "kit_rise_ps", "kit_fall_ps", "cout_skew_pct", "settle_ns")

def ramp(name, node, pin_rises, start=0.2e-9):
    """A step of 96.6 ps from 20 to 80% at `node`, which feeds an inverter, so the pin behind it rises when
    `pin_rises`."""
    before, after = (VDD, 0) if pin_rises else (0, VDD)
    return f"v{name} {node} 0 pwl(0 {before} {start:.6g} {before} {start + 161e-12:.6g} {after})"


def column_copy(name, a, b, rising):
    """column8 with every A at a and B at b, CI stepping through an inverter, S loaded by inverters and CO by the
    CI of a propagating fa_slice."""
    lines = [ramp(f"ci_{name}", f"ci_in_{name}", rising), f"xci_{name} ci_{name} ci_in_{name} vdd 0 sg13g2_inv_1"]
    for bit in range(8):
        lines += [f"xa{bit}_{name} a{bit}_{name} {'one' if a else 'zero'}_in vdd 0 sg13g2_inv_1",
                  f"xb{bit}_{name} b{bit}_{name} {'one' if b else 'zero'}_in vdd 0 sg13g2_inv_1",
                  f"xs{bit}_{name} s_load{bit}_{name} s{bit}_{name} vdd 0 sg13g2_inv_1"]
    pins = ([f"a{bit}_{name}" for bit in range(8)] + [f"b{bit}_{name}" for bit in range(8)] + [f"ci_{name}"]
            + [f"s{bit}_{name}" for bit in range(8)] + [f"co_{name}", "vdd", "0"])
    lines += [f"xcol_{name} {' '.join(pins)} column8",
              f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 fa_slice"]
    edge = "rise" if rising else "fall"
    lines.append(f".meas tran {name} trig v(xcol_{name}.c0) val={HALF} {edge}=1 targ v(co_{name}) val={HALF} {edge}=1")
    return lines + settle_lines(name, f"ci_{name}", rising)


def settle_lines(name, pin, rising):
    """From the pin's 50% crossing to the last entry of each output into 10% of its final rail. Every copy ends
    at 0x100 when the pin rises and at 0xff when it falls, so CO ends high and every S low, or the reverse."""
    edge = "rise" if rising else "fall"
    lines = []
    for output in OUTPUTS:
        high = rising if output == "co" else not rising
        level = 0.9 * VDD if high else 0.1 * VDD
        lines += [f".meas tran {name}_{output}_settle trig v({pin}) val={HALF} {edge}=1 "
                  f"targ v({output}_{name}) val={level:g} cross=last",
                  f".meas tran {name}_{output}_level find v({output}_{name}) at={STOP_NS - 0.01}n"]
    return lines


def sum_copy(name, rising):
    """column8 with A0 stepping, B0 low, CI high and A high, B low in bits 1 to 7."""
    lines = [ramp(f"a0_{name}", f"a0_in_{name}", rising), f"xa0_{name} a0_{name} a0_in_{name} vdd 0 sg13g2_inv_1",
             f"xci_{name} ci_{name} one_in vdd 0 sg13g2_inv_1"]
    for bit in range(8):
        if bit:
            lines.append(f"xa{bit}_{name} a{bit}_{name} one_in vdd 0 sg13g2_inv_1")
        lines += [f"xb{bit}_{name} b{bit}_{name} zero_in vdd 0 sg13g2_inv_1",
                  f"xs{bit}_{name} s_load{bit}_{name} s{bit}_{name} vdd 0 sg13g2_inv_1"]
    pins = ([f"a{bit}_{name}" for bit in range(8)] + [f"b{bit}_{name}" for bit in range(8)] + [f"ci_{name}"]
            + [f"s{bit}_{name}" for bit in range(8)] + [f"co_{name}", "vdd", "0"])
    lines += [f"xcol_{name} {' '.join(pins)} column8",
              f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 fa_slice"]
    return lines + settle_lines(name, f"a0_{name}", rising)


def kit_copy(name, rising):
    """The reference column written out gate by gate, A high and B low in every bit."""
    lines = [ramp(f"ci_{name}", f"ci_in_{name}", rising), f"xci_{name} ci_{name} ci_in_{name} vdd 0 sg13g2_inv_1",
             f"xbuf_{name} c0_{name} ci_{name} vdd 0 sg13g2_buf_1"]
    for bit in range(8):
        a, b, carry, out = f"a{bit}_{name}", f"b{bit}_{name}", f"c{bit}_{name}", f"c{bit + 1}_{name}"
        lines += [f"xa{bit}_{name} {a} one_in vdd 0 sg13g2_inv_1", f"xb{bit}_{name} {b} zero_in vdd 0 sg13g2_inv_1",
                  f"xsum{bit}_{name} s{bit}_{name} {carry} vdd vdd 0 sg13g2_xnor2_1"]
        if bit % 2 == 0:
            lines += [f"xg{bit}_{name} g{bit}_{name} {a} {b} vdd 0 sg13g2_and2_1",
                      f"xp{bit}_{name} p{bit}_{name} {a} {b} vdd 0 sg13g2_or2_1",
                      f"xc{bit}_{name} {out} {carry} p{bit}_{name} g{bit}_{name} vdd 0 sg13g2_a21oi_1"]
        else:
            lines += [f"xg{bit}_{name} g{bit}_{name} {a} {b} vdd 0 sg13g2_nand2_1",
                      f"xp{bit}_{name} p{bit}_{name} {a} {b} vdd 0 sg13g2_nor2_1",
                      f"xc{bit}_{name} {out} {carry} p{bit}_{name} g{bit}_{name} vdd 0 sg13g2_o21ai_1"]
    lines += [f"xnext_{name} next_{name} c8_{name} vdd 0 vdd 0 sg13g2_a21oi_1",
              f"xnext_sum_{name} next_s_{name} c8_{name} vdd vdd 0 sg13g2_xnor2_1"]
    edge = "rise" if rising else "fall"
    lines.append(f".meas tran {name} trig v(c0_{name}) val={HALF} {edge}=1 targ v(c8_{name}) val={HALF} {edge}=1")
    return lines


def snapshot(folder):
    """One file of every netlist that the bench simulated."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(extracted_cell(name).read_text() for name in CELLS))
    return netlist


def hand_delays(netlist, folder):
    """CI0 to CO7 of every copy in ps, and the settling of every output of column8 in ps with its level at the end
    of the run, from a deck written gate by gate."""
    lines = ["hand check of the column carry at tt", HEADER, f'.include "{netlist}"',
             f"vdd vdd 0 {VDD}", "vone one_in 0 0", f"vzero zero_in 0 {VDD}"]
    names = []
    settling = []
    for a, b in ((0, 1), (1, 0)):
        for rising in (True, False):
            name = f"{'rise' if rising else 'fall'}{a}{b}"
            lines += column_copy(name, a, b, rising)
            names.append(name)
            settling.append(name)
    for rising in (True, False):
        name = f"kit_{'rise' if rising else 'fall'}"
        lines += kit_copy(name, rising)
        names.append(name)
    for rising in (True, False):
        name = f"sum_{'rise' if rising else 'fall'}"
        lines += sum_copy(name, rising)
        settling.append(name)
    names += [f"{name}_{output}_{what}" for name in settling for output in OUTPUTS for what in ("settle", "level")]
    lines += [f"vmark mark 0 pwl(0 0 {STOP_NS - 0.002}n 0 {STOP_NS}n 0)", "rmark mark 0 1",
              f".tran 4p {STOP_NS}n 0 4p", ".end"]

    values = run_plain_deck("\n".join(lines) + "\n", folder, names)
    return {name: value if name.endswith("_level") else value * 1e12 for name, value in values.items()}


def bench_figures(netlist, folder):
    """The column bench run on a stand-in netlist; the extracted column's figures come from signoff's run."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER + f".param vdd={VDD}\n")
    command = [sys.executable, "-m", "fastcarrysizer.column_bench", "benches/column.sp", "--header", str(header),
               "--netlist", str(netlist), "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-3000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def compare(bench, hand):
    rise = max(hand["rise01"], hand["rise10"])
    fall = max(hand["fall01"], hand["fall10"])
    assert bench["carry_rise_ps"] == pytest.approx(rise, abs=TOLERANCE_PS)
    assert bench["carry_fall_ps"] == pytest.approx(fall, abs=TOLERANCE_PS)
    assert bench["kit_rise_ps"] == pytest.approx(hand["kit_rise"], abs=TOLERANCE_PS)
    assert bench["kit_fall_ps"] == pytest.approx(hand["kit_fall"], abs=TOLERANCE_PS)
    assert (bench["cout_skew_pct"] > 0) == (rise > fall)


def hand_settling(hand):
    """The slowest settling in ps, once every output has ended within 10% of its rail."""
    for name, value in hand.items():
        if name.endswith("_level"):
            assert min(value, VDD - value) < 0.1 * VDD, f"{name[:-len('_level')]} ends at {value:.3f} V"
    return max(value for name, value in hand.items() if name.endswith("_settle"))


def check(bench, netlist, folder):
    hand = hand_delays(netlist, folder)
    compare(bench, hand)
    assert bench["settle_ns"] * 1e3 == pytest.approx(hand_settling(hand), abs=SETTLE_TOLERANCE_PS)
    return hand


def test_column_carry_against_the_bench(tmp_path):
    bench, _ = bench_run("column", CELLS, FIGURES)
    check(bench, snapshot(tmp_path), tmp_path)


def test_hand_deck_on_a_column_of_ideal_delays(tmp_path):
    cases = ROOT / "tests" / "cases" / "column"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cases / name).read_text()
                                 for name in ("delay_line_column8.spice", "column_sums.spice", "kit_logic.spice")))
    hand = check(bench_figures(netlist, tmp_path / "bench"), netlist, tmp_path)

    # CO rises 600 ps after bit 0's carry out, and the pins reach it through stand-in inverters
    assert 600 < hand_settling(hand) < 650
    assert max(hand, key=hand.get) in ("rise01_co_settle", "rise10_co_settle")
