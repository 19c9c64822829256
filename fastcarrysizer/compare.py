"""Our row cells beside their nearest kit cells, from both Liberty files at each corner."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from fastcarrysizer import liberty
from fastcarrysizer.template import ROOT

CORNERS = {"tt": ("fastcarry_tt_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
           "ss": ("fastcarry_ss_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C")}
SLEW_INDEX = 1
LOAD_INDEX = 1
OUTPUT = ROOT / "doc" / "kit_comparison.rst"


class CompareError(RuntimeError):
    pass


def kit_library(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{name}.lib"


def figures(library, name):
    """Worst delay and output slew at the chosen grid point, largest input capacitance,
    leakage and the largest rise plus fall internal energy of an input, in ps, fF, pW and fJ."""
    cell = library.cell(name)
    time = library.units["time_unit"] * 1e12
    load = library.units["capacitive_load_unit"] * 1e15
    energy = library.energy_unit * 1e15
    power = library.units["leakage_power_unit"] * 1e12

    arcs = cell.arcs()
    if not arcs:
        raise CompareError(f"{library.path}: {name} has no timing arcs")
    delays, slews, points = [], [], set()
    for arc in arcs:
        for kind, into in (("cell_rise", delays), ("cell_fall", delays),
                           ("rise_transition", slews), ("fall_transition", slews)):
            if kind not in arc.tables:
                raise CompareError(f"{library.path}: {name} {arc.related_pin} to {arc.pin} has no {kind}")
            table = arc.tables[kind]
            points.add((table.slews[SLEW_INDEX], table.loads[LOAD_INDEX]))
            into.append(table.entry(SLEW_INDEX, LOAD_INDEX) * time)
    if len(points) != 1:
        raise CompareError(f"{library.path}: {name} has tables on more than one grid: {sorted(points)}")

    inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
    capacitance = [pin.capacitance for pin in inputs if pin.capacitance is not None]
    if len(capacitance) != len(inputs):
        raise CompareError(f"{library.path}: an input of {name} has no capacitance")
    energies = []
    for pin in inputs:
        tables = [entry for output in cell.pins.values() for entry in output.power if entry.related_pin == pin.name]
        tables += pin.power
        total = 0.0
        for kind in ("rise_power", "fall_power"):
            found = [entry.tables[kind] for entry in tables if kind in entry.tables]
            if not found:
                raise CompareError(f"{library.path}: {name} has no {kind} for {pin.name}")
            total += max(_energy_at(table) for table in found)
        energies.append(total * energy)
    if cell.leakage is None:
        raise CompareError(f"{library.path}: {name} has no cell_leakage_power")

    (slew, cap), = points
    return {"area": cell.area, "delay": max(delays), "slew": max(slews), "capacitance": max(capacitance) * load,
            "leakage": cell.leakage * power, "energy": max(energies),
            "point": (slew * time, cap * load)}


def _energy_at(table):
    if len(table.indices) == 2:
        return table.entry(SLEW_INDEX, LOAD_INDEX)
    if len(table.indices) == 1:
        return table.at(SLEW_INDEX)
    return table.values[0][0]


def blocks(root=ROOT):
    """The cells that signoff's configuration sets row = false, such as fa_slice."""
    table = tomllib.loads((Path(root) / "signoff" / "fastcarry.toml").read_text())
    return {entry["name"] for entry in table.get("cell", []) if entry.get("row") is False}


def pairs(root=ROOT):
    """Every row cell, and every block that names a nearest kit cell (slice_end beside sg13g2_buf_1)."""
    found, skipped = [], blocks(root)
    for folder in sorted((Path(root) / "cells").iterdir()):
        description = tomllib.loads((folder / "cell.toml").read_text())
        kit_cell = description.get("kit_cell", "")
        if folder.name in skipped and not kit_cell:
            continue
        found.append((folder.name, kit_cell))
    return found


def table_text(rows, corners):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Cell", "Corner", "Area (um2)", "Delay (ps)", "Slew (ps)", "Input cap (fF)",
              "Leakage (pW)", "Energy (fJ)"]
    lines.append("   * - " + header[0])
    lines += [f"     - {title}" for title in header[1:]]
    for cell, corner, values in rows:
        lines.append(f"   * - {cell}")
        lines.append(f"     - {corner}")
        lines += [f"     - {values[key]:{form}}" for key, form in
                  (("area", ".3f"), ("delay", ".1f"), ("slew", ".1f"), ("capacitance", ".2f"),
                   ("leakage", ".1f"), ("energy", ".2f"))]
    return lines


def write(output=OUTPUT, lib_folder=ROOT / "lib", root=ROOT):
    rows, point = [], None
    for corner, (ours, kits) in CORNERS.items():
        own = liberty.read(Path(lib_folder) / f"{ours}.lib")
        kit = liberty.read(kit_library(kits))
        for cell, kit_cell in pairs(root):
            values = figures(own, cell)
            point = point or values["point"]
            if values["point"] != point:
                raise CompareError(f"{cell} at {corner} is read at {values['point']}, not {point}")
            rows.append((cell, corner, values))
            if kit_cell:
                values = figures(kit, kit_cell)
                if values["point"] != point:
                    raise CompareError(f"{kit_cell} at {corner} is read at {values['point']}, not {point}")
                rows.append((kit_cell, corner, values))
    rows.sort(key=lambda row: (_order(row[0], root), row[1] != "tt"))
    slew, load = point
    text = ["Kit comparison",
            "==============",
            "",
            ".. generated by python -m fastcarrysizer.compare from lib/ and the kit's sg13g2_stdcell Liberty",
            "",
            "Each built row cell, and each block that has a nearest kit cell, is listed beside that kit cell,",
            "at the typical corner (tt, 1.20 V,",
            "25 C) and the slow corner (ss, 1.08 V, 125 C). Our figures come from the committed Liberty",
            "files, the kit's from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.",
            f"Delay and slew are the worst arc of the cell at an input slew of {slew:.1f} ps and a load of",
            f"{load:.1f} fF (the second point of both indices). Input capacitance is the largest of the",
            "cell's inputs, and energy is the largest rise plus fall internal energy of one input at the",
            "same point. Leakage is cell_leakage_power.",
            ""]
    text += table_text(rows, CORNERS)
    Path(output).write_text("\n".join(text) + "\n")
    return rows


def _order(cell, root):
    names = []
    for own, kit in pairs(root):
        names += [own, kit]
    return names.index(cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.compare")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output, arguments.lib)
    except (CompareError, liberty.LibertyError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
