"""One candidate of the sizing loop: a sizing vector drawn, gated, extracted and benched in its own folder."""

import hashlib
import json
import math
import os
import shutil
import subprocess
import time
import tomllib
import traceback
from dataclasses import dataclass
from pathlib import Path

from fastcarrysizer import characterise, column, corners, lef, measure, skeleton, topology
from fastcarrysizer import template as templatemod
from fastcarrysizer.build import modules as module_table
from fastcarrysizer.build import pins
from fastcarrysizer.layout import column as columnlayout
from fastcarrysizer.layout import slice
from fastcarrysizer.template import ROOT

CELL = "fa_slice"
MIRROR = "fa_slice_m"
END = "slice_end"
STACK = "slice_stack"
SLICES = (CELL, MIRROR)
# the bench's kit cell, extracted beside the slices so that every cell it simulates is extracted
BENCH_CELLS = (CELL, MIRROR, "sg13g2_inv_1")
BENCH = ROOT / "benches" / "slice.sp"
LIMITS = ROOT / "spec" / "fastcarry.limits.toml"
# module I's restorer and pass groups, whose ratio the template bounds
RESTORER, PASS = "pr", "nx"
# signoff's own time-outs end a stuck tool; these only end a signoff that never returns
SIGNOFF_MINUTES = 30
STEPS = ("netlist", "layout", "gate", "extract", "bench")


class CandidateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    kind: str

    @property
    def width(self):
        return f"w{self.name}"

    @property
    def fingers(self):
        return f"f{self.name}"


def groups(root=ROOT):
    """The device groups of fa_slice, one variable each, in the order of its sizing file."""
    found = [Group(name[1:], kind) for name, kind in corners.width_groups(CELL, root).items()]
    sizing = json.loads((Path(root) / "cells" / CELL / "sizing.json").read_text())
    for group in found:
        if group.fingers not in sizing:
            raise CandidateError(f"cells/{CELL}/sizing.json has {group.width} but no {group.fingers}")
    return found


def plan_of(found, root=ROOT, sizing=None):
    """The finger plan of the committed sizing, or of another sizing."""
    if sizing is None:
        sizing = json.loads((Path(root) / "cells" / CELL / "sizing.json").read_text())
    try:
        return skeleton.plan_of(sizing, {group.name: group.kind for group in found}, f"cells/{CELL}/sizing.json")
    except skeleton.PlanError as error:
        raise CandidateError(str(error)) from None


def check_groups(template, found):
    if len(found) != template.loop["variables"]:
        raise CandidateError(f"{CELL} has {len(found)} device groups, but loop.variables is "
                             f"{template.loop['variables']}")


def bounds(template, found, plan):
    """Least and widest width a finger of every group, in the order of found."""
    try:
        limits = skeleton.bounds(template, plan, {group.name: group.kind for group in found})
    except skeleton.PlanError as error:
        raise CandidateError(str(error)) from None
    return [limits[group.name] for group in found]


def widths(sizing, found):
    """The width per finger of every group, which is the loop's vector."""
    return [sizing[group.width] for group in found]


def snap(vector, template, found, plan):
    """The sizing that a vector of widths per finger stands for, under a finger plan.

    Each width is held inside its group's bounds and snapped to the sizing grid, and the restorer's total
    is held under its multiple of the pass group's total. The finger counts are the plan's."""
    if len(vector) != len(found):
        raise CandidateError(f"a vector of {len(vector)} widths for {len(found)} groups")
    grid = template.sizing.width_grid
    limits = dict(zip((group.name for group in found), bounds(template, found, plan)))
    sizing = {}
    for group, width in zip(found, vector):
        width = float(width)
        if not math.isfinite(width):
            raise CandidateError(f"group {group.name}: width {width!r}")
        least, widest = limits[group.name]
        sizing[group.width] = templatemod.snap_width(min(max(width, least), widest), grid)
        sizing[group.fingers] = plan.fingers[group.name]
    names = {group.name for group in found}
    if {RESTORER, PASS} <= names:
        total = template.loop["restorer_ratio_max"] * sizing[f"w{PASS}"] * sizing[f"f{PASS}"]
        most = round(math.floor(total / sizing[f"f{RESTORER}"] / grid + 1e-9) * grid, 6)
        if most < limits[RESTORER][0] - 1e-9:
            raise CandidateError(f"the least restorer of {limits[RESTORER][0]} um a finger is stronger than "
                                 f"{template.loop['restorer_ratio_max']} times the pass group")
        sizing[f"w{RESTORER}"] = min(sizing[f"w{RESTORER}"], most)
    sizing["plan"] = plan.name
    sizing["sides"] = dict(plan.sides)
    return sizing


def key_of(sizing, context):
    """The cache key: the snapped sizing and the hash of everything else that makes its raw figures."""
    text = json.dumps({"sizing": sorted(sizing.items()), "context": context}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# steps

def write_netlists(folder, template, sizing_file, root):
    """CDL of both slices, the column end and the stack, written from the snapped sizing."""
    cdl = folder / "cdl"
    cdl.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name in (CELL, MIRROR, END):
        cells[name] = topology.load(name, template, root, sizing_file if name != END else None)
        (cdl / f"{name}.cdl").write_text(topology.cdl(cells[name]))
    stack = column.make(STACK, END, list(SLICES), 3, root)
    (cdl / f"{STACK}.cdl").write_text(column.cdl(stack))
    return cells, stack


def draw(folder, template, cells, stack, root, sizing_file):
    """fa_slice and fa_slice_m stretched from the skeleton of their plan, slice_end at their width, and the
    stack of their GDS.

    A skeleton that no process has kept yet is routed here with its modules one after another, because a
    worker of the loop's pool may open no pool of its own."""
    gds, views = folder / "gds", folder / "lef"
    gds.mkdir(parents=True, exist_ok=True)
    views.mkdir(parents=True, exist_ok=True)
    try:
        kept = skeleton.load(CELL, template, sizing_file, root, workers=1)
    except skeleton.PlanError as error:
        raise CandidateError(str(error)) from None
    layout, drawing = skeleton.stretch(kept, cells[CELL])
    layout.write(str(gds / f"{CELL}.gds"))
    layout, mirrored = skeleton.stretch(kept, cells[MIRROR])
    layout.write(str(gds / f"{MIRROR}.gds"))
    layout, _ = slice.draw(cells[END], template, module_table(END, root), workers=1, mirror=True, end=True,
                           width=drawing.width)
    layout.write(str(gds / f"{END}.gds"))
    layout, _ = columnlayout.draw(stack, gds, template, root)
    layout.write(str(gds / f"{STACK}.gds"))

    for name, cell in cells.items():
        (views / f"{name}.lef").write_text(lef.write_lef(gds / f"{name}.gds", name, pins(cell),
                                                         layers=template.layers, block=True))
    (views / f"{STACK}.lef").write_text(lef.write_lef(gds / f"{STACK}.gds", STACK,
                                                      columnlayout.pins(stack, template, root),
                                                      layers=template.layers, block=True))
    if abs(mirrored.width - drawing.width) > 1e-6:
        raise CandidateError(f"{MIRROR} is {mirrored.width} um wide and {CELL} {drawing.width} um")
    return {"width_um": drawing.width, "area_um2": round(drawing.width * drawing.rows.height, 4)}


CONFIG = """# written by fastcarrysizer.candidate: the gate of one candidate, run with this folder as the root
include = "spec/fastcarry.limits.toml"
name = "fastcarry-candidate"

[library]
cells = []
layout = "gds/{{cell}}.gds"
schematic = "cdl/{{cell}}.cdl"
lef = ["lef/{{cell}}.lef"]
joined = ["VDD", "VSS"]
{cells}"""


def write_config(folder):
    """The candidate's signoff configuration, with the folder as its project root."""
    (folder / "spec").mkdir(exist_ok=True)
    shutil.copyfile(LIMITS, folder / "spec" / LIMITS.name)
    listed = "".join(f'\n[[cell]]\nname = "{name}"\nrow = false\n' for name in (*SLICES, END, STACK))
    (folder / "candidate.toml").write_text(CONFIG.format(cells=listed))


def signoff(folder, *arguments):
    log = folder / f"signoff_{arguments[0]}.log"
    with open(log, "w") as output:
        try:
            done = subprocess.run(["signoff", *arguments], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=SIGNOFF_MINUTES * 60)
        except FileNotFoundError:
            raise CandidateError("signoff is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise CandidateError(f"signoff {arguments[0]} ran past {SIGNOFF_MINUTES} minutes") from None
    return done.returncode, log.read_text(errors="replace")


GATE_CHECKS = ("drc", "lvs", "pex")
# the cells that each check of the gate must pass; the stack is extracted by pex too, which is not needed
GATE_CELLS = {"drc": (*SLICES, STACK), "lvs": (*SLICES, STACK), "pex": SLICES}


def judge_gate(report, recorded):
    """None when the gate's report passes the candidate, else the reason it does not."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        return "the report has no checks"
    for check in GATE_CHECKS:
        section = checks.get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            return f"the report has no {check} section"
        items = [item for item in section["items"] if isinstance(item, dict)]
        # a cell's failures are items of their own, CELL/RULE, in place of the item CELL
        failed = [item for item in items if item.get("status") != "pass"]
        if failed:
            return f"{check}:{failed[0].get('name')} {failed[0].get('status')}: {failed[0].get('text', '')}".strip()
        names = {item.get("name") for item in items}
        for cell in GATE_CELLS[check]:
            if cell not in names:
                return f"{check} has no item {cell}"
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        return "the report records no input hashes"
    for path, digest in recorded.items():
        if inputs.get(path) != digest:
            return f"the report's hash of {path} is not the one recorded after drawing"
    return None


def gate(folder, recorded):
    code, text = signoff(folder, "run", "candidate.toml", "--only", ",".join(GATE_CHECKS))
    path = folder / "build" / "signoff" / "fastcarry-candidate" / "report.json"
    try:
        report = json.loads(path.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise CandidateError(f"no report from signoff (exit {code}, {error}): {last[0]}") from None
    reason = judge_gate(report, recorded)
    if reason:
        raise CandidateError(reason)
    if code != 0:
        raise CandidateError(f"signoff exited {code} on a passing report")
    shutil.copyfile(path, folder / "gate.json")


def extract(folder, recorded):
    """signoff extract's netlists, with the hashes of the GDS they were extracted from."""
    code, text = signoff(folder, "extract", "candidate.toml", *BENCH_CELLS)
    if code != 0:
        raise CandidateError(f"signoff extract exited {code}: {text.strip().splitlines()[-1:]}")
    netlists = {name: f"build/extracted/{name}.spice" for name in BENCH_CELLS}
    for name, path in netlists.items():
        if not (folder / path).is_file():
            raise CandidateError(f"signoff extract wrote no {path}")
    manifest = {"gds": recorded, "netlists": {path: file_hash(folder / path) for path in netlists.values()}}
    (folder / "extracted.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return netlists


# the netlists that the bench simulates
NETLIST = "build/extracted/{cell}.spice"


def bench_netlist(folder):
    """One netlist of the bench's cells, refused unless each is the one signoff extract wrote for the GDS
    that is in the folder now."""
    try:
        manifest = json.loads((folder / "extracted.json").read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise CandidateError(f"no record of the extraction: {error}") from None
    for path, digest in manifest.get("gds", {}).items():
        if not (folder / path).is_file() or file_hash(folder / path) != digest:
            raise CandidateError(f"{path} is not the GDS that was extracted")
    parts = []
    for name in BENCH_CELLS:
        path = NETLIST.format(cell=name)
        recorded = manifest.get("netlists", {}).get(path)
        if recorded is None or not (folder / path).is_file() or file_hash(folder / path) != recorded:
            raise CandidateError(f"{path} is not a netlist that signoff extract wrote for this candidate")
        parts.append((folder / path).read_text())
    netlist = folder / "bench" / "cells.spice"
    netlist.parent.mkdir(exist_ok=True)
    netlist.write_text("\n".join(parts))
    return netlist


def swing_floor(limits=LIMITS):
    """The least swing of H, HN, S and CO that the specification allows, in percent of VDD."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])
            if row.get("figure") == "slice.h_swing_pct"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise CandidateError(f"{limits} has no single minimum of slice.h_swing_pct")
    return float(rows[0]["min"])


def bench(folder, corner, netlist):
    """The slice bench's figures of both slices at one corner; a swing under the specification's fails."""
    work = folder / "bench" / corner.name
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CandidateError("PDK_ROOT is not set")
    header = work / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *characterise.header_lines(corner, pdk_root)]) + "\n")
    try:
        setup = measure.Setup(BENCH, header, netlist, work, corner.name)
        figures = measure.slice_bench(measure.slice_simulator(setup))
    except measure.MeasureError as error:
        raise CandidateError(f"bench at {corner.name}: {error}") from None
    check_swing(figures, corner.name, swing_floor())
    return figures


def check_swing(figures, corner, floor):
    """A restorer that holds H or HN, or an output short of its rails, fails the candidate."""
    for cell in SLICES:
        swing = figures.get(f"{cell}_h_swing_pct")
        if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not math.isfinite(swing):
            raise CandidateError(f"bench at {corner}: no swing of {cell}")
        if swing < floor:
            raise CandidateError(f"bench at {corner}: {cell} swings {swing:.2f}% of VDD, under {floor:g}%")


@dataclass(frozen=True)
class Job:
    number: int
    key: str
    sizing: dict
    folder: Path
    template: Path
    root: Path
    corners: tuple


def evaluate(job):
    """The record of one candidate: its raw figures, or the step that failed and why, and each step's time."""
    folder = Path(job.folder)
    record = {"number": job.number, "key": job.key, "sizing": job.sizing, "folder": str(folder),
              "status": "fail", "reason": None, "seconds": {}, "figures": {}}
    step = "netlist"
    start = time.perf_counter()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        sizing_file = folder / "sizing.json"
        sizing_file.write_text(json.dumps(job.sizing, indent=2) + "\n")
        template = templatemod.load(job.template)
        known = characterise.read_corners(LIMITS)
        if unknown := [name for name in job.corners if name not in known]:
            raise CandidateError(f"no corner {', '.join(unknown)} in the specification")
        cells, stack = write_netlists(folder, template, sizing_file, job.root)
        lap = _lap(record, step, start)

        step = "layout"
        record["figures"].update(draw(folder, template, cells, stack, job.root, sizing_file))
        recorded = {f"gds/{name}.gds": file_hash(folder / "gds" / f"{name}.gds") for name in (*SLICES, END, STACK)}
        write_config(folder)
        lap = _lap(record, step, lap)

        step = "gate"
        gate(folder, recorded)
        lap = _lap(record, step, lap)

        step = "extract"
        extract(folder, {path: recorded[path] for path in (f"gds/{name}.gds" for name in SLICES)})
        lap = _lap(record, step, lap)

        for name in job.corners:
            step = f"bench_{name}"
            netlist = bench_netlist(folder)
            record["figures"][name] = bench(folder, known[name], netlist)
            lap = _lap(record, step, lap)
        record["status"] = "pass"
    except KeyboardInterrupt:
        raise
    except Exception as error:
        known_fault = isinstance(error, (CandidateError, templatemod.TemplateError, topology.TopologyError,
                                         column.ColumnError, characterise.CharacteriseError))
        text = str(error).replace("\n", "; ")
        record["reason"] = f"{step}: {text if known_fault else type(error).__name__ + ': ' + text}"
        if not known_fault:
            (folder / "traceback.txt").write_text(traceback.format_exc())
        record["seconds"][step] = round(time.perf_counter() - start - sum(record["seconds"].values()), 2)
    record["seconds"]["total"] = round(time.perf_counter() - start, 2)
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def _lap(record, step, since):
    now = time.perf_counter()
    record["seconds"][step] = round(now - since, 2)
    return now
