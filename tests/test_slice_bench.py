import re
from pathlib import Path

import pytest

from fastcarrysizer import measure
from fastcarrysizer.measure import NODES, PATTERNS, SLICES, MeasureError

ROOT = Path(__file__).resolve().parent.parent
SIDES = {"ci_rise_ab01": 160.0, "ci_rise_ab10": 150.0, "ci_fall_ab01": 190.0, "ci_fall_ab10": 200.0}
LATENCY = {"a": 60.0, "b": 70.0, "ci": 300.0}


def full_swing(levels):
    return {node: float(measure.logic(node, levels)) for node in NODES}


def entry(table, name, cell, default=None):
    """A value given for this cell's chain by its full name, or for both cells by the name without prefix."""
    return table.get(name, table.get(name.removeprefix(SLICES[cell]), default))


class Slice:
    """Both slices, whose pins arrive after a fixed latency from their sources, CI later the earlier A moves
    (the Miller charge of CON), with `jitter` on A of the cells in `jittery` that flips sign every pass.
    Sequences give their steps as if each began at time 0. Every table takes a chain's full name
    (mirror_p011) for one cell or its name without prefix (p011) for both."""

    def __init__(self, sides=SIDES, sums=None, delays=None, levels=None, glitches=None, miller=0.05, jitter=0.0,
                 jittery=tuple(SLICES), energy=None):
        self.sides = sides
        self.sums = sums or {}
        self.delays = delays or {}
        self.levels = levels or {}
        self.glitches = glitches or {}
        self.miller = miller
        self.jitter = jitter
        self.jittery = jittery
        self.energy = energy or {}
        self.runs = []
        self.names = []

    def __call__(self, items, number):
        self.runs.append(number)
        self.names.append([item.name for item in items])
        if all(isinstance(item, measure.Sequence) for item in items):
            if items[0].own_supply:
                return {item.name: {"energy_fj": entry(self.energy, item.name, item.cell, 30.0)} for item in items}
            return {chain.name: self.step(chain) for sequence in items for chain in sequence.steps()}
        return {chain.name: self.pattern(chain, number) for chain in items}

    def settled(self, chain):
        return full_swing(chain.end) | entry(self.levels, chain.name, chain.cell, {})

    def step(self, chain):
        pin = chain.switching[0]
        found = {pin: LATENCY[pin], "levels": self.settled(chain)}
        if chain.output == "co":
            found["co"] = LATENCY[pin] + entry(self.sides, chain.name, chain.cell)
        else:
            found["s"] = LATENCY[pin] + entry(self.sums, chain.name, chain.cell, 200.0)
        return found

    def pattern(self, chain, number):
        a, b, ci = chain.delays
        jitter = self.jitter * (-1) ** number if chain.cell in self.jittery else 0.0
        found = {"a": a + LATENCY["a"] + jitter, "b": b + LATENCY["b"],
                 "ci": ci + LATENCY["ci"] + self.miller * (LATENCY["ci"] - a)}
        delay = entry(self.delays, SLICES[chain.cell] + chain.pattern, chain.cell, 150.0)
        found["co"] = sum(found[pin] for pin in measure.PINS) / 3 + delay
        found["levels"] = self.settled(chain)
        found["glitch"] = entry(self.glitches, chain.name, chain.cell, 0.1)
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


def test_mirror_sequences_are_its_own():
    plain = measure.step_sequences("fa_slice") + [measure.energy_sequence("fa_slice")]
    mirror = measure.step_sequences("fa_slice_m") + [measure.energy_sequence("fa_slice_m")]
    for one, other in zip(plain, mirror):
        assert other.name == f"mirror_{one.name}" and other.cell == "fa_slice_m"
        assert (other.start, other.vectors) == (one.start, one.vectors)
        for step, mirrored in zip(one.steps(), other.steps()):
            assert mirrored.name == f"mirror_{step.name}" and mirrored.cell == "fa_slice_m"
            assert (mirrored.start, mirrored.end, mirrored.output) == (step.start, step.end, step.output)


# alignment

def test_both_slices_share_every_run():
    simulate = Slice()
    figures = measure.slice_bench(simulate)
    assert simulate.runs[0] == "steps" and simulate.runs[-1] == "energy"
    assert sorted(simulate.names[0]) == sorted(sequence.name for cell in SLICES
                                               for sequence in measure.step_sequences(cell))
    assert len(simulate.names[0]) == 8
    assert sorted(simulate.names[1]) == sorted(f"{prefix}p{pattern}" for prefix in ("", "mirror_")
                                               for pattern in PATTERNS)
    assert simulate.names[-1] == ["energy", "mirror_energy"]
    for cell in SLICES:
        assert all(figures[f"{cell}_passes_{pattern}"] >= 1 for pattern in PATTERNS)
        assert all(figures[f"{cell}_misalign_{pattern}_ps"] <= 1.0 for pattern in PATTERNS)
        assert figures[f"{cell}_d_000_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("jitter, jittery, failed", [
    (0.45, "fa_slice", None), (0.45, "fa_slice_m", None),
    (0.55, "fa_slice", "000"), (0.55, "fa_slice_m", "mirror_000"), (1.5, "fa_slice_m", "mirror_000"),
])
def test_source_that_cannot_align_fails(jitter, jittery, failed):
    simulate = Slice(jitter=jitter, jittery=(jittery,))
    if failed is None:
        figures = measure.slice_bench(simulate)
        assert figures[f"{jittery}_misalign_000_ps"] == pytest.approx(2 * jitter, abs=0.1)
        return
    with pytest.raises(MeasureError, match=rf"did not align within 1 ps after 4 passes: {failed} \d") as raised:
        measure.slice_bench(simulate)
    assert str(raised.value).count(" ps") == 1 + 8


def test_aligned_patterns_of_one_slice_are_not_run_again():
    simulate = Slice(jitter=0.55, jittery=("fa_slice_m",))
    with pytest.raises(MeasureError):
        measure.slice_bench(simulate)
    assert simulate.runs[1:] == [1, 2, 3, 4]
    assert "p000" in simulate.names[2]
    assert all(name.startswith("mirror_p") for name in simulate.names[3] + simulate.names[4])
    assert len(simulate.names[4]) == 8


# figures of each slice

@pytest.mark.parametrize("sides, rise, fall", [
    (SIDES, 160.0, 200.0),
    ({"ci_rise_ab01": 150.0, "ci_rise_ab10": 160.0, "ci_fall_ab01": 200.0, "ci_fall_ab10": 190.0}, 160.0, 200.0),
])
def test_slower_side_state_in_both_orders(sides, rise, fall):
    figures = measure.slice_bench(Slice(sides=sides))
    for cell in SLICES:
        assert figures[f"{cell}_ci_co_rise_ps"] == pytest.approx(rise)
        assert figures[f"{cell}_ci_co_fall_ps"] == pytest.approx(fall)


@pytest.mark.parametrize("rise, fall", [(110.0, 100.0), (100.0, 110.0)])
def test_skew_sign_in_both_orders(rise, fall):
    sides = {"ci_rise_ab01": rise, "ci_rise_ab10": rise - 5, "ci_fall_ab01": fall - 5, "ci_fall_ab10": fall}
    figures = measure.slice_bench(Slice(sides=sides))
    skew = 100 * (rise - fall) / ((rise + fall) / 2)
    for cell in SLICES:
        assert figures[f"{cell}_cout_skew_pct"] == pytest.approx(skew)
        assert (figures[f"{cell}_cout_skew_pct"] > 0) == (rise > fall)
        assert figures[f"{cell}_cout_mismatch_pct"] == pytest.approx(abs(skew))


def test_each_slice_is_timed_on_its_own_chains():
    figures = measure.slice_bench(Slice(delays={"010": 300.0, "mirror_010": 150.0, "mirror_101": 260.0}))
    assert figures["fa_slice_d_010_ps"] == pytest.approx(300.0)
    assert figures["fa_slice_d_101_ps"] == pytest.approx(150.0)
    assert figures["fa_slice_m_d_010_ps"] == pytest.approx(150.0)
    assert figures["fa_slice_m_d_101_ps"] == pytest.approx(260.0)


@pytest.mark.parametrize("slow", ["sa_rise_b1ci0", "sb_fall_a0ci1"])
def test_sum_delay_is_the_slowest_step(slow):
    figures = measure.slice_bench(Slice(sums={slow: 310.0, "sa_fall_b0ci1": 120.0}))
    assert figures["fa_slice_sum_ps"] == figures["fa_slice_m_sum_ps"] == pytest.approx(310.0)


@pytest.mark.parametrize("cell, step", [("fa_slice", "sb_rise_a1ci0"), ("fa_slice_m", "mirror_sb_rise_a1ci0")])
def test_sum_before_its_input_fails_and_names_the_slice(cell, step):
    with pytest.raises(MeasureError, match=f"^{cell}: S crossed before its input in {step}$"):
        measure.slice_bench(Slice(sums={step: -2.0}))


def test_swing_from_the_worst_high_and_low_of_every_step():
    levels = {"p011": {"h": 0.93}, "sa_rise_b0ci1": {"hn": 0.04}, "ci_fall_ab10": {"co": 0.02}}
    figures = measure.slice_bench(Slice(levels=levels))
    assert figures["fa_slice_h_swing_pct"] == pytest.approx(100 * (0.93 - 0.04))


def test_node_left_at_the_wrong_level_gives_negative_swing():
    figures = measure.slice_bench(Slice(levels={"mirror_sb_rise_a0ci1": {"h": 0.3, "hn": 0.7}}))
    assert figures["fa_slice_m_h_swing_pct"] == pytest.approx(100 * (0.3 - 0.7))
    assert figures["fa_slice_h_swing_pct"] == pytest.approx(100.0)
    assert figures["h_swing_pct"] == pytest.approx(100 * (0.3 - 0.7))


def test_glitch_is_apart_from_the_swing():
    figures = measure.slice_bench(Slice(glitches={"p101": 0.42}))
    assert figures["fa_slice_h_glitch_pct"] == pytest.approx(42.0)
    assert figures["fa_slice_h_swing_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(0.42, 0.30), (0.30, 0.42)])
def test_glitch_is_the_largest_over_the_patterns_in_both_orders(first, second):
    figures = measure.slice_bench(Slice(glitches={"p011": first, "p100": second}))
    assert figures["fa_slice_h_glitch_pct"] == pytest.approx(42.0)
    assert figures["fa_slice_glitch_011_pct"] == pytest.approx(100 * first)
    assert figures["fa_slice_glitch_100_pct"] == pytest.approx(100 * second)
    assert figures["fa_slice_glitch_000_pct"] == pytest.approx(10.0)


# the worse of the two slices

def worse_case(figure):
    """Slice tables that make one slice worse in `figure`, and the sense of worse."""
    if figure == "cout_spread_pct":
        return "delays", lambda prefix, worse: {f"{prefix}010": 300.0 if worse else 200.0}, max
    if figure in ("ci_co_rise_ps", "ci_co_fall_ps", "cout_mismatch_pct"):
        name = "ci_fall_ab10" if figure != "ci_co_rise_ps" else "ci_rise_ab01"
        return "sides", lambda prefix, worse: {f"{prefix}{name}": 230.0 if worse else 210.0}, max
    if figure == "sum_ps":
        return "sums", lambda prefix, worse: {f"{prefix}sa_rise_b1ci0": 330.0 if worse else 310.0}, max
    if figure == "h_swing_pct":
        return "levels", lambda prefix, worse: {f"{prefix}p011": {"h": 0.91 if worse else 0.95}}, min
    if figure == "h_glitch_pct":
        return "glitches", lambda prefix, worse: {f"{prefix}p101": 0.45 if worse else 0.40}, max
    return "energy", lambda prefix, worse: {f"{prefix}energy": 36.0 if worse else 31.0}, max


@pytest.mark.parametrize("worse", list(SLICES))
@pytest.mark.parametrize("figure", [name for name in measure.WORSE if name != "cout_skew_pct"])
def test_worse_slice_in_both_orders(figure, worse):
    table, values, sense = worse_case(figure)
    tables = {}
    for cell in SLICES:
        tables |= values(SLICES[cell], cell == worse)
    if table == "sides":
        tables = SIDES | tables
    figures = measure.slice_bench(Slice(**{table: tables}))
    better = next(cell for cell in SLICES if cell != worse)
    assert sense(figures[f"{worse}_{figure}"], figures[f"{better}_{figure}"]) == figures[f"{worse}_{figure}"]
    assert figures[f"{worse}_{figure}"] != pytest.approx(figures[f"{better}_{figure}"])
    assert figures[figure] == figures[f"{worse}_{figure}"]


@pytest.mark.parametrize("plain, mirror, skew", [
    ((110.0, 100.0), (100.0, 120.0), -100 * 20 / 110),
    ((100.0, 120.0), (110.0, 100.0), -100 * 20 / 110),
    ((120.0, 100.0), (100.0, 110.0), 100 * 20 / 110),
    ((100.0, 110.0), (120.0, 100.0), 100 * 20 / 110),
])
def test_skew_of_the_larger_mismatch_keeps_its_sign(plain, mirror, skew):
    sides = {}
    for prefix, (rise, fall) in (("", plain), ("mirror_", mirror)):
        sides |= {f"{prefix}ci_rise_ab01": rise, f"{prefix}ci_rise_ab10": rise - 5,
                  f"{prefix}ci_fall_ab01": fall - 5, f"{prefix}ci_fall_ab10": fall}
    figures = measure.slice_bench(Slice(sides=sides))
    assert figures["cout_skew_pct"] == pytest.approx(skew)
    assert figures["cout_mismatch_pct"] == pytest.approx(abs(skew))


def test_figures_in_order():
    names = list(measure.slice_bench(Slice()))
    own = [f"d_{pattern}_ps" for pattern in PATTERNS] + [f"passes_{pattern}" for pattern in PATTERNS] + [
        f"misalign_{pattern}_ps" for pattern in PATTERNS] + [
        "cout_spread_pct", "ci_co_rise_ps", "ci_co_fall_ps", "cout_skew_pct", "cout_mismatch_pct",
        "sum_ps", "h_swing_pct"] + [f"glitch_{pattern}_pct" for pattern in PATTERNS] + ["h_glitch_pct", "energy_fj"]
    assert names == [f"{cell}_{name}" for cell in SLICES for name in own] + list(measure.WORSE)
    assert set(measure.WORSE) == set(own[24:]) - {f"glitch_{pattern}_pct" for pattern in PATTERNS}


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


@pytest.mark.parametrize("largest", ["h_max", "h_min", "hn_max", "hn_min"])
@pytest.mark.parametrize("h_high", [True, False])
def test_glitch_is_the_largest_excursion_of_either_node(largest, h_high):
    settled = {"h": 1.2 if h_high else 0.0, "hn": 0.0 if h_high else 1.2}
    values = {}
    for node in ("h", "hn"):
        for extreme, sign in (("max", 1), ("min", -1)):
            excursion = 0.45 if f"{node}_{extreme}" == largest else 0.05
            values[f"p110_{node}_{extreme}"] = settled[node] + sign * excursion
    levels = {node: level / 1.2 for node, level in settled.items()}
    assert measure.glitch_of("p110", values, levels, 1.2) == pytest.approx(0.45 / 1.2)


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
    return measure.Setup(ROOT / "benches" / "slice.sp", header, netlist, tmp_path / "run")


def answers(text, value=lambda name: 1e-10):
    """A log that answers every .meas of a deck."""
    names = re.findall(r"(?m)^\.meas tran (\S+) ", text)
    return "".join(f"{name} = {value(name):e}\n" for name in names)


def test_energy_deck_and_its_reading(setup, monkeypatch):
    sequence = measure.energy_sequence()
    deck = measure.sequence_deck(setup, [sequence, measure.energy_sequence("fa_slice_m")], "energy")
    for name, stage in (("energy", "fa_slice_stage"), ("mirror_energy", "fa_slice_m_stage")):
        assert f"vdut_{name} vdut_{name} 0 {{vdd}}" in deck.text
        assert re.search(rf"(?m)^x{name} a_in_{name} b_in_{name} ci_in_{name} a_{name} b_{name} ci_{name} s_{name} "
                         rf"co_{name} vdd 0 vdut_{name} {stage}$", deck.text)
        assert deck.text.count(f"avg i(vdut_{name})") == 16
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


def pattern_pair(pattern):
    return [measure.pattern_chain(pattern, cell=cell) for cell in SLICES]


def test_missing_measure_of_a_pattern_fails(setup, monkeypatch):
    def log(deck, folder):
        return re.sub(r"(?m)^mirror_p010_hn_min = .*\n", "", answers(deck.read_text()))

    monkeypatch.setattr(measure, "run_ngspice", log)
    with pytest.raises(MeasureError, match="no line 'mirror_p010_hn_min = number'"):
        measure.slice_simulator(setup)(pattern_pair("010"), 1)


@pytest.mark.parametrize("garbled", ["p010_h_max = 1.2.3", "p010_h_max = nan", "p010_h_max ="])
def test_garbled_glitch_value_fails(setup, monkeypatch, garbled):
    def log(deck, folder):
        return re.sub(r"(?m)^p010_h_max = .*$", garbled, answers(deck.read_text()))

    monkeypatch.setattr(measure, "run_ngspice", log)
    with pytest.raises(MeasureError, match="p010_h_max = .* not"):
        measure.slice_simulator(setup)(pattern_pair("010"), 1)


def test_pattern_deck_probes_the_slice_nodes(setup):
    delays = {"a": 200.0, "b": 190.0, "ci": 0.0}
    chains = [measure.pattern_chain("011", delays, cell) for cell in SLICES]
    text = measure.slice_chain_deck(setup, chains, 1, None)
    assert text.startswith("slice pass 1\n")
    for name, chain in (("p011", "fa_slice_chain"), ("mirror_p011", "fa_slice_m_chain")):
        assert re.search(rf"(?m)^x{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 {chain} params: ", text)
        for node in ("h", "hn"):
            assert f"find v(x{name}.xstage.xdut.{node}) at=" in text
            assert f"max v(x{name}.xstage.xdut.{node}) from=" in text
        assert f".meas tran {name}_co when v(co_{name})=0.6 rise=last" in text


def test_chain_of_no_cell_is_refused_in_a_deck_of_two_slices(setup):
    with pytest.raises(MeasureError, match="exactly one \\*_chain subcircuit"):
        measure.slice_chain_deck(setup, [measure.pattern_chain("011")], 1, None)


def subcircuits(text):
    return {match[1]: match[2] for match in re.finditer(r"(?ims)^\.subckt (\w+)(.*?)^\.ends", text)}


def test_each_slice_sits_between_two_of_the_other():
    found = subcircuits((ROOT / "benches" / "slice.sp").read_text())
    for cell, other in (("fa_slice", "fa_slice_m"), ("fa_slice_m", "fa_slice")):
        stage = found[f"{cell}_stage"]
        cells = {line.split()[0]: line.split()[-1] for line in stage.splitlines() if line.startswith("x")}
        assert cells["xdut"] == cell
        assert cells["xdriver"] == cells["xload"] == other
        assert re.search(rf"(?m)^xstage .* {cell}_stage$", found[f"{cell}_chain"])


@pytest.mark.parametrize("missing", ["fa_slice_m_stage", "fa_slice_m_chain", "fa_slice_stage"])
def test_bench_without_a_subcircuit_of_either_slice_fails(tmp_path, missing):
    text = (ROOT / "benches" / "slice.sp").read_text()
    bench = tmp_path / "slice.sp"
    bench.write_text(re.sub(rf"(?im)^\.subckt {missing} ", ".subckt spare ", text))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    setup = measure.Setup(bench, header, netlist, tmp_path / "run")
    with pytest.raises(MeasureError, match=f"defines no subcircuit {missing}"):
        measure.slice_simulator(setup)
