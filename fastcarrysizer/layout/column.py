"""A column of slices placed by abutment, each slice an instance of its own drawn cell."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fastcarrysizer import topology
from fastcarrysizer.layout.router import M1, M2, M3
from fastcarrysizer.layout.rowcell import DBU, LayoutError

PIN_LAYERS = (M1, M2, M3)
SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


@dataclass
class Stack:
    width: float
    height: float
    # (instance, cell, bottom edge in um), bottom first
    placed: list


def boundary(layout, cell, template):
    index = layout.find_layer(*template.layer("prBoundary.boundary"))
    box = db.Box()
    if index is not None:
        for shape in cell.shapes(index).each():
            box += shape.bbox()
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise LayoutError(f"{cell.name} has no prBoundary from 0 0")
    return box


def draw(column, folder, template, root=None):
    """The column's layout from the slices' GDS in folder, with the column's pin labels in its top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(column.name)
    cells, ports = {}, {}
    placed, y, width = [], 0, 0
    for instance, name, nets in column.instances:
        if name not in cells:
            path = Path(folder) / f"{name}.gds"
            if not path.is_file():
                raise LayoutError(f"{column.name}: {path} is missing; draw {name} first")
            source = db.Layout()
            source.read(str(path))
            if source.cell(name) is None:
                raise LayoutError(f"{column.name}: {path} holds no cell {name}")
            cells[name] = layout.create_cell(name)
            cells[name].copy_tree(source.cell(name))
            ports[name] = topology.load(name, template, *([root] if root else [])).ports
        child = cells[name]
        box = boundary(layout, child, template)
        if len(nets) != len(ports[name]):
            raise LayoutError(f"{column.name}: {instance} gives {len(nets)} nets to the {len(ports[name])} "
                              f"ports of {name}")
        shift = db.Trans(0, y)
        top.insert(db.CellInstArray(child.cell_index(), shift))

        # the column's own ports are labelled where the slice labels them
        outer = dict(zip(ports[name], nets))
        for metal in PIN_LAYERS:
            text = layout.layer(*template.layer(f"{metal}.text"))
            pin = layout.layer(*template.layer(f"{metal}.pin"))
            for shape in child.shapes(text).each(db.Shapes.STexts):
                net = outer.get(shape.text_string)
                if net in column.ports:
                    label = shape.text.transformed(shift)
                    label.string = net
                    top.shapes(text).insert(label)
                    point = db.Point(shape.text_pos.x, shape.text_pos.y)
                    for piece in child.shapes(pin).each():
                        if piece.polygon.inside(point):
                            top.shapes(pin).insert(piece.polygon.transformed(shift))
        placed.append((instance, name, y * DBU))
        y += box.height()
        width = max(width, box.width())

    top.shapes(layout.layer(*template.layer("prBoundary.boundary"))).insert(db.Box(0, 0, width, y))
    return layout, Stack(width * DBU, y * DBU, placed)


def pins(column, template, root=None):
    """LEF pins of the column: a port is an output where it meets an output of a slice."""
    outputs = set()
    for _, name, nets in column.instances:
        cell = topology.load(name, template, *([root] if root else []))
        outputs |= {net for port, net in zip(cell.ports, nets) if port in cell.outputs}
    result = {}
    for port in column.ports:
        direction, use = SUPPLIES.get(port, ("OUTPUT" if port in outputs else "INPUT", "SIGNAL"))
        result[port] = {"direction": direction, "use": use}
    return result
