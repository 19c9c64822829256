"""A column of slices on an end cap, read from cells/NAME/cell.toml, and its CDL and Verilog."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from fastcarrysizer import topology
from fastcarrysizer import verilog as verilogmod
from fastcarrysizer.template import ROOT

SUPPLIES = ("VDD", "VSS")
END_PORTS = {"CI", "CO", *SUPPLIES}
SLICE_PORTS = {"A", "B", "CI", "S", "CO", *SUPPLIES}
KEYS = ("end", "slices", "bits")
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*(?:\n\+.*)*)")


class ColumnError(ValueError):
    pass


class Instance(NamedTuple):
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Column:
    name: str
    end: str
    slices: tuple
    bits: int
    ports: tuple
    inputs: tuple
    outputs: tuple
    instances: tuple
    cell_ports: dict

    def carries(self):
        return tuple(f"C{bit}" for bit in range(self.bits))

    def connections(self, instance):
        return dict(zip(self.cell_ports[instance.cell], instance.nets))


def subcircuit_ports(name, root=ROOT):
    """Port order of a cell's subcircuit, or None when the library has no such cell."""
    origin = name
    if (Path(root) / "cells" / name / "cell.toml").is_file():
        try:
            origin = topology.source(name, root)
        except topology.TopologyError as error:
            raise ColumnError(str(error)) from None
    path = Path(root) / "cells" / origin / "topology.sp"
    if not path.is_file():
        return None
    match = SUBCKT.search(path.read_text())
    if not match or match[1] != origin:
        raise ColumnError(f"cells/{origin}/topology.sp has no .subckt {origin}")
    return tuple(match[2].replace("\n+", " ").split())


def _description(name, root):
    where = f"cells/{name}/cell.toml"
    try:
        table = tomllib.loads((Path(root) / where).read_text())
    except FileNotFoundError:
        raise ColumnError(f"{where} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ColumnError(f"{where}: {error}") from None
    column = table.get("column")
    if not isinstance(column, dict):
        raise ColumnError(f"{where} has no [column] table")
    missing = [key for key in KEYS if key not in column]
    if missing:
        raise ColumnError(f"{where}: [column] has no {', '.join(missing)}")
    unknown = sorted(set(column) - set(KEYS))
    if unknown:
        raise ColumnError(f"{where}: [column] has unknown keys {', '.join(unknown)}")
    return where, column


def _wired_ports(cell, wired, where, root):
    if not isinstance(cell, str) or not cell:
        raise ColumnError(f"{where}: {cell!r} is not a cell name")
    ports = subcircuit_ports(cell, root)
    if ports is None:
        raise ColumnError(f"{where}: unknown cell {cell}, which has no cells/{cell}/topology.sp")
    if set(ports) != wired or len(ports) != len(wired):
        raise ColumnError(f"{where}: {cell} has ports {' '.join(ports)}, but the column wires "
                          f"{' '.join(sorted(wired))}")
    return ports


def load(name="column8", root=ROOT):
    where, table = _description(name, root)
    return make(name, *(table[key] for key in KEYS), root=root, where=where)


def make(name, end, slices, bits, root=ROOT, where=None):
    """A column of `bits` slices alternating from `slices` on the end cap `end`."""
    where = where or name
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ColumnError(f"{where}: bits must be a positive whole number, not {bits!r}")
    if not isinstance(slices, list) or len(slices) < 2:
        raise ColumnError(f"{where}: slices must list at least two cells, not {slices!r}")

    end_ports = _wired_ports(end, END_PORTS, where, root)
    slice_ports = {cell: _wired_ports(cell, SLICE_PORTS, where, root) for cell in slices}

    a, b, s = ([f"{pin}{bit}" for bit in range(bits)] for pin in "ABS")
    carries = [f"C{bit}" for bit in range(bits)] + ["CO"]
    supplies = dict(zip(SUPPLIES, SUPPLIES))
    wiring = {"CI": "CI", "CO": carries[0], **supplies}
    instances = [Instance("XEND", end, tuple(wiring[port] for port in end_ports))]
    for bit in range(bits):
        cell = slices[bit % len(slices)]
        nets = {"A": a[bit], "B": b[bit], "CI": carries[bit], "S": s[bit], "CO": carries[bit + 1], **supplies}
        instances.append(Instance(f"XBIT{bit}", cell, tuple(nets[port] for port in slice_ports[cell])))

    inputs = (*a, *b, "CI")
    outputs = (*s, "CO")
    return Column(name=name, end=end, slices=tuple(slices), bits=bits, ports=(*inputs, *outputs, *SUPPLIES),
                  inputs=inputs, outputs=outputs, instances=tuple(instances),
                  cell_ports={end: end_ports, **slice_ports})


def cdl(column):
    lines = topology.cdl_head(column.name, column.ports, column.inputs, column.outputs, "fastcarrysizer.column")
    for instance in column.instances:
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def verilog(column):
    """Structural module without supplies, as the slices' own Verilog has none."""
    # the cells' own files are included from the include path, as signoff and the tests give it
    cells = dict.fromkeys(instance.cell for instance in column.instances)
    lines = [f"// {column.name}: written by fastcarrysizer.column from cells/{column.name}/cell.toml",
             *verilogmod.guard(column.name),
             "`timescale 1ns/1ps",
             *(f'`include "{cell}.v"' for cell in cells),
             "",
             f"module {column.name} ({', '.join((*column.inputs, *column.outputs))});",
             f"  input {', '.join(column.inputs)};",
             f"  output {', '.join(column.outputs)};",
             f"  wire {', '.join(column.carries())};",
             ""]
    for instance in column.instances:
        pins = ", ".join(f".{port}({net})" for port, net in column.connections(instance).items()
                         if port not in SUPPLIES)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", "`endif", ""]
    return "\n".join(lines)


__all__ = ["Column", "ColumnError", "Instance", "cdl", "load", "make", "subcircuit_ports", "verilog"]
