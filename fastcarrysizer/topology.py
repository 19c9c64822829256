"""Topology netlist templates, sizings and the CDL written from them."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer.template import ROOT, TemplateError, snap_width

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PARAMETER = re.compile(r"^\{(\w+)\}$")


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    fingers: int
    # the width parameter, which every device of one group shares
    group: str = ""

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    kit_cell: str
    devices: tuple
    length: float

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


def _value(text, sizing, kind, where):
    match = PARAMETER.match(text)
    if not match:
        raise TopologyError(f"{where}: {kind} must be a parameter such as {{wn}}, not {text!r}")
    name = match.group(1)
    if name not in sizing:
        raise TopologyError(f"{where}: parameter {name} has no value in the sizing")
    return name, sizing[name]


def parse_topology(text, sizing, grid, length, where="topology", sizing_name="the sizing"):
    subckt = None
    devices = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        place = f"{where}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise TopologyError(f"{place}: a second .subckt")
            subckt = (words[1], tuple(words[2:]))
        elif head == ".ends":
            break
        elif head.startswith("m"):
            if subckt is None:
                raise TopologyError(f"{place}: device outside .subckt")
            if len(words) < 6 or words[5] not in MODELS:
                raise TopologyError(f"{place}: expected 'M d g s b {'|'.join(MODELS)} w=... nf=...'")
            options = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            unknown = set(options) - {"w", "nf", "l"}
            if unknown or "w" not in options or "nf" not in options:
                raise TopologyError(f"{place}: give exactly w={{..}} and nf={{..}} (got {sorted(options)})")
            if "l" in options and options["l"] not in (f"{length}u", f"{length:g}u"):
                raise TopologyError(f"{place}: channel length {options['l']} differs from the template's {length}u")
            width_name, width = _value(options["w"], sizing, "w", place)
            fingers_name, fingers = _value(options["nf"], sizing, "nf", place)
            if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0 < width < math.inf:
                raise TopologyError(f"{place}: width {width_name} = {width!r} of {sizing_name} is not a positive number")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise TopologyError(f"{place}: finger count {fingers_name} = {fingers!r} of {sizing_name} "
                                    f"is not a positive whole number")
            devices.append(Device(words[0].upper(), words[1], words[2], words[3], words[4], words[5],
                                  snap_width(width, grid), fingers, width_name))
        else:
            raise TopologyError(f"{place}: cannot read {line!r}")
    if subckt is None:
        raise TopologyError(f"{where}: no .subckt")
    if not devices:
        raise TopologyError(f"{where}: no devices")
    return subckt, tuple(devices)


def description(cell_name, root=ROOT):
    path = Path(root) / "cells" / cell_name / "cell.toml"
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TopologyError(f"{cell_name}: {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TopologyError(f"{cell_name}: {error}") from None


def source(cell_name, root=ROOT):
    """The cell whose topology and sizing a cell is drawn from: itself, or the cell it mirrors."""
    mirrored = description(cell_name, root).get("mirror_of")
    if mirrored is not None and (not isinstance(mirrored, str) or mirrored == cell_name):
        raise TopologyError(f"cells/{cell_name}/cell.toml: mirror_of must name another cell")
    return mirrored or cell_name


def load(cell_name, template, root=ROOT, sizing=None):
    """A sized cell; sizing names another sizing file than the cell's own."""
    table = description(cell_name, root)
    origin = source(cell_name, root)
    folder = Path(root) / "cells" / origin
    source_file = Path(sizing) if sizing else folder / "sizing.json"
    shown = str(sizing) if sizing else f"cells/{origin}/sizing.json"
    try:
        sizing = json.loads(source_file.read_text())
        text = (folder / "topology.sp").read_text()
    except FileNotFoundError as error:
        raise TopologyError(f"{cell_name}: {error.filename} is missing") from None
    except json.JSONDecodeError as error:
        raise TopologyError(f"{cell_name}: {error}") from None

    (name, ports), devices = parse_topology(text, sizing, template.sizing.width_grid,
                                            template.sizing.length, f"cells/{origin}/topology.sp", shown)
    if name != origin:
        raise TopologyError(f"cells/{origin}/topology.sp defines {name}")
    functions = table.get("function", {})
    inputs = tuple(table.get("inputs", ()))
    outputs = tuple(functions)
    missing = set(inputs + outputs + ("VDD", "VSS")) - set(ports)
    if missing or not outputs:
        raise TopologyError(f"{cell_name}: ports {sorted(missing)} are not on the subcircuit, or no function")
    minimum = template.rules["Act_a"]
    for device in devices:
        if device.width < minimum:
            raise TopologyError(f"{cell_name}: {device.name} is {device.width} um a finger, "
                                f"under the kit's minimum of {minimum} um")
        if device.fingers > template.sizing.max_fingers:
            raise TopologyError(f"{cell_name}: {device.name} has {device.fingers} fingers")
    return Cell(name=cell_name, ports=ports, inputs=inputs, outputs=outputs, functions=functions,
                kit_cell=table.get("kit_cell", ""), devices=devices,
                length=template.sizing.length)


def cdl_head(name, ports, inputs, outputs, writer):
    """The first lines of a subcircuit in CDL, with the direction of every port."""
    pins = " ".join(f"{port}:{'I' if port in inputs else 'O' if port in outputs else 'B'}" for port in ports)
    return [f"* {name}, written by {writer} from cells/{name}", f".SUBCKT {name} {' '.join(ports)}",
            f"*.PININFO {pins}"]


def cdl(cell):
    """CDL of the sized topology; fingers are written as the multiplier m."""
    lines = cdl_head(cell.name, cell.ports, cell.inputs, cell.outputs, "fastcarrysizer.topology")
    for device in cell.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width:.2f}u l={cell.length:.2f}u m={device.fingers}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


__all__ = ["Cell", "Device", "TopologyError", "TemplateError", "cdl", "load", "parse_topology"]
