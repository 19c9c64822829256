import pytest

from conftest import PLAIN_HEADER, bench_run, extracted_cell, run_plain_deck

CELLS = ("column8", "fa_slice", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21oi_1",
         "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1")
VDD = 1.2
HALF = VDD / 2

# the deck differs from the bench in time step, start time and stop time, which moved the delays by less than 1 ps
# on a stand-in column and by 0.1 ps on the extracted column at tt
TOLERANCE_PS = 2.0

HEADER = PLAIN_HEADER
FIGURES = ("carry_rise_ps", "carry_fall_ps", "kit_rise_ps", "kit_fall_ps", "cout_skew_pct")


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
    return lines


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
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(extracted_cell(name).read_text() for name in CELLS))
    return netlist


def hand_delays(netlist, folder):
    """CI0 to CO7 of every copy in ps, from a deck written gate by gate."""
    lines = ["hand check of the column carry at tt", HEADER, f'.include "{netlist}"',
             f"vdd vdd 0 {VDD}", "vone one_in 0 0", f"vzero zero_in 0 {VDD}"]
    names = []
    for a, b in ((0, 1), (1, 0)):
        for rising in (True, False):
            name = f"{'rise' if rising else 'fall'}{a}{b}"
            lines += column_copy(name, a, b, rising)
            names.append(name)
    for rising in (True, False):
        name = f"kit_{'rise' if rising else 'fall'}"
        lines += kit_copy(name, rising)
        names.append(name)
    lines += ["vmark mark 0 pwl(0 0 3.498n 0 3.5n 0)", "rmark mark 0 1", ".tran 4p 3.5n 0 4p", ".end"]

    values = run_plain_deck("\n".join(lines) + "\n", folder, names)
    return {name: value * 1e12 for name, value in values.items()}


def compare(bench, hand):
    rise = max(hand["rise01"], hand["rise10"])
    fall = max(hand["fall01"], hand["fall10"])
    assert bench["carry_rise_ps"] == pytest.approx(rise, abs=TOLERANCE_PS)
    assert bench["carry_fall_ps"] == pytest.approx(fall, abs=TOLERANCE_PS)
    assert bench["kit_rise_ps"] == pytest.approx(hand["kit_rise"], abs=TOLERANCE_PS)
    assert bench["kit_fall_ps"] == pytest.approx(hand["kit_fall"], abs=TOLERANCE_PS)
    assert (bench["cout_skew_pct"] > 0) == (rise > fall)


def test_column_carry_against_the_bench(tmp_path):
    bench, _ = bench_run("column", CELLS, FIGURES)
    compare(bench, hand_delays(snapshot(tmp_path), tmp_path))
