"""Verilog of a cell: the function from its cell.toml and path delays from the typical Liberty."""

import re
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer import liberty as libertymod
from fastcarrysizer.template import ROOT

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")
TYPICAL = Path("lib/fastcarry_tt_1p20V_25C.lib")
# the load of every specify delay is the CI pin of fa_slice; carry_direct_x1's CI stands in
# while the library has no fa_slice
LOAD_PINS = (("fa_slice", "CI"), ("carry_direct_x1", "CI"))
POLARITY = {"positive_unate": "+", "negative_unate": "-"}


class VerilogError(ValueError):
    pass


def expression(text, inputs):
    """The cell's function as a Verilog expression; only its own inputs may appear."""
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read {text[position:]!r} in {text!r}")
        name, operator = match.groups()
        if name:
            if name not in inputs:
                raise VerilogError(f"{name} in {text!r} is not an input")
            out.append(name)
        else:
            out.append("~" if operator == "!" else operator)
        position = match.end()
    return " ".join(out).replace("( ", "(").replace(" )", ")").replace("~ ", "~")


def support(text, inputs):
    """The inputs that a function names, in the cell's input order."""
    expression(text, inputs)
    named = set(re.findall(r"[A-Za-z_]\w*", text))
    return [name for name in inputs if name in named]


# specify delays

@dataclass(frozen=True)
class Delay:
    arc: libertymod.Arc
    table: str
    slew_index: int
    load_index: int
    value: float


@dataclass(frozen=True)
class TimedPath:
    source: str
    output: str
    polarity: str
    rise: Delay
    fall: Delay
    condition: str = ""   # a Liberty when, for one of several arcs of either sense


def nearest(points, value):
    """Position of the grid point closest to value; the earlier position on a tie."""
    if not points:
        raise VerilogError("an empty index has no nearest point")
    return min(range(len(points)), key=lambda position: (abs(points[position] - value), position))


def load_pin(library):
    """(cell, pin) whose capacitance is the load of the specify delays: the first of LOAD_PINS whose cell is in the library."""
    for cell, pin in LOAD_PINS:
        if cell in library.cells:
            return cell, pin
    names = " or ".join(f"pin {pin} of {cell}" for cell, pin in LOAD_PINS)
    raise VerilogError(f"{library.path}: no {names}, whose capacitance sets the load of the specify delays")


def load_capacitance(library):
    cell, name = load_pin(library)
    pin = library.cells[cell].pins.get(name)
    if pin is None:
        raise VerilogError(f"{library.path}: no pin {name} of {cell}, whose capacitance sets the load of the specify delays")
    if pin.capacitance is None:
        raise VerilogError(f"{library.path}: pin {name} of {cell} has no capacitance")
    return pin.capacitance


def delay(arc, kind, load, where):
    table = arc.tables.get(kind)
    if table is None:
        raise VerilogError(f"{where}: the arc from {arc.related_pin} to {arc.pin} at line {arc.line} has no {kind}")
    if not table.slews or not table.loads:
        raise VerilogError(f"{where}: {kind} at line {table.line} has no slew and load index "
                           f"(variables {table.variables})")
    load_index = nearest(table.loads, load)
    return Delay(arc, kind, 0, load_index, table.entry(0, load_index))


def paths(cell, library):
    """Each input to output path with its rise and fall delay and the table entry that gives it.

    Where several arcs of one sense join the same pins (side states under `when`), the slower entry of each
    edge is taken. Arcs of both senses, each under its own when, become one conditional path each.
    """
    where = library.path
    if cell.name not in library.cells:
        raise VerilogError(f"{where}: no cell {cell.name}, so its Verilog would have no specify block")
    found = library.cells[cell.name]
    missing = [pin for pin in (*cell.inputs, *cell.functions) if pin not in found.pins]
    if missing:
        raise VerilogError(f"{where}: {cell.name} has no pin {', '.join(missing)}")
    load = load_capacitance(library)
    result = []
    for output, function in cell.functions.items():
        arcs = found.pins[output].arcs
        strangers = sorted({arc.related_pin for arc in arcs} - set(cell.inputs))
        if strangers:
            raise VerilogError(f"{where}: {cell.name} has arcs to {output} from {', '.join(strangers)}, "
                               f"which are not inputs")
        others = sorted({arc.timing_type for arc in arcs} - {"combinational"})
        if others:
            raise VerilogError(f"{where}: {cell.name}/{output} has {', '.join(others)} arcs, which are not written")
        named = support(function, cell.inputs)
        for source in [name for name in cell.inputs if name in named or any(arc.related_pin == name for arc in arcs)]:
            joined = [arc for arc in arcs if arc.related_pin == source]
            if not joined:
                raise VerilogError(f"{where}: {cell.name} has no arc from {source} to {output}")
            senses = {arc.timing_sense for arc in joined}
            if len(senses) > 1 and all(arc.when for arc in joined):
                for arc in joined:
                    rise, fall = (delay(arc, kind, load, where) for kind in ("cell_rise", "cell_fall"))
                    result.append(TimedPath(source, output, POLARITY.get(arc.timing_sense, ""), rise, fall, arc.when))
                continue
            polarity = POLARITY.get(senses.pop(), "") if len(senses) == 1 else ""
            rise, fall = (max((delay(arc, kind, load, where) for arc in joined), key=lambda found: found.value)
                          for kind in ("cell_rise", "cell_fall"))
            result.append(TimedPath(source, output, polarity, rise, fall))
    return result


def nanoseconds(value, library):
    scale = library.units["time_unit"] / 1e-9
    # keep the table's own digits at 1 ns, so the delay is exactly a table entry
    return repr(value) if scale == 1.0 else f"{value * scale:.9g}"


def read_liberty(liberty):
    if isinstance(liberty, libertymod.Library):
        return liberty
    path = Path(ROOT) / TYPICAL if liberty is None else Path(liberty)
    if not path.exists():
        raise VerilogError(f"no Liberty at {path}: the specify delays of the Verilog come from it")
    try:
        return libertymod.read(path)
    except libertymod.LibertyError as error:
        raise VerilogError(str(error)) from None


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def module(cell, liberty=None):
    """The cell's module. liberty is a path or a read Library; by default the committed typical Liberty."""
    library = read_liberty(liberty)
    delays = paths(cell, library)
    outputs = list(cell.functions)
    lines = [f"// {cell.name}: written by fastcarrysizer.verilog from cells/{cell.name}/cell.toml "
             f"and {shown(library.path)}",
             *guard(cell.name),
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(outputs + list(cell.inputs))});",
             f"  output {', '.join(outputs)};",
             f"  input {', '.join(cell.inputs)};",
             ""]
    for output, function in cell.functions.items():
        lines.append(f"  assign {output} = {expression(function, cell.inputs)};")
    lines += ["", "  specify"]
    for path in delays:
        condition = ""
        if path.condition:
            try:
                condition = f"if ({expression(path.condition, cell.inputs)}) "
            except VerilogError as error:
                raise VerilogError(f"{library.path}: the when of {path.source} to {path.output} at line "
                                   f"{path.rise.arc.line}: {error}") from None
        lines.append(f"    {condition}({path.source} {path.polarity}=> {path.output}) = "
                     f"({nanoseconds(path.rise.value, library)}, {nanoseconds(path.fall.value, library)});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", "`endif", ""]
    return "\n".join(lines)


def guard(name):
    """Opening lines of an include guard, so that a column can include the slices it instantiates."""
    macro = f"FASTCARRY_{name.upper()}_V"
    return [f"`ifndef {macro}", f"`define {macro}"]
