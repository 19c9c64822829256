"""The sizing loop: differential evolution over fa_slice's group widths, with a cache of raw figures."""

import argparse
import fcntl
import hashlib
import json
import multiprocessing
import os
import platform
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db
import numpy
from scipy.optimize import differential_evolution

from fastcarrysizer import candidate, kit, objective, skeleton
from fastcarrysizer import template as templatemod
from fastcarrysizer.template import ROOT

RUNS = ROOT / "build" / "runs"
CACHE = ROOT / "build" / "cache"
# J of a candidate that failed, above any J that a drawn slice can have, and finite so that scipy's
# convergence arithmetic stays defined
FAILED = 1e9
# a J within this of the best counts as the same J when a second run is compared with the first
SAME_J = 1e-9

# every module that turns a vector into raw figures, by its source
SOURCES = ("fastcarrysizer/candidate.py", "fastcarrysizer/topology.py", "fastcarrysizer/template.py",
           "fastcarrysizer/kit.py", "fastcarrysizer/column.py", "fastcarrysizer/corners.py", "fastcarrysizer/skeleton.py",
           "fastcarrysizer/lef.py", "fastcarrysizer/build.py", "fastcarrysizer/measure.py",
           "fastcarrysizer/characterise.py", "fastcarrysizer/layout/*.py", "benches/slice.sp")
TOPOLOGY = ("cells/fa_slice/topology.sp", "cells/fa_slice/cell.toml", "cells/fa_slice_m/cell.toml",
            "cells/slice_end/topology.sp", "cells/slice_end/cell.toml", "cells/slice_end/sizing.json")
# the kit's files that a candidate's layout, checks and simulation read
KIT_FILES = (kit.RULE_TABLE, kit.LAYER_TABLE, "libs.tech/ngspice/models/*.lib", "libs.tech/ngspice/osdi/*.osdi")
TOOLS = (("signoff", "--version"), ("ngspice", "-v"), ("magic", "--version"))


class LoopError(RuntimeError):
    pass


def _digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def _files(base, patterns):
    found = []
    for pattern in patterns:
        matches = sorted(Path(base).glob(pattern))
        if not matches:
            raise LoopError(f"{pattern} matches no file under {base}")
        found += matches
    return found


def tool_versions():
    versions = {}
    for command in TOOLS:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise LoopError(f"{command[0]}: {error}") from None
        lines = [line for line in (done.stdout + done.stderr).splitlines() if any(ch.isdigit() for ch in line)]
        if not lines:
            raise LoopError(f"{' '.join(command)} printed no version")
        versions[command[0]] = lines[0].strip("* ").strip()
    versions["klayout"] = klayout.db.__version__
    versions["python"] = platform.python_version()
    return versions


def geometry(template_path):
    """The template without the loop's counts, weights and targets, which change no raw figure."""
    table = tomllib.loads(Path(template_path).read_text())
    table.pop("targets", None)
    loop = table.pop("loop", {})
    # the loop's bounds reach the figures only through the snapped sizing, which is in the key already
    return {"table": table, "corners": loop.get("corners")}


def context(template_path=templatemod.DEFAULT, root=ROOT, pdk_root=None, sources=ROOT, limits=candidate.LIMITS):
    """Everything besides the snapped sizing that a candidate's raw figures depend on, as hashes; sources is
    the folder that holds the package and the benches."""
    template = templatemod.load(template_path, pdk_root)
    kit_root = kit.kit_root(template.kit, pdk_root)
    limits = tomllib.loads(Path(limits).read_text())
    used = [entry for entry in limits.get("corner", []) if entry.get("name") in template.loop["corners"]]
    if len(used) != len(template.loop["corners"]):
        raise LoopError(f"the specification lacks a corner of {template.loop['corners']}")
    return {"template": hashlib.sha256(json.dumps(geometry(template_path), sort_keys=True).encode()).hexdigest(),
            "topology": _digest(_files(root, TOPOLOGY)),
            "sources": _digest(_files(sources, SOURCES)),
            "corners": used,
            "spice": limits.get("spice", {}),
            "kit": {"name": template.kit, "files": _digest(_files(kit_root, KIT_FILES))},
            "tools": tool_versions()}


# cache

def cache_path(key, cache=CACHE):
    return Path(cache) / f"{key}.json"


def cached(key, cache=CACHE):
    try:
        return json.loads(cache_path(key, cache).read_text())
    except FileNotFoundError:
        return None
    except json.JSONDecodeError as error:
        raise LoopError(f"cache entry {cache_path(key, cache)} cannot be read: {error}") from None


def store(record, cache=CACHE):
    path = cache_path(record["key"], cache)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)


def raw_figures(record):
    """The figures that J is computed from: the bench's at each corner and the slice's area."""
    figures = record["figures"]
    return {name: value for name, value in figures.items() if isinstance(value, dict)} | \
        {"area_um2": figures.get("area_um2")}


def score_of(record, template):
    """J of a record, computed again from its raw figures; a failed record scores FAILED."""
    if record["status"] != "pass":
        return None
    return objective.score(raw_figures(record), template)


@dataclass
class Evaluator:
    """J of a vector, taken from the cache or evaluated in this process; picklable for the pool."""
    template_path: Path
    root: Path
    run: Path
    context: dict
    corners: tuple
    cache: Path = CACHE

    def job(self, vector, number=0):
        template = templatemod.load(self.template_path)
        found = candidate.groups(self.root)
        plan = candidate.plan_of(found, self.root)
        sizing = candidate.snap(vector, template, found, plan)
        # the skeleton's hash joins the key, so that a changed plan or widest finger draws anew
        kept = skeleton.key(candidate.CELL, template, plan, root=self.root)
        key = candidate.key_of(sizing, self.context | {"skeleton": kept})
        return candidate.Job(number, key, sizing, Path(self.run) / key[:12], Path(self.template_path),
                             Path(self.root), tuple(self.corners))

    def record(self, vector):
        job = self.job(vector)
        path = cache_path(job.key, self.cache)
        path.parent.mkdir(parents=True, exist_ok=True)
        # a vector that snaps like one that another worker is evaluating waits for its record
        with open(path.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            record = cached(job.key, self.cache)
            if record is not None:
                return record | {"cached": True}
            record = candidate.evaluate(job)
            store(record, self.cache)
        return record | {"cached": False}

    def __call__(self, vector):
        record = self.record(vector)
        score = score_of(record, templatemod.load(self.template_path))
        return Value(FAILED if score is None else score.j, record)


class Value(float):
    """J as scipy reads it, carrying its record back from the worker for the log."""

    def __new__(cls, value, record):
        made = super().__new__(cls, value)
        made.record = record
        return made

    def __reduce__(self):
        return Value, (float(self), self.record)


class Pool:
    """The map-like callable for scipy's workers: daemonic processes, as many as this process may run on.

    Every evaluation draws its modules in its own worker, one after another, because a daemonic process
    may not open a pool of its own. report(vector, value) is called in order as each result arrives."""

    def __init__(self, processes=None, report=None):
        self.processes = processes or len(os.sched_getaffinity(0))
        self.report = report
        self.pool = None

    def __enter__(self):
        self.pool = multiprocessing.get_context("fork").Pool(self.processes)
        return self

    def __exit__(self, *exc):
        self.pool.terminate()
        self.pool.join()

    def __call__(self, function, iterable):
        vectors = list(iterable)
        values = []
        for vector, value in zip(vectors, self.pool.imap(function, vectors, chunksize=1)):
            values.append(value)
            if self.report:
                self.report(vector, value)
        return values


# the loop's log

STEP_NAMES = candidate.STEPS[:-1]


def steps_of(record, corners):
    return (*STEP_NAMES, *(f"bench_{name}" for name in corners))


def line(number, record, score, corners):
    seconds = record.get("seconds", {})
    times = " ".join(f"{step}={seconds[step]:.0f}s" for step in steps_of(record, corners) if step in seconds)
    origin = "cached" if record.get("cached") else "new"
    if score is None:
        return f"{number:4d} {'-':>9} FAIL {record['reason']} | {origin} {times}"
    return f"{number:4d} {score.j:9.2f} pass {objective.describe(score)} | {origin} {times}"


@dataclass
class Log:
    template: templatemod.Template
    evaluator: Evaluator
    stream: object = sys.stdout
    records: list = field(default_factory=list)

    def __call__(self, vector, value):
        record = value.record
        self.records.append((list(map(float, vector)), record))
        score = score_of(record, self.template)
        print(line(len(self.records), record, score, self.evaluator.corners), file=self.stream, flush=True)


def evaluator_for(run, template_path=templatemod.DEFAULT, root=ROOT, cache=CACHE):
    template = templatemod.load(template_path)
    candidate.check_groups(template, candidate.groups(root))
    return Evaluator(Path(template_path), Path(root), Path(run), context(template_path, root),
                     tuple(template.loop["corners"]), Path(cache))


def committed_vector(root=ROOT):
    sizing = json.loads((Path(root) / "cells" / candidate.CELL / "sizing.json").read_text())
    return candidate.widths(sizing, candidate.groups(root))


def ci_population(template, found, plan, start, other):
    """ci_population members that snap to two vectors alone: start and other, each nudged by less than the
    sizing grid's half, alternating."""
    grid = template.sizing.width_grid
    # the nudges start from the snapped widths, which they cannot carry over a rounding boundary
    bases = [candidate.widths(candidate.snap(vector, template, found, plan), found) for vector in (start, other)]
    members = []
    for number in range(template.loop["ci_population"]):
        base = bases[number % 2]
        nudge = (number // 2) * grid / 8
        members.append([value + nudge for value in base])
    return numpy.array(members)


def seeded_vector(template, found, plan, seed, start, reach=0.25):
    """The second vector of the CI run: each width of start moved by up to reach of itself, drawn with the
    loop's seed and held inside the bounds."""
    generator = numpy.random.default_rng(seed)
    return [float(min(max(value * generator.uniform(1 - reach, 1 + reach), low), high))
            for value, (low, high) in zip(start, candidate.bounds(template, found, plan))]


def optimise(evaluator, template, workers=None, init="latinhypercube", generations=None, stream=sys.stdout):
    """Differential evolution with the template's seed and counts; returns (result, log)."""
    found = candidate.groups(evaluator.root)
    plan = candidate.plan_of(found, evaluator.root)
    log = Log(template, evaluator, stream)
    start = committed_vector(evaluator.root)
    # the skeleton is routed once here, its modules side by side, before the pool's workers stretch it
    skeleton.load(candidate.CELL, template, Path(evaluator.root) / "cells" / candidate.CELL / "sizing.json",
                  evaluator.root, workers=workers)
    options = dict(maxiter=template.loop["generations"] if generations is None else generations,
                   popsize=template.loop["popsize"], rng=template.loop["seed"], polish=False, tol=0, atol=0,
                   updating="deferred", init=init, x0=start)
    with Pool(workers, report=log) as pool:
        result = differential_evolution(evaluator, candidate.bounds(template, found, plan), workers=pool, **options)
    return result, log


# report

def median_seconds(records, corners):
    fresh = [record for _, record in records if not record.get("cached") and record["status"] == "pass"]
    steps = (*STEP_NAMES, *(f"bench_{name}" for name in corners), "total")
    return {step: statistics.median(record["seconds"][step] for record in fresh) if fresh else None
            for step in steps}


def summary(log, template):
    """The run's counts, its best candidate and the starting one, and the median seconds by step."""
    corners = log.evaluator.corners
    scored = []
    for vector, record in log.records:
        score = score_of(record, template)
        scored.append((vector, record, score))
    unique = {record["key"]: (vector, record, score) for vector, record, score in scored}
    passed = [entry for entry in unique.values() if entry[2] is not None]
    start_key = log.evaluator.job(committed_vector(log.evaluator.root)).key
    start = unique.get(start_key)
    best = min(passed, key=lambda entry: entry[2].j) if passed else None
    benched = [record for _, record, _ in unique.values()
               if any(step.startswith("bench_") for step in record["seconds"])]
    reasons = {}
    for _, record, score in unique.values():
        if score is None:
            reason = failure_kind(record.get("reason") or "no reason recorded")
            reasons[reason] = reasons.get(reason, 0) + 1
    return {"evaluations": len(scored), "unique": len(unique), "passed": len(passed),
            "failed": len(unique) - len(passed), "cached": sum(1 for _, record, _ in scored if record.get("cached")),
            "benched": len(benched), "reasons": sorted(reasons.items(), key=lambda item: (-item[1], item[0])),
            "best": best, "start": start, "median_seconds": median_seconds(log.records, corners)}


def failure_kind(reason):
    """A failure's reason without its places, figures and last tries, so that like failures count together."""
    reason = reason.split("; last reasons")[0]
    reason = re.sub(r"\(-?[\d.]+, -?[\d.]+\) um", "(x, y) um", reason)
    reason = re.sub(r"\d+\.\d+", "N", reason)
    return reason[:160]


def print_summary(found, stream=sys.stdout):
    print(f"evaluations {found['evaluations']}, unique {found['unique']}, passed {found['passed']}, "
          f"failed {found['failed']}, from the cache {found['cached']}", file=stream)
    rows = [("start", found["start"]), ("best", found["best"])]
    print(f"{'':6} {'J':>9} {'t_worst_ps':>10} {'skew_pct':>9} {'spread_pct':>10} {'area_um2':>9} {'energy_fj':>9}",
          file=stream)
    for name, entry in rows:
        if entry is None or entry[2] is None:
            print(f"{name:6} {'failed or not run':>9}", file=stream)
            continue
        score = entry[2]
        print(f"{name:6} {score.j:9.2f} {score.t_worst_ps:10.1f} {score.skew_pct:9.2f} {score.spread_pct:10.2f} "
              f"{score.area_um2:9.2f} {score.energy_fj:9.2f}", file=stream)
    medians = " ".join(f"{step}={value:.0f}s" for step, value in found["median_seconds"].items() if value is not None)
    print(f"median seconds of a new candidate: {medians or 'no new candidate passed'}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.optimise")
    parser.add_argument("--run", default="size", help="name of the run's folder under build/runs")
    parser.add_argument("--workers", type=int, help="processes of the pool, instead of this process's cores")
    parser.add_argument("--template", default=str(templatemod.DEFAULT))
    parser.add_argument("--write", action="store_true",
                        help="write the best sizing to cells/fa_slice/sizing.json when its J beats the start's")
    parser.add_argument("--report", help="write the run's report, in reStructuredText, to this file")
    arguments = parser.parse_args(argv)
    try:
        template = templatemod.load(arguments.template)
        # the report that this run replaces is read first, so that a garbled one stops the run before it starts
        previous = previous_run(arguments.report) if arguments.report else None
        evaluator = evaluator_for(RUNS / arguments.run, arguments.template)
        print(f"run {arguments.run}: popsize {template.loop['popsize']}, {template.loop['variables']} variables, "
              f"{template.loop['generations']} generations, {template.loop['evaluations']} evaluations, "
              f"corners {', '.join(evaluator.corners)}, seed {template.loop['seed']}", flush=True)
        started = time.perf_counter()
        result, log = optimise(evaluator, template, arguments.workers)
        found = summary(log, template)
        print(f"wall time {time.perf_counter() - started:.0f} s", flush=True)
        print_summary(found)
    except (LoopError, templatemod.TemplateError, candidate.CandidateError, objective.ObjectiveError) as error:
        print(f"optimise: {error}".replace("\n", "; "), file=sys.stderr)
        return 1
    best, start = found["best"], found["start"]
    better = best is not None and (start is None or start[2] is None or best[2].j < start[2].j - SAME_J)
    if arguments.report:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=ROOT).stdout.strip() or "unknown"
        plan = candidate.plan_of(candidate.groups()).name
        Path(arguments.report).write_text(report_text(arguments.run, template, found,
                                                      time.perf_counter() - started, commit, plan, previous))
    if arguments.write and better:
        target = ROOT / "cells" / candidate.CELL / "sizing.json"
        target.write_text(json.dumps(best[1]["sizing"], indent=2) + "\n")
        print(f"wrote {target}")
    elif arguments.write:
        print("the starting sizing stays: no candidate beat its J")
    return 0


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def previous_run(path):
    """The run, commit and counts of the report at path, or None where there is none yet."""
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    head = re.match(r"\.\. written by python -m fastcarrysizer\.optimise --report from the run (\S+) at commit (\S+)\n", text)
    counts = {name: int(value) for name, value in
              re.findall(r"^(evaluations|passed|reached the bench) +(\d+)$", text, re.MULTILINE)}
    if not head or {"evaluations", "passed"} - set(counts):
        raise LoopError(f"{path} is not a report of a sizing run, so the run it replaces cannot be named")
    return {"run": head.group(1), "commit": head.group(2), **counts}


def report_text(run, template, found, seconds, commit, plan="one_finger", previous=None):
    """doc/sizing.rst: the run's counts, the best candidate beside the starting one, and the cost by step."""
    loop = template.loop
    lines = [f".. written by python -m fastcarrysizer.optimise --report from the run {run} at commit {commit}",
             "", "Sizing of fa_slice", "==================", "",
             f"The loop ran differential evolution over the widths per finger of the {loop['variables']} groups of "
             f"fa_slice under the finger plan {plan}, with seed {loop['seed']}, popsize {loop['popsize']} and "
             f"{loop['generations']} generations, benching every candidate at {', '.join(loop['corners'])}. "
             f"The run took {seconds / 60:.0f} minutes.", "",
             *_table(("Count", "Value"),
                     [("evaluations", found["evaluations"]), ("distinct candidates", found["unique"]),
                      ("reached the bench", found["benched"]), ("passed", found["passed"]),
                      ("failed", found["failed"]), ("taken from the cache", found["cached"])])]
    if previous:
        benched = previous.get("reached the bench")
        lines += [f"The report that this one replaces, of the run {previous['run']} at {previous['commit']}, counted "
                  f"{previous['passed']} passed of {previous['evaluations']} evaluations"
                  + (f", {benched} of them reaching the bench." if benched is not None else "."), ""]
    if found["reasons"]:
        lines += ["Failed candidates by step and reason, with places and figures left out.", "",
                  *_table(("Candidates", "Reason"), [(count, reason) for reason, count in found["reasons"]])]
    rows = []
    for name in ("start", "best"):
        entry = found[name]
        if entry is None or entry[2] is None:
            rows.append((name, "failed", "", "", "", "", "", ""))
            continue
        score = entry[2]
        rows.append((name, f"{score.j:.2f}", f"{score.t_worst_ps:.1f}", f"{score.skew_pct:.2f}",
                     f"{score.spread_pct:.2f}", f"{score.area_um2:.2f}", f"{score.energy_fj:.2f}",
                     entry[1]["key"][:12]))
    lines += ["The starting candidate is the committed sizing before the run.", "",
              *_table(("Candidate", "J", "t_worst (ps)", "skew (%)", "spread (%)", "area (um2)", "energy (fJ)",
                       "key"), rows)]
    best = found["best"]
    if best is not None:
        sizing = best[1]["sizing"]
        start = found["start"][1]["sizing"] if found["start"] else {}
        groups = [name[1:] for name in sizing if name.startswith("w")]
        lines += ["Group widths of the best candidate and of the start, width per finger times fingers, in um.", "",
                  *_table(("Group", "Start", "Best"),
                          [(group, f"{start.get('w' + group, 0):.2f} x {start.get('f' + group, 0)}",
                            f"{sizing['w' + group]:.2f} x {sizing['f' + group]}") for group in groups])]
    medians = found["median_seconds"]
    lines += ["Median seconds of a candidate evaluated in this run, by step, over those that passed.", "",
              *_table(("Step", "Seconds"),
                      [(step, "" if value is None else f"{value:.0f}") for step, value in medians.items()])]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
