"""Carry and slice benches in ngspice: pattern delays with aligned pin crossings, CI to CO rise and fall,
and for each slice its sum delay, the swing of H and HN and the energy of an operation."""

import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
PATTERNS = tuple(f"{number:03b}" for number in range(8))
PINS = ("a", "b", "ci")
TOLERANCE_PS = 1.0
PASSES = 4
SETTLE_RAMPS = 8
STEPS_PER_RAMP = 32
RAIL_MARGIN = 0.1

# slice
# slices under test and the prefix of their chain names, each with CELL_stage and CELL_chain in the deck
SLICES = {"fa_slice": "", "fa_slice_m": "mirror_"}
NODES = ("h", "hn", "s", "co")
SETTLE_WINDOW_RAMPS = 1
SETTLE_MARGIN = 0.01
TAIL_RAMPS = 2
ENERGY_SEED = 1
ENERGY_VECTORS = 16
ENERGY_STEPS_PER_RAMP = 8

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid .* line|^\s*undefined parameter|unable to open|could not find a valid modelname|"
                   r"^\s*too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
SUBCKT = re.compile(r"(?im)^[ \t]*\.subckt[ \t]+(\w+)((?:[ \t]+(?!params:)[^\s=]+)*)")


class MeasureError(RuntimeError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\s", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = value
    return params


def failed_measures(text):
    return list(dict.fromkeys((match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(text)))


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]


def read_figures(text, names):
    """Values of the 'name = number' lines for exactly these names. Anything missing, failed or garbled raises."""
    if failed := [name for name in failed_measures(text) if name in {name.lower() for name in names}]:
        raise MeasureError(f"measure {', '.join(failed)} failed")
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text)
        if not found:
            raise MeasureError(f"no line '{name} = number' was printed")
        if len(found) > 1:
            raise MeasureError(f"{name} was printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {found[0]} is not finite")
        figures[name] = value
    return figures


# figures from delays

def spread_pct(delays):
    delays = list(delays)
    mean = sum(delays) / len(delays)
    return 100.0 * (max(delays) - min(delays)) / mean


def skew_pct(rise, fall):
    return 100.0 * (rise - fall) / ((rise + fall) / 2.0)


def slower(*delays):
    return max(delays)


def misalignment(crossings):
    times = [crossings[pin] for pin in PINS]
    return max(times) - min(times)


def next_delays(delays, crossings):
    """Source delays that bring every pin to the latest pin's arrival, from one run's crossings."""
    arrival = {pin: crossings[pin] - delays[pin] for pin in PINS}
    latest = max(arrival.values())
    return {pin: latest - arrival[pin] for pin in PINS}


def majority(levels):
    return int(sum(levels) >= 2)


def logic(node, levels):
    """Level of a slice node for pin levels (A, B, CI)."""
    a, b, ci = levels
    return {"h": a ^ b, "hn": 1 - (a ^ b), "s": a ^ b ^ ci, "co": majority(levels)}[node]


@dataclass(frozen=True)
class Chain:
    """One copy of the bench's chain: pin levels of A, B and CI before and after the step, source delays in ps,
    and the output that is timed."""

    name: str
    start: tuple
    end: tuple
    delays: tuple = (0.0, 0.0, 0.0)
    output: str = "co"
    cell: str | None = None
    pattern: str = ""

    @property
    def switching(self):
        return [pin for pin, before, after in zip(PINS, self.start, self.end) if before != after]

    def delay(self, pin):
        return self.delays[PINS.index(pin)]

    def edge(self, node):
        return "rise" if logic(node, self.end) else "fall"


def prefix_of(cell):
    return SLICES[cell] if cell else ""


def pattern_chain(pattern, delays=None, cell=None):
    end = tuple(int(bit) for bit in pattern)
    start = tuple(1 - bit for bit in end)
    return Chain(f"{prefix_of(cell)}p{pattern}", start, end,
                 tuple(delays[pin] for pin in PINS) if delays else (0.0, 0.0, 0.0), cell=cell, pattern=pattern)


def side_chains():
    """CI steps alone with A, B at 01 and at 10, both edges."""
    chains = []
    for a, b in ((0, 1), (1, 0)):
        chains.append(Chain(f"ci_rise_ab{a}{b}", (a, b, 0), (a, b, 1)))
        chains.append(Chain(f"ci_fall_ab{a}{b}", (a, b, 1), (a, b, 0)))
    return chains


@dataclass(frozen=True)
class Sequence:
    """Pin levels that one stage of `cell` steps through, a vector a period, from `start`."""

    name: str
    start: tuple
    vectors: tuple
    own_supply: bool = False
    cell: str = "fa_slice"

    def steps(self):
        prefix = prefix_of(self.cell)
        steps = []
        before = self.start
        for after in self.vectors:
            pins = [pin for pin, old, new in zip(PINS, before, after) if old != new]
            pin = pins[0] if len(pins) == 1 and not self.own_supply else None
            edge = "rise" if pin and after[PINS.index(pin)] else "fall"
            if pin == "ci":
                name, output = f"{prefix}ci_{edge}_ab{after[0]}{after[1]}", "co"
            elif pin:
                others = "".join(f"{other}{level}" for other, level in zip(PINS, after) if other != pin)
                name, output = f"{prefix}s{pin}_{edge}_{others}", "s"
            else:
                name, output = f"{self.name}_{len(steps)}", "s"
            steps.append(Chain(name, before, after, output=output, cell=self.cell))
            before = after
        return steps


def step_sequences(cell="fa_slice"):
    """Each sequence starts with a CI step from the operating point, A, B at 01 or 10, and then steps A and B
    alone around a Gray cycle at the new CI. The four hold every CI step of side_chains and every A or B step
    in every side state.

    Unlike the CI steps, the A and B steps follow one another, because no stack node on the path to S keeps
    a charge from the step before. On the schematic at tt the slowest of them was 0.4 ps faster than the
    same step from the operating point."""
    cycles = {(0, 1): ((1, 1), (1, 0), (0, 0), (0, 1)), (1, 0): ((1, 1), (0, 1), (0, 0), (1, 0))}
    sequences = []
    for ci in (1, 0):
        for (a, b), cycle in cycles.items():
            vectors = ((a, b, ci),) + tuple((x, y, ci) for x, y in cycle)
            sequences.append(Sequence(f"{prefix_of(cell)}steps_ab{a}{b}_ci{ci}", (a, b, 1 - ci), vectors, cell=cell))
    return sequences


def energy_sequence(cell="fa_slice"):
    """Sixteen vectors from a fixed seed, starting from the last so that the run is a closed cycle."""
    generator = random.Random(ENERGY_SEED)
    vectors = tuple(tuple(generator.randint(0, 1) for _ in PINS) for _ in range(ENERGY_VECTORS))
    return Sequence(f"{prefix_of(cell)}energy", vectors[-1], vectors, own_supply=True, cell=cell)


# alignment

def align(simulate, first, simulated=True, cells=(None,)):
    """Crossings of each pattern once A, B and CI cross together, and the aligned passes that it took, both
    by the pattern after its cell's prefix (011, mirror_011).

    simulate(chains, number) gives {chain name: {pin: crossing in ps}}, and `first` is its calibration run,
    or the pin arrivals of the undelayed sources when not `simulated`, in which case every pattern is run.
    The patterns of every cell share each pass.
    """
    keys = {f"{prefix_of(cell)}{pattern}": (cell, pattern) for cell in cells for pattern in PATTERNS}
    delays = {key: {pin: 0.0 for pin in PINS} for key in keys}
    crossings = {key: first[pattern_chain(pattern, cell=cell).name] for key, (cell, pattern) in keys.items()}
    passes = {key: 0 for key in keys if simulated and misalignment(crossings[key]) <= TOLERANCE_PS}

    for number in range(1, PASSES + 1):
        todo = [key for key in keys if key not in passes]
        if not todo:
            break
        chains = {}
        for key in todo:
            delays[key] = next_delays(delays[key], crossings[key])
            cell, pattern = keys[key]
            chains[key] = pattern_chain(pattern, delays[key], cell)
        found = simulate(list(chains.values()), number)
        for key, chain in chains.items():
            crossings[key] = found[chain.name]
            if misalignment(crossings[key]) <= TOLERANCE_PS:
                passes[key] = number

    if failed := [key for key in keys if key not in passes]:
        worst = ", ".join(f"{key} {misalignment(crossings[key]):.2f} ps" for key in failed)
        raise MeasureError(f"A, B and CI did not align within {TOLERANCE_PS:g} ps after {PASSES} passes: {worst}")
    return crossings, passes


def side_delays_of(found, cell=None):
    """CI to CO delay of each side chain, by its name without the cell's prefix."""
    named = {chain.name: found[prefix_of(cell) + chain.name] for chain in side_chains()}
    return {name: result["co"] - result["ci"] for name, result in named.items()}


def carry_figures(crossings, passes, side_delays):
    """Pattern delays from the aligned crossings, their spread, and the CI to CO rise and fall."""
    rise = slower(side_delays["ci_rise_ab01"], side_delays["ci_rise_ab10"])
    fall = slower(side_delays["ci_fall_ab01"], side_delays["ci_fall_ab10"])
    delays = {pattern: crossings[pattern]["co"] - sum(crossings[pattern][pin] for pin in PINS) / len(PINS)
              for pattern in PATTERNS}

    named = {f"pattern {pattern}": delays[pattern] for pattern in PATTERNS} | side_delays
    if early := [name for name, delay in named.items() if delay <= 0]:
        raise MeasureError(f"CO crossed before its inputs in {', '.join(early)}")

    figures = {f"d_{pattern}_ps": delays[pattern] for pattern in PATTERNS}
    figures |= {f"passes_{pattern}": passes[pattern] for pattern in PATTERNS}
    figures |= {f"misalign_{pattern}_ps": misalignment(crossings[pattern]) for pattern in PATTERNS}
    figures["cout_spread_pct"] = spread_pct(delays.values())
    figures["ci_co_rise_ps"] = rise
    figures["ci_co_fall_ps"] = fall
    figures["cout_skew_pct"] = skew_pct(rise, fall)
    figures["cout_mismatch_pct"] = abs(figures["cout_skew_pct"])
    return figures


def carry_cell(simulate):
    first = simulate([pattern_chain(pattern) for pattern in PATTERNS] + side_chains(), 0)
    crossings, passes = align(simulate, first)
    return carry_figures(crossings, passes, side_delays_of(first))


def swing_pct(settled):
    """100 (lowest high - highest low) / VDD over (pin levels, {node: level as a share of VDD}) pairs."""
    highs, lows = [], []
    for levels, found in settled:
        for node in NODES:
            (highs if logic(node, levels) else lows).append(found[node])
    return 100.0 * (min(highs) - max(lows))


def arrivals(steps, pattern):
    """Pin crossings of a pattern with undelayed sources, each the mean over the steps that move that pin
    alone with the same edge, all steps taken from a source edge at the same time."""
    end = tuple(int(bit) for bit in pattern)
    found = {}
    for index, pin in enumerate(PINS):
        times = [result[pin] for chain, result in steps if chain.switching == [pin] and chain.end[index] == end[index]]
        if not times:
            raise MeasureError(f"no step moves {pin.upper()} alone to {end[index]}")
        found[pin] = sum(times) / len(times)
    return found


def larger_magnitude(values):
    return max(values, key=abs)


# the worse of the two slices for each figure that the specification or the loop reads
WORSE = {"cout_spread_pct": max, "ci_co_rise_ps": max, "ci_co_fall_ps": max, "cout_skew_pct": larger_magnitude,
         "cout_mismatch_pct": max, "sum_ps": max, "h_swing_pct": min, "h_glitch_pct": max, "energy_fj": max}


def slice_figures(cell, found, crossings, passes, energy_fj):
    """The figures of one slice under test, from runs that hold both slices."""
    prefix = prefix_of(cell)
    steps = [(chain, found[chain.name]) for sequence in step_sequences(cell) for chain in sequence.steps()]
    crossings = {pattern: crossings[prefix + pattern] for pattern in PATTERNS}
    passes = {pattern: passes[prefix + pattern] for pattern in PATTERNS}
    figures = carry_figures(crossings, passes, side_delays_of(found, cell))

    sums = {chain.name: result["s"] - result[chain.switching[0]] for chain, result in steps if chain.output == "s"}
    if early := [name for name, delay in sums.items() if delay <= 0]:
        raise MeasureError(f"S crossed before its input in {', '.join(early)}")

    settled = [(chain.end, result["levels"]) for chain, result in steps]
    settled += [(pattern_chain(pattern).end, crossings[pattern]["levels"]) for pattern in PATTERNS]

    figures["sum_ps"] = max(sums.values())
    figures["h_swing_pct"] = swing_pct(settled)
    glitches = {pattern: 100.0 * crossings[pattern]["glitch"] for pattern in PATTERNS}
    figures |= {f"glitch_{pattern}_pct": glitches[pattern] for pattern in PATTERNS}
    figures["h_glitch_pct"] = max(glitches.values())
    figures["energy_fj"] = energy_fj
    return figures


def slice_bench(simulate):
    """Figures of fa_slice and of fa_slice_m, each under its cell's name, and the worse of the two under the
    bare name.

    simulate(chains or sequences, number or name) as for carry_cell; sequences give each step's crossings
    as if its sources moved at the lead. Every result also holds the settled levels of the step, a pattern
    its glitch on H and HN, and the energy sequence its energy_fj."""
    sequences = [sequence for cell in SLICES for sequence in step_sequences(cell)]
    found = simulate(sequences, "steps")

    # the arrivals of the single-input steps stand in for carry_cell's pass of undelayed patterns
    first = {}
    for cell in SLICES:
        steps = [(chain, found[chain.name]) for sequence in sequences if sequence.cell == cell
                 for chain in sequence.steps()]
        first |= {pattern_chain(pattern, cell=cell).name: arrivals(steps, pattern) for pattern in PATTERNS}
    crossings, passes = align(simulate, first, simulated=False, cells=tuple(SLICES))
    energies = simulate([energy_sequence(cell) for cell in SLICES], "energy")

    own = {}
    for cell in SLICES:
        try:
            energy = energies[energy_sequence(cell).name]["energy_fj"]
            own[cell] = slice_figures(cell, found, crossings, passes, energy)
        except MeasureError as error:
            raise MeasureError(f"{cell}: {error}") from None

    figures = {f"{cell}_{name}": value for cell in SLICES for name, value in own[cell].items()}
    figures |= {name: pick([own[cell][name] for cell in SLICES]) for name, pick in WORSE.items()}
    return figures


# ngspice

def spiceinit_lines(pdk_root):
    """The start-up file that signoff gave this run, or the kit's models alone, always on one thread."""
    inherited = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR") and inherited.is_file():
        lines = inherited.read_text().splitlines()
    else:
        models = sorted((Path(pdk_root) / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
        if not models:
            raise MeasureError(f"no OSDI models under {pdk_root}/{KIT}/libs.tech/ngspice/osdi")
        lines = [f"osdi {path}" for path in models]
    return [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)] + ["set num_threads=1"]


def run_ngspice(deck, folder):
    """Run one deck in batch mode in `folder`. Returns the log. An exit code or an error line raises."""
    folder = Path(folder)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines(pdk_root)) + "\n")
    environment = os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(folder)}
    log = Path(deck).with_suffix(".log")

    # stdbuf keeps a message on stderr from landing in the middle of a printed number
    command = ["ngspice", "-b", str(deck)]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")

    if errors := log_errors(text):
        raise MeasureError(f"ngspice: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} (see {log})")
    return text


@dataclass
class Setup:
    bench: Path
    header: Path
    netlist: Path
    folder: Path
    label: str = ""

    def __post_init__(self):
        for name in ("bench", "header", "netlist"):
            path = Path(getattr(self, name))
            if not path.is_file():
                raise MeasureError(f"{name} {path} does not exist")
            setattr(self, name, path.resolve())
        self.folder = Path(self.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = self.bench.stem

        text = self.bench.read_text()
        params = deck_params(text)
        for name in ("ramp", "lead"):
            if name not in params:
                raise MeasureError(f"{self.bench} has no .param {name}")
        self.ramp = spice_number(params["ramp"])
        self.lead = spice_number(params["lead"])
        lines = text.splitlines()
        self.body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        self.subckts = {match[1].lower(): match[2].lower().split() for match in SUBCKT.finditer(text)}

        header = self.header.read_text()
        vdd = deck_params(header).get("vdd")
        if vdd is None:
            raise MeasureError(f"{self.header} sets no .param vdd")
        self.vdd = spice_number(vdd)
        self.seeded = re.search(r"(?im)^\s*\.option.*\bseed\s*=", header) is not None

    def ports(self, subckt):
        if subckt not in self.subckts:
            raise MeasureError(f"{self.bench} defines no subcircuit {subckt}")
        return self.subckts[subckt]

    @property
    def chain(self):
        chains = [name for name in self.subckts if name.endswith("_chain")]
        if len(chains) != 1:
            raise MeasureError(f"{self.bench} must define exactly one *_chain subcircuit, not {chains}")
        return chains[0]

    def chain_of(self, cell):
        """The chain subcircuit that holds `cell` under test, or the deck's only chain for no cell."""
        if cell is None:
            return self.chain
        return f"{cell}_chain"


def instance(setup, name, subckt, nodes=None):
    """The line that places `subckt` as x<name>, its ports on <port>_<name> unless `nodes` names them."""
    nodes = {"vdd": "vdd", "vss": "0"} | (nodes or {})
    return f"x{name} {' '.join(nodes.get(port, f'{port}_{name}') for port in setup.ports(subckt))} {subckt}"


def deck_head(setup, title):
    lines = [title.rstrip(), f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    if not setup.seeded:
        lines.append(".option seed=1")
    return lines + setup.body


def deck_run(step, stop):
    # ngspice 45 with the kit's OSDI models can land a hair short of the stop time and then fail on the
    # tiny last step (timestep too small), so a breakpoint half a step before the stop sets the last step
    return [f"vmark mark 0 pwl(0 0 {stop - step / 2:.6g} 0 {stop:.6g} 0)",
            "rmark mark 0 1",
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}"]


def chain_window(setup, chains):
    step = setup.ramp / STEPS_PER_RAMP
    latest = max(max(chain.delays) for chain in chains) * 1e-12
    return step, setup.lead + latest + setup.ramp + SETTLE_RAMPS * setup.ramp


def crossing_measures(chain, nodes, half, start, end, window=None):
    """Crossings of the switching pins and the last of the output, and the output before and after the step."""
    span = f" from={window[0]:.6g} to={window[1]:.6g}" if window else ""
    lines = []
    for pin in chain.switching:
        edge = "rise" if chain.end[PINS.index(pin)] else "fall"
        lines.append(f".meas tran {chain.name}_{pin} when v({nodes[pin]})={half:g} {edge}=1{span}")
    output = chain.output
    lines.append(f".meas tran {chain.name}_{output} when v({nodes[output]})={half:g} {chain.edge(output)}=last{span}")
    lines.append(f".meas tran {chain.name}_{output}_start find v({nodes[output]}) at={start:.4g}")
    lines.append(f".meas tran {chain.name}_{output}_end find v({nodes[output]}) at={end:.6g}")
    return lines


def crossing_names(chain):
    output = chain.output
    return [f"{chain.name}_{pin}" for pin in chain.switching] + [
        f"{chain.name}_{output}", f"{chain.name}_{output}_start", f"{chain.name}_{output}_end"]


def deck_text(setup, chains, number, extra=None, stop=None):
    """The deck of one pass; extra(chain, step, stop) gives more .meas lines for a chain."""
    step, least = chain_window(setup, chains)
    stop = stop or least
    half = setup.vdd / 2

    lines = deck_head(setup, f"{setup.name} pass {number} {setup.label}")
    for chain in chains:
        params = " ".join(f"{pin}_from={before} {pin}_to={after} {pin}_delay={chain.delay(pin):.4f}p"
                          for pin, before, after in zip(PINS, chain.start, chain.end))
        lines.append(f"{instance(setup, chain.name, setup.chain_of(chain.cell))} params: {params}")
    lines += deck_run(step, stop)

    for chain in chains:
        nodes = {node: f"{node}_{chain.name}" for node in ("a", "b", "ci", "s", "co")}
        lines += crossing_measures(chain, nodes, half, setup.lead, stop - step)
        if extra:
            lines += extra(chain, step, stop)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def require_rail(name, output, when, level, wanted, vdd):
    """An output's level at the start or end of a run, which must lie within RAIL_MARGIN of its rail."""
    if abs(level - wanted) > RAIL_MARGIN * vdd:
        raise MeasureError(f"{name}: {output.upper()} is {level:.3f} V at the {when} of the run, "
                           f"not within {RAIL_MARGIN:.0%} of VDD from {wanted:g} V, so it has not settled")


def crossings_of(chain, values, vdd):
    """The chain's crossings in ps, once its output has been seen settled before and after the step."""
    output = chain.output
    for when, levels in (("start", chain.start), ("end", chain.end)):
        require_rail(chain.name, output, when, values[f"{chain.name}_{output}_{when}"], logic(output, levels) * vdd,
                     vdd)
    return {pin: values[f"{chain.name}_{pin}"] * 1e12 for pin in (*chain.switching, output)}


def run_deck(setup, text, label, names):
    deck = setup.folder / f"{setup.name}_{label}.sp"
    deck.write_text(text)
    log = run_ngspice(deck, setup.folder)
    try:
        return read_figures(log, names)
    except MeasureError as error:
        raise MeasureError(f"{error} (see {deck.with_suffix('.log')})") from None


def ngspice_simulator(setup):
    """simulate(chains, number) for align and carry_cell, one ngspice run a call."""

    def simulate(chains, number):
        names = [name for chain in chains for name in crossing_names(chain)]
        values = run_deck(setup, deck_text(setup, chains, number), f"pass{number}", names)
        return {chain.name: crossings_of(chain, values, setup.vdd) for chain in chains}

    return simulate


# slice decks

def level_measures(name, probes, end, window):
    """Each node at the end of a step and one settling window before it."""
    lines = []
    for node in NODES:
        lines.append(f".meas tran {name}_{node}_settled find v({probes[node]}) at={end:.6g}")
        lines.append(f".meas tran {name}_{node}_before find v({probes[node]}) at={end - window:.6g}")
    return lines


def level_names(name):
    return [f"{name}_{node}_{when}" for node in NODES for when in ("settled", "before")]


def settled_levels(name, values, vdd, window):
    """{node: level as a share of VDD} at the end of a step, once no node moves by more than the margin."""
    levels = {}
    for node in NODES:
        level, before = values[f"{name}_{node}_settled"], values[f"{name}_{node}_before"]
        if abs(level - before) > SETTLE_MARGIN * vdd:
            raise MeasureError(f"{name}: {node.upper()} moved {1e3 * abs(level - before):.1f} mV in the last "
                               f"{window * 1e12:.0f} ps of the step, more than {SETTLE_MARGIN:.0%} of VDD, "
                               f"so it has not settled")
        levels[node] = level / vdd
    return levels


def glitch_measures(name, probes, start, end):
    lines = []
    for node in ("h", "hn"):
        lines.append(f".meas tran {name}_{node}_max max v({probes[node]}) from={start:.6g} to={end:.6g}")
        lines.append(f".meas tran {name}_{node}_min min v({probes[node]}) from={start:.6g} to={end:.6g}")
    return lines


def glitch_names(name):
    return [f"{name}_{node}_{extreme}" for node in ("h", "hn") for extreme in ("max", "min")]


def glitch_of(name, values, levels, vdd):
    """Largest excursion of H or HN from its settled level during the step, as a share of VDD."""
    excursions = []
    for node in ("h", "hn"):
        level = levels[node] * vdd
        excursions += [values[f"{name}_{node}_max"] - level, level - values[f"{name}_{node}_min"]]
    return max(excursions) / vdd


def probes_of(name, dut):
    return {"h": f"x{name}.{dut}.h", "hn": f"x{name}.{dut}.hn", "s": f"s_{name}", "co": f"co_{name}"}


def slice_chain_deck(setup, chains, number, stop):
    window = SETTLE_WINDOW_RAMPS * setup.ramp

    def extra(chain, step, stop):
        probes = probes_of(chain.name, "xstage.xdut")
        lines = level_measures(chain.name, probes, stop - step, window)
        if chain.pattern:
            lines += glitch_measures(chain.name, probes, setup.lead, stop - step)
        return lines

    return deck_text(setup, chains, number, extra, stop)


def sequence_sources(setup, sequence, period):
    """PWL sources of A, B and CI for one sequence, each the complement of its pin."""
    lines = []
    for index, pin in enumerate(PINS):
        levels = [sequence.start[index]] + [vector[index] for vector in sequence.vectors]
        points = [(0.0, levels[0])]
        for number in range(len(sequence.vectors)):
            if levels[number + 1] != levels[number]:
                begin = setup.lead + number * period
                points += [(begin, levels[number]), (begin + setup.ramp, levels[number + 1])]
        pwl = " ".join(f"{time:.6g} {(1 - level) * setup.vdd:g}" for time, level in points)
        lines.append(f"v{pin}_{sequence.name} {pin}_in_{sequence.name} 0 pwl({pwl})")
    return lines


@dataclass
class SequenceDeck:
    text: str
    names: list
    period: float
    window: float


def sequence_deck(setup, sequences, label):
    """Every sequence on a stage of its own cell, each vector held for the settling time of a chain.
    The energy sequence is run with a coarser step, which moved its energy by 0.2% at ss."""
    energy = any(sequence.own_supply for sequence in sequences)
    step = setup.ramp / (ENERGY_STEPS_PER_RAMP if energy else STEPS_PER_RAMP)
    period = (1 + SETTLE_RAMPS) * setup.ramp
    window = SETTLE_WINDOW_RAMPS * setup.ramp
    stop = setup.lead + max(len(sequence.vectors) for sequence in sequences) * period
    half = setup.vdd / 2

    lines = deck_head(setup, f"{setup.name} {label} {setup.label}")
    for sequence in sequences:
        if sequence.own_supply:
            lines.append(f"* {sequence.name}: A, B, CI of each vector "
                         + " ".join("".join(map(str, vector)) for vector in sequence.vectors))
            lines.append(f"vdut_{sequence.name} vdut_{sequence.name} 0 {{vdd}}")
        lines += sequence_sources(setup, sequence, period)
        supply = f"vdut_{sequence.name}" if sequence.own_supply else "vdd"
        lines.append(instance(setup, sequence.name, f"{sequence.cell}_stage", {"vdut": supply}))
    lines += deck_run(step, stop)

    names = []
    for sequence in sequences:
        nodes = {node: f"{node}_{sequence.name}" for node in ("a", "b", "ci", "s", "co")}
        probes = probes_of(sequence.name, "xdut")
        for number, chain in enumerate(sequence.steps()):
            begin = setup.lead + number * period
            end = begin + period - step
            lines += level_measures(chain.name, probes, end, window)
            names += level_names(chain.name)
            if sequence.own_supply:
                lines.append(f".meas tran {chain.name}_leakage avg i(vdut_{sequence.name}) "
                             f"from={end - window:.6g} to={end:.6g}")
                names.append(f"{chain.name}_leakage")
            else:
                lines += crossing_measures(chain, nodes, half, begin, end, (begin, begin + period))
                names += crossing_names(chain)
        if sequence.own_supply:
            lines.append(f".meas tran {sequence.name}_charge integ i(vdut_{sequence.name}) "
                         f"from={setup.lead:.6g} to={setup.lead + len(sequence.vectors) * period:.6g}")
            names.append(f"{sequence.name}_charge")
    lines.append(".end")
    return SequenceDeck("\n".join(lines) + "\n", names, period, window)


def operation_energy_fj(charge, currents, period, vdd):
    """Supply energy of one operation in fJ, from the charge drawn over the whole sequence less leakage,
    which is each vector's settled supply current (its mean over the settle window) over its period."""
    leakage = sum(current * period for current in currents)
    return 1e15 * vdd * (charge - leakage) / len(currents)


def slice_simulator(setup):
    """simulate(items, number) for slice_bench: chains by pass number, or sequences by name.

    A pattern pass stops the tail after the latest arrival and the slowest response seen in earlier runs,
    rather than the fixed tail of carry_cell, because the tail is most of a slice run's time."""
    for cell in SLICES:
        setup.ports(f"{cell}_stage")
        setup.ports(f"{cell}_chain")
    window = SETTLE_WINDOW_RAMPS * setup.ramp
    seen = {"latency": {}, "response": 0.0}

    def learn(chain, crossings, delays):
        for pin in chain.switching:
            latency = crossings[pin] - setup.lead * 1e12 - delays[PINS.index(pin)]
            seen["latency"][pin] = max(seen["latency"].get(pin, 0.0), latency)
        latest = max(crossings[pin] for pin in chain.switching)
        seen["response"] = max(seen["response"], crossings[chain.output] - latest)

    def stop_of(chains):
        if set(seen["latency"]) != set(PINS):
            return None
        arrival = max(chain.delay(pin) + seen["latency"][pin] for chain in chains for pin in chain.switching)
        return setup.lead + (arrival + seen["response"]) * 1e-12 + (TAIL_RAMPS + SETTLE_WINDOW_RAMPS) * setup.ramp

    def chains(items, number):
        names = [name for chain in items for name in crossing_names(chain) + level_names(chain.name)]
        names += [name for chain in items if chain.pattern for name in glitch_names(chain.name)]
        text = slice_chain_deck(setup, items, number, stop_of(items))
        values = run_deck(setup, text, f"pass{number}", names)
        found = {}
        for chain in items:
            found[chain.name] = crossings_of(chain, values, setup.vdd)
            learn(chain, found[chain.name], chain.delays)
            found[chain.name]["levels"] = settled_levels(chain.name, values, setup.vdd, window)
            if chain.pattern:
                found[chain.name]["glitch"] = glitch_of(chain.name, values, found[chain.name]["levels"], setup.vdd)
        return found

    def sequences(items, label):
        deck = sequence_deck(setup, items, label)
        values = run_deck(setup, deck.text, label, deck.names)
        found = {}
        for sequence in items:
            steps = sequence.steps()
            for number, chain in enumerate(steps):
                levels = settled_levels(chain.name, values, setup.vdd, deck.window)
                if sequence.own_supply:
                    continue
                # crossings as if the step's sources had moved at the lead, as in a chain
                shift = number * deck.period * 1e12
                crossings = {pin: time - shift for pin, time in crossings_of(chain, values, setup.vdd).items()}
                learn(chain, crossings, (0.0, 0.0, 0.0))
                found[chain.name] = crossings | {"levels": levels}
            if sequence.own_supply:
                # a source's current flows into its positive node, so the current that it supplies is negative
                currents = [-values[f"{chain.name}_leakage"] for chain in steps]
                energy = operation_energy_fj(-values[f"{sequence.name}_charge"], currents, deck.period, setup.vdd)
                if energy <= 0:
                    raise MeasureError(f"{sequence.name}: {energy:.3g} fJ an operation, no more than leakage")
                found[sequence.name] = {"energy_fj": energy}
        return found

    def simulate(items, number):
        if all(isinstance(item, Sequence) for item in items):
            return sequences(items, number)
        return chains(items, number)

    return simulate


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}", file=stream)


BENCHES = {"carry_cell": (carry_cell, ngspice_simulator), "slice": (slice_bench, slice_simulator)}


def command_arguments(parser, argv=None):
    """The deck and signoff's header, netlist and run folder, which signoff passes in the environment."""
    parser.add_argument("deck")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    return parser.parse_args(argv)


def run_command(arguments, label, bench):
    """Prints the figures of bench(setup), or the reason that it failed with exit code 1."""
    try:
        for name in ("header", "netlist", "folder"):
            if not getattr(arguments, name):
                raise MeasureError(f"no {name}: give --{name} or run under signoff")
        setup = Setup(arguments.deck, arguments.header, arguments.netlist, arguments.folder,
                      os.environ.get("SIGNOFF_CORNER", ""))
        figures = bench(setup)
    except MeasureError as error:
        print(f"{label}: {error}".replace("\n", "; "), file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = command_arguments(parser, argv)
    bench, simulator = BENCHES[arguments.bench]
    return run_command(arguments, arguments.bench, lambda setup: bench(simulator(setup)))


if __name__ == "__main__":
    sys.exit(main())
