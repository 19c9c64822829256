"""Second simulations and hand arithmetic for the slice bench, on the extracted netlists of fa_slice and
fa_slice_m at tt, compared with the figures that signoff's run of the bench printed.

The decks here are written apart from fastcarrysizer.measure."""

import re

import pytest

from fastcarrysizer import measure

from conftest import KIT, PLAIN_HEADER, ROOT, bench_run, extracted_cell, run_plain_deck, shown

VDD = 1.2
HALF = VDD / 2
PINS = ("a", "b", "ci")

# each slice under test, its neighbour below and above it, and the prefix of its figures and chains
SLICES = {"fa_slice": "fa_slice_m", "fa_slice_m": "fa_slice"}
CHAIN_PREFIX = {"fa_slice": "", "fa_slice_m": "mirror_"}
CELLS = ("fa_slice", "fa_slice_m", "sg13g2_inv_1")

# the decks differ from the bench in time step, start time and, for the sum steps, the history of the
# slice. On the extracted netlists at tt that moved fa_slice's sum delay by 1.1 ps and every other delay
# by less than 0.1 ps
TOLERANCE_PS = 2.0
SWING_TOLERANCE_PCT = 0.5
GLITCH_TOLERANCE_PCT = 0.5
# the bench aligns within 1 ps on its own time step, and its source delays left 0.94 ps at most here
ALIGNMENT_PS = 2.0

HEADER = PLAIN_HEADER

FIGURES = ["h_glitch_pct"] + [f"{cell}_{name}" for cell in SLICES for name in (
    "ci_co_rise_ps", "ci_co_fall_ps", "cout_skew_pct", "sum_ps", "h_swing_pct", "h_glitch_pct",
    *(f"d_{pattern}_ps" for pattern in measure.PATTERNS),
    *(f"glitch_{pattern}_pct" for pattern in measure.PATTERNS),
    *(f"passes_{pattern}" for pattern in measure.PATTERNS))]


def kit_inverter():
    text = (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    return re.search(r"(?ims)^\.subckt sg13g2_inv_1 .*?^\.ends", text)[0]


def bench_header(path):
    path.write_text(HEADER + f".param vdd={VDD}\n")
    return path


def simulate(deck, folder, names):
    return run_plain_deck(deck, folder, names)


def ramp(name, node, low_to_high, start):
    """A source of 96.6 ps from 20 to 80% into an inverter, so `node` moves the other way."""
    before, after = (0, VDD) if low_to_high else (VDD, 0)
    return f"v{name} {node} 0 pwl(0 {before} {start:.6g} {before} {start + 161e-12:.6g} {after})"


def level(name, node, high):
    return f"v{name} {node} 0 {0 if high else VDD}"


pytestmark = pytest.mark.shared_fixtures("cells", "aligned")


@pytest.fixture(scope="module")
def signoff_run():
    return bench_run("slice", CELLS, FIGURES)


@pytest.fixture(scope="module")
def bench(signoff_run):
    return signoff_run[0]


@pytest.fixture(scope="module")
def cells(signoff_run, tmp_path_factory):
    netlist = tmp_path_factory.mktemp("cells") / "cells.spice"
    netlist.write_text("\n".join(extracted_cell(name).read_text() for name in CELLS))
    return netlist


# CI to CO, each edge from the operating point, the driver slice's CO following its CI

def stage(name, cell):
    """Operand and carry drivers, the slice under test between a driver and a load of the other slice, and S's
    load."""
    other = SLICES[cell]
    return [f"xa_{name} a_{name} a_in_{name} vdd 0 sg13g2_inv_1",
            f"xb_{name} b_{name} b_in_{name} vdd 0 sg13g2_inv_1",
            f"xci_{name} ci_driver_{name} ci_in_{name} vdd 0 sg13g2_inv_1",
            f"xdriver_{name} vdd 0 ci_driver_{name} spare_s_{name} ci_{name} vdd 0 {other}",
            f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 {cell}",
            f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1",
            f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 {other}"]


def ci_chain(name, cell, a, b, rising):
    return [level(f"a_{name}", f"a_in_{name}", a), level(f"b_{name}", f"b_in_{name}", b),
            ramp(f"ci_{name}", f"ci_in_{name}", not rising, 0.2e-9),
            *stage(name, cell)]


@pytest.mark.parametrize("cell", SLICES)
def test_ci_to_co_and_skew_sign(cells, bench, cell, tmp_path):
    lines = [f"hand check of the {cell} carry at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
    names = []
    for a, b in ((0, 1), (1, 0)):
        for rising in (True, False):
            name = f"{'rise' if rising else 'fall'}{a}{b}"
            lines += ci_chain(name, cell, a, b, rising)
            edge = "rise" if rising else "fall"
            lines.append(f".meas tran {name} trig v(ci_{name}) val={HALF} {edge}=1 targ v(co_{name}) val={HALF} {edge}=1")
            names.append(name)
    lines += ["vmark mark 0 pwl(0 0 1.498n 0 1.5n 0)", "rmark mark 0 1", ".tran 4p 1.5n 0 4p", ".end"]
    values = {name: value * 1e12 for name, value in simulate("\n".join(lines) + "\n", tmp_path, names).items()}

    rise = max(values["rise01"], values["rise10"])
    fall = max(values["fall01"], values["fall10"])
    assert TOLERANCE_PS < abs(rise - fall) / 2, f"rise {rise:.1f} ps and fall {fall:.1f} ps are too close to tell apart"
    assert bench[f"{cell}_ci_co_rise_ps"] == pytest.approx(rise, abs=TOLERANCE_PS)
    assert bench[f"{cell}_ci_co_fall_ps"] == pytest.approx(fall, abs=TOLERANCE_PS)
    assert (bench[f"{cell}_cout_skew_pct"] > 0) == (rise > fall)
    assert bench[f"{cell}_cout_skew_pct"] == pytest.approx(100 * (rise - fall) / ((rise + fall) / 2), abs=2.0)


# pattern delays and module I's glitch, with the source delays that aligned each pattern in the bench

def aligned_delays(folder, cell, passes):
    """{pattern: {pin: source delay in ps}} from the deck of the pass in which the bench found each pattern of
    `cell` aligned, with `passes` the pass numbers that the bench printed."""
    delays = {}
    for pattern in measure.PATTERNS:
        deck = folder / f"slice_pass{passes[pattern]:g}.sp"
        if not deck.is_file():
            pytest.fail(f"{shown(deck)} is missing, but the bench printed {cell}_passes_{pattern} = "
                        f"{passes[pattern]:g}", pytrace=False)
        name = f"{CHAIN_PREFIX[cell]}p{pattern}"
        line = re.search(rf"(?im)^x{name}\s.*\s{cell}_chain\s+params:(.*)$", deck.read_text())
        found = dict(re.findall(r"(\w+)_delay=(\S+)", line[1])) if line else {}
        try:
            delays[pattern] = {pin: float(re.fullmatch(r"(-?\d+(?:\.\d*)?)p", found[pin])[1]) for pin in PINS}
        except (KeyError, TypeError):
            pytest.fail(f"{shown(deck)} gives no source delays of A, B and CI in ps for the chain {name}",
                        pytrace=False)
    return delays


def pass_deck(path, cell, delays):
    lines = ["slice pass 2 tt"]
    for pattern in measure.PATTERNS:
        name = f"{CHAIN_PREFIX[cell]}p{pattern}"
        params = " ".join(f"{pin}_from=0 {pin}_to=1 {pin}_delay={delays[pin]}" for pin in PINS)
        lines.append(f"x{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 {cell}_chain params: {params}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("cell", SLICES)
def test_aligned_delays_are_read_from_the_pass_that_aligned(tmp_path, cell):
    pass_deck(tmp_path / "slice_pass1.sp", cell, {"a": "0.0000p", "b": "0.0000p", "ci": "0.0000p"})
    pass_deck(tmp_path / "slice_pass2.sp", cell, {"a": "12.5000p", "b": "0.0000p", "ci": "3.2500p"})
    passes = {pattern: 2 if pattern == "011" else 1 for pattern in measure.PATTERNS}
    delays = aligned_delays(tmp_path, cell, passes)
    assert delays["011"] == {"a": 12.5, "b": 0.0, "ci": 3.25}
    assert delays["100"] == {"a": 0.0, "b": 0.0, "ci": 0.0}


def test_aligned_delays_without_the_deck_fail(tmp_path):
    pass_deck(tmp_path / "slice_pass1.sp", "fa_slice", {"a": "0p", "b": "0p", "ci": "0p"})
    passes = {pattern: 3 if pattern == "110" else 1 for pattern in measure.PATTERNS}
    with pytest.raises(pytest.fail.Exception, match="slice_pass3.sp is missing, but the bench printed "
                                                    "fa_slice_passes_110 = 3"):
        aligned_delays(tmp_path, "fa_slice", passes)


@pytest.mark.parametrize("delays", [{"a": "1p", "b": "2p", "ci": "3ns"}, {"a": "1p", "b": "2p", "ci": "p"}])
def test_aligned_delays_garbled_fail(tmp_path, delays):
    pass_deck(tmp_path / "slice_pass1.sp", "fa_slice", delays)
    with pytest.raises(pytest.fail.Exception, match="gives no source delays of A, B and CI in ps for the chain p000"):
        aligned_delays(tmp_path, "fa_slice", {pattern: 1 for pattern in measure.PATTERNS})


def test_aligned_delays_of_the_other_slice_fail(tmp_path):
    pass_deck(tmp_path / "slice_pass1.sp", "fa_slice", {"a": "1p", "b": "2p", "ci": "3p"})
    with pytest.raises(pytest.fail.Exception, match="for the chain mirror_p000"):
        aligned_delays(tmp_path, "fa_slice_m", {pattern: 1 for pattern in measure.PATTERNS})


def pattern_deck(cells, cell, delays):
    """Every pattern of the slice, with its sources delayed by `delays`."""
    lines = [f"hand check of the {cell} pattern delays and glitch at tt", HEADER, f'.include "{cells}"',
             f"vdd vdd 0 {VDD}"]
    for pattern in measure.PATTERNS:
        name = f"p{pattern}"
        end = [int(bit) for bit in pattern]
        for pin, high in zip(PINS, end):
            lines.append(ramp(f"{pin}_{name}", f"{pin}_in_{name}", not high, 0.2e-9 + delays[pattern][pin] * 1e-12))
        lines += stage(name, cell)
        for pin, high in zip((*PINS, "co"), end + [int(sum(end) >= 2)]):
            count = "last" if pin == "co" else "1"
            lines.append(f".meas tran {name}_{pin} when v({pin}_{name})={HALF} {'rise' if high else 'fall'}={count}")
        for node in ("h", "hn"):
            probe = f"v(xdut_{name}.{node})"
            lines += [f".meas tran {name}_{node}_top max {probe} from=0.1n to=2n",
                      f".meas tran {name}_{node}_bottom min {probe} from=0.1n to=2n",
                      f".meas tran {name}_{node}_final find {probe} at=1.99n"]
    lines += ["vmark mark 0 pwl(0 0 1.998n 0 2n 0)", "rmark mark 0 1", ".tran 4p 2n 0 4p", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module", params=SLICES)
def aligned(request, cells, signoff_run, tmp_path_factory):
    """The slice under test and {pattern: (delay in ps, {node: glitch in % of VDD})} between two of the other
    slice, its sources delayed as in the bench's aligned pass. A node's glitch is its largest distance from its
    level at the end of the run."""
    cell = request.param
    bench, folder = signoff_run
    delays = aligned_delays(folder, cell, {pattern: bench[f"{cell}_passes_{pattern}"] for pattern in measure.PATTERNS})
    names = [f"p{pattern}_{pin}" for pattern in measure.PATTERNS for pin in (*PINS, "co")]
    names += [f"p{pattern}_{node}_{what}" for pattern in measure.PATTERNS for node in ("h", "hn")
              for what in ("top", "bottom", "final")]
    values = simulate(pattern_deck(cells, cell, delays), tmp_path_factory.mktemp(f"patterns_{cell}"), names)

    found = {}
    for pattern in measure.PATTERNS:
        crossings = {pin: values[f"p{pattern}_{pin}"] * 1e12 for pin in (*PINS, "co")}
        span = max(crossings[pin] for pin in PINS) - min(crossings[pin] for pin in PINS)
        assert span <= ALIGNMENT_PS, f"{cell} pattern {pattern}: A, B and CI cross {span:.2f} ps apart"
        delay = crossings["co"] - sum(crossings[pin] for pin in PINS) / 3
        glitches = {}
        for node in ("h", "hn"):
            final = values[f"p{pattern}_{node}_final"]
            distance = max(values[f"p{pattern}_{node}_top"] - final, final - values[f"p{pattern}_{node}_bottom"])
            glitches[node] = 100 * distance / VDD
        found[pattern] = (delay, glitches)
    return cell, found


def test_pattern_delays(bench, aligned):
    cell, found = aligned
    hand = {pattern: delay for pattern, (delay, _) in found.items()}
    assert max(hand.values()) - min(hand.values()) > 4 * TOLERANCE_PS
    for pattern, delay in hand.items():
        assert bench[f"{cell}_d_{pattern}_ps"] == pytest.approx(delay, abs=TOLERANCE_PS), pattern


def test_glitch(bench, aligned):
    cell, found = aligned
    nodes = {pattern: glitches for pattern, (_, glitches) in found.items()}
    hand = {pattern: max(glitches.values()) for pattern, glitches in nodes.items()}

    # a bench that mixed up the patterns, or read H alone or HN alone, must be told apart
    assert max(hand.values()) - min(hand.values()) > 4 * GLITCH_TOLERANCE_PCT, hand
    assert any(glitches["h"] - glitches["hn"] > 2 * GLITCH_TOLERANCE_PCT for glitches in nodes.values()), nodes
    assert any(glitches["hn"] - glitches["h"] > 2 * GLITCH_TOLERANCE_PCT for glitches in nodes.values()), nodes

    for pattern, glitch in hand.items():
        assert bench[f"{cell}_glitch_{pattern}_pct"] == pytest.approx(glitch, abs=GLITCH_TOLERANCE_PCT), pattern
    assert bench[f"{cell}_h_glitch_pct"] == pytest.approx(max(hand.values()), abs=GLITCH_TOLERANCE_PCT)
    assert bench["h_glitch_pct"] == max(bench["fa_slice_h_glitch_pct"], bench["fa_slice_m_h_glitch_pct"])


# sum delays, every A or B step alone from the operating point

@pytest.mark.parametrize("cell", SLICES)
def test_sum_delay(cells, bench, cell, tmp_path):
    # CO does not reach S, so CO is left unloaded, and the static CI comes from an inverter, as the driver's
    # output stage would give it
    lines = [f"hand check of the {cell} sum delay at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
    names = []
    for pin in ("a", "b"):
        other = "b" if pin == "a" else "a"
        for high in (0, 1):
            for other_level in (0, 1):
                for ci in (0, 1):
                    name = f"{pin}{high}_{other}{other_level}_ci{ci}"
                    lines += [ramp(f"{pin}_{name}", f"{pin}_in_{name}", not high, 0.2e-9),
                              level(f"{other}_{name}", f"{other}_in_{name}", other_level),
                              level(f"ci_{name}", f"ci_in_{name}", ci),
                              f"xa_{name} a_{name} a_in_{name} vdd 0 sg13g2_inv_1",
                              f"xb_{name} b_{name} b_in_{name} vdd 0 sg13g2_inv_1",
                              f"xci_{name} ci_{name} ci_in_{name} vdd 0 sg13g2_inv_1",
                              f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 {cell}",
                              f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1"]
                    s_high = high ^ other_level ^ ci
                    lines.append(f".meas tran {name} trig v({pin}_{name}) val={HALF} {'rise' if high else 'fall'}=1 "
                                 f"targ v(s_{name}) val={HALF} {'rise' if s_high else 'fall'}=1")
                    names.append(name)
    lines += ["vmark mark 0 pwl(0 0 1.198n 0 1.2n 0)", "rmark mark 0 1", ".tran 4p 1.2n 0 4p", ".end"]
    values = {name: value * 1e12 for name, value in simulate("\n".join(lines) + "\n", tmp_path, names).items()}

    slowest = max(values.values())
    assert slowest - min(values.values()) > 4 * TOLERANCE_PS
    assert bench[f"{cell}_sum_ps"] == pytest.approx(slowest, abs=TOLERANCE_PS)


# swing, from the operating point of every input state

@pytest.mark.parametrize("cell", SLICES)
def test_swing(cells, bench, cell, tmp_path):
    lines = [f"hand check of the {cell} levels at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
    names = []
    states = [(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)]
    for a, b, ci in states:
        name = f"x{a}{b}{ci}"
        lines += [f"va_{name} a_{name} 0 {a * VDD}", f"vb_{name} b_{name} 0 {b * VDD}",
                  f"vci_{name} ci_{name} 0 {ci * VDD}",
                  f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 {cell}",
                  f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1",
                  f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 {SLICES[cell]}"]
        for node, probe in (("h", f"xdut_{name}.h"), ("hn", f"xdut_{name}.hn"), ("s", f"s_{name}"),
                            ("co", f"co_{name}")):
            lines.append(f".meas tran {name}_{node} find v({probe}) at=1p")
            names.append(f"{name}_{node}")
    lines += [".tran 1p 2p", ".end"]
    values = simulate("\n".join(lines) + "\n", tmp_path, names)

    highs, lows = [], []
    for a, b, ci in states:
        wanted = {"h": a ^ b, "hn": 1 - (a ^ b), "s": a ^ b ^ ci, "co": int(a + b + ci >= 2)}
        for node, high in wanted.items():
            found = values[f"x{a}{b}{ci}_{node}"]
            assert (found > HALF) == bool(high), f"{node} is {found:.3f} V at A, B, CI = {a}{b}{ci}"
            (highs if high else lows).append(found)
    hand = 100 * (min(highs) - max(lows)) / VDD
    assert bench[f"{cell}_h_swing_pct"] == pytest.approx(hand, abs=SWING_TOLERANCE_PCT)


# energy, from slice stand-ins whose supply current is known

STAND_IN = """.subckt {cell} A B CI S CO VDD VSS
* 12 uA of leakage, and {farads} switched to VDD while A is high and to VSS while A is low
rleak VDD VSS 100k
sup VDD q A VSS {cell}_above
sdown q VSS VSS A {cell}_below
cq q VSS {farads}
rh h VSS 1k
rhn hn VDD 1k
rs S VSS 1k
rco CO VSS 1k
.model {cell}_above sw vt=0.9 vh=0.02 ron=1k roff=1e15
.model {cell}_below sw vt=-0.3 vh=0.02 ron=1k roff=1e15
.ends
"""
SWITCHED = {"fa_slice": 20e-15, "fa_slice_m": 30e-15}


def test_energy_from_a_known_current(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(STAND_IN.format(cell=cell, farads=f"{farads * 1e15:g}f")
                               for cell, farads in SWITCHED.items()) + kit_inverter() + "\n")
    setup = measure.Setup(ROOT / "benches" / "slice.sp", bench_header(tmp_path / "header.spice"), netlist,
                          tmp_path / "run")
    sequences = [measure.energy_sequence(cell) for cell in SWITCHED]
    found = measure.slice_simulator(setup)(sequences, "energy")

    # VDD gives C VDD^2 on every rise of A, half to the capacitor and half to the switch
    for sequence in sequences:
        levels = [sequence.start[0]] + [vector[0] for vector in sequence.vectors]
        rises = sum(after > before for before, after in zip(levels, levels[1:]))
        assert rises > 2
        hand = rises * SWITCHED[sequence.cell] * VDD ** 2 / len(sequence.vectors) * 1e15
        assert found[sequence.name]["energy_fj"] == pytest.approx(hand, rel=0.01), sequence.cell
