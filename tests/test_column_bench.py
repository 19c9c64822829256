import random
import re
from pathlib import Path

import pytest

from fastcarrysizer import column_bench, measure
from fastcarrysizer.column_bench import MeasureError

from conftest import KIT, PLAIN_HEADER

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "column.sp"
CASES = ROOT / "tests" / "cases" / "column"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
VDD = 1.2

HEADER = PLAIN_HEADER + f".param vdd={VDD}\n"

DELAYS = {"carry_rise_ab10": 600.0, "carry_rise_ab01": 610.0, "carry_fall_ab10": 560.0, "carry_fall_ab01": 550.0,
          "kit_rise": 500.0, "kit_fall": 450.0, "sum_rise": 700.0, "sum_fall": 650.0}


def delays(**changes):
    return DELAYS | changes


# figures

@pytest.mark.parametrize("rise, fall, skew", [(660.0, 600.0, 100 * 60 / 630), (600.0, 660.0, -100 * 60 / 630)])
def test_skew_sign_in_both_orders(rise, fall, skew):
    figures = column_bench.column_figures(delays(carry_rise_ab01=rise, carry_rise_ab10=rise - 5,
                                                 carry_fall_ab01=fall - 5, carry_fall_ab10=fall))
    assert figures["cout_skew_pct"] == pytest.approx(skew)
    assert figures["cout_mismatch_pct"] == pytest.approx(abs(skew))


@pytest.mark.parametrize("ab01, ab10", [(610.0, 600.0), (600.0, 610.0)])
def test_slower_side_state_in_both_orders(ab01, ab10):
    figures = column_bench.column_figures(delays(carry_rise_ab01=ab01, carry_rise_ab10=ab10,
                                                 carry_fall_ab01=ab10 - 50, carry_fall_ab10=ab01 - 50))
    assert figures["carry_rise_ps"] == 610.0
    assert figures["carry_fall_ps"] == 560.0
    assert figures["carry_rise_ab01_ps"] == ab01


@pytest.mark.parametrize("column_rise, column_fall, kit_rise, kit_fall, ratio", [
    (600.0, 500.0, 400.0, 300.0, 1.5),
    (500.0, 600.0, 400.0, 300.0, 1.5),
    (600.0, 500.0, 300.0, 400.0, 1.5),
    (500.0, 600.0, 300.0, 400.0, 1.5),
    (300.0, 200.0, 400.0, 350.0, 0.75),
])
def test_carry_over_kit_takes_the_slower_edge_of_each(column_rise, column_fall, kit_rise, kit_fall, ratio):
    figures = column_bench.column_figures(delays(carry_rise_ab01=column_rise, carry_rise_ab10=column_rise - 1,
                                                 carry_fall_ab01=column_fall, carry_fall_ab10=column_fall - 1,
                                                 kit_rise=kit_rise, kit_fall=kit_fall))
    assert figures["carry_vs_kit"] == pytest.approx(ratio)
    assert figures["kit_rise_ps"] == kit_rise and figures["kit_fall_ps"] == kit_fall


def test_sum_figures_are_named_by_the_edge_of_s7():
    figures = column_bench.column_figures(DELAYS)
    assert (figures["sum_rise_ps"], figures["sum_fall_ps"]) == (700.0, 650.0)
    runs = {run.name: run for run in column_bench.sum_runs()}
    assert runs["sum_rise"].start["a0"] == 1 and runs["sum_rise"].end["a0"] == 0
    assert runs["sum_fall"].start["a0"] == 0 and runs["sum_fall"].end["a0"] == 1


# runs

def test_every_carry_run_propagates_in_every_bit():
    runs = column_bench.carry_runs()
    assert sorted(run.name for run in runs) == sorted(
        ["carry_rise_ab10", "carry_rise_ab01", "carry_fall_ab10", "carry_fall_ab01", "kit_rise", "kit_fall"])
    for run in runs:
        for pins in (run.start, run.end):
            assert all(pins[f"a{bit}"] != pins[f"b{bit}"] for bit in range(8))
        assert [pin for pin in column_bench.PINS if run.start[pin] != run.end[pin]] == ["ci"]
        edge = run.name.split("_")[1]
        assert run.edge(run.source) == run.edge(run.target) == edge


def test_sum_runs_step_a0_alone_with_b0_unlike_ci():
    for run in column_bench.sum_runs():
        assert [pin for pin in column_bench.PINS if run.start[pin] != run.end[pin]] == ["a0"]
        assert run.start["b0"] != run.start["ci"]
        assert all(run.start[f"a{bit}"] != run.start[f"b{bit}"] for bit in range(1, 8))
        assert column_bench.logic("s7", run.start) != column_bench.logic("s7", run.end)


# settling and order of crossings

def run_values(run, start, end, source=1e-10, target=7e-10):
    return {f"{run.name}_from": source, f"{run.name}_to": target, f"{run.name}_start": start, f"{run.name}_end": end}


@pytest.mark.parametrize("name", ["carry_rise_ab10", "carry_fall_ab01", "kit_fall", "sum_rise"])
@pytest.mark.parametrize("when", ["start", "end"])
@pytest.mark.parametrize("offset, fails", [(0.119, False), (0.121, True)])
def test_settling_limit_at_both_ends(name, when, offset, fails):
    run = {run.name: run for run in column_bench.runs()}[name]
    levels = {"start": column_bench.logic(run.target, run.start) * VDD,
              "end": column_bench.logic(run.target, run.end) * VDD}
    levels[when] += offset if levels[when] == 0 else -offset
    values = run_values(run, levels["start"], levels["end"])
    if fails:
        with pytest.raises(MeasureError, match=f"is .* V at the {when} of the run"):
            column_bench.delay_of(run, values, VDD)
    else:
        assert column_bench.delay_of(run, values, VDD) == pytest.approx(600.0)


@pytest.mark.parametrize("target, words", [(2.95e-10, "crossed 5.0 ps before"), (3e-10, "crossed 0.0 ps before"),
                                           (3.001e-10, None)])
def test_output_at_or_before_its_source_fails(target, words):
    run = column_bench.carry_runs()[0]
    values = run_values(run, 0.0, VDD, source=3e-10, target=target)
    if words:
        with pytest.raises(MeasureError, match=words):
            column_bench.delay_of(run, values, VDD)
    else:
        assert column_bench.delay_of(run, values, VDD) == pytest.approx(0.1)


# settling of the column's outputs

COLUMN_RUNS = {run.name: run for run in column_bench.runs() if run.settles}
LATEST = 4.4e-9


def settle_values(run, settled, pin=0.2):
    """Every output at its rail before and after, the pin crossing at `pin` and the outputs settled at the times
    of `settled`, else at 1, all in ns."""
    values = {f"{run.name}_pin": pin * 1e-9}
    for output in column_bench.OUTPUTS:
        values[f"{run.name}_{output}_start"] = column_bench.logic(output, run.start) * VDD
        values[f"{run.name}_{output}_end"] = column_bench.logic(output, run.end) * VDD
        values[f"{run.name}_{output}_settled"] = settled.get(output, 1.0) * 1e-9
    return values


def test_every_column_run_steps_one_pin_and_switches_every_output():
    assert sorted(COLUMN_RUNS) == sorted(["carry_rise_ab10", "carry_rise_ab01", "carry_fall_ab10", "carry_fall_ab01",
                                          "sum_rise", "sum_fall"])
    for run in COLUMN_RUNS.values():
        assert run.pin == ("a0" if run.name.startswith("sum") else "ci")
        for output in column_bench.OUTPUTS:
            assert column_bench.logic(output, run.start) != column_bench.logic(output, run.end), (run.name, output)
    assert not any(run.settles for run in column_bench.runs() if run.stage == "kit_stage")


def test_run_with_two_stepping_pins_fails():
    run = COLUMN_RUNS["sum_rise"]
    both = column_bench.Run("both", run.stage, run.start, run.end | {"ci": 1 - run.end["ci"]}, "a0", "s7")
    with pytest.raises(MeasureError, match="pins a0, ci step, not exactly one"):
        both.pin


@pytest.mark.parametrize("s3, co, last", [(2.0, 2.5, "co"), (2.5, 2.0, "s3")])
def test_settling_is_that_of_the_latest_output_in_both_orders(s3, co, last):
    run = COLUMN_RUNS["carry_rise_ab10"]
    ns, output = column_bench.settling_of(run, settle_values(run, {"s3": s3, "co": co}), VDD, LATEST)
    assert output == last
    assert ns == pytest.approx(2.3)


@pytest.mark.parametrize("first, second", [(2.1, 1.9), (1.9, 2.1)])
def test_settle_figure_is_the_slowest_run_in_both_orders(first, second):
    assert column_bench.settle_figure({"carry_rise_ab10": (first, "co"), "sum_fall": (second, "s7")}) == 2.1


def test_settle_figure_of_no_run_fails():
    with pytest.raises(MeasureError, match="no column copy"):
        column_bench.settle_figure({})


@pytest.mark.parametrize("past, fails", [(-1e-12, False), (1e-12, True)])
def test_settling_just_past_the_latest_time_fails(past, fails):
    run = COLUMN_RUNS["sum_rise"]
    values = settle_values(run, {"s5": (LATEST + past) * 1e9})
    if fails:
        with pytest.raises(MeasureError, match=r"sum_rise: S5 settled at 4\.401 ns, after 4\.400 ns, too close"):
            column_bench.settling_of(run, values, VDD, LATEST)
    else:
        assert column_bench.settling_of(run, values, VDD, LATEST) == (pytest.approx(4.2 + past * 1e9), "s5")


def test_deck_leaves_room_after_the_settling(tmp_path):
    setup = measure.Setup(BENCH, header(tmp_path), netlist(tmp_path, "delay_line_column8.spice"), tmp_path / "run")
    step, stop = column_bench.window(setup)
    assert column_bench.deadline(setup) == pytest.approx(stop - step - 4 * 161e-12)
    assert column_bench.deadline(setup) - setup.lead - setup.ramp > 4e-9


@pytest.mark.parametrize("output", ["s4", "co"])
@pytest.mark.parametrize("when", ["start", "end"])
@pytest.mark.parametrize("offset, fails", [(0.119, False), (0.121, True)])
def test_every_output_must_be_at_its_rail_at_both_ends(output, when, offset, fails):
    run = COLUMN_RUNS["carry_fall_ab01"]
    values = settle_values(run, {})
    name = f"{run.name}_{output}_{when}"
    values[name] += offset if values[name] == 0 else -offset
    if fails:
        with pytest.raises(MeasureError, match=f"{output.upper()} is .* V at the {when} of the run"):
            column_bench.settling_of(run, values, VDD, LATEST)
    else:
        assert column_bench.settling_of(run, values, VDD, LATEST)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("settled, fails", [(0.2, True), (0.201, False)])
def test_output_settled_by_the_pin_crossing_fails(settled, fails):
    run = COLUMN_RUNS["carry_rise_ab01"]
    values = settle_values(run, {"s0": settled})
    if fails:
        with pytest.raises(MeasureError, match="S0 settled before CI crossed half VDD"):
            column_bench.settling_of(run, values, VDD, LATEST)
    else:
        assert column_bench.settling_of(run, values, VDD, LATEST)[0] == pytest.approx(0.8)


def test_output_that_never_came_within_its_band_fails():
    run = COLUMN_RUNS["sum_fall"]
    values = settle_values(run, {}) | {f"{run.name}_co_settled": None}
    with pytest.raises(MeasureError, match="sum_fall: CO never crossed into 10% of its rail"):
        column_bench.settling_of(run, values, VDD, LATEST)


def settle_log(run):
    lines = [f"{name} = {value:.6e}" for name, value in settle_values(run, {"s2": 2.0}).items()]
    return "\n".join(lines) + "\n"


def test_settle_log_reads_every_value():
    run = COLUMN_RUNS["sum_fall"]
    values = column_bench.read_settle_values(settle_log(run), column_bench.settle_names(run))
    assert column_bench.settling_of(run, values, VDD, LATEST) == (pytest.approx(1.8), "s2")


def test_failed_settling_measure_reads_as_never_settled():
    run = COLUMN_RUNS["sum_fall"]
    log = settle_log(run).replace("sum_fall_s2_settled = 2.000000e-09\n",
                                  "Error: measure  sum_fall_s2_settled  when(WHEN) : out of interval\n"
                                  " .meas tran sum_fall_s2_settled when v(s2_sum_fall)=1.08 cross=  last  failed!\n")
    values = column_bench.read_settle_values(log, column_bench.settle_names(run))
    assert values["sum_fall_s2_settled"] is None
    with pytest.raises(MeasureError, match="S2 never crossed"):
        column_bench.settling_of(run, values, VDD, LATEST)


@pytest.mark.parametrize("old, new, words", [
    ("sum_fall_s2_settled = 2.000000e-09\n", "", "no line 'sum_fall_s2_settled = number'"),
    ("sum_fall_s2_settled = 2.000000e-09\n", "sum_fall_s2_settled = 2.0O0000e-09\n", "is not a number"),
    ("sum_fall_co_end = 1.200000e+00\n", "sum_fall_co_end = \n", "is not a number"),
    ("sum_fall_pin = 2.000000e-10\n", "sum_fall_pin = 2.000000e-10\nsum_fall_pin = 3.000000e-10\n",
     "printed 2 times"),
    ("sum_fall_pin = 2.000000e-10\n", "Error: measure  sum_fall_pin  when(WHEN) : out of interval\n",
     "measure sum_fall_pin failed"),
])
def test_missing_or_garbled_settling_value_fails(old, new, words):
    log = settle_log(COLUMN_RUNS["sum_fall"])
    assert old in log
    with pytest.raises(MeasureError, match=words):
        column_bench.read_settle_values(log.replace(old, new), column_bench.settle_names(COLUMN_RUNS["sum_fall"]))


# netlists

def netlist(tmp_path, column, s3_delay=None):
    texts = [(CASES / name).read_text() for name in (column, "column_sums.spice", "kit_logic.spice")]
    if s3_delay:
        assert "late_complement td=150p" in texts[1]
        texts[1] = texts[1].replace("xs3 carry S3 VDD VSS late_complement td=150p",
                                    f"xs3 carry S3 VDD VSS late_complement td={s3_delay}")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    return path


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = ["benches/column.sp", "--header", str(header(tmp_path)), "--netlist", str(tmp_path / "none.spice"),
                 "--folder", str(tmp_path / "run")]
    assert column_bench.main(arguments) == 1
    assert re.search(r"netlist .*none\.spice does not exist", capsys.readouterr().err)


def test_netlist_without_column8_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "kit_logic.spice").read_text())
    with pytest.raises(MeasureError, match="defines no subcircuit column8"):
        column_bench.check_netlist(path)


def test_column8_without_its_carry_net_fails(tmp_path):
    path = tmp_path / "cells.spice"
    text = (CASES / "delay_line_column8.spice").read_text().replace(" C0 ", " carry0 ")
    path.write_text(text.replace("C0 VSS 1", "carry0 VSS 1"))
    with pytest.raises(MeasureError, match="has no net C0"):
        column_bench.check_netlist(path)


@pytest.mark.parametrize("old, new, words", [
    (" s6 s7 co vdd vss\n", " s6 co vdd vss\n", "column_stage has no port s7"),
    (" ci_in ci a0 s0 s1 s2 s3 ", " ci_in ci a0 s0 s1 s2 ", "column_stage has no port s3"),
    (" ci_in ci a0 ", " ci_in a0 ", "column_stage has no port ci"),
    (".subckt kit_stage ", ".subckt kit_block ", "defines no subcircuit kit_stage"),
])
def test_deck_without_a_stage_or_port_fails(tmp_path, old, new, words):
    deck = tmp_path / "column.sp"
    text = BENCH.read_text()
    assert old in text
    deck.write_text(text.replace(old, new))
    setup = measure.Setup(deck, header(tmp_path), netlist(tmp_path, "delay_line_column8.spice"), tmp_path / "run")
    with pytest.raises(MeasureError, match=words):
        column_bench.column_bench(setup)
    assert not (tmp_path / "run" / "column.log").exists()


def test_cli_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert column_bench.main(["benches/column.sp"]) == 1
    assert "no header" in capsys.readouterr().err


# ngspice runs on stand-ins

def test_delays_of_a_column_of_ideal_delays(tmp_path):
    setup = measure.Setup(BENCH, header(tmp_path), netlist(tmp_path, "delay_line_column8.spice"), tmp_path / "run")
    figures = column_bench.column_bench(setup)
    assert figures["carry_rise_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["carry_fall_ps"] == pytest.approx(500.0, abs=1.0)
    assert figures["cout_skew_pct"] == pytest.approx(100 * 100 / 550, abs=0.3)
    assert figures["sum_rise_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["sum_fall_ps"] == pytest.approx(300.0, abs=1.0)
    # CO is the last output, 600 ps after bit 0's carry, which lags CI by two stand-in inverters, and it then
    # needs about 16 ps from half VDD to 90%
    assert 0.600 < figures["settle_ns"] < 0.650
    slower_kit = max(figures["kit_rise_ps"], figures["kit_fall_ps"])
    assert figures["carry_vs_kit"] == pytest.approx(figures["carry_rise_ps"] / slower_kit)

    deck = (tmp_path / "run" / "column.sp").read_text()
    assert deck.startswith("column\n")
    assert re.search(r"(?m)^\.meas tran carry_rise_ab10_from when v\(xcarry_rise_ab10\.xcolumn\.c0\)=0\.6 rise=1$", deck)
    step, stop = map(float, re.search(r"(?m)^\.tran (\S+) (\S+) 0 \S+$", deck).groups())
    assert step == pytest.approx(161e-12 / 32, rel=1e-3)
    assert stop == pytest.approx(100e-12 + 31 * 161e-12, rel=1e-3)


def test_settling_follows_a_later_sum(tmp_path):
    setup = measure.Setup(BENCH, header(tmp_path), netlist(tmp_path, "delay_line_column8.spice", s3_delay="900p"),
                          tmp_path / "run")
    assert 0.900 < column_bench.column_bench(setup)["settle_ns"] < 0.950


def test_sum_settling_too_close_to_the_end_fails(tmp_path, capsys):
    path = netlist(tmp_path, "delay_line_column8.spice", s3_delay="4.4n")
    arguments = ["benches/column.sp", "--header", str(header(tmp_path)), "--netlist", str(path),
                 "--folder", str(tmp_path / "run")]
    assert column_bench.main(arguments) == 1
    output = capsys.readouterr()
    assert re.search(r"carry_rise_ab10: S3 settled at 4\.\d+ ns, after 4\.442 ns, too close to the end", output.err)
    assert "settle_ns" not in output.out


@pytest.mark.parametrize("column, words", [
    ("stuck_column8.spice", r"measure carry_rise_ab10_to, .* failed"),
    ("sluggish_column8.spice", r"carry_rise_ab10: CO is .* V at the end of the run, .* has not settled"),
])
def test_broken_column_fails(tmp_path, capsys, column, words):
    arguments = ["benches/column.sp", "--header", str(header(tmp_path)), "--netlist", str(netlist(tmp_path, column)),
                 "--folder", str(tmp_path / "run")]
    assert column_bench.main(arguments) == 1
    output = capsys.readouterr()
    assert re.search(words, output.err)
    assert "carry_rise_ps" not in output.out


# the reference column against the carry, on the kit's own cells

def subcircuit(text, name):
    return re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)[0]


def majority(a, b, c):
    return int(a + b + c >= 2)


def level(high):
    return "high" if high else "low"


def test_reference_wiring_forms_the_carry(tmp_path):
    bench = BENCH.read_text()
    lines = ["reference column wiring", HEADER, f'.include "{KIT_CELLS}"',
             *(subcircuit(bench, name) for name in ("kit_even_bit", "kit_odd_bit", "kit_column")),
             f"vdd vdd 0 {VDD}", f"vhigh high 0 {VDD}", "vlow low 0 0"]
    names = []
    for a in (0, 1):
        for b in (0, 1):
            for carry in (0, 1):
                even, odd = f"even{a}{b}{carry}", f"odd{a}{b}{carry}"
                lines += [f"x{even} {level(a)} {level(b)} {level(carry)} out_{even} vdd 0 kit_even_bit",
                          f"x{odd} {level(a)} {level(b)} {level(not carry)} out_{odd} vdd 0 kit_odd_bit",
                          f".meas tran {even} find v(out_{even}) at=1p",
                          f".meas tran {odd} find v(out_{odd}) at=1p"]
                names += [even, odd]

    # whole columns: every bit propagating with either carry in, and operands from a fixed seed
    generator = random.Random(1)
    vectors = [(0x0F, 0xF0, 1), (0xF0, 0x0F, 0), (0xFF, 0x00, 1), (0xAA, 0x55, 0)]
    vectors += [(generator.randrange(256), generator.randrange(256), generator.randrange(2)) for _ in range(2)]
    for number, (a, b, carry) in enumerate(vectors):
        name = f"column{number}"
        bits = [level(a >> bit & 1) for bit in range(8)] + [level(b >> bit & 1) for bit in range(8)]
        lines += [f"x{name} {' '.join(bits)} {level(carry)} out_{name} vdd 0 kit_column",
                  f".meas tran {name} find v(out_{name}) at=1p"]
        names.append(name)
    lines += [".tran 1p 2p", ".end"]

    deck = tmp_path / "wiring.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = measure.read_figures(measure.run_ngspice(deck, tmp_path), names)

    for a in (0, 1):
        for b in (0, 1):
            for carry in (0, 1):
                assert (values[f"even{a}{b}{carry}"] > VDD / 2) == (not majority(a, b, carry)), f"even bit {a}{b}{carry}"
                assert (values[f"odd{a}{b}{carry}"] > VDD / 2) == bool(majority(a, b, carry)), f"odd bit {a}{b}{carry}"
    assert any((a + b + carry) >> 8 for a, b, carry in vectors) and not all((a + b + carry) >> 8 for a, b, carry in vectors)
    for number, (a, b, carry) in enumerate(vectors):
        assert (values[f"column{number}"] > VDD / 2) == bool((a + b + carry) >> 8), f"column {a} + {b} + {carry}"
