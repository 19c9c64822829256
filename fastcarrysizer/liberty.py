"""Reads Liberty files: cells, pins, timing arcs, power and leakage, units and thresholds."""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<joined>\\[ \t]*\r?\n)
  | (?P<string>"(?:[^"\\]|\\.|\\\r?\n)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?!/\*)[^\s(){}:;,"]+)
""", re.S | re.X)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "K": 1e3, "M": 1e6}
BASES = {"time_unit": "s", "voltage_unit": "v", "current_unit": "a", "leakage_power_unit": "w",
         "pulling_resistance_unit": "ohm", "capacitive_load_unit": "f"}
THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))
SLEWS = ("input_net_transition", "input_transition_time")
LOADS = ("total_output_net_capacitance",)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(ValueError):
    pass


# syntax tree

@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind):
        return next((complex for complex in self.complex if complex[0] == kind), None)


def tokens(text, where):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            what = "string" if text[position] == '"' else "comment" if text.startswith("/*", position) else "text"
            raise LibertyError(f"{where}:{line}: unterminated {what}")
        kind = match.lastgroup
        if kind == "string":
            found.append(("string", re.sub(r"\\\r?\n", "", match[0][1:-1]), line))
        elif kind in ("mark", "word"):
            found.append((kind, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, where):
        self.where = where
        self.tokens = tokens(text, where)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise LibertyError(f"{self.where}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end of file")
        self.position += 1
        return token

    def expect(self, mark, after):
        kind, text, line = self.take()
        if (kind, text) != ("mark", mark):
            self.fail(f"expected '{mark}' after {after}, found {text!r}", line)

    def value(self, stops, what):
        parts = []
        while True:
            kind, text, line = self.peek()
            if kind is None:
                self.fail(f"unexpected end of file in {what}")
            if kind == "mark" and text in stops:
                return " ".join(parts)
            if kind == "mark":
                self.fail(f"unexpected '{text}' in {what}", line)
            parts.append(text)
            self.position += 1

    def arguments(self, name):
        self.expect("(", name)
        args = []
        if self.peek()[:2] == ("mark", ")"):
            self.take()
            return tuple(args)
        while True:
            args.append(self.value((",", ")"), f"the arguments of {name}"))
            if self.take()[1] == ")":
                return tuple(args)

    def body(self, group):
        while True:
            kind, text, line = self.peek()
            if kind is None:
                self.fail(f"unexpected end of file in {group.kind} ({', '.join(group.args)}) opened at line {group.line}")
            if (kind, text) == ("mark", "}"):
                self.take()
                return group
            if kind != "word":
                self.fail(f"expected an attribute or group in {group.kind}, found {text!r}", line)
            self.take()
            following = self.peek()[:2]
            if following == ("mark", ":"):
                self.take()
                group.attributes[text] = self.value((";",), f"attribute {text}")
                self.take()
            elif following == ("mark", "("):
                args = self.arguments(text)
                after = self.take()
                if after[:2] == ("mark", "{"):
                    group.groups.append(self.body(Group(text, args, line)))
                elif after[:2] != ("mark", ";"):
                    self.fail(f"expected '{{' or ';' after {text} ({', '.join(args)}), found {after[1]!r}", after[2])
                else:
                    group.complex.append((text, args, line))
            else:
                self.fail(f"expected ':' or '(' after {text}, found {self.peek()[1]!r}")

    def library(self):
        if not self.tokens:
            self.fail("empty file")
        kind, text, line = self.take()
        if kind != "word" or text != "library":
            self.fail(f"expected 'library', found {text!r}", line)
        args = self.arguments("library")
        self.expect("{", "library")
        group = self.body(Group("library", args, line))
        if self.position < len(self.tokens):
            self.fail(f"text after the library group: {self.peek()[1]!r}")
        return group


def parse(text, where="liberty"):
    return Parser(text, where).library()


# numbers and units

def number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {what} is not a number: {text!r}")
    return value


def numbers(args, what, where):
    parts = [part.strip() for arg in args for part in arg.split(",")]
    if parts in ([], [""]):
        return ()
    return tuple(number(part, what, where) for part in parts)


def unit(text, base, where):
    match = re.fullmatch(r"\s*([-+\d.eE]*)\s*([a-zA-Z]*)\s*", text)
    if match and match[2].lower().endswith(base):
        prefix = match[2][:len(match[2]) - len(base)]
        if prefix in PREFIXES:
            return (number(match[1], "unit", where) if match[1] else 1.0) * PREFIXES[prefix]
    raise LibertyError(f"{where}: cannot read the unit {text!r}")


# tables

@dataclass
class Table:
    kind: str
    template: str
    variables: tuple
    indices: tuple
    values: tuple
    line: int

    def axis(self, names):
        found = [position for position, variable in enumerate(self.variables) if variable in names]
        return found[0] if found else None

    @property
    def slews(self):
        axis = self.axis(SLEWS)
        return self.indices[axis] if axis is not None else ()

    @property
    def loads(self):
        axis = self.axis(LOADS)
        return self.indices[axis] if axis is not None else ()

    def at(self, first, second=0):
        """The value by index_1 and index_2 positions, as written."""
        return self.values[first][second] if len(self.indices) == 2 else self.values[0][first]

    def entry(self, slew_index, load_index=None):
        """The value at a slew and a load position, whichever order the template gives them."""
        positions = [None] * len(self.indices)
        for names, index in ((SLEWS, slew_index), (LOADS, load_index)):
            axis = self.axis(names)
            if axis is not None:
                positions[axis] = index
        if None in positions:
            raise LibertyError(f"{self.kind} of template {self.template} has variables {self.variables}")
        return self.at(*positions) if positions else self.values[0][0]

    def lookup(self, slew, load=None, extrapolate=False):
        """Bilinear interpolation at a slew and a load, in the library's units."""
        wanted = [None] * len(self.indices)
        for names, value in ((SLEWS, slew), (LOADS, load)):
            axis = self.axis(names)
            if axis is not None:
                wanted[axis] = value
        if None in wanted:
            raise LibertyError(f"{self.kind} of template {self.template} has variables {self.variables}")
        if not wanted:
            return self.values[0][0]
        spans = [span(points, value, extrapolate, self.kind) for points, value in zip(self.indices, wanted)]
        if len(spans) == 1:
            (low, high, share), = spans
            return self.at(low) * (1 - share) + self.at(high) * share
        (low1, high1, share1), (low2, high2, share2) = spans
        return (self.at(low1, low2) * (1 - share1) * (1 - share2) + self.at(high1, low2) * share1 * (1 - share2)
                + self.at(low1, high2) * (1 - share1) * share2 + self.at(high1, high2) * share1 * share2)

    def minimum(self):
        return min(min(row) for row in self.values)

    def maximum(self):
        return max(max(row) for row in self.values)


def span(points, value, extrapolate, kind):
    """(lower position, upper position, share of the way between them) of a value on an axis."""
    if len(points) == 1:
        return 0, 0, 0.0
    if not extrapolate and not points[0] <= value <= points[-1]:
        raise LibertyError(f"{kind}: {value} lies outside {points[0]} to {points[-1]}")
    low = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    return low, low + 1, (value - points[low]) / (points[low + 1] - points[low])


def template_of(group, where):
    variables = []
    for position in (1, 2, 3):
        variable = group.attributes.get(f"variable_{position}")
        if variable is not None:
            variables.append(variable.strip())
    indices = {}
    for name, args, line in group.complex:
        if name.startswith("index_"):
            indices[name] = numbers(args, name, f"{where}:{line}")
    return tuple(variables), indices


def table(group, templates, where):
    name = group.args[0] if group.args else ""
    at = f"{where}:{group.line}"
    if name == "scalar":
        variables, indices = (), {}
    elif name in templates:
        variables, indices = templates[name]
    else:
        raise LibertyError(f"{at}: {group.kind} uses the unknown template {name!r}")
    variables, indices = list(variables), dict(indices)
    for complex_name, args, line in group.complex:
        if complex_name.startswith("index_"):
            indices[complex_name] = numbers(args, complex_name, f"{where}:{line}")
    if len(variables) > 2:
        raise LibertyError(f"{at}: {group.kind} has {len(variables)} variables; only tables of one or two are read")
    axes = tuple(indices.get(f"index_{position + 1}") for position in range(len(variables)))
    if any(axis is None or not axis for axis in axes):
        raise LibertyError(f"{at}: {group.kind} lacks an index for its variables {variables}")
    for axis in axes:
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{at}: {group.kind} has an index that does not increase: {axis}")
    found = group.first("values")
    if found is None:
        raise LibertyError(f"{at}: {group.kind} has no values")
    _, args, line = found
    rows = tuple(numbers([arg], "a value", f"{where}:{line}") for arg in args)
    shape = (len(axes[0]), len(axes[1])) if len(axes) == 2 else (1, len(axes[0]) if axes else 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}:{line}: {group.kind} has {len(rows)} rows of {sorted({len(row) for row in rows})} "
                           f"values where its indices need {shape[0]} of {shape[1]}")
    return Table(group.kind, name, tuple(variables), axes, rows, group.line)


# cells

@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict
    line: int


@dataclass
class Power:
    pin: str
    related_pin: str
    when: str
    tables: dict
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    function: str
    max_capacitance: float
    arcs: list
    power: list
    attributes: dict


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    leakage_states: list
    pins: dict
    attributes: dict
    line: int

    def arcs(self, output=None):
        return [arc for pin in self.pins.values() if output in (None, pin.name) for arc in pin.arcs]


@dataclass
class Library:
    name: str
    path: str
    units: dict
    thresholds: dict
    templates: dict
    cells: dict
    attributes: dict
    voltage: float
    temperature: float

    @property
    def energy_unit(self):
        """Joules of one internal power table unit: the voltage unit times the capacitance unit."""
        missing = [name for name in ("voltage_unit", "capacitive_load_unit") if name not in self.units]
        if missing:
            raise LibertyError(f"{self.path}: no {' or '.join(missing)}")
        return self.units["voltage_unit"] * self.units["capacitive_load_unit"]

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def optional(attributes, name, where):
    return number(attributes[name], name, where) if name in attributes else None


def pin_of(name, group, templates, where):
    at = f"{where}:{group.line}"
    attributes = group.attributes
    if "direction" not in attributes:
        raise LibertyError(f"{at}: pin {name} has no direction")
    arcs = []
    for timing in group.all("timing"):
        related = timing.attributes.get("related_pin", "").split()
        if not related:
            raise LibertyError(f"{where}:{timing.line}: a timing group of pin {name} has no related_pin")
        tables = {inner.kind: table(inner, templates, where) for inner in timing.groups if inner.kind in TIMING_TABLES}
        for source in related:
            arcs.append(Arc(name, source, timing.attributes.get("timing_sense", ""),
                            timing.attributes.get("timing_type", "combinational"),
                            timing.attributes.get("when", ""), tables, timing.line))
    power = []
    for internal in group.all("internal_power"):
        tables = {inner.kind: table(inner, templates, where) for inner in internal.groups if inner.kind in POWER_TABLES}
        for source in internal.attributes.get("related_pin", "").split() or [""]:
            power.append(Power(name, source, internal.attributes.get("when", ""), tables, internal.line))
    return Pin(name, attributes["direction"].strip(), optional(attributes, "capacitance", at),
               optional(attributes, "rise_capacitance", at), optional(attributes, "fall_capacitance", at),
               attributes.get("function", ""), optional(attributes, "max_capacitance", at),
               arcs, power, attributes)


def cell_of(group, templates, where):
    at = f"{where}:{group.line}"
    if len(group.args) != 1 or not group.args[0]:
        raise LibertyError(f"{at}: a cell group needs one name, found {group.args}")
    if group.all("bus") or group.all("bundle"):
        raise LibertyError(f"{at}: cell {group.args[0]} has buses or bundles, which are not read")
    pins = {}
    for pin in group.all("pin"):
        for name in pin.args:
            if name in pins:
                raise LibertyError(f"{where}:{pin.line}: pin {name} of {group.args[0]} appears twice")
            pins[name] = pin_of(name, pin, templates, where)
    states = []
    for leakage in group.all("leakage_power"):
        if "value" not in leakage.attributes:
            raise LibertyError(f"{where}:{leakage.line}: leakage_power has no value")
        states.append((leakage.attributes.get("when", ""),
                       number(leakage.attributes["value"], "leakage value", f"{where}:{leakage.line}")))
    return Cell(group.args[0], optional(group.attributes, "area", at),
                optional(group.attributes, "cell_leakage_power", at), states, pins, group.attributes, group.line)


def library_of(group, where):
    attributes = group.attributes
    units = {}
    for name, base in BASES.items():
        if name == "capacitive_load_unit":
            found = group.first(name)
            if found:
                text = "".join(part.strip() for part in found[1])
                units[name] = unit(text.replace(",", ""), base, f"{where}:{found[2]}")
        elif name in attributes:
            units[name] = unit(attributes[name], base, f"{where}:{group.line}")
    # Liberty's own default when a file gives no time_unit
    units.setdefault("time_unit", 1e-9)
    thresholds = {name: number(attributes[name], name, where) for name in THRESHOLDS if name in attributes}
    templates = {}
    for inner in group.groups:
        if inner.kind.endswith("_template"):
            if len(inner.args) != 1:
                raise LibertyError(f"{where}:{inner.line}: {inner.kind} needs one name")
            templates[inner.args[0]] = template_of(inner, where)
    cells = {}
    for inner in group.all("cell"):
        cell = cell_of(inner, templates, where)
        if cell.name in cells:
            raise LibertyError(f"{where}:{inner.line}: cell {cell.name} appears twice")
        cells[cell.name] = cell
    return Library(group.args[0] if group.args else "", where, units, thresholds, templates, cells, attributes,
                   optional(attributes, "nom_voltage", where), optional(attributes, "nom_temperature", where))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path} is not text") from None
    return library_of(parse(text, str(path)), str(path))


def loads(text, where="liberty"):
    return library_of(parse(text, where), where)
