"""Sizings of fa_slice at the corners of the loop's space, written to tests/cases/sizings."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from fastcarrysizer import template as templatemod
from fastcarrysizer import topology
from fastcarrysizer.layout import slice
from fastcarrysizer.template import ROOT

FOLDER = ROOT / "tests" / "cases" / "sizings"
DEVICE = re.compile(r"^\s*m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s.*\bw=\{(\w+)\}", re.IGNORECASE)


def width_groups(cell_name, root=ROOT):
    """Width parameter of each device group and its kind (n or p), in the order of the sizing file."""
    origin = topology.source(cell_name, root)
    folder = Path(root) / "cells" / origin
    kinds = {}
    for line in (folder / "topology.sp").read_text().splitlines():
        if match := DEVICE.match(line):
            model, name = match.groups()
            kinds[name] = topology.MODELS[model]
    order = json.loads((folder / "sizing.json").read_text())
    return {name: kinds[name] for name in order if name in kinds}


def widest(template, pitch=None):
    """Widest finger of either kind when both rows of a slice hold their widest finger.

    The two rows share the slice's height less the NWell spacings between them, which is split
    evenly between nmos and pmos.
    """
    rules, grid = template.rules, template.sizing.width_grid
    rows = slice.slice_rows(template, template.slice.pitch if pitch is None else pitch)
    room = rows.pmos_top - rows.nmos_bottom - rules["NW_d"] - rules["NW_c"]
    return round(math.floor(room / 2 / grid + 1e-9) * grid, 6)


def corner_sizings(cell_name, template, root=ROOT, pitch=None):
    """The four corners: every width least, every width widest, and least and widest alternating
    from group to group within each kind, both ways round. Finger counts stay the cell's own."""
    origin = topology.source(cell_name, root)
    own = json.loads((Path(root) / "cells" / origin / "sizing.json").read_text())
    least, most = template.rules["Act_a"], widest(template, pitch)
    groups = width_groups(cell_name, root)
    position = {name: [other for other in groups if groups[other] == kind].index(name)
                for name, kind in groups.items()}
    choices = {"least": lambda name: least,
               "widest": lambda name: most,
               "least_widest": lambda name: least if position[name] % 2 == 0 else most,
               "widest_least": lambda name: most if position[name] % 2 == 0 else least}
    # the corners lie outside every finger plan's bounds, so they are routed afresh and name no plan
    return {corner: {key: (choose(key) if key in groups else value) for key, value in own.items()
                     if key not in ("plan", "sides")}
            for corner, choose in choices.items()}


def write(folder, sizings):
    """Each sizing as NAME.json in folder, one key a line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, sizing in sizings.items():
        path = folder / f"{name}.json"
        path.write_text(json.dumps(sizing, indent=2) + "\n")
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.corners")
    parser.add_argument("--cell", default="fa_slice")
    parser.add_argument("--output", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    write(arguments.output, corner_sizings(arguments.cell, templatemod.load()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
