import re

import pytest

from fastcarrysizer import measure
from fastcarrysizer.measure import NODES, PATTERNS, MeasureError

SIDES = {"ci_rise_ab01": 160.0, "ci_rise_ab10": 150.0, "ci_fall_ab01": 190.0, "ci_fall_ab10": 200.0}
LATENCY = {"a": 60.0, "b": 70.0, "ci": 300.0}


def full_swing(levels):
    return {node: float(measure.logic(node, levels)) for node in NODES}


class Slice:
    """A slice whose pins arrive after a fixed latency from their sources, CI later the earlier A moves
    (the Miller charge of CON), with `jitter` on A that flips sign every pass. Sequences give their steps
    as if each began at time 0."""

    def __init__(self, sides=SIDES, sums=None, delays=None, levels=None, glitches=None, miller=0.05, jitter=0.0,
                 energy=30.0):
        self.sides = sides
        self.sums = sums or {}
        self.delays = delays or {}
        self.levels = levels or {}
        self.glitches = glitches or {}
        self.miller = miller
        self.jitter = jitter
        self.energy = energy
        self.runs = []

    def __call__(self, items, number):
        self.runs.append(number)
        if all(isinstance(item, measure.Sequence) for item in items):
            if items[0].own_supply:
                return {"energy": {"energy_fj": self.energy}}
            return {chain.name: self.step(chain) for sequence in items for chain in sequence.steps()}
        return {chain.name: self.pattern(chain, number) for chain in items}

    def settled(self, chain):
        return full_swing(chain.end) | self.levels.get(chain.name, {})

    def step(self, chain):
        pin = chain.switching[0]
        found = {pin: LATENCY[pin], "levels": self.settled(chain)}
        if chain.output == "co":
            found["co"] = LATENCY[pin] + self.sides[chain.name]
        else:
            found["s"] = LATENCY[pin] + self.sums.get(chain.name, 200.0)
        return found

    def pattern(self, chain, number):
        a, b, ci = chain.delays
        found = {"a": a + LATENCY["a"] + self.jitter * (-1) ** number, "b": b + LATENCY["b"],
                 "ci": ci + LATENCY["ci"] + self.miller * (LATENCY["ci"] - a)}
        found["co"] = sum(found[pin] for pin in measure.PINS) / 3 + self.delays.get(chain.name[1:], 150.0)
        found["levels"] = self.settled(chain)
        found["glitch"] = self.glitches.get(chain.name, 0.1)
        return found


# sequences of the slice

def test_steps_hold_every_side_and_sum_step_once():
    sequences = measure.step_sequences()
    steps = [chain for sequence in sequences for chain in sequence.steps()]
    names = [chain.name for chain in steps]
    assert len(names) == len(set(names)) == 20
    sides = {chain.name: chain for chain in measure.side_chains()}
    for sequence in sequences:
        first = sequence.steps()[0]
        assert first.name in sides and (first.start, first.end) == (sides[first.name].start, sides[first.name].end)
    sums = [chain for chain in steps if chain.output == "s"]
    wanted = {(pin, edge, others) for pin in ("a", "b") for edge in (0, 1) for others in ((0, 0), (0, 1), (1, 0), (1, 1))}
    found = set()
    for chain in sums:
        assert len(chain.switching) == 1
        pin = chain.switching[0]
        index = measure.PINS.index(pin)
        others = tuple(level for number, level in enumerate(chain.end) if number != index)
        found.add((pin, chain.end[index], others))
    assert found == wanted


def test_energy_vectors_are_fixed():
    vectors = measure.energy_sequence().vectors
    assert len(vectors) == 16
    assert "".join("".join(map(str, vector)) for vector in vectors) == (
        "001011110010110110010000101001101001101001011011")
    assert measure.energy_sequence() == measure.energy_sequence()
    assert measure.energy_sequence().start == vectors[-1]


def test_arrivals_are_the_mean_of_the_steps_with_that_edge():
    found = Slice()(measure.step_sequences(), "steps")
    steps = [(chain, found[chain.name]) for sequence in measure.step_sequences() for chain in sequence.steps()]
    steps[1][1]["a"] = LATENCY["a"] + 8.0
    arrivals = measure.arrivals(steps, "110")
    assert arrivals["b"] == pytest.approx(LATENCY["b"])
    assert arrivals["ci"] == pytest.approx(LATENCY["ci"])
    edge = steps[1][0].end[0]
    assert measure.arrivals(steps, "100" if edge else "000")["a"] == pytest.approx(LATENCY["a"] + 2.0)


# alignment

def test_every_pattern_is_simulated_and_aligned():
    simulate = Slice()
    figures = measure.slice_bench(simulate)
    assert simulate.runs[0] == "steps" and simulate.runs[-1] == "energy"
    assert all(figures[f"passes_{pattern}"] >= 1 for pattern in PATTERNS)
    assert all(figures[f"misalign_{pattern}_ps"] <= 1.0 for pattern in PATTERNS)
    assert figures["d_000_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("jitter, aligned", [(0.45, True), (0.55, False), (1.5, False)])
def test_source_that_cannot_align_fails(jitter, aligned):
    simulate = Slice(jitter=jitter)
    if aligned:
        assert measure.slice_bench(simulate)["misalign_000_ps"] == pytest.approx(2 * jitter, abs=0.1)
        return
    with pytest.raises(MeasureError, match=r"did not align within 1 ps after 4 passes"):
        measure.slice_bench(simulate)


# figures

@pytest.mark.parametrize("sides, rise, fall", [
    (SIDES, 160.0, 200.0),
    ({"ci_rise_ab01": 150.0, "ci_rise_ab10": 160.0, "ci_fall_ab01": 200.0, "ci_fall_ab10": 190.0}, 160.0, 200.0),
])
def test_slower_side_state_in_both_orders(sides, rise, fall):
    figures = measure.slice_bench(Slice(sides=sides))
    assert figures["ci_co_rise_ps"] == pytest.approx(rise)
    assert figures["ci_co_fall_ps"] == pytest.approx(fall)


@pytest.mark.parametrize("rise, fall", [(110.0, 100.0), (100.0, 110.0)])
def test_skew_sign_in_both_orders(rise, fall):
    sides = {"ci_rise_ab01": rise, "ci_rise_ab10": rise - 5, "ci_fall_ab01": fall - 5, "ci_fall_ab10": fall}
    figures = measure.slice_bench(Slice(sides=sides))
    skew = 100 * (rise - fall) / ((rise + fall) / 2)
    assert figures["cout_skew_pct"] == pytest.approx(skew)
    assert (figures["cout_skew_pct"] > 0) == (rise > fall)
    assert figures["cout_mismatch_pct"] == pytest.approx(abs(skew))


@pytest.mark.parametrize("slow", ["sa_rise_b1ci0", "sb_fall_a0ci1"])
def test_sum_delay_is_the_slowest_step(slow):
    figures = measure.slice_bench(Slice(sums={slow: 310.0, "sa_fall_b0ci1": 120.0}))
    assert figures["sum_ps"] == pytest.approx(310.0)


def test_sum_before_its_input_fails():
    with pytest.raises(MeasureError, match="S crossed before its input in sb_rise_a1ci0"):
        measure.slice_bench(Slice(sums={"sb_rise_a1ci0": -2.0}))


def test_swing_from_the_worst_high_and_low_of_every_step():
    levels = {"p011": {"h": 0.93}, "sa_rise_b0ci1": {"hn": 0.04}, "ci_fall_ab10": {"co": 0.02}}
    figures = measure.slice_bench(Slice(levels=levels))
    assert figures["h_swing_pct"] == pytest.approx(100 * (0.93 - 0.04))


def test_node_left_at_the_wrong_level_gives_negative_swing():
    figures = measure.slice_bench(Slice(levels={"sb_rise_a0ci1": {"h": 0.3, "hn": 0.7}}))
    assert figures["h_swing_pct"] == pytest.approx(100 * (0.3 - 0.7))


def test_glitch_is_apart_from_the_swing():
    figures = measure.slice_bench(Slice(glitches={"p101": 0.42}))
    assert figures["h_glitch_pct"] == pytest.approx(42.0)
    assert figures["h_swing_pct"] == pytest.approx(100.0)


def test_figures_in_order():
    names = list(measure.slice_bench(Slice()))
    assert names[:8] == [f"d_{pattern}_ps" for pattern in PATTERNS]
    assert names[-8:] == ["ci_co_rise_ps", "ci_co_fall_ps", "cout_skew_pct", "cout_mismatch_pct",
                          "sum_ps", "h_swing_pct", "h_glitch_pct", "energy_fj"]


# levels, glitch and energy from ngspice values

def values_of(name, settled, before):
    return {f"{name}_{node}_{when}": level for node in NODES
            for when, level in (("settled", settled.get(node, 1.2)), ("before", before.get(node, 1.2)))}


@pytest.mark.parametrize("moved, settled", [(0.0119, True), (0.0121, False)])
def test_settle_margin(moved, settled):
    values = values_of("sa_rise_b0ci0", {"h": 1.2 - moved}, {})
    if settled:
        levels = measure.settled_levels("sa_rise_b0ci0", values, 1.2, 161e-12)
        assert levels["h"] == pytest.approx(1 - moved / 1.2)
        return
    with pytest.raises(MeasureError, match=r"sa_rise_b0ci0: H moved 12.1 mV in the last 161 ps"):
        measure.settled_levels("sa_rise_b0ci0", values, 1.2, 161e-12)


@pytest.mark.parametrize("level, fails", [(1.2 * 0.91, False), (1.2 * 0.89, True)])
def test_sum_output_rail_margin(level, fails):
    chain = measure.Chain("sa_rise_b0ci0", (0, 0, 0), (1, 0, 0), output="s")
    values = {"sa_rise_b0ci0_a": 1e-10, "sa_rise_b0ci0_s": 3e-10, "sa_rise_b0ci0_s_start": 0.0,
              "sa_rise_b0ci0_s_end": level}
    if fails:
        with pytest.raises(MeasureError, match="sa_rise_b0ci0: S is 1.068 V at the end"):
            measure.crossings_of(chain, values, 1.2)
        return
    assert measure.crossings_of(chain, values, 1.2) == pytest.approx({"a": 100.0, "s": 300.0})


def test_glitch_from_the_settled_level():
    values = {"p011_h_max": 1.21, "p011_h_min": 0.70, "p011_hn_max": 0.30, "p011_hn_min": -0.01}
    glitch = measure.glitch_of("p011", values, {"h": 1.0, "hn": 0.0}, 1.2)
    assert glitch == pytest.approx(0.5 / 1.2)


def test_energy_arithmetic():
    # 16 vectors of 1 ns with 10 uA settled in each, so 160 fC of the 640 fC drawn is leakage
    energy = measure.operation_energy_fj(640e-15, [10e-6] * 16, 1e-9, 1.2)
    assert energy == pytest.approx(1.2 * 480 / 16)


# reading the slice runs

@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    return measure.Setup(measure.Path(__file__).resolve().parent.parent / "benches" / "slice.sp", header, netlist,
                         tmp_path / "run")


def answers(text, value=lambda name: 1e-10):
    """A log that answers every .meas of a deck."""
    names = re.findall(r"(?m)^\.meas tran (\S+) ", text)
    return "".join(f"{name} = {value(name):e}\n" for name in names)


def test_energy_deck_and_its_reading(setup, monkeypatch):
    sequence = measure.energy_sequence()
    deck = measure.sequence_deck(setup, [sequence], "energy")
    assert f"vdut_energy vdut_energy 0 {{vdd}}" in deck.text
    assert re.search(r"(?m)^xenergy a_in_energy b_in_energy ci_in_energy a_energy b_energy ci_energy s_energy "
                     r"co_energy vdd 0 vdut_energy slice_stage$", deck.text)
    assert deck.text.count("avg i(vdut_energy)") == 16
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck.text)[1])
    assert stop == pytest.approx(100e-12 + 16 * 9 * 161e-12, rel=1e-4)

    def value(name):
        if name.endswith("_charge"):
            return -(16 * 40e-15 + 16 * 9 * 161e-12 * 5e-9)
        if name.endswith("_leakage"):
            return -5e-9
        node = name.split("_")[-2]
        return 0.0 if node in ("h", "s") else 1.2

    monkeypatch.setattr(measure, "run_ngspice", lambda deck, folder: answers(deck.read_text(), value))
    found = measure.slice_simulator(setup)([sequence], "energy")
    assert found["energy"]["energy_fj"] == pytest.approx(1.2 * 40)


def test_energy_no_more_than_leakage_fails(setup, monkeypatch):
    def value(name):
        if name.endswith("_charge"):
            return -16 * 9 * 161e-12 * 5e-9
        return -5e-9 if name.endswith("_leakage") else 1.2

    monkeypatch.setattr(measure, "run_ngspice", lambda deck, folder: answers(deck.read_text(), value))
    with pytest.raises(MeasureError, match="no more than leakage"):
        measure.slice_simulator(setup)([measure.energy_sequence()], "energy")


def test_failed_measure_of_a_step_fails(setup, monkeypatch):
    def log(deck, folder):
        text = answers(deck.read_text())
        return text.replace("sa_rise_b1ci1_s = 1.000000e-10\n",
                            "Error: measure  sa_rise_b1ci1_s  when(WHEN) : out of interval\n")

    monkeypatch.setattr(measure, "run_ngspice", log)
    with pytest.raises(MeasureError, match="measure sa_rise_b1ci1_s failed"):
        measure.slice_simulator(setup)(measure.step_sequences(), "steps")


def test_missing_measure_of_a_pattern_fails(setup, monkeypatch):
    def log(deck, folder):
        return re.sub(r"(?m)^p010_hn_min = .*\n", "", answers(deck.read_text()))

    monkeypatch.setattr(measure, "run_ngspice", log)
    with pytest.raises(MeasureError, match="no line 'p010_hn_min = number'"):
        measure.slice_simulator(setup)([measure.pattern_chain("010")], 1)


def test_pattern_deck_probes_the_slice_nodes(setup):
    text = measure.slice_chain_deck(setup, [measure.pattern_chain("011", {"a": 200.0, "b": 190.0, "ci": 0.0})],
                                    1, None)
    assert text.startswith("slice pass 1\n")
    assert re.search(r"(?m)^xp011 a_p011 b_p011 ci_p011 s_p011 co_p011 vdd 0 slice_chain params: ", text)
    for node in ("h", "hn"):
        assert f"find v(xp011.xstage.xdut.{node}) at=" in text
        assert f"max v(xp011.xstage.xdut.{node}) from=" in text
    assert ".meas tran p011_co when v(co_p011)=0.6 rise=last" in text
