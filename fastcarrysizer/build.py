"""Builds the views of the row cells: GDS, CDL, LEF and Verilog."""

import argparse
import sys
from pathlib import Path

from fastcarrysizer import template as templatemod
from fastcarrysizer import lef, topology, verilog
from fastcarrysizer.layout import rowcell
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


def build(name, template, root=ROOT):
    cell = topology.load(name, template, root)
    layout, drawing = rowcell.draw(cell, template)
    gds = Path(root) / "build" / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    views = Path(root) / "build" / "views"
    texts = {"cdl": (f"{name}.cdl", topology.cdl(cell)),
             "lef": (f"{name}.lef", lef.write_lef(gds, name, pins(cell), layers=template.layers)),
             "verilog": (f"{name}.v", verilog.module(cell))}
    for folder, (filename, text) in texts.items():
        (views / folder).mkdir(parents=True, exist_ok=True)
        (views / folder / filename).write_text(text)
    return cell, drawing, gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--template", default=str(templatemod.DEFAULT))
    arguments = parser.parse_args(argv)
    template = templatemod.load(arguments.template)
    for name in arguments.cells:
        cell, drawing, gds = build(name, template)
        print(f"{name}: {drawing.plan.width:.2f} x {drawing.plan.rows.height:.2f} um, "
              f"{len(drawing.plan.columns)} columns, {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
