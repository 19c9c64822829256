"""LEF macro abstracts for row cells, taken from the drawn GDS."""

import re
from pathlib import Path

import klayout.db as db

from fastcarrysizer import kit

KIT = "ihp-sg13g2"
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
ROUTING = ("Metal1", "Metal2", "Metal3")
OBSTRUCTION = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
NAME = re.compile(r'^[^\s;#"]+$')


class LefError(ValueError):
    pass


def _layer(layers, name):
    if name not in layers:
        raise LefError(f"layer table has no {name}")
    return layers[name]


def _check_name(kind, name):
    if not isinstance(name, str) or not NAME.match(name):
        raise LefError(f"{kind} name {name!r} cannot be written to LEF")


def _check_pins(pins):
    if not pins:
        raise LefError("no pins given")
    for name, spec in pins.items():
        _check_name("pin", name)
        direction = spec.get("direction")
        use = spec.get("use", "SIGNAL")
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name} has direction {direction!r}, expected one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name} has use {use!r}, expected one of {', '.join(USES)}")


def _read(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"layout file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"layout file {path} cannot be read: {error}") from None
    return layout


def _micron(value, dbu):
    microns = value * dbu
    rounded = round(microns, 3)
    if abs(microns - rounded) > 1e-9:
        raise LefError(f"coordinate {microns} um is off the 0.001 um grid")
    text = f"{rounded:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _boundary(layout, cell, spec):
    index = layout.find_layer(*spec)
    box = db.Box()
    if index is not None:
        for shape in cell.shapes(index).each(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths):
            box += shape.bbox()
    if box.empty():
        raise LefError(f"cell {cell.name} has no prBoundary on {spec[0]}/{spec[1]}")

    # the abstract is written with ORIGIN 0 0, so a shifted boundary would misplace every pin
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of {cell.name} starts at ({box.left}, {box.bottom}) dbu, not at 0 0")
    return box


def _pieces(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []

    # kissing corners are kept apart because they are no electrical connection
    region = db.Region(cell.begin_shapes_rec(index)).merged(True, 0)
    return list(region.each())


def _labels(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [
        (shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y))
        for shape in cell.shapes(index).each(db.Shapes.STexts)
    ]


def _widest(box, shape, vertical):
    """The box stretched along one axis as far as the whole of its width stays inside shape."""
    outline = shape.bbox()
    if vertical:
        strip = db.Box(box.left, outline.bottom, box.right, outline.top)
    else:
        strip = db.Box(outline.left, box.bottom, outline.right, box.top)
    gaps = [part.bbox() for gap in (db.Region(strip) - shape).each()
            for part in gap.decompose_convex(db.Polygon.PO_horizontal if vertical else db.Polygon.PO_vertical)]
    if vertical:
        bottom = max((gap.top for gap in gaps if gap.top <= box.bottom), default=strip.bottom)
        top = min((gap.bottom for gap in gaps if gap.bottom >= box.top), default=strip.top)
        return db.Box(box.left, bottom, box.right, top)
    left = max((gap.right for gap in gaps if gap.right <= box.left), default=strip.left)
    right = min((gap.left for gap in gaps if gap.left >= box.right), default=strip.right)
    return db.Box(left, box.bottom, right, box.top)


def _geometry(pieces, dbu, indent):
    boxes = []
    polygons = []
    for piece in pieces:
        if not piece.is_box() and all(part.is_box() for part in piece.decompose_convex(db.Polygon.PO_any)):
            # overlapping rectangles, each as long as it can be, so that no slice of the shape
            # comes out narrower than the metal itself
            shape = db.Region(piece)
            found = set()
            for orientation, vertical in ((db.Polygon.PO_horizontal, True), (db.Polygon.PO_vertical, False)):
                for part in piece.decompose_convex(orientation):
                    found.add(_widest(part.bbox(), shape, vertical))
            kept = [box for box in found if not any(other != box and other.contains(box.p1) and
                                                    other.contains(box.p2) for other in found)]
            if not (db.Region(kept).merged() ^ shape).is_empty():
                raise LefError(f"the rectangles of a shape at {piece.bbox()} do not cover it exactly")
            boxes += [(box.left, box.bottom, box.right, box.top) for box in kept]
            continue
        for part in piece.decompose_convex(db.Polygon.PO_any):
            if part.is_box():
                box = part.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            else:
                polygons.append(tuple((point.x, point.y) for point in part.each_point()))

    lines = []
    for box in sorted(set(boxes)):
        lines.append(f"{indent}RECT {' '.join(_micron(value, dbu) for value in box)} ;")
    for points in sorted(set(polygons)):
        coordinates = " ".join(f"{_micron(x, dbu)} {_micron(y, dbu)}" for x, y in points)
        lines.append(f"{indent}POLYGON {coordinates} ;")
    return lines


def _assign(layout, cell, layers, pins):
    ports = {name: {} for name in pins}
    obstructions = {}

    for metal in ROUTING:
        pieces = _pieces(layout, cell, _layer(layers, f"{metal}.drawing"))
        owners = [None] * len(pieces)
        for name, point in _labels(layout, cell, _layer(layers, f"{metal}.text")):
            if name not in pins:
                continue
            hits = [number for number, piece in enumerate(pieces) if piece.inside(point)]
            if not hits:
                where = f"({_micron(point.x, layout.dbu)}, {_micron(point.y, layout.dbu)})"
                raise LefError(f"label {name} at {where} in {cell.name} touches no {metal}")
            for number in hits:
                if owners[number] not in (None, name):
                    raise LefError(f"pins {owners[number]} and {name} of {cell.name} share one {metal} piece")
                owners[number] = name
        for piece, owner in zip(pieces, owners):
            if owner is None:
                obstructions.setdefault(metal, []).append(piece)
            else:
                ports[owner].setdefault(metal, []).append(piece)

    for name in ("Via1", "Via2"):
        if vias := _pieces(layout, cell, _layer(layers, f"{name}.drawing")):
            obstructions[name] = vias

    missing = [name for name in pins if not ports[name]]
    if missing:
        raise LefError(f"cell {cell.name} has no labelled metal for pin {', '.join(missing)}")
    return ports, obstructions


def write_lef(gds_path, cell_name, pins, site="CoreSite", layers=None, block=False):
    """The abstract of a row cell on site, or with block set, of a block, which has no site."""
    _check_name("cell", cell_name)
    _check_name("site", site)
    _check_pins(pins)
    if layers is None:
        layers = kit.load_layers(KIT)

    layout = _read(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {gds_path}")
    dbu = layout.dbu
    boundary = _boundary(layout, cell, _layer(layers, "prBoundary.boundary"))
    ports, obstructions = _assign(layout, cell, layers, pins)

    # macro header
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;" if block else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_micron(boundary.width(), dbu)} BY {_micron(boundary.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {site} ;")

    # pins
    for name, spec in pins.items():
        use = spec.get("use", "SIGNAL")
        lines += [f"  PIN {name}", f"    DIRECTION {spec['direction']} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in ROUTING:
            if metal in ports[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += _geometry(ports[name][metal], dbu, "        ")
        lines += ["    END", f"  END {name}"]

    # obstructions
    if obstructions:
        lines.append("  OBS")
        for layer in OBSTRUCTION:
            if layer in obstructions:
                lines.append(f"    LAYER {layer} ;")
                lines += _geometry(obstructions[layer], dbu, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
