import json
import os
from pathlib import Path

import pytest

from conftest import SPEC_RUNS, extracted_netlist, printed_figures
from fastcarrysizer import candidate, measure, optimise
from fastcarrysizer import template as templatemod

pytestmark = pytest.mark.shared_fixtures("ci_run")

# the bench figures of the committed sizing that the loop and signoff's slice bench must agree on
DELAYS = [f"{cell}_d_{pattern}_ps" for cell in measure.SLICES for pattern in measure.PATTERNS] + \
         [f"{cell}_ci_co_{edge}_ps" for cell in measure.SLICES for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def ci_run(tmp_path_factory):
    """The committed sizing and one vector from the loop's seed, each through every step at the loop's corners,
    in the pool that make size uses."""
    run = tmp_path_factory.mktemp("loop")
    template = templatemod.load()
    evaluator = optimise.evaluator_for(run / "candidates", cache=run / "cache")
    found = candidate.groups()
    start = optimise.committed_vector()
    vectors = [start, optimise.seeded_vector(template, found, candidate.plan_of(found), template.loop["seed"], start)]
    with optimise.Pool(min(2, len(os.sched_getaffinity(0)))) as pool:
        values = pool(evaluator, vectors)
    return evaluator, template, vectors, [value.record for value in values]


def test_both_vectors_pass_every_step(ci_run):
    evaluator, _, _, records = ci_run
    for record in records:
        assert record["status"] == "pass", record["reason"]
        assert not record["cached"]
        steps = set(optimise.steps_of(record, evaluator.corners))
        assert steps <= set(record["seconds"])
    assert records[0]["key"] != records[1]["key"]


def test_figures_come_from_own_extracted_netlists(ci_run):
    _, _, _, records = ci_run
    folders = [Path(record["folder"]) for record in records]
    assert folders[0] != folders[1]
    for folder in folders:
        manifest = json.loads((folder / "extracted.json").read_text())
        gate = json.loads((folder / "gate.json").read_text())
        for path, digest in manifest["gds"].items():
            assert gate["inputs"][path] == digest == candidate.file_hash(folder / path)
        simulated = (folder / "bench" / "cells.spice").read_text()
        for path, digest in manifest["netlists"].items():
            assert candidate.file_hash(folder / path) == digest
            assert (folder / path).read_text() in simulated
            assert path.startswith("build/extracted/")
    assert records[0]["figures"]["tt"] != records[1]["figures"]["tt"]


def test_committed_sizing_matches_signoffs_bench(ci_run):
    """The loop's figures of the committed sizing, drawn, extracted and benched in a worker of its own, against
    those of signoff's slice bench on the cells of make cells: another process and another drawing."""
    _, _, _, records = ci_run
    netlists = [extracted_netlist(cell) for cell in measure.SLICES]
    signoff = printed_figures(SPEC_RUNS / "slice" / "tt" / "command.log", DELAYS, netlists)
    loop = records[0]["figures"]["tt"]
    for name in DELAYS:
        assert loop[name] == pytest.approx(signoff[name], abs=1.0), name


def test_differential_evolution_from_the_cache(ci_run, tmp_path):
    """scipy's least population, snapping to the two vectors, and no generation: every member is a cache hit,
    and a second invocation with the same seed chooses the same best vector."""
    evaluator, template, vectors, records = ci_run
    found = candidate.groups()
    init = optimise.ci_population(template, found, candidate.plan_of(found), *vectors)
    choices = []
    for _ in range(2):
        result, log = optimise.optimise(evaluator, template, workers=2, init=init,
                                        generations=template.loop["ci_generations"], stream=open(os.devnull, "w"))
        assert len(log.records) == template.loop["ci_population"]
        assert all(record["cached"] for _, record in log.records)
        choices.append(evaluator.job(result.x).key)
    assert choices[0] == choices[1]
    assert choices[0] in {record["key"] for record in records}
