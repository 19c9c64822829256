"""Liberty of the cells, characterised in ngspice on the netlists that signoff extract writes."""

import argparse
import functools
import itertools
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer.measure import KIT, MeasureError, failed_measures, read_figures, run_ngspice
from fastcarrysizer.template import ROOT
from fastcarrysizer.verilog import VerilogError, expression

LIBRARY = "fastcarry"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{process}_{conditions}.lib"
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
SUPPLIES = ("VDD", "VSS")

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
LEAD = 10e-12
SETTLE = 600e-12
# the supply current is settled when its move over the last tenth of a run, taken over the whole
# run, is at most this share of the edge's energy or this energy in J
SUPPLY_LOOKBACK = 0.1
SUPPLY_SETTLED = 0.05
SUPPLY_FLOOR = 0.1e-15
SETTLE_PER_FARAD = 40e-12 / 1e-15
# points whose outputs have not settled run again with twice the settling time, up to this many runs
SETTLE_RUNS = 3
STEPS = 200
SETTLED = 0.05
WORKERS = len(os.sched_getaffinity(0))

# signoff's arcs check runs its transients with these tolerances, so the tables are made with the same ones
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"


class CharacteriseError(RuntimeError):
    pass


class Unsettled(CharacteriseError):
    """An output that had not crossed a threshold or reached its rail by the end of the run."""


# corners and grid

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def conditions(self):
        return f"{self.vdd:.2f}".replace(".", "p") + f"V_{self.temp:g}C"

    @property
    def library(self):
        return f"{LIBRARY}_{self.name}_{self.conditions}"

    def kit_liberty(self, pdk_root):
        return Path(pdk_root) / KIT / KIT_LIBERTY.format(process=KIT_PROCESS[self.process], conditions=self.conditions)


def read_corners(path=ROOT / "spec" / "fastcarry.limits.toml"):
    table = tomllib.loads(Path(path).read_text())
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry.get("process", entry["name"]),
                                            float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise CharacteriseError(f"{path}: a [[corner]] has no {error.args[0]}") from None
    if not corners:
        raise CharacteriseError(f"{path} has no [[corner]]")
    return corners


def header_lines(corner, pdk_root):
    """The model sections, seed, temperature and vdd that signoff's own decks load at this corner."""
    folder = Path(pdk_root) / KIT / "libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return lines


def liberty_group(text, kind, name):
    """The body of the first group `kind (name) { ... }` of a Liberty text."""
    start = re.search(rf"\b{re.escape(kind)}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not start:
        raise CharacteriseError(f"no {kind} ({name}) in the kit's Liberty")
    depth, position = 1, start.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        if not brace:
            raise CharacteriseError(f"{kind} ({name}) is not closed in the kit's Liberty")
        depth += 1 if brace[0] == "{" else -1
        position = brace.end()
    return text[start.end():position - 1]


def index_values(body, number):
    found = re.search(rf"index_{number}\s*\(\s*\"([^\"]*)\"\s*\)", body)
    if not found:
        raise CharacteriseError(f"a template of the kit's Liberty has no index_{number}")
    try:
        return [float(word) for word in found[1].split(",")]
    except ValueError:
        raise CharacteriseError(f"index_{number} of the kit's Liberty is not a list of numbers: {found[1]!r}") from None


@dataclass(frozen=True)
class Grid:
    slews: tuple   # ns, 20 to 80 %
    loads: tuple   # pF

    @property
    def points(self):
        return [(row, column) for row in range(len(self.slews)) for column in range(len(self.loads))]

    @property
    def extremes(self):
        """The four corners of the grid."""
        last_slew, last_load = len(self.slews) - 1, len(self.loads) - 1
        return [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)]


def kit_grid(path):
    """The kit's 7 by 7 delay index, which its power tables share."""
    text = Path(path).read_text()
    delay = liberty_group(text, "lu_table_template", DELAY_TEMPLATE)
    grid = Grid(tuple(index_values(delay, 1)), tuple(index_values(delay, 2)))
    power = liberty_group(text, "power_lut_template", POWER_TEMPLATE)
    passive = liberty_group(text, "power_lut_template", PASSIVE_TEMPLATE)
    if (tuple(index_values(power, 1)), tuple(index_values(power, 2))) != (grid.slews, grid.loads) \
            or tuple(index_values(passive, 1)) != grid.slews:
        raise CharacteriseError(f"{path}: the power templates do not share the delay index")
    return grid


# cells

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    functions: dict
    ports: tuple
    area: float
    netlist: Path

    @property
    def outputs(self):
        return tuple(self.functions)

    def value(self, output, levels):
        names = {pin: int(level) for pin, level in levels.items()}
        return eval(expression(self.functions[output], self.inputs), {"__builtins__": {}}, names) & 1


def listed_cells(makefile=ROOT / "Makefile"):
    """The cells of the Makefile's CELLS, or every cell folder that has a cell.toml."""
    if Path(makefile).is_file():
        found = re.search(r"(?m)^CELLS\s*:?=\s*(.*)$", Path(makefile).read_text())
        if found and found[1].split():
            return found[1].split()
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml"))


def devices(path):
    return sum(1 for line in Path(path).read_text().splitlines() if line[:1].lower() in ("m", "x"))


def subckt_ports(path, name):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", Path(path).read_text())
    if not found:
        raise CharacteriseError(f"{path} has no .subckt {name}")
    return tuple(found[1].replace("\n+", " ").split())


def lef_area(path, name):
    text = Path(path).read_text()
    macro = re.search(rf"(?s)MACRO\s+{re.escape(name)}\b(.*?)END\s+{re.escape(name)}\b", text)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro[1])
    if not size:
        raise CharacteriseError(f"{path} gives no SIZE for {name}")
    return float(size[1]) * float(size[2])


def load_cell(name, netlists, root=ROOT):
    toml = Path(root) / "cells" / name / "cell.toml"
    netlist = Path(netlists) / f"{name}.spice"
    for path in (toml, netlist):
        if not path.is_file():
            raise CharacteriseError(f"{name}: {path} does not exist")
    table = tomllib.loads(toml.read_text())
    inputs, functions = tuple(table.get("inputs", ())), dict(table.get("function", {}))
    if not inputs or not functions:
        raise CharacteriseError(f"{toml} needs inputs and a [function] table")
    ports = subckt_ports(netlist, name)
    if missing := [pin for pin in (*inputs, *functions, *SUPPLIES) if pin not in ports]:
        raise CharacteriseError(f"{netlist}: .subckt {name} has no port {', '.join(missing)}")
    return Cell(name, inputs, functions, ports, lef_area(Path(root) / "lef" / f"{name}.lef", name), netlist.resolve())


# arcs and side states

@dataclass(frozen=True)
class Case:
    """One input edge with the other inputs held: its pin, the side state, and the levels it moves between."""

    pin: str
    side: tuple           # ((input, level), ...)
    rising: bool          # the input's edge
    output: str
    before: int
    after: int

    @property
    def label(self):
        held = "".join(f"{name.lower()}{level}" for name, level in self.side)
        return f"{self.pin.lower()}_{'r' if self.rising else 'f'}_{held or 'none'}"

    @property
    def output_edge(self):
        return "rise" if self.after > self.before else "fall"

    @property
    def switches(self):
        return self.before != self.after

    @property
    def event(self):
        """The input edge and side state, which one transient serves for every output."""
        return (self.pin, self.side, self.rising)

    @property
    def sense(self):
        return "positive_unate" if self.rising == (self.output_edge == "rise") else "negative_unate"

    def levels(self, after):
        """Every input's level before or after the edge."""
        return dict(self.side) | {self.pin: int(self.rising == after)}

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)


def cases(cell, pin, output):
    """Every side state with both input edges, switching or not."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        for rising in (True, False):
            start = dict(side) | {pin: int(not rising)}
            end = dict(side) | {pin: int(rising)}
            found.append(Case(pin, side, rising, output, cell.value(output, start), cell.value(output, end)))
    return found


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    cases: tuple  # the switching ones
    when: str = ""

    @property
    def key(self):
        return (self.pin, self.output, self.sense)

    def by_edge(self, edge):
        return [case for case in self.cases if case.output_edge == edge]


def arcs(cell):
    """One arc an input and output. A non-unate pair becomes one arc a sense, under a when that lists its side states.

    An arc a sense rather than one a side state keeps the timing groups few and sweeps only the slowest
    states that each when allows. OpenSTA reads these whens without a warning, and signoff's arcs check
    times each arc over exactly the side states of its when.
    """
    found = []
    for output, pin in itertools.product(cell.outputs, cell.inputs):
        switching = tuple(case for case in cases(cell, pin, output) if case.switches)
        if not switching:
            continue
        senses = sorted({case.sense for case in switching}, key=lambda sense: sense != "positive_unate")
        if len(senses) == 1:
            found.append(Arc(pin, output, senses[0], switching))
            continue
        for sense in senses:
            own = tuple(case for case in switching if case.sense == sense)
            when = "|".join(dict.fromkeys(case.when() for case in own))
            found.append(Arc(pin, output, sense, own, when))
    return found


def input_edges(cell):
    """Every input edge in every side state once, as a case of the first output that it switches, if any."""
    found = {}
    for pin, output in itertools.product(cell.inputs, cell.outputs):
        for case in cases(cell, pin, output):
            if case.event not in found or case.switches and not found[case.event].switches:
                found[case.event] = case
    return list(found.values())


def chosen_states(points):
    """The side states to sweep: the greatest of each {side state: figure} in points, once each, in the order chosen."""
    points = list(points)
    if not points or not points[0] or any(set(point) != set(points[0]) for point in points):
        raise CharacteriseError("the extreme grid points were not simulated for the same side states")
    return list(dict.fromkeys(max(point, key=point.get) for point in points))


# the figures of an arc's tables, each of which must hold the greatest over the side states that the arc allows
FIGURES = (lambda result, output: result.delay[output],
           lambda result, output: result.slew[output],
           lambda result, output: result.energy)


def slowest(tables):
    """The greatest value of each entry over the tables."""
    tables = list(tables)
    if not tables:
        raise CharacteriseError("no table to take the slowest of")
    return [[max(table[row][column] for table in tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


# transients

def span(slew, load, settle=SETTLE):
    """(stop time, largest step) in seconds of a transient at this slew and load."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    stop = LEAD + ramp + settle + SETTLE_PER_FARAD * load
    return stop, stop / STEPS


def node(port, number):
    return "0" if port == "VSS" else f"{port.lower()}_{number}"


def ramp_points(rising, slew, vdd):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"0 {low:g} {LEAD:.6g} {low:g} {LEAD + ramp:.6g} {high:g}"


def case_outputs(cell, case):
    """{output: (level before, level after)} of every output, the case's own first."""
    start, end = case.levels(False), case.levels(True)
    ordered = [case.output, *(output for output in cell.outputs if output != case.output)]
    return {output: (cell.value(output, start), cell.value(output, end)) for output in ordered}


def measure_tag(case, output, tag):
    return tag if output == case.output else f"{output.lower()}_{tag}"


def transient_deck(cell, corner, cases, settings, pdk_root, title, settle=SETTLE):
    """One deck of one instance a case, and one transient a setting of (slew, load) in seconds and farads."""
    vdd = corner.vdd
    lines = [title, *header_lines(corner, pdk_root), f'.include "{cell.netlist}"']
    for number, case in enumerate(cases):
        lines.append(f"x{number} {' '.join(node(port, number) for port in cell.ports)} {cell.name}")
        lines.append(f"vvdd_{number} {node('VDD', number)} 0 {vdd:g}")
        for name, level in case.side:
            lines.append(f"v{name.lower()}_{number} {node(name, number)} 0 {level * vdd:g}")
        first_slew, first_load = settings[0]
        lines.append(f"vin_{number} {node(case.pin, number)} 0 pwl({ramp_points(case.rising, first_slew, vdd)})")
        for output in cell.outputs:
            lines.append(f"cload_{output.lower()}_{number} {node(output, number)} 0 {first_load:.6g}")
    lines += ["vmark mark 0 pwl(0 0 1 0)", "rmark mark 0 1", OPTIONS, ".control"]

    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    names = []
    for at, (slew, load) in enumerate(settings):
        stop, step = span(slew, load, settle)
        for number, case in enumerate(cases):
            lines.append(f"alter @vin_{number}[pwl] = [ {ramp_points(case.rising, slew, vdd)} ]")
            lines += [f"alter cload_{output.lower()}_{number} = {load:.6g}" for output in cell.outputs]
        # ngspice 45 with the kit's OSDI models can land a hair short of the stop time and then fail on the
        # tiny last step, so a breakpoint half a step before the stop sets the last step
        lines.append(f"alter @vmark[pwl] = [ 0 0 {stop - step / 2:.6g} 0 {stop:.6g} 0 ]")
        lines.append(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
        end = stop - step / 2
        for number, case in enumerate(cases):
            tag = f"{number}_{at}"
            for output, (before, after) in case_outputs(cell, case).items():
                out, mark = f"v({node(output, number)})", measure_tag(case, output, tag)
                lines.append(f"meas tran vend_{mark} find {out} at={end:.6g}")
                names.append(f"vend_{mark}")
                if before != after:
                    edge = "rise" if after else "fall"
                    for name, level in (("t50", half), ("t20", low), ("t80", high)):
                        lines.append(f"meas tran {name}_{mark} when {out}={level:.6g} {edge}=last")
                        names.append(f"{name}_{mark}")
            lines.append(f"meas tran qdd_{tag} integ i(vvdd_{number}) from={LEAD:.6g} to={end:.6g}")
            lines.append(f"meas tran idd_{tag} find i(vvdd_{number}) at={end:.6g}")
            lines.append(f"meas tran iddearly_{tag} find i(vvdd_{number}) "
                         f"at={end - SUPPLY_LOOKBACK * (end - LEAD):.6g}")
            lines.append(f"meas tran qin_{tag} integ i(vin_{number}) from={LEAD:.6g} to={end:.6g}")
            lines.append(f"meas tran iin_{tag} find i(vin_{number}) at={end:.6g}")
            names += [f"qdd_{tag}", f"idd_{tag}", f"iddearly_{tag}", f"qin_{tag}", f"iin_{tag}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass(frozen=True)
class Result:
    delay: dict     # output: s from the input's 50 % crossing, for each output that switches
    slew: dict      # output: s, 20 to 80 %
    energy: float   # J from the supply, less leakage and the C V^2 of each rising output's load, shared by the switching outputs
    charge: float   # C into the switching input, less its standing current
    settle: float = SETTLE   # s, the settling time of the run that gave it


def measure_point(name):
    """(case number, setting number) of a measure name."""
    number, at = map(int, name.rsplit("_", 2)[1:])
    return number, at


def point_results(text, names, cell, corner, cases, settings, where, settle=SETTLE):
    """({(case number, setting number): Result} of the settled points, {point: reason} of the others).

    A point with a failed measure, an output off its rail or a supply current still moving at the end is
    unsettled. A missing or garbled figure raises.
    """
    def place(name):
        number, at = measure_point(name)
        slew, load = settings[at]
        return f"{name} ({cases[number].label} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF)"

    unsettled = {}
    if failed := [name for name in failed_measures(text) if name in {name.lower() for name in names}]:
        reason = (f"{where}: measure {', '.join(map(place, failed[:3]))}"
                  f"{f' and {len(failed) - 3} more' if len(failed) > 3 else ''} failed")
        unsettled = dict.fromkeys(map(measure_point, failed), reason)
    try:
        figures = read_figures(text, [name for name in names if measure_point(name) not in unsettled])
    except MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None

    vdd = corner.vdd
    found = {}
    for (at, (slew, load)), (number, case) in itertools.product(enumerate(settings), enumerate(cases)):
        if (number, at) in unsettled:
            continue
        tag = f"{number}_{at}"
        stop, step = span(slew, load, settle)
        window = stop - step / 2 - LEAD
        delays, slews, rising, off = {}, {}, 0, None
        for output, (before, after) in case_outputs(cell, case).items():
            mark = measure_tag(case, output, tag)
            if abs(figures[f"vend_{mark}"] - after * vdd) > SETTLED * vdd:
                off = off or (f"{where}: {output} of case {case.label} is {figures[f'vend_{mark}']:.3f} V at the end "
                              f"of the run at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF, "
                              f"not within {SETTLED:.0%} of VDD from {after * vdd:g} V, so it has not settled")
            elif before != after:
                delays[output] = figures[f"t50_{mark}"] - (LEAD + slew / (SLEW_HIGH - SLEW_LOW) / 2)
                slews[output] = abs(figures[f"t80_{mark}"] - figures[f"t20_{mark}"])
                rising += after
        if off:
            unsettled[number, at] = off
            continue
        # the current at the end stands for leakage over the whole run, so it must have stopped
        # falling: internal nodes such as H of fa_slice can still be drawing current after the
        # outputs have settled
        late, early = figures[f"idd_{tag}"], figures[f"iddearly_{tag}"]
        supplied = -(figures[f"qdd_{tag}"] - late * window)
        error = abs(late - early) * window * vdd
        if error > max(SUPPLY_SETTLED * abs(vdd * supplied), SUPPLY_FLOOR):
            unsettled[number, at] = (f"{where}: the supply current of case {case.label} still moves from "
                                     f"{-early * 1e6:.4g} to {-late * 1e6:.4g} uA near the end of the run at slew "
                                     f"{slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF, so it has not settled")
            continue
        # an edge that switches two outputs shares its energy between them, so that a power tool that adds
        # up the tables of both outputs counts it once
        energy = (vdd * supplied - rising * load * vdd ** 2) / max(1, len(delays))
        charge = -(figures[f"qin_{tag}"] - figures[f"iin_{tag}"] * window)
        found[number, at] = Result(delays, slews, energy, charge, settle)
    return found, unsettled


def results(text, names, cell, corner, cases, settings, where, settle=SETTLE):
    """{(case number, setting number): Result}. A failed, missing or garbled figure or an unsettled output raises."""
    found, unsettled = point_results(text, names, cell, corner, cases, settings, where, settle)
    if unsettled:
        raise Unsettled(next(iter(unsettled.values())))
    return found


def simulate(cell, corner, cases, settings, folder, pdk_root, settle=SETTLE):
    """{(case number, setting number): Result} of every case at every setting.

    Each point keeps the figures of the first run in which it settled. The cases and settings of the points
    that have not settled run again in a smaller deck with twice the settling time, up to SETTLE_RUNS runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    waiting = list(itertools.product(range(len(cases)), range(len(settings))))
    for run in range(1, SETTLE_RUNS + 1):
        numbers = sorted({number for number, _ in waiting})
        ats = sorted({at for _, at in waiting})
        own_cases, own_settings = [cases[number] for number in numbers], [settings[at] for at in ats]
        deck = folder / ("run.sp" if run == 1 else f"run{run}.sp")
        text, names = transient_deck(cell, corner, own_cases, own_settings, pdk_root,
                                     f"{cell.name} at {corner.name}: {len(own_cases)} cases, {len(own_settings)} points",
                                     settle)
        deck.write_text(text)
        try:
            log = run_ngspice(deck, folder)
        except MeasureError as error:
            raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
        where = f"{cell.name} at {corner.name} ({deck.with_suffix('.log')}, settling time {settle * 1e12:.4g} ps)"
        done, unsettled = point_results(log, names, cell, corner, own_cases, own_settings, where, settle)

        # a rerun deck holds every case at every setting that still waits, so it can time points that have
        # already settled, and those keep the figures of their own first settled run
        left = []
        for number, at in waiting:
            place = (numbers.index(number), ats.index(at))
            if place in done:
                found[number, at] = done[place]
            else:
                left.append((number, at, unsettled[place]))
        if not left:
            return found
        if run == SETTLE_RUNS:
            raise Unsettled(left[0][2])
        waiting = [(number, at) for number, at, _ in left]
        settle *= 2


# measurements of a cell

def seconds(grid, row, column):
    return grid.slews[row] * 1e-9, grid.loads[column] * 1e-12


@dataclass
class ArcTables:
    arc: Arc
    delay: dict      # edge: 7 by 7, s
    slew: dict
    energy: dict     # edge: 7 by 7, J
    swept: dict      # edge: [case labels]


def sequential(calls):
    return [call() for call in calls]


def characterise_timing(cell, corner, grid, folder, pdk_root, run=simulate, each=sequential):
    """The tables of every arc. Each input edge is one transient for all the outputs it switches.

    Every switching edge of an input is first run at the four corners of the grid, one run an input.
    The side states of each arc with the greatest delay, slew or energy at any corner are then swept
    over the grid, one run an edge, and each table keeps the greatest of them point by point. An edge
    that two arcs choose (S and CO of a full adder) is simulated once. each runs a list of calls, in
    parallel where the caller has a pool.
    """
    folder = Path(folder)
    extremes = [seconds(grid, *point) for point in grid.extremes]
    edges = {pin: [case for case in input_edges(cell) if case.pin == pin and case.switches] for pin in cell.inputs}
    pins = [pin for pin in cell.inputs if edges[pin]]
    runs = each([functools.partial(run, cell, corner, edges[pin], extremes, folder / pin / "extremes", pdk_root)
                 for pin in pins])
    first = {case.event: [found[number, at] for at in range(len(extremes))]
             for pin, found in zip(pins, runs) for number, case in enumerate(edges[pin])}
    by_event = {case.event: case for pin in pins for case in edges[pin]}

    every = arcs(cell)
    chosen = {}
    for arc in every:
        for edge in ("rise", "fall"):
            if own := arc.by_edge(edge):
                points = [{case.event: figure(first[case.event][at], arc.output) for case in own}
                          for figure in FIGURES for at in range(len(extremes))]
                chosen[arc.key, edge] = chosen_states(points)

    # a sweep starts with the longest of the settling times that its own edge needed at the extremes,
    # so an edge that needed a second run there does not run the whole grid short first
    swept = list(dict.fromkeys(event for events in chosen.values() for event in events))
    settings = [seconds(grid, *point) for point in grid.points]
    runs = each([functools.partial(run, cell, corner, [by_event[event]], settings, folder / "sweep" / by_event[event].label,
                                   pdk_root, settle=max(result.settle for result in first[event])) for event in swept])
    sweep = {event: found for event, found in zip(swept, runs)}

    columns = len(grid.loads)
    found = []
    for arc in every:
        tables = ArcTables(arc, {}, {}, {}, {})
        for edge in ("rise", "fall"):
            if (arc.key, edge) not in chosen:
                continue
            events = chosen[arc.key, edge]

            def table(event, figure):
                return [[figure(sweep[event][0, row * columns + column], arc.output) for column in range(columns)]
                        for row in range(len(grid.slews))]

            tables.delay[edge], tables.slew[edge], tables.energy[edge] = (
                slowest(table(event, figure) for event in events) for figure in FIGURES)
            tables.swept[edge] = [by_event[event].label for event in events]
        found.append(tables)
    return found


@dataclass
class PinTables:
    capacitance: dict   # pin: {"rise": F, "fall": F}
    hidden: dict        # pin: [(when, {"rise": [J per slew], "fall": [...]})]


def characterise_pins(cell, corner, grid, folder, pdk_root):
    """Charge over swing of every input edge in every side state, and the energy of the edges that switch no output."""
    every = input_edges(cell)
    light = grid.loads[0] * 1e-12
    charges = simulate(cell, corner, every, [(grid.slews[0] * 1e-9, light)], Path(folder) / "capacitance", pdk_root)

    sides = {(case.pin, case.side) for case in every if case.switches}
    quiet = [case for case in every if (case.pin, case.side) not in sides]
    settings = [(slew * 1e-9, light) for slew in grid.slews]
    energies = simulate(cell, corner, quiet, settings, Path(folder) / "energy", pdk_root) if quiet else {}

    capacitance, hidden = {}, {}
    for pin in cell.inputs:
        capacitance[pin] = {}
        for edge, rising in (("rise", True), ("fall", False)):
            found = [abs(charges[number, 0].charge) for number, case in enumerate(every) if (case.pin, case.rising) == (pin, rising)]
            capacitance[pin][edge] = sum(found) / len(found) / corner.vdd
        groups = {}
        for number, case in enumerate(quiet):
            if case.pin == pin:
                groups.setdefault(case.when(), {})["rise" if case.rising else "fall"] = \
                    [energies[number, at].energy for at in range(len(settings))]
        hidden[pin] = sorted(groups.items())
    return PinTables(capacitance, hidden)


def leakage_deck(cell, corner, states, pdk_root):
    lines = [f"{cell.name} leakage at {corner.name}", *header_lines(corner, pdk_root), f'.include "{cell.netlist}"']
    for number, levels in enumerate(states):
        lines.append(f"x{number} {' '.join(node(port, number) for port in cell.ports)} {cell.name}")
        lines.append(f"vvdd_{number} {node('VDD', number)} 0 {corner.vdd:g}")
        lines += [f"v{pin.lower()}_{number} {node(pin, number)} 0 {level * corner.vdd:g}" for pin, level in levels.items()]
    lines += [".control", "op"]
    for number, levels in enumerate(states):
        # gate leakage drawn through the inputs is dissipated in the cell too, so every source is summed
        drawn = [f"{-corner.vdd:g} * i(vvdd_{number})"]
        drawn += [f"{-corner.vdd:g} * i(v{pin.lower()}_{number})" for pin, level in levels.items() if level]
        lines += [f"let leak_{number} = {' + '.join(drawn)}", f"print leak_{number}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise_leakage(cell, corner, folder, pdk_root):
    """{when: W} for every input state at the DC operating point."""
    states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "leakage.sp"
    deck.write_text(leakage_deck(cell, corner, states, pdk_root))
    where = f"{cell.name} at {corner.name} ({deck.with_suffix('.log')})"
    try:
        figures = read_figures(run_ngspice(deck, folder), [f"leak_{number}" for number in range(len(states))])
    except MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return {"&".join(pin if level else f"!{pin}" for pin, level in levels.items()): figures[f"leak_{number}"]
            for number, levels in enumerate(states)}


# Liberty

def number_text(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def values_lines(rows, indent):
    pad = " " * indent
    body = ", \\\n".join(f'{pad}  "{", ".join(number_text(value) for value in row)}"' for row in rows)
    return [f"{pad}values ( \\", body + " \\", f"{pad});"]


def table_lines(kind, template, rows, grid, indent, scale):
    """rows: slew by load, or a single row along the slew for a table of one variable."""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{", ".join(map(number_text, grid.slews))}");']
    if len(rows) > 1:
        lines.append(f'{pad}  index_2 ("{", ".join(map(number_text, grid.loads))}");')
    lines += values_lines([[value * scale for value in row] for row in rows], indent + 2)
    return lines + [f"{pad}}}"]


def liberty_function(text):
    return re.sub(r"\s+", "", text)


def cell_lines(cell, timing, pins, leakage, grid):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number_text(cell.area)};",
             f"    cell_leakage_power : {number_text(sum(leakage.values()) / len(leakage) * 1e12)};"]
    for when, watts in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number_text(watts * 1e12)};", f'      when : "{when}";', "    }"]
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{liberty_function(cell.functions[output])}";',
                  f"      min_capacitance : {number_text(grid.loads[0])};",
                  f"      max_capacitance : {number_text(grid.loads[-1])};"]
        own = [tables for tables in timing if tables.arc.output == output]
        for tables in own:
            lines += ["      timing () {", f'        related_pin : "{tables.arc.pin}";',
                      f"        timing_sense : {tables.arc.sense};", "        timing_type : combinational;"]
            if tables.arc.when:
                lines.append(f'        when : "{tables.arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables.delay:
                    lines += table_lines(f"cell_{edge}", DELAY_TEMPLATE, tables.delay[edge], grid, 8, 1e9)
                    lines += table_lines(f"{edge}_transition", DELAY_TEMPLATE, tables.slew[edge], grid, 8, 1e9)
            lines.append("      }")
        for tables in own:
            lines += ["      internal_power () {", f'        related_pin : "{tables.arc.pin}";']
            if tables.arc.when:
                lines.append(f'        when : "{tables.arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables.energy:
                    lines += table_lines(f"{edge}_power", POWER_TEMPLATE, tables.energy[edge], grid, 8, 1e12)
            lines.append("      }")
        lines.append("    }")
    for pin in cell.inputs:
        capacitance = pins.capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {number_text(grid.slews[-1])};",
                  f"      capacitance : {number_text((capacitance['rise'] + capacitance['fall']) / 2 * 1e12)};",
                  f"      rise_capacitance : {number_text(capacitance['rise'] * 1e12)};",
                  f"      fall_capacitance : {number_text(capacitance['fall'] * 1e12)};"]
        for when, energies in pins.hidden[pin]:
            lines += ["      internal_power () {", f'        when : "{when}";']
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_power", PASSIVE_TEMPLATE, [energies[edge]], grid, 8, 1e12)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library_text(corner, grid, cells):
    """cells: [(Cell, [ArcTables], PinTables, leakage)]."""
    slews = ", ".join(map(number_text, grid.slews))
    loads = ", ".join(map(number_text, grid.loads))
    threshold = [f"  {kind}_threshold_pct_{edge} : {value};" for kind, value in
                 (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80)) for edge in ("fall", "rise")]
    lines = [f"/* {corner.library}: generated by fastcarrysizer.characterise with ngspice on the netlists of",
             "   signoff extract, at the kit's corner models and index grid. */",
             "",
             f"library ({corner.library}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;",
             "  default_input_pin_cap : 0.006;",
             "  default_leakage_power_density : 0;",
             f"  default_max_capacitance : {number_text(grid.loads[-1])};",
             f"  default_max_transition : {number_text(grid.slews[-1])};",
             "  default_output_pin_cap : 0;",
             *threshold,
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             "  slew_derate_from_library : 1;",
             f"  operating_conditions ({corner.library}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.library};",
             f"  lu_table_template ({DELAY_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{slews}");',
             f'    index_2 ("{loads}");',
             "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{slews}");',
             f'    index_2 ("{loads}");',
             "  }",
             f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             f'    index_1 ("{slews}");',
             "  }"]
    for cell, timing, pins, leakage in cells:
        lines += cell_lines(cell, timing, pins, leakage, grid)
    return "\n".join(lines + ["}"]) + "\n"


# the whole run

def characterise(cell_names, corner_names, output, workers=WORKERS, netlists=ROOT / "build" / "extracted",
                 work=ROOT / "build" / "characterise", root=ROOT, log=print):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    known = read_corners(Path(root) / "spec" / "fastcarry.limits.toml")
    if unknown := [name for name in corner_names if name not in known]:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in spec/fastcarry.limits.toml")
    corners = [known[name] for name in corner_names]
    grids = {corner.name: kit_grid(corner.kit_liberty(pdk_root)) for corner in corners}
    cells = [load_cell(name, netlists, root) for name in cell_names]

    jobs, failed = {}, {}

    def guarded(key, function, *arguments):
        if key in failed:
            return None
        try:
            return function(*arguments)
        except CharacteriseError as error:
            failed.setdefault(key, str(error))
            return None

    # the largest cells go first, so that their long sweeps do not trail at the end
    costly = sorted(cells, key=lambda cell: -devices(cell.netlist))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def pooled(key):
            def each(calls):
                found = [job.result() for job in [pool.submit(guarded, key, call) for call in calls]]
                if key in failed:
                    raise CharacteriseError(failed[key])
                return found
            return each

        # the arcs of a cell wait on ngspice runs in the pool, so they wait in threads of their own
        with ThreadPoolExecutor(max_workers=len(cells) * len(corners)) as waiting:
            for cell, corner in itertools.product(costly, corners):
                key, folder = (corner.name, cell.name), Path(work) / corner.name / cell.name
                jobs[key, "arcs"] = waiting.submit(guarded, key, characterise_timing, cell, corner, grids[corner.name],
                                                   folder, pdk_root, simulate, pooled(key))
            for cell, corner in itertools.product(costly, corners):
                key, folder = (corner.name, cell.name), Path(work) / corner.name / cell.name
                jobs[key, "pins"] = pool.submit(guarded, key, characterise_pins, cell, corner, grids[corner.name],
                                                folder / "pins", pdk_root)
                jobs[key, "leakage"] = pool.submit(guarded, key, characterise_leakage, cell, corner, folder / "leakage", pdk_root)
            done = {name: job.result() for name, job in jobs.items()}

    if failed:
        raise CharacteriseError("\n".join(failed.values()))

    written = []
    Path(output).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        entries = []
        for cell in cells:
            key = (corner.name, cell.name)
            timing = done[key, "arcs"]
            for tables in timing:
                arc = tables.arc
                for edge, labels in tables.swept.items():
                    log(f"{corner.name} {cell.name} {arc.pin} to {arc.output}{f' when {arc.when}' if arc.when else ''} "
                        f"{edge}: swept {', '.join(labels)}")
            entries.append((cell, timing, done[key, "pins"], done[key, "leakage"]))
        path = Path(output) / f"{corner.library}.lib"
        path.write_text(library_text(corner, grids[corner.name], entries))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.characterise")
    parser.add_argument("cells", nargs="*", help="default: CELLS of the Makefile")
    parser.add_argument("--corner", action="append", help="tt, ss (default: both)")
    parser.add_argument("--output", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        written = characterise(arguments.cells or listed_cells(), arguments.corner or ["tt", "ss"], arguments.output,
                               max(1, arguments.workers), arguments.netlists, arguments.work)
    except (CharacteriseError, MeasureError, VerilogError) as error:
        print(f"characterise: {error}".replace("\n", "; "), file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"characterised in {time.monotonic() - started:.0f} s with {max(1, arguments.workers)} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
