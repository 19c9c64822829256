import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer.measure import (RAIL_MARGIN, MeasureError, command_arguments, failed_measures, read_figures,
                                    require_rail, run_command, run_ngspice, skew_pct)

BITS = 8
EDGES = ("rise", "fall")
CARRY_SIDES = {"ab10": (1, 0), "ab01": (0, 1)}
KIT_SIDE = (1, 0)
CARRY_NET = "c0"
STEPS_PER_RAMP = 32
# eight slices take about 3 ns at ss, and a column whose outputs have not settled about 4.2 ns after the ramp
# fails the run
TAIL_RAMPS = 30
# the last output must stay within its rail's band this long before the end of the run, so that it is
# seen settled for good and not caught on a late swing
QUIET_RAMPS = 4

PINS = tuple(f"a{bit}" for bit in range(BITS)) + tuple(f"b{bit}" for bit in range(BITS)) + ("ci",)
OUTPUTS = tuple(f"s{bit}" for bit in range(BITS)) + ("co",)


def levels(a, b, ci):
    """Pin levels, with a and b either one level for every bit or a tuple of eight."""
    a = a if isinstance(a, tuple) else (a,) * BITS
    b = b if isinstance(b, tuple) else (b,) * BITS
    return dict(zip(PINS, a + b + (ci,)))


def logic(node, pins):
    """Level of a timed node for these pin levels, from the 8-bit sum A + B + CI."""
    total = sum((pins[f"a{bit}"] + pins[f"b{bit}"]) << bit for bit in range(BITS)) + pins["ci"]
    carry = total >> BITS & 1
    sums = {f"s{bit}": total >> bit & 1 for bit in range(BITS)}
    return (sums | {"c0": pins["ci"], "a0": pins["a0"], "co": carry, "c8": carry})[node]


@dataclass(frozen=True)
class Run:
    """One stage copy: its pin levels before and after the step, and the node timed from and to."""

    name: str
    stage: str
    start: dict
    end: dict
    source: str
    target: str

    def edge(self, node):
        return "rise" if logic(node, self.end) else "fall"

    @property
    def settles(self):
        return self.stage == "column_stage"

    @property
    def pin(self):
        """The column pin that steps."""
        stepping = [pin for pin in PINS if self.start[pin] != self.end[pin]]
        if len(stepping) != 1:
            raise MeasureError(f"{self.name}: pins {', '.join(stepping) or 'none'} step, not exactly one")
        return stepping[0]


def carry_runs():
    runs = []
    for edge in EDGES:
        before, after = (0, 1) if edge == "rise" else (1, 0)
        for side, (a, b) in CARRY_SIDES.items():
            runs.append(Run(f"carry_{edge}_{side}", "column_stage", levels(a, b, before), levels(a, b, after), "c0", "co"))
        a, b = KIT_SIDE
        runs.append(Run(f"kit_{edge}", "kit_stage", levels(a, b, before), levels(a, b, after), "c0", "c8"))
    return runs


def sum_runs():
    """A0 steps with B0 low and CI high, every higher bit propagating with A high and B low."""
    runs = []
    higher = (1,) * (BITS - 1)
    for a0 in (0, 1):
        start = levels((a0,) + higher, (0,) * BITS, 1)
        end = levels((1 - a0,) + higher, (0,) * BITS, 1)
        edge = "rise" if logic("s7", end) else "fall"
        runs.append(Run(f"sum_{edge}", "column_stage", start, end, "a0", "s7"))
    return runs


def runs():
    return carry_runs() + sum_runs()


# deck

def window(setup):
    step = setup.ramp / STEPS_PER_RAMP
    return step, setup.lead + setup.ramp + TAIL_RAMPS * setup.ramp


def deadline(setup):
    """Latest time at which the last output of a column copy may settle."""
    step, stop = window(setup)
    return stop - step - QUIET_RAMPS * setup.ramp


def inside(run, node):
    return run.stage == "column_stage" and node == "c0"


def probe(run, node):
    if inside(run, node):
        return f"x{run.name}.xcolumn.{CARRY_NET}"
    return f"{node}_{run.name}"


def input_port(pin):
    return "ci_in" if pin == "ci" else f"{pin[0]}_in{pin[1:]}"


def sources(setup, run):
    """A, B and CI of one copy, each the complement of its pin because it feeds an inverter."""
    lines = []
    for pin in PINS:
        before, after = ((1 - run.start[pin]) * setup.vdd, (1 - run.end[pin]) * setup.vdd)
        node = f"{input_port(pin)}_{run.name}"
        if before == after:
            lines.append(f"v{pin}_{run.name} {node} 0 {before:g}")
        else:
            lines.append(f"v{pin}_{run.name} {node} 0 pwl(0 {before:g} {setup.lead:.6g} {before:g} "
                         f"{setup.lead + setup.ramp:.6g} {after:g})")
    return lines


def instance(setup, run):
    ports = setup.ports(run.stage)
    timed = [node for node in (run.source, run.target) if not inside(run, node)]
    if run.settles:
        timed += [node for node in (run.pin, *OUTPUTS) if node not in timed]
    if missing := [port for port in [input_port(pin) for pin in PINS] + timed if port not in ports]:
        raise MeasureError(f"{setup.bench}: {run.stage} has no port {', '.join(missing)}")
    nodes = {"vdd": "vdd", "vss": "0"}
    return f"x{run.name} {' '.join(nodes.get(port, f'{port}_{run.name}') for port in ports)} {run.stage}"


def measures(run, half, start, end):
    source, target = probe(run, run.source), probe(run, run.target)
    return [f".meas tran {run.name}_from when v({source})={half:g} {run.edge(run.source)}=1",
            f".meas tran {run.name}_to when v({target})={half:g} {run.edge(run.target)}=last",
            f".meas tran {run.name}_start find v({target}) at={start:.6g}",
            f".meas tran {run.name}_end find v({target}) at={end:.6g}"]


def measure_names(run):
    return [f"{run.name}_{what}" for what in ("from", "to", "start", "end")]


def band_edge(output, run, vdd):
    return (1 - RAIL_MARGIN) * vdd if logic(output, run.end) else RAIL_MARGIN * vdd


def settle_measures(run, vdd, start, end):
    """The pin's 50% crossing, and the last time that each output crosses into its final rail's band."""
    edge = "rise" if run.end[run.pin] else "fall"
    lines = [f".meas tran {run.name}_pin when v({run.pin}_{run.name})={vdd / 2:g} {edge}=1"]
    for output in OUTPUTS:
        node = f"{output}_{run.name}"
        lines += [f".meas tran {run.name}_{output}_settled when v({node})={band_edge(output, run, vdd):g} cross=last",
                  f".meas tran {run.name}_{output}_start find v({node}) at={start:.6g}",
                  f".meas tran {run.name}_{output}_end find v({node}) at={end:.6g}"]
    return lines


def settle_names(run):
    return [f"{run.name}_pin"] + [f"{run.name}_{output}_{what}" for output in OUTPUTS
                                  for what in ("settled", "start", "end")]


def read_settle_values(text, names):
    """Like read_figures, but a settling time whose measure failed, because the output never came within its
    band, reads as None so that the output's level at the end of the run can say why."""
    failed = set(failed_measures(text))
    unsettled = [name for name in names if name.endswith("_settled") and name.lower() in failed]
    values = read_figures(text, [name for name in names if name not in unsettled])
    return values | dict.fromkeys(unsettled)


def deck_text(setup, items):
    step, stop = window(setup)
    lines = [f"{setup.name} {setup.label}".rstrip(), f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    if not setup.seeded:
        lines.append(".option seed=1")
    lines += setup.body
    for run in items:
        lines += sources(setup, run)
        lines.append(instance(setup, run))

    # ngspice 45 with the kit's OSDI models can land a hair short of the stop time and then fail on the tiny
    # last step, so a breakpoint half a step before the stop sets the last step
    lines += [f"vmark mark 0 pwl(0 0 {stop - step / 2:.6g} 0 {stop:.6g} 0)", "rmark mark 0 1",
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}"]

    for run in items:
        lines += measures(run, setup.vdd / 2, setup.lead, stop - step)
        if run.settles:
            lines += settle_measures(run, setup.vdd, setup.lead, stop - step)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# figures

def delay_of(run, values, vdd):
    """Delay of one copy in ps, once its timed output has been seen settled at the right rail before and after."""
    for when, pins in (("start", run.start), ("end", run.end)):
        require_rail(run.name, run.target, when, values[f"{run.name}_{when}"], logic(run.target, pins) * vdd, vdd)
    delay = (values[f"{run.name}_to"] - values[f"{run.name}_from"]) * 1e12
    if delay <= 0:
        raise MeasureError(f"{run.name}: {run.target.upper()} crossed {abs(delay):.1f} ps before {run.source.upper()}")
    return delay


def settling_of(run, values, vdd, latest):
    """Settling of one column copy in ns, from the 50% crossing of its stepping pin to the time that the last
    of column8's outputs came within RAIL_MARGIN of its rail for good, and that output. Every output must
    start and end at its rail, and the last must settle no later than `latest`, in seconds."""
    for output in OUTPUTS:
        for when, pins in (("start", run.start), ("end", run.end)):
            require_rail(run.name, output, when, values[f"{run.name}_{output}_{when}"], logic(output, pins) * vdd, vdd)

    pin = values[f"{run.name}_pin"]
    settled = {output: values[f"{run.name}_{output}_settled"] for output in OUTPUTS}
    if never := [output.upper() for output, time in settled.items() if time is None]:
        raise MeasureError(f"{run.name}: {', '.join(never)} never crossed into {RAIL_MARGIN:.0%} of its rail")
    if early := [output.upper() for output, time in settled.items() if time <= pin]:
        raise MeasureError(f"{run.name}: {', '.join(early)} settled before {run.pin.upper()} crossed half VDD")
    last = max(settled, key=settled.get)
    if settled[last] > latest:
        raise MeasureError(f"{run.name}: {last.upper()} settled at {settled[last] * 1e9:.3f} ns, after "
                           f"{latest * 1e9:.3f} ns, too close to the end of the run to be seen settled for good")
    return (settled[last] - pin) * 1e9, last


def column_figures(delays):
    """Figures from {run name: delay in ps}."""
    figures = {}
    for edge in EDGES:
        for side in CARRY_SIDES:
            figures[f"carry_{edge}_{side}_ps"] = delays[f"carry_{edge}_{side}"]
    rise = max(delays[f"carry_rise_{side}"] for side in CARRY_SIDES)
    fall = max(delays[f"carry_fall_{side}"] for side in CARRY_SIDES)
    figures["carry_rise_ps"] = rise
    figures["carry_fall_ps"] = fall
    figures["cout_skew_pct"] = skew_pct(rise, fall)
    figures["cout_mismatch_pct"] = abs(figures["cout_skew_pct"])
    figures["kit_rise_ps"] = delays["kit_rise"]
    figures["kit_fall_ps"] = delays["kit_fall"]
    figures["carry_vs_kit"] = max(rise, fall) / max(delays["kit_rise"], delays["kit_fall"])
    figures["sum_rise_ps"] = delays["sum_rise"]
    figures["sum_fall_ps"] = delays["sum_fall"]
    return figures


def settle_figure(settling):
    """The slowest settling in ns, from {run name: (ns, output)}."""
    if not settling:
        raise MeasureError("no column copy was timed for settling")
    return max(ns for ns, _ in settling.values())


def check_netlist(path):
    """column8 must be defined in the netlist and hold the net that carries bit 0's CI."""
    text = Path(path).read_text()
    found = re.search(r"(?ims)^[ \t]*\.subckt[ \t]+column8\b(.*?)^[ \t]*\.ends\b", text)
    if not found:
        raise MeasureError(f"{path} defines no subcircuit column8")
    words = {word.lower() for line in found[1].splitlines() if not line.lstrip().startswith("*")
             for word in line.split()}
    if CARRY_NET not in words:
        raise MeasureError(f"column8 in {path} has no net {CARRY_NET.upper()}, so bit 0's CI cannot be probed")


def column_bench(setup):
    check_netlist(setup.netlist)
    items = runs()
    deck = setup.folder / f"{setup.name}.sp"
    deck.write_text(deck_text(setup, items))
    log = run_ngspice(deck, setup.folder)
    names = [name for run in items for name in measure_names(run)]
    names += [name for run in items if run.settles for name in settle_names(run)]
    try:
        values = read_settle_values(log, names)
        delays = {run.name: delay_of(run, values, setup.vdd) for run in items}
        settling = {run.name: settling_of(run, values, setup.vdd, deadline(setup)) for run in items if run.settles}
    except MeasureError as error:
        raise MeasureError(f"{error} (see {deck.with_suffix('.log')})") from None
    return column_figures(delays) | {"settle_ns": settle_figure(settling)}


def main(argv=None):
    arguments = command_arguments(argparse.ArgumentParser(prog="python -m fastcarrysizer.column_bench"), argv)
    return run_command(arguments, "column", column_bench)


if __name__ == "__main__":
    sys.exit(main())
