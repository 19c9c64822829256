"""Reader of templates/slice.toml, together with the kit's rule values and layers."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer import kit as kitmod

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "templates" / "slice.toml"
GRID = 0.005


class TemplateError(ValueError):
    pass


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _number(table, key, where):
    if key not in table:
        raise TemplateError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{where}.{key} is not a number: {value!r}")
    return float(value)


def _section(table, key, where="template"):
    value = table.get(key)
    if not isinstance(value, dict):
        raise TemplateError(f"{where} has no [{key}] section")
    return value


@dataclass(frozen=True)
class Row:
    site: str
    site_width: float
    height: float
    rail_width: float
    nwell_bottom: float
    nwell_overhang: float
    psd_bottom: float
    psd_overhang: float
    tap_height: float
    tap_contact_pitch: float
    edge_margin_activ: float
    edge_margin_metal1: float
    route_pitch_y: float
    pin_min_length: float


@dataclass(frozen=True)
class Slice:
    pitch: float
    pitch_grid: float
    pitch_min: float
    pitch_max: float
    width_grid: float
    rail_width: float
    pin_min_height: float
    track_pitch: float
    edge_clearance: float
    pin_x: dict
    carry_x: float
    carry_width: float
    carry_length: float
    end_pin: str
    end_x: float


@dataclass(frozen=True)
class Sizing:
    width_grid: float
    length: float
    max_fingers: int


@dataclass(frozen=True)
class Template:
    path: Path
    kit: str
    slice: Slice
    row: Row
    sizing: Sizing
    loop: dict
    targets: dict
    rules: kitmod.Rules
    layers: dict

    def layer(self, name):
        if name not in self.layers:
            raise TemplateError(f"layer {name} is not in the kit's layer table")
        return self.layers[name]


def _slice(table):
    where = "slice"
    values = {key: _number(table, key + "_um", where) for key in
              ("pitch", "pitch_grid", "pitch_min", "pitch_max", "width_grid", "rail_width")}
    pins = _section(table, "pins", where)
    carry = _section(table, "carry", where)
    end = _section(table, "end", where)
    if not isinstance(end.get("pin"), str) or not end["pin"]:
        raise TemplateError("slice.end.pin is missing")
    names, xs = pins.get("names"), pins.get("x_um")
    if not isinstance(names, list) or not isinstance(xs, list) or len(names) != len(xs) or \
            not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in xs):
        raise TemplateError("slice.pins needs names and one x_um for each")
    result = Slice(**values,
                   pin_min_height=_number(pins, "min_height_um", "slice.pins"),
                   track_pitch=_number(pins, "track_pitch_um", "slice.pins"),
                   edge_clearance=_number(pins, "edge_clearance_um", "slice.pins"),
                   pin_x={name: float(x) for name, x in zip(names, xs)},
                   carry_x=_number(carry, "x_um", "slice.carry"),
                   carry_width=_number(carry, "width_um", "slice.carry"),
                   carry_length=_number(carry, "length_um", "slice.carry"),
                   end_pin=end["pin"],
                   end_x=_number(end, "x_um", "slice.end"))
    bit_pitch(result.pitch, result)
    if result.pin_min_height < 3 * result.track_pitch:
        raise TemplateError(f"operand pins of {result.pin_min_height} um cannot offer two "
                            f"tracks of {result.track_pitch} um pitch at every offset")
    return result


def bit_pitch(value, bit_slice, where="bit pitch"):
    """A bit pitch in um, from a number or the text of a command's argument, on the template's grid and range."""
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            raise TemplateError(f"{where} {value!r} is not a number") from None
    if not bit_slice.pitch_min <= value <= bit_slice.pitch_max:
        raise TemplateError(f"{where} {value} um lies outside {bit_slice.pitch_min} to {bit_slice.pitch_max} um")
    if not on_grid(value, bit_slice.pitch_grid):
        raise TemplateError(f"{where} {value} um is off the {bit_slice.pitch_grid} um grid")
    return value


def _columns(bit_slice, rules):
    # only the left edge is known here, because the right one moves with the width of the modules
    spacing = rules["Mn_b"]
    columns = {"slice.carry.x_um": bit_slice.carry_x, "slice.end.x_um": bit_slice.end_x,
               **{f"slice.pins.x_um of {name}": x for name, x in bit_slice.pin_x.items()}}
    for where, x in columns.items():
        if not x >= spacing - 1e-6:
            raise TemplateError(f"{where} = {x} um lies within the kit's Metal2/Metal3 spacing "
                                f"of {spacing} um from the slice's left edge")


def _row(table):
    names = ("site_width", "height", "rail_width", "nwell_bottom", "nwell_overhang", "psd_bottom",
             "psd_overhang", "tap_height", "tap_contact_pitch", "edge_margin_activ",
             "edge_margin_metal1", "route_pitch_y", "pin_min_length")
    values = {key: _number(table, key + "_um", "row") for key in names}
    site = table.get("site")
    if not isinstance(site, str) or not site:
        raise TemplateError("row.site is missing")
    row = Row(site=site, **values)
    for key in names:
        if not on_grid(getattr(row, key), GRID) or getattr(row, key) <= 0:
            raise TemplateError(f"row.{key}_um = {getattr(row, key)} is not a positive "
                                f"multiple of {GRID} um")
    return row


def _sizing(table):
    grid = _number(table, "width_grid_um", "sizing")
    if not on_grid(grid, GRID) or grid <= 0:
        raise TemplateError(f"sizing.width_grid_um = {grid} is off the {GRID} um grid")
    fingers = table.get("max_fingers")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise TemplateError(f"sizing.max_fingers is not a positive whole number: {fingers!r}")
    return Sizing(width_grid=grid, length=_number(table, "length_um", "sizing"), max_fingers=fingers)


def _count(table, key):
    value = table.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise TemplateError(f"loop.{key} is not a whole number: {value!r}")
    return value


def _kinds(table, key, where="loop"):
    value = table.get(key)
    if not isinstance(value, dict) or set(value) != {"n", "p"}:
        raise TemplateError(f"{where}.{key} must give n and p, not {value!r}")
    return {kind: _number(value, kind, f"{where}.{key}") for kind in ("n", "p")}


def _loop(table):
    counts = {key: _count(table, key) for key in ("seed", "popsize", "variables", "generations", "evaluations",
                                                   "ci_population", "ci_generations")}
    implied = counts["popsize"] * counts["variables"] * (counts["generations"] + 1)
    if counts["evaluations"] != implied:
        raise TemplateError(f"loop.evaluations = {counts['evaluations']}, but a popsize of {counts['popsize']} "
                            f"over {counts['variables']} variables and {counts['generations']} generations "
                            f"makes {implied}")
    if counts["popsize"] * counts["variables"] < 5 or counts["ci_population"] < 5:
        raise TemplateError("a population of differential evolution has at least five members")
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise TemplateError(f"loop.corners must list corner names, not {corners!r}")
    weights = _section(table, "weights", "loop")
    missing = {"skew", "spread", "area", "energy"} - set(weights)
    if missing or set(weights) - {"skew", "spread", "area", "energy"}:
        raise TemplateError(f"loop.weights must give exactly skew, spread, area and energy, not {sorted(weights)}")
    plans = _section(table, "plans", "loop")
    if not plans:
        raise TemplateError("loop.plans names no finger plan")
    widest = {}
    for name, plan in plans.items():
        where = f"loop.plans.{name}"
        if not isinstance(plan, dict) or not {"finger_max_um"} <= set(plan) <= {"finger_max_um", "group_max_um"}:
            raise TemplateError(f"{where} must give finger_max_um, and group_max_um where a group differs")
        groups = plan.get("group_max_um", {})
        if not isinstance(groups, dict):
            raise TemplateError(f"{where}.group_max_um must give a width for each group it names")
        widest[name] = _kinds(plan, "finger_max_um", where) | \
            {group: _number(groups, group, f"{where}.group_max_um") for group in groups}
    return counts | {"corners": list(corners),
                     "weights": {key: _number(weights, key, "loop.weights") for key in weights},
                     "plans": widest,
                     "restorer_ratio_max": _number(table, "restorer_ratio_max", "loop")}


def load(path=DEFAULT, pdk_root=None):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"template file missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template file {path} cannot be read: {error}") from None

    kit = table.get("kit")
    if not isinstance(kit, str):
        raise TemplateError(f"{path} names no kit")
    try:
        rules = kitmod.load_rules(kit, pdk_root)
        layers = kitmod.load_layers(kit, pdk_root)
    except kitmod.KitError as error:
        raise TemplateError(str(error)) from None

    try:
        bit_slice = _slice(_section(table, "slice"))
        _columns(bit_slice, rules)
        targets = _section(table, "targets")
        return Template(path=path, kit=kit,
                        slice=bit_slice,
                        row=_row(_section(table, "row")),
                        sizing=_sizing(_section(table, "sizing")),
                        loop=_loop(_section(table, "loop")),
                        targets={key: _number(targets, key, "targets") for key in targets},
                        rules=rules, layers=layers)
    except (TemplateError, kitmod.KitError) as error:
        raise TemplateError(f"{path}: {error}") from None


def snap_width(width, grid):
    """Width per finger on the sizing grid (review finding R7)."""
    return round(round(width / grid) * grid, 6)


def split_width(total, fingers, grid, minimum):
    """Width per finger of a total split over fingers, on the grid, never under the kit's minimum."""
    if fingers < 1:
        raise TemplateError(f"finger count {fingers} is not positive")
    per_finger = math.floor(total / fingers / grid + 1e-9) * grid
    per_finger = round(per_finger, 6)
    if per_finger < minimum - 1e-9:
        raise TemplateError(f"{total} um in {fingers} fingers gives {per_finger} um a finger, "
                            f"under the kit's minimum of {minimum} um")
    return per_finger
