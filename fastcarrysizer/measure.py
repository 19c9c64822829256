"""Carry benches in ngspice: pattern delays with aligned pin crossings, and CI to CO rise and fall."""

import argparse
import math
import os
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

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid .* line|^\s*undefined parameter|unable to open|could not find a valid modelname|"
                   r"^\s*too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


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


@dataclass(frozen=True)
class Chain:
    """One copy of the bench's chain: pin levels of A, B and CI before and after the step, source delays in ps."""

    name: str
    start: tuple
    end: tuple
    delays: tuple = (0.0, 0.0, 0.0)

    @property
    def switching(self):
        return [pin for pin, before, after in zip(PINS, self.start, self.end) if before != after]

    def delay(self, pin):
        return self.delays[PINS.index(pin)]


def pattern_chain(pattern, delays=None):
    end = tuple(int(bit) for bit in pattern)
    start = tuple(1 - bit for bit in end)
    return Chain(f"p{pattern}", start, end, tuple(delays[pin] for pin in PINS) if delays else (0.0, 0.0, 0.0))


def side_chains():
    """CI steps alone with A, B at 01 and at 10, both edges."""
    chains = []
    for a, b in ((0, 1), (1, 0)):
        chains.append(Chain(f"ci_rise_ab{a}{b}", (a, b, 0), (a, b, 1)))
        chains.append(Chain(f"ci_fall_ab{a}{b}", (a, b, 1), (a, b, 0)))
    return chains


# alignment

def align(simulate, first):
    """Crossings of each pattern once A, B and CI cross together, and the aligned passes that it took.

    simulate(chains, number) gives {chain name: {pin: crossing in ps}}, and `first` is its calibration run.
    """
    delays = {pattern: {pin: 0.0 for pin in PINS} for pattern in PATTERNS}
    crossings = {pattern: first[f"p{pattern}"] for pattern in PATTERNS}
    passes = {pattern: 0 for pattern in PATTERNS if misalignment(crossings[pattern]) <= TOLERANCE_PS}

    for number in range(1, PASSES + 1):
        todo = [pattern for pattern in PATTERNS if pattern not in passes]
        if not todo:
            break
        for pattern in todo:
            delays[pattern] = next_delays(delays[pattern], crossings[pattern])
        found = simulate([pattern_chain(pattern, delays[pattern]) for pattern in todo], number)
        for pattern in todo:
            crossings[pattern] = found[f"p{pattern}"]
            if misalignment(crossings[pattern]) <= TOLERANCE_PS:
                passes[pattern] = number

    if failed := [pattern for pattern in PATTERNS if pattern not in passes]:
        worst = ", ".join(f"{pattern} {misalignment(crossings[pattern]):.2f} ps" for pattern in failed)
        raise MeasureError(f"A, B and CI did not align within {TOLERANCE_PS:g} ps after {PASSES} passes: {worst}")
    return crossings, passes


def carry_cell(simulate):
    sides = side_chains()
    first = simulate([pattern_chain(pattern) for pattern in PATTERNS] + sides, 0)

    side_delays = {chain.name: first[chain.name]["co"] - first[chain.name]["ci"] for chain in sides}
    rise = slower(side_delays["ci_rise_ab01"], side_delays["ci_rise_ab10"])
    fall = slower(side_delays["ci_fall_ab01"], side_delays["ci_fall_ab10"])

    crossings, passes = align(simulate, first)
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

        text = self.bench.read_text()
        params = deck_params(text)
        for name in ("ramp", "lead"):
            if name not in params:
                raise MeasureError(f"{self.bench} has no .param {name}")
        self.ramp = spice_number(params["ramp"])
        self.lead = spice_number(params["lead"])
        lines = text.splitlines()
        self.body = [line for line in lines[1:] if line.strip().lower() != ".end"]

        header = self.header.read_text()
        vdd = deck_params(header).get("vdd")
        if vdd is None:
            raise MeasureError(f"{self.header} sets no .param vdd")
        self.vdd = spice_number(vdd)
        self.seeded = re.search(r"(?im)^\s*\.option.*\bseed\s*=", header) is not None


def deck_text(setup, chains, number):
    step = setup.ramp / STEPS_PER_RAMP
    latest = max(max(chain.delays) for chain in chains) * 1e-12
    stop = setup.lead + latest + setup.ramp + SETTLE_RAMPS * setup.ramp
    half = setup.vdd / 2

    lines = [f"carry_cell pass {number} {setup.label}".rstrip(), f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    if not setup.seeded:
        lines.append(".option seed=1")
    lines += setup.body
    for chain in chains:
        params = " ".join(f"{pin}_from={before} {pin}_to={after} {pin}_delay={chain.delay(pin):.4f}p"
                          for pin, before, after in zip(PINS, chain.start, chain.end))
        nodes = " ".join(f"{node}_{chain.name}" for node in ("a", "b", "ci", "co"))
        lines.append(f"x{chain.name} {nodes} vdd 0 carry_chain params: {params}")

    # ngspice 45 with the kit's OSDI models can land a hair short of the stop time and then fail on the
    # tiny last step (timestep too small), so a breakpoint half a step before the stop sets the last step
    lines.append(f"vmark mark 0 pwl(0 0 {stop - step / 2:.6g} 0 {stop:.6g} 0)")
    lines.append("rmark mark 0 1")
    lines.append(f".tran {step:.4g} {stop:.6g} 0 {step:.4g}")

    for chain in chains:
        for pin in chain.switching:
            edge = "rise" if chain.end[PINS.index(pin)] else "fall"
            lines.append(f".meas tran {chain.name}_{pin} when v({pin}_{chain.name})={half:g} {edge}=1")
        edge = "rise" if majority(chain.end) else "fall"
        lines.append(f".meas tran {chain.name}_co when v(co_{chain.name})={half:g} {edge}=last")
        lines.append(f".meas tran {chain.name}_co_start find v(co_{chain.name}) at={setup.lead:.4g}")
        lines.append(f".meas tran {chain.name}_co_end find v(co_{chain.name}) at={stop - step:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def crossings_of(chain, values, vdd):
    """The chain's crossings in ps, once CO has been seen settled before and after the step."""
    for when, levels in (("start", chain.start), ("end", chain.end)):
        level = values[f"{chain.name}_co_{when}"]
        wanted = majority(levels) * vdd
        if abs(level - wanted) > RAIL_MARGIN * vdd:
            raise MeasureError(f"{chain.name}: CO is {level:.3f} V at the {when} of the run, "
                               f"not within {RAIL_MARGIN:.0%} of VDD from {wanted:g} V, so it has not settled")
    return {pin: values[f"{chain.name}_{pin}"] * 1e12 for pin in (*chain.switching, "co")}


def ngspice_simulator(setup):
    """simulate(chains, number) for align and carry_cell, one ngspice run a call."""

    def simulate(chains, number):
        deck = setup.folder / f"carry_cell_pass{number}.sp"
        deck.write_text(deck_text(setup, chains, number))
        text = run_ngspice(deck, setup.folder)
        names = []
        for chain in chains:
            names += [f"{chain.name}_{pin}" for pin in chain.switching]
            names += [f"{chain.name}_co", f"{chain.name}_co_start", f"{chain.name}_co_end"]
        try:
            values = read_figures(text, names)
        except MeasureError as error:
            raise MeasureError(f"{error} (see {deck.with_suffix('.log')})") from None

        return {chain.name: crossings_of(chain, values, setup.vdd) for chain in chains}

    return simulate


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}", file=stream)


BENCHES = {"carry_cell": carry_cell}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("deck")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    try:
        for name in ("header", "netlist", "folder"):
            if not getattr(arguments, name):
                raise MeasureError(f"no {name}: give --{name} or run under signoff")
        setup = Setup(arguments.deck, arguments.header, arguments.netlist, arguments.folder,
                      os.environ.get("SIGNOFF_CORNER", ""))
        figures = BENCHES[arguments.bench](ngspice_simulator(setup))
    except MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
