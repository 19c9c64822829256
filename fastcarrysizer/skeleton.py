"""Kept skeletons of a slice: its modules placed, routed and joined once for a finger plan, and stretched."""

import argparse
import dataclasses
import fcntl
import hashlib
import json
import os
import pickle
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer import template as templatemod
from fastcarrysizer import topology
from fastcarrysizer.layout import slice
from fastcarrysizer.layout.placement import PlacementError
from fastcarrysizer.layout.rowcell import LayoutError, Span, snap
from fastcarrysizer.layout.router import RouteError
from fastcarrysizer.template import ROOT

FOLDER = Path("build") / "skeletons"
SIDES = ("under", "over")
# the generator's source, which a skeleton's key holds
SOURCES = ("fastcarrysizer/layout/*.py", "fastcarrysizer/skeleton.py", "fastcarrysizer/topology.py",
           "fastcarrysizer/template.py", "fastcarrysizer/kit.py")


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class FingerPlan:
    """The finger count of every device group, and on which side of the dogbone width its fingers lie."""
    name: str
    fingers: dict
    sides: dict


@dataclass
class Skeleton:
    key: str
    slices: dict
    seconds: float


def dogbone(rules):
    """The least Activ height that holds a contact, under which a contacted gap steps its Activ."""
    return snap(rules["Cnt_a"] + 2 * rules["Cnt_c"])


def kinds(cell):
    """Kind of every device group of a cell, by group name (the width parameter less its w)."""
    found = {}
    for device in cell.devices:
        group = device.group[1:]
        if found.setdefault(group, device.kind) != device.kind:
            raise PlanError(f"{cell.name}: group {group} holds nmos and pmos")
    return found


def planned(sizing):
    """Whether a sizing names a finger plan, and so is drawn from a skeleton."""
    return "plan" in sizing


def plan_of(sizing, groups, where="the sizing"):
    name, sides = sizing.get("plan"), sizing.get("sides")
    if not isinstance(name, str) or not name:
        raise PlanError(f"{where} names no finger plan")
    if not isinstance(sides, dict) or set(sides) != set(groups):
        raise PlanError(f"{where}: sides must give exactly the groups {sorted(groups)}")
    if bad := sorted(group for group, side in sides.items() if side not in SIDES):
        raise PlanError(f"{where}: the side of {', '.join(bad)} is neither {' nor '.join(SIDES)}")
    fingers = {}
    for group in groups:
        count = sizing.get(f"f{group}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PlanError(f"{where}: f{group} = {count!r} is no finger count")
        fingers[group] = count
    return FingerPlan(name, fingers, dict(sides))


def bounds(template, plan, groups):
    """Least and widest width a finger of every group, from its side and the template's widest of the plan.

    The widest of the plan is the widest finger whose skeleton routes at the template's pitch, for each kind,
    or for a group that the template names apart.
    """
    rules, grid = template.rules, template.sizing.width_grid
    plans = template.loop["plans"]
    if plan.name not in plans:
        raise PlanError(f"the template has no plan {plan.name}")
    edge = dogbone(rules)
    under = (templatemod.snap_width(rules["Act_a"], grid), round(int((edge - 1e-9) / grid) * grid, 6))
    result = {}
    for group, kind in groups.items():
        most = plans[plan.name].get(group, plans[plan.name][kind])
        if most < edge - 1e-9:
            raise PlanError(f"the widest finger of group {group} in plan {plan.name} is under {edge} um")
        result[group] = under if plan.sides[group] == "under" else (edge, most)
    return result


def check(sizing, template, groups, where="the sizing"):
    """The plan of a sizing whose every width lies inside its bounds."""
    plan = plan_of(sizing, groups, where)
    for group, (least, widest) in bounds(template, plan, groups).items():
        width = sizing.get(f"w{group}")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or \
                not least - 1e-9 <= width <= widest + 1e-9:
            raise PlanError(f"{where}: w{group} = {width!r} lies outside its {plan.sides[group]} side, "
                            f"{least} to {widest} um")
    return plan


def spans(cell, template, plan):
    limits = bounds(template, plan, kinds(cell))
    return {device.name: Span(device.group, *limits[device.group[1:]]) for device in cell.devices}


def widest(cell, spans_of):
    devices = tuple(dataclasses.replace(device, width=spans_of[device.name].widest) for device in cell.devices)
    return dataclasses.replace(cell, devices=devices)


def mirrors(name, root=ROOT):
    """Cells drawn as the mirror image of this one."""
    found = []
    for path in sorted((Path(root) / "cells").glob("*/cell.toml")):
        if path.parent.name != name and topology.source(path.parent.name, root) == name:
            found.append(path.parent.name)
    return found


def _sources(root):
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(Path(root).glob(pattern)):
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def key(name, template, plan, pitch=None, root=ROOT, sources=ROOT):
    """The skeleton's hash: topology, pitch, plan and its bounds, the generator's source and the kit's rules."""
    folder = Path(root) / "cells" / name
    text = json.dumps({
        "topology": (folder / "topology.sp").read_text(),
        "cells": {other: (Path(root) / "cells" / other / "cell.toml").read_text()
                  for other in [name, *mirrors(name, root)]},
        "pitch": template.slice.pitch if pitch is None else pitch,
        "plan": dataclasses.asdict(plan),
        "widest": template.loop["plans"].get(plan.name),
        "geometry": [dataclasses.asdict(template.slice), dataclasses.asdict(template.row),
                     dataclasses.asdict(template.sizing)],
        "rules": template.rules.values, "layers": template.layers,
        "sources": _sources(sources)}, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()


def route(cell, template, table, plan, pitch=None, workers=None, root=ROOT):
    """Skeletons of a cell and its mirrors, every finger at the widest of its bounds."""
    start = time.perf_counter()
    spans_of = spans(cell, template, plan)
    wide = widest(cell, spans_of)
    drawn = {cell.name: slice.Slice(wide, template, table, pitch, workers, spans=spans_of)}
    for other in mirrors(cell.name, root):
        mirrored = dataclasses.replace(wide, name=other)
        drawn[other] = slice.Slice(mirrored, template, table, pitch, workers, mirror=True,
                                   routed=drawn[cell.name].modules, spans=spans_of)

    # the drawing's own checks of the wiring do not depend on the widths, so one stretch proves them
    for name, kept in drawn.items():
        kept.stretched(dataclasses.replace(wide, name=name)).draw()
    return drawn, round(time.perf_counter() - start, 1)


def load(name, template, sizing_path, root=ROOT, pitch=None, workers=None, folder=None):
    """The kept skeleton of a cell's finger plan, routed here under a lock when no process has kept it yet.

    A skeleton that does not route is kept as a failure with its reason, so that no candidate of the plan
    routes again or falls back to a routing of its own.
    """
    from fastcarrysizer.build import modules as module_table

    sizing = json.loads(Path(sizing_path).read_text())
    cell = topology.load(name, template, root, sizing_path)
    plan = check(sizing, template, kinds(cell), str(sizing_path))
    digest = key(name, template, plan, pitch, root)
    place = Path(folder) if folder else Path(root) / FOLDER
    place = place / digest
    place.mkdir(parents=True, exist_ok=True)
    kept, failed = place / "skeleton.pickle", place / "failed.json"
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if failed.is_file():
            raise LayoutError(json.loads(failed.read_text())["reason"])
        if kept.is_file():
            return pickle.loads(kept.read_bytes())
        try:
            drawn, seconds = route(cell, template, module_table(name, root), plan, pitch, workers, root)
        except (LayoutError, RouteError, PlacementError) as error:
            reason = f"the skeleton of plan {plan.name} at {pitch or template.slice.pitch} um cannot be drawn: {error}"
            failed.write_text(json.dumps({"reason": reason}, indent=1) + "\n")
            raise LayoutError(reason) from None
        skeleton = Skeleton(digest, drawn, seconds)
        partial = kept.with_suffix(f".{os.getpid()}")
        partial.write_bytes(pickle.dumps(skeleton))
        partial.replace(kept)
        (place / "skeleton.json").write_text(json.dumps(
            {"cell": name, "plan": dataclasses.asdict(plan), "pitch": pitch or template.slice.pitch,
             "bounds": bounds(template, plan, kinds(cell)), "width_um": drawn[name].width,
             "seconds": seconds}, indent=1) + "\n")
    return skeleton


def stretch(skeleton, cell):
    """The layout of a sized cell, stretched from the skeleton of its plan."""
    if cell.name not in skeleton.slices:
        raise LayoutError(f"the skeleton holds no {cell.name}")
    drawing = skeleton.slices[cell.name].stretched(cell)
    return drawing.draw(), drawing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.skeleton")
    parser.add_argument("--cell", default="fa_slice")
    parser.add_argument("--sizing", help="a sizing with its finger plan, instead of the cell's own")
    parser.add_argument("--pitch", help="bit pitch in um, instead of the template's")
    parser.add_argument("--finger-max", nargs=2, type=float, metavar=("N", "P"),
                        help="widest finger of each kind for the plan, instead of the template's")
    parser.add_argument("--group-max", nargs="*", default=[], metavar="GROUP=WIDTH",
                        help="widest finger of a group for the plan, instead of the template's")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        template = templatemod.load()
        pitch = None if arguments.pitch is None else templatemod.bit_pitch(arguments.pitch, template.slice, "--pitch")
        sizing_path = Path(arguments.sizing or ROOT / "cells" / arguments.cell / "sizing.json")
        if arguments.finger_max or arguments.group_max:
            name = json.loads(sizing_path.read_text()).get("plan")
            widest = dict(template.loop["plans"].get(name, {}))
            widest |= dict(zip("np", arguments.finger_max or ()))
            for item in arguments.group_max:
                group, _, width = item.partition("=")
                try:
                    widest[group] = float(width)
                except ValueError:
                    raise PlanError(f"--group-max {item}: no width") from None
            plans = template.loop["plans"] | {name: widest}
            template = dataclasses.replace(template, loop=template.loop | {"plans": plans})
        start = time.perf_counter()
        skeleton = load(arguments.cell, template, sizing_path, pitch=pitch, workers=arguments.workers)
    except (templatemod.TemplateError, topology.TopologyError, PlanError, LayoutError) as error:
        print(f"skeleton: {error}".replace("\n", "; "), file=sys.stderr)
        return 1
    drawn = skeleton.slices[arguments.cell]
    print(f"{arguments.cell}: skeleton {skeleton.key[:12]}, {drawn.width:.2f} x {drawn.rows.height:.2f} um, "
          f"routed in {skeleton.seconds:.1f} s, loaded in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    # run from the imported module, so that a kept skeleton names its classes by their module
    from fastcarrysizer.skeleton import main as imported_main
    sys.exit(imported_main())
