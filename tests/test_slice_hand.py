"""Second simulations and hand arithmetic for the slice bench, on the schematic netlists of fa_slice and
fa_slice_m at tt.

The decks here are written apart from fastcarrysizer.measure. None of these checks runs on an extracted
netlist."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from fastcarrysizer import measure

from conftest import KIT, PLAIN_HEADER, run_plain_deck

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
HALF = VDD / 2

# the decks differ from the bench in time step, start time and, for the sum steps, the history of the
# slice, which moved the delays by less than 1 ps
TOLERANCE_PS = 2.0
SWING_TOLERANCE_PCT = 0.5
GLITCH_TOLERANCE_PCT = 0.5

HEADER = PLAIN_HEADER


def kit_inverter():
    text = (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    return re.search(r"(?ims)^\.subckt sg13g2_inv_1 .*?^\.ends", text)[0]


def schematic(path, *cdls):
    """The CDL texts with the kit's MOS subcircuits called as such, and the kit's sg13g2_inv_1."""
    texts = [re.sub(r"(?m)^\*\.PININFO.*\n", "", re.sub(r"(?m)^M", "XM", cdl)) for cdl in cdls]
    path.write_text("\n".join(texts) + f"\n{kit_inverter()}\n")
    return path


def mirrored(cdl):
    """A CDL of fa_slice renamed fa_slice_m, which has the same devices."""
    return re.sub(r"(?im)^(\.subckt\s+)fa_slice\b", r"\1fa_slice_m", cdl)


def bench_header(path):
    path.write_text(HEADER + f".param vdd={VDD}\n")
    return path


def run_bench(netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "fastcarrysizer.measure", "slice", "benches/slice.sp",
               "--header", str(bench_header(folder / "header.spice")), "--netlist", str(netlist),
               "--folder", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def simulate(deck, folder, names):
    return run_plain_deck(deck, folder, names)


def ramp(name, node, low_to_high, start):
    """A source of 96.6 ps from 20 to 80% into an inverter, so `node` moves the other way."""
    before, after = (0, VDD) if low_to_high else (VDD, 0)
    return f"v{name} {node} 0 pwl(0 {before} {start:.6g} {before} {start + 161e-12:.6g} {after})"


def level(name, node, high):
    return f"v{name} {node} 0 {0 if high else VDD}"


pytestmark = pytest.mark.shared_fixtures("cells", "bench", "aligned")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return schematic(tmp_path_factory.mktemp("cells") / "cells.spice",
                     *((ROOT / "cdl" / f"{cell}.cdl").read_text() for cell in ("fa_slice", "fa_slice_m")))


@pytest.fixture(scope="module")
def bench(cells, tmp_path_factory):
    done = run_bench(cells, tmp_path_factory.mktemp("bench"))
    assert done.returncode == 0, done.stderr[-3000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# CI to CO, each edge from the operating point, the driver slice's CO following its CI

def stage(name):
    """Operand and carry drivers, fa_slice under test between a driver and a load fa_slice_m, and S's load."""
    return [f"xa_{name} a_{name} a_in_{name} vdd 0 sg13g2_inv_1",
            f"xb_{name} b_{name} b_in_{name} vdd 0 sg13g2_inv_1",
            f"xci_{name} ci_driver_{name} ci_in_{name} vdd 0 sg13g2_inv_1",
            f"xdriver_{name} vdd 0 ci_driver_{name} spare_s_{name} ci_{name} vdd 0 fa_slice_m",
            f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 fa_slice",
            f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1",
            f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 fa_slice_m"]


def ci_chain(name, a, b, rising):
    return [level(f"a_{name}", f"a_in_{name}", a), level(f"b_{name}", f"b_in_{name}", b),
            ramp(f"ci_{name}", f"ci_in_{name}", not rising, 0.2e-9),
            *stage(name)]


def test_ci_to_co_and_skew_sign(cells, bench, tmp_path):
    lines = [f"hand check of the fa_slice carry at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
    names = []
    for a, b in ((0, 1), (1, 0)):
        for rising in (True, False):
            name = f"{'rise' if rising else 'fall'}{a}{b}"
            lines += ci_chain(name, a, b, rising)
            edge = "rise" if rising else "fall"
            lines.append(f".meas tran {name} trig v(ci_{name}) val={HALF} {edge}=1 targ v(co_{name}) val={HALF} {edge}=1")
            names.append(name)
    lines += ["vmark mark 0 pwl(0 0 1.498n 0 1.5n 0)", "rmark mark 0 1", ".tran 4p 1.5n 0 4p", ".end"]
    values = {name: value * 1e12 for name, value in simulate("\n".join(lines) + "\n", tmp_path, names).items()}

    rise = max(values["rise01"], values["rise10"])
    fall = max(values["fall01"], values["fall10"])
    assert TOLERANCE_PS < abs(rise - fall) / 2, f"rise {rise:.1f} ps and fall {fall:.1f} ps are too close to tell apart"
    assert bench["fa_slice_ci_co_rise_ps"] == pytest.approx(rise, abs=TOLERANCE_PS)
    assert bench["fa_slice_ci_co_fall_ps"] == pytest.approx(fall, abs=TOLERANCE_PS)
    assert (bench["fa_slice_cout_skew_pct"] > 0) == (rise > fall)
    assert bench["fa_slice_cout_skew_pct"] == pytest.approx(100 * (rise - fall) / ((rise + fall) / 2), abs=2.0)


# pattern delays and module I's glitch, aligned here by a loop of their own

def pattern_deck(cells, delays):
    """Every pattern of fa_slice, with its sources delayed by `delays`."""
    lines = ["hand check of the fa_slice pattern delays and glitch at tt", HEADER, f'.include "{cells}"',
             f"vdd vdd 0 {VDD}"]
    for pattern in measure.PATTERNS:
        name = f"p{pattern}"
        end = [int(bit) for bit in pattern]
        for pin, high in zip(("a", "b", "ci"), end):
            lines.append(ramp(f"{pin}_{name}", f"{pin}_in_{name}", not high, 0.2e-9 + delays[pattern][pin] * 1e-12))
        lines += stage(name)
        for pin, high in zip(("a", "b", "ci", "co"), end + [int(sum(end) >= 2)]):
            count = "last" if pin == "co" else "1"
            lines.append(f".meas tran {name}_{pin} when v({pin}_{name})={HALF} {'rise' if high else 'fall'}={count}")
        for node in ("h", "hn"):
            probe = f"v(xdut_{name}.{node})"
            lines += [f".meas tran {name}_{node}_top max {probe} from=0.1n to=2n",
                      f".meas tran {name}_{node}_bottom min {probe} from=0.1n to=2n",
                      f".meas tran {name}_{node}_final find {probe} at=1.99n"]
    lines += ["vmark mark 0 pwl(0 0 1.998n 0 2n 0)", "rmark mark 0 1", ".tran 4p 2n 0 4p", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def aligned(cells, tmp_path_factory):
    """{pattern: (delay in ps, {node: glitch in % of VDD})} of fa_slice between two fa_slice_m, once A, B and
    CI cross within 1 ps at the pins. A node's glitch is its largest distance from its level at the end of the
    run. On the schematic fa_slice_m is the same circuit, so it is not run again as the slice under test."""
    folder = tmp_path_factory.mktemp("patterns")
    delays = {pattern: {"a": 0.0, "b": 0.0, "ci": 0.0} for pattern in measure.PATTERNS}
    names = [f"p{pattern}_{pin}" for pattern in measure.PATTERNS for pin in ("a", "b", "ci", "co")]
    names += [f"p{pattern}_{node}_{what}" for pattern in measure.PATTERNS for node in ("h", "hn")
              for what in ("top", "bottom", "final")]
    for _ in range(5):
        values = simulate(pattern_deck(cells, delays), folder, names)
        crossings = {pattern: {pin: values[f"p{pattern}_{pin}"] * 1e12 for pin in ("a", "b", "ci", "co")}
                     for pattern in measure.PATTERNS}
        spans = {pattern: max(crossings[pattern][pin] for pin in ("a", "b", "ci"))
                 - min(crossings[pattern][pin] for pin in ("a", "b", "ci")) for pattern in measure.PATTERNS}
        if max(spans.values()) <= 1.0:
            break
        for pattern in measure.PATTERNS:
            arrival = {pin: crossings[pattern][pin] - delays[pattern][pin] for pin in ("a", "b", "ci")}
            delays[pattern] = {pin: max(arrival.values()) - arrival[pin] for pin in ("a", "b", "ci")}
    assert max(spans.values()) <= 1.0, f"the hand loop did not align: {spans}"

    found = {}
    for pattern in measure.PATTERNS:
        delay = crossings[pattern]["co"] - sum(crossings[pattern][pin] for pin in ("a", "b", "ci")) / 3
        glitches = {}
        for node in ("h", "hn"):
            final = values[f"p{pattern}_{node}_final"]
            distance = max(values[f"p{pattern}_{node}_top"] - final, final - values[f"p{pattern}_{node}_bottom"])
            glitches[node] = 100 * distance / VDD
        found[pattern] = (delay, glitches)
    return found


def test_pattern_delays(bench, aligned):
    hand = {pattern: delay for pattern, (delay, _) in aligned.items()}
    assert max(hand.values()) - min(hand.values()) > 4 * TOLERANCE_PS
    for pattern, delay in hand.items():
        assert bench[f"fa_slice_d_{pattern}_ps"] == pytest.approx(delay, abs=TOLERANCE_PS), pattern


def test_glitch(bench, aligned):
    nodes = {pattern: glitches for pattern, (_, glitches) in aligned.items()}
    hand = {pattern: max(glitches.values()) for pattern, glitches in nodes.items()}

    # a bench that mixed up the patterns, or read H alone or HN alone, must be told apart
    assert max(hand.values()) - min(hand.values()) > 4 * GLITCH_TOLERANCE_PCT, hand
    assert any(glitches["h"] - glitches["hn"] > 2 * GLITCH_TOLERANCE_PCT for glitches in nodes.values()), nodes
    assert any(glitches["hn"] - glitches["h"] > 2 * GLITCH_TOLERANCE_PCT for glitches in nodes.values()), nodes

    for pattern, glitch in hand.items():
        assert bench[f"fa_slice_glitch_{pattern}_pct"] == pytest.approx(glitch, abs=GLITCH_TOLERANCE_PCT), pattern
    assert bench["fa_slice_h_glitch_pct"] == pytest.approx(max(hand.values()), abs=GLITCH_TOLERANCE_PCT)
    assert bench["h_glitch_pct"] == max(bench["fa_slice_h_glitch_pct"], bench["fa_slice_m_h_glitch_pct"])


# sum delays, every A or B step alone from the operating point

def test_sum_delay(cells, bench, tmp_path):
    # CO does not reach S, so CO is left unloaded, and the static CI comes from an inverter, as the driver's
    # output stage would give it
    lines = [f"hand check of the fa_slice sum delay at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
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
                              f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 fa_slice",
                              f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1"]
                    s_high = high ^ other_level ^ ci
                    lines.append(f".meas tran {name} trig v({pin}_{name}) val={HALF} {'rise' if high else 'fall'}=1 "
                                 f"targ v(s_{name}) val={HALF} {'rise' if s_high else 'fall'}=1")
                    names.append(name)
    lines += ["vmark mark 0 pwl(0 0 1.198n 0 1.2n 0)", "rmark mark 0 1", ".tran 4p 1.2n 0 4p", ".end"]
    values = {name: value * 1e12 for name, value in simulate("\n".join(lines) + "\n", tmp_path, names).items()}

    slowest = max(values.values())
    assert slowest - min(values.values()) > 4 * TOLERANCE_PS
    assert bench["fa_slice_sum_ps"] == pytest.approx(slowest, abs=TOLERANCE_PS)


# swing, from the operating point of every input state

def test_swing(cells, bench, tmp_path):
    lines = [f"hand check of the fa_slice levels at tt", HEADER, f'.include "{cells}"', f"vdd vdd 0 {VDD}"]
    names = []
    states = [(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)]
    for a, b, ci in states:
        name = f"x{a}{b}{ci}"
        lines += [f"va_{name} a_{name} 0 {a * VDD}", f"vb_{name} b_{name} 0 {b * VDD}",
                  f"vci_{name} ci_{name} 0 {ci * VDD}",
                  f"xdut_{name} a_{name} b_{name} ci_{name} s_{name} co_{name} vdd 0 fa_slice",
                  f"xs_{name} s_load_{name} s_{name} vdd 0 sg13g2_inv_1",
                  f"xload_{name} 0 vdd co_{name} load_s_{name} load_co_{name} vdd 0 fa_slice_m"]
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
    assert bench["fa_slice_h_swing_pct"] == pytest.approx(hand, abs=SWING_TOLERANCE_PCT)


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
