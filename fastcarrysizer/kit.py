"""The process kit's own tables, read at run time: rule values and layer numbers."""

import json
import math
import os
import xml.etree.ElementTree as ET
from pathlib import Path

KITS = ("ihp-sg13g2",)

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(ValueError):
    pass


def kit_root(kit, pdk_root=None):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; the project is drawn for {', '.join(KITS)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not str(root):
        raise KitError("PDK_ROOT is not set")
    path = root / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found under {root}")
    return path


class Rules:
    """Design rule values by the kit's names (Cnt_a, M1_b, ...), in um."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        if name not in self.values:
            raise KitError(f"rule {name} is not in {self.source}")
        value = self.values[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitError(f"rule {name} in {self.source} has no number: {value!r}")
        return float(value)


def load_rules(kit, pdk_root=None):
    path = kit_root(kit, pdk_root) / RULE_TABLE
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"rule table missing: {path}") from None
    except json.JSONDecodeError as error:
        raise KitError(f"rule table {path} is not JSON: {error}") from None
    if not isinstance(table.get("drc_rules"), dict):
        raise KitError(f"rule table {path} has no drc_rules")
    return Rules(table["drc_rules"], str(path))


def load_layers(kit, pdk_root=None):
    """Layer name ('Metal1.pin') to (layer, datatype), from the kit's KLayout layer properties."""
    path = kit_root(kit, pdk_root) / LAYER_TABLE
    try:
        root = ET.parse(path).getroot()
    except (FileNotFoundError, ET.ParseError) as error:
        raise KitError(f"layer table {path} cannot be read: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        if not name or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers
