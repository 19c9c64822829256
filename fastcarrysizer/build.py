"""Builds the views of the row cells: GDS, CDL, LEF and Verilog."""

import argparse
import json
import sys
import time
from pathlib import Path

from fastcarrysizer import column as columnmod
from fastcarrysizer import template as templatemod
from fastcarrysizer import kit, lef, skeleton, topology, verilog
from fastcarrysizer.layout import column as columnlayout
from fastcarrysizer.layout import rowcell, slice
from fastcarrysizer.layout.placement import PlacementError
from fastcarrysizer.layout.router import RouteError
from fastcarrysizer.liberty import LibertyError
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
    return topology.description(topology.source(name, root), root).get("modules")


def block_options(name, template, root=ROOT, pitch=None):
    """Slice options of a block from its [block] table; width_of gives it another block's width."""
    table = dict(topology.description(name, root).get("block", {}))
    if unknown := set(table) - {"mirror", "end", "width_of"}:
        raise topology.TopologyError(f"cells/{name}/cell.toml: unknown [block] keys {sorted(unknown)}")
    options = {"mirror": bool(table.get("mirror")), "end": bool(table.get("end"))}
    if topology.source(name, root) != name:
        options["mirror"] = True
    if other := table.get("width_of"):
        options["width"] = planned_width(other, template, root, pitch)
    return options


def sizing_file(name, root=ROOT, sizing=None):
    return Path(sizing) if sizing else Path(root) / "cells" / topology.source(name, root) / "sizing.json"


def kept_skeleton(name, template, root=ROOT, pitch=None, sizing=None):
    """The skeleton of a block whose sizing names a finger plan, or None for a block routed as it is sized."""
    path = sizing_file(name, root, sizing)
    try:
        planned = skeleton.planned(json.loads(path.read_text()))
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise topology.TopologyError(f"{name}: {error}") from None
    if not planned:
        return None
    return skeleton.load(topology.source(name, root), template, path, root, pitch)


def planned_width(name, template, root=ROOT, pitch=None):
    """The width of a block, from its kept skeleton or from its module plans before any routing."""
    if kept := kept_skeleton(name, template, root, pitch):
        return kept.slices[name].width
    return slice.planned_width(topology.load(name, template, root), template, modules(name, root), pitch)


# routed modules of the blocks drawn in this process, so that a mirror reuses its source's
ROUTED = {}


def draw_block(cell, template, table, root, pitch, sizing=None):
    """A block stretched from the skeleton of its finger plan, or routed as it is sized."""
    if kept := kept_skeleton(cell.name, template, root, pitch, sizing):
        return skeleton.stretch(kept, cell)
    options = block_options(cell.name, template, root, pitch)
    key = (topology.source(cell.name, root), pitch)
    layout, drawing = slice.draw(cell, template, table, pitch, routed=ROUTED.get(key), **options)
    ROUTED[key] = drawing.modules
    return layout, drawing


def write_views(name, views, texts):
    for kind, (filename, text) in texts.items():
        (views / kind).mkdir(parents=True, exist_ok=True)
        (views / kind / filename).write_text(text())


def build_column(name, template, root, output):
    built = columnmod.load(name, root)
    folder = Path(output) if output else Path(root) / "build"
    gds = folder / "gds" / f"{name}.gds"
    layout, drawing = columnlayout.draw(built, folder / "gds", template, root)
    layout.write(str(gds))
    write_views(name, folder / "views",
                {"cdl": (f"{name}.cdl", lambda: columnmod.cdl(built)),
                 "lef": (f"{name}.lef", lambda: lef.write_lef(gds, name, columnlayout.pins(built, template, root),
                                                               layers=template.layers, block=True)),
                 "verilog": (f"{name}.v", lambda: columnmod.verilog(built))})
    return built, drawing, gds


def build(name, template, root=ROOT, pitch=None, output=None, sizing=None, with_verilog=True):
    """Draws a cell and writes its views; a block may be drawn at another pitch or sizing into output."""
    if "column" in topology.description(name, root):
        return build_column(name, template, root, output)
    cell = topology.load(name, template, root, sizing)
    table = modules(name, root)
    if table:
        layout, drawing = draw_block(cell, template, table, root, pitch, sizing)
    else:
        layout, drawing = rowcell.draw(cell, template)
    folder = Path(output) if output else Path(root) / "build"
    gds = folder / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))

    # the Verilog comes last, because it needs the cell in the committed Liberty, which is
    # characterised from this layout on a cell's first build
    views = {"cdl": (f"{name}.cdl", lambda: topology.cdl(cell)),
             "lef": (f"{name}.lef", lambda: lef.write_lef(gds, name, pins(cell), layers=template.layers,
                                                          block=bool(table)))}
    if with_verilog:
        views["verilog"] = (f"{name}.v", lambda: verilog.module(cell))
    write_views(name, folder / "views", views)
    return cell, drawing, gds


def size(drawing):
    if isinstance(drawing, slice.Slice):
        return drawing.width, drawing.rows.height
    if isinstance(drawing, columnlayout.Stack):
        return drawing.width, drawing.height
    return drawing.plan.width, drawing.plan.rows.height


# faults of the inputs, which end the command with one line; any other exception is a bug and keeps its traceback
REFUSED = (templatemod.TemplateError, kit.KitError, topology.TopologyError, columnmod.ColumnError,
           skeleton.PlanError, rowcell.LayoutError, RouteError, PlacementError, lef.LefError, verilog.VerilogError,
           LibertyError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--template", default=str(templatemod.DEFAULT))
    parser.add_argument("--pitch", help="bit pitch of blocks in um, instead of the template's")
    parser.add_argument("--output", help="folder for gds/ and views/, instead of build/")
    parser.add_argument("--sizing", help="sizing file of the cells, instead of their own sizing.json")
    parser.add_argument("--root", default=str(ROOT), help="folder whose cells/ holds the cells")
    parser.add_argument("--no-verilog", action="store_true",
                        help="leave out the Verilog, which needs the cell in the committed Liberty")
    arguments = parser.parse_args(argv)
    try:
        template = templatemod.load(arguments.template)
        pitch = None if arguments.pitch is None else templatemod.bit_pitch(arguments.pitch, template.slice, "--pitch")
        for name in arguments.cells:
            start = time.perf_counter()
            cell, drawing, gds = build(name, template, arguments.root, pitch=pitch, output=arguments.output,
                                       sizing=arguments.sizing, with_verilog=not arguments.no_verilog)
            width, height = size(drawing)
            print(f"{name}: {width:.2f} x {height:.2f} um, drawn in {time.perf_counter() - start:.1f} s, {gds}")
    except REFUSED as error:
        print(f"build: {error}".replace("\n", "; "), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
