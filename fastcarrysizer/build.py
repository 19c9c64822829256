"""Builds the views of the row cells: GDS, CDL, LEF and Verilog."""

import argparse
import sys
import time
import tomllib
from pathlib import Path

from fastcarrysizer import template as templatemod
from fastcarrysizer import lef, topology, verilog
from fastcarrysizer.layout import rowcell, slice
from fastcarrysizer.template import ROOT


def pins(cell):
    result = {}
    for port in cell.ports:
        if port == "VDD":
            result[port] = {"direction": "INOUT", "use": "POWER"}
        elif port == "VSS":
            result[port] = {"direction": "INOUT", "use": "GROUND"}
        else:
            result[port] = {"direction": "OUTPUT" if port in cell.outputs else "INPUT", "use": "SIGNAL"}
    return result


def modules(name, root=ROOT):
    """The module table of a block, or None for a row cell."""
    description = tomllib.loads((Path(root) / "cells" / name / "cell.toml").read_text())
    return description.get("modules")


def build(name, template, root=ROOT, pitch=None, output=None):
    """Draws a cell and writes its views; a block may be drawn at another pitch into output."""
    cell = topology.load(name, template, root)
    table = modules(name, root)
    if table:
        layout, drawing = slice.draw(cell, template, table, pitch)
    else:
        layout, drawing = rowcell.draw(cell, template)
    folder = Path(output) if output else Path(root) / "build"
    gds = folder / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    views = folder / "views"

    # the Verilog comes last, because it needs the cell in the committed Liberty, which is
    # characterised from this layout on a cell's first build
    texts = {"cdl": (f"{name}.cdl", lambda: topology.cdl(cell)),
             "lef": (f"{name}.lef", lambda: lef.write_lef(gds, name, pins(cell), layers=template.layers,
                                                          block=bool(table))),
             "verilog": (f"{name}.v", lambda: verilog.module(cell))}
    for kind, (filename, text) in texts.items():
        (views / kind).mkdir(parents=True, exist_ok=True)
        (views / kind / filename).write_text(text())
    return cell, drawing, gds


def size(drawing):
    if isinstance(drawing, slice.Slice):
        return drawing.width, drawing.rows.height
    return drawing.plan.width, drawing.plan.rows.height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--template", default=str(templatemod.DEFAULT))
    parser.add_argument("--pitch", type=float, help="bit pitch of blocks in um, instead of the template's")
    parser.add_argument("--output", help="folder for gds/ and views/, instead of build/")
    arguments = parser.parse_args(argv)
    template = templatemod.load(arguments.template)
    for name in arguments.cells:
        start = time.perf_counter()
        cell, drawing, gds = build(name, template, pitch=arguments.pitch, output=arguments.output)
        width, height = size(drawing)
        print(f"{name}: {width:.2f} x {height:.2f} um, drawn in {time.perf_counter() - start:.1f} s, {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
