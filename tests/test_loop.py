import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from conftest import built_gds
from fastcarrysizer import candidate, optimise, skeleton
from fastcarrysizer import template as templatemod

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"


@pytest.fixture(scope="module")
def template():
    return templatemod.load()


@pytest.fixture(scope="module")
def groups():
    return candidate.groups()


def committed():
    return json.loads((ROOT / "cells" / "fa_slice" / "sizing.json").read_text())


# snapping

@pytest.fixture(scope="module")
def plan(groups):
    return candidate.plan_of(groups)


def test_committed_sizing_snaps_to_itself(template, groups, plan):
    candidate.check_groups(template, groups)
    assert candidate.snap(candidate.widths(committed(), groups), template, groups, plan) == committed()


def test_fourteen_groups_in_the_sizing_order(groups):
    assert [group.width for group in groups] == [name for name in committed() if name.startswith("w")]
    assert len(groups) == 14


def test_finger_counts_are_the_plans(template, groups):
    other = json.loads((ROOT / "tests" / "cases" / "plans" / "two_finger.json").read_text())
    two = candidate.plan_of(groups, sizing=other)
    sizing = candidate.snap(candidate.widths(committed(), groups), template, groups, two)
    assert sizing["plan"] == "two_finger"
    assert {group.name: sizing[group.fingers] for group in groups} == two.fingers
    assert sizing["fnc"] == 2 and sizing["fni"] == 1


def test_width_per_finger_on_the_grid(template, groups, plan):
    vector = [0.337 + 0.0313 * number for number in range(len(groups))]
    sizing = candidate.snap(vector, template, groups, plan)
    for group in groups:
        steps = sizing[group.width] / template.sizing.width_grid
        assert abs(steps - round(steps)) < 1e-6


@pytest.mark.parametrize("side, width, expected", [
    ("over", 0.01, 0.30), ("over", 0.299, 0.30), ("over", 0.30, 0.30), ("over", 0.90, 0.90), ("over", 0.91, 0.90),
    ("over", 9.0, 0.90), ("under", 0.01, 0.15), ("under", 0.149, 0.15), ("under", 0.29, 0.29),
    ("under", 0.30, 0.29), ("under", 0.74, 0.29)])
def test_widths_held_to_the_side_of_the_plan(template, groups, plan, side, width, expected):
    sides = dict(plan.sides) | {"ni": side}
    vector = candidate.widths(committed(), groups)
    vector[[group.name for group in groups].index("ni")] = width
    sizing = candidate.snap(vector, template, groups, dataclasses.replace(plan, sides=sides))
    assert sizing["wni"] == pytest.approx(expected)
    assert sizing["sides"]["ni"] == side


def test_group_bound_of_the_template(template, groups, plan):
    vector = candidate.widths(committed(), groups)
    names = [group.name for group in groups]
    vector[names.index("nx")], vector[names.index("pr")] = 0.74, 0.60
    sizing = candidate.snap(vector, template, groups, plan)
    assert sizing["wnx"] == template.loop["plans"][plan.name]["nx"]
    assert sizing["wnx"] < template.loop["plans"][plan.name]["n"]


@pytest.mark.parametrize("restorer, pass_width, expected", [
    (0.80, 0.42, 0.80), (0.70, 0.34, 0.68), (0.69, 0.3449, 0.68), (0.30, 0.42, 0.30), (0.80, 0.30, 0.60)])
def test_restorer_under_twice_the_pass_width(template, groups, plan, restorer, pass_width, expected):
    vector = candidate.widths(committed(), groups)
    names = [group.name for group in groups]
    vector[names.index("pr")], vector[names.index("nx")] = restorer, pass_width
    sizing = candidate.snap(vector, template, groups, plan)
    assert sizing["wpr"] * sizing["fpr"] == pytest.approx(expected)
    assert sizing["wpr"] * sizing["fpr"] <= 2 * sizing["wnx"] * sizing["fnx"] + 1e-9


@pytest.mark.parametrize("vector", [[0.4] * 13, [0.4] * 13 + [float("nan")]])
def test_garbled_vector_refused(template, groups, plan, vector):
    with pytest.raises(candidate.CandidateError):
        candidate.snap(vector, template, groups, plan)


@pytest.mark.parametrize("change, words", [
    (lambda sizing: sizing.pop("plan"), "names no finger plan"),
    (lambda sizing: sizing["sides"].pop("ni"), "sides must give exactly"),
    (lambda sizing: sizing["sides"].update(ni="wide"), "neither under nor over"),
    (lambda sizing: sizing.update(plan="no_such_plan"), "no plan no_such_plan")])
def test_garbled_plan_refused(template, groups, change, words):
    sizing = committed()
    change(sizing)
    with pytest.raises(candidate.CandidateError, match=words):
        candidate.bounds(template, groups, candidate.plan_of(groups, sizing=sizing))


def test_variable_count_must_match(template, groups):
    with pytest.raises(candidate.CandidateError, match="loop.variables"):
        candidate.check_groups(template, groups[:-1])


# the gate's report

def gate_report(**changes):
    items = {check: [{"name": cell, "status": "pass", "text": ""} for cell in cells]
             for check, cells in candidate.GATE_CELLS.items()}
    report = {"checks": {check: {"status": "pass", "items": found} for check, found in items.items()},
              "inputs": {"gds/fa_slice.gds": "a", "gds/fa_slice_m.gds": "b"}}
    for path, value in changes.items():
        report = value(report)
    return report


RECORDED = {"gds/fa_slice.gds": "a", "gds/fa_slice_m.gds": "b"}


def without(check):
    def edit(report):
        del report["checks"][check]
        return report
    return edit


def failing(check, cell):
    def edit(report):
        for item in report["checks"][check]["items"]:
            if item["name"] == cell:
                item["status"] = "fail"
        return report
    return edit


def missing_item(check, cell):
    def edit(report):
        report["checks"][check]["items"] = [item for item in report["checks"][check]["items"] if item["name"] != cell]
        return report
    return edit


def other_hash(report):
    report["inputs"]["gds/fa_slice_m.gds"] = "c"
    return report


def test_gate_passes_a_whole_report():
    assert candidate.judge_gate(gate_report(), RECORDED) is None


@pytest.mark.parametrize("edit, words", [
    (without("drc"), "no drc section"), (without("lvs"), "no lvs section"), (without("pex"), "no pex section"),
    (failing("lvs", "fa_slice_m"), "lvs:fa_slice_m fail"), (failing("drc", "slice_stack"), "drc:slice_stack"),
    (failing("pex", "fa_slice"), "pex:fa_slice"), (missing_item("drc", "slice_stack"), "no item slice_stack"),
    (missing_item("lvs", "fa_slice_m"), "no item fa_slice_m"), (other_hash, "hash of gds/fa_slice_m.gds"),
])
def test_gate_refuses(edit, words):
    assert words in candidate.judge_gate(gate_report(edit=edit), RECORDED)


def rule_items(report):
    report["checks"]["drc"]["items"] = [item for item in report["checks"]["drc"]["items"] if item["name"] != "fa_slice"]
    report["checks"]["drc"]["items"] += [{"name": "fa_slice/Gat.a", "status": "fail", "text": "KLayout: 4 of Gat.a"},
                                         {"name": "fa_slice/Gat.b", "status": "fail", "text": "KLayout: 2 of Gat.b"}]
    return report


def test_gate_names_the_first_failed_rule():
    assert candidate.judge_gate(gate_report(edit=rule_items), RECORDED) == "drc:fa_slice/Gat.a fail: KLayout: 4 of Gat.a"


def test_gate_refuses_report_without_checks_or_inputs():
    assert "no checks" in candidate.judge_gate({}, RECORDED)
    report = gate_report()
    del report["inputs"]
    assert "no input hashes" in candidate.judge_gate(report, RECORDED)


# the bench's netlist

def extracted_folder(tmp_path):
    folder = tmp_path / "candidate"
    (folder / "gds").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "gds" / "fa_slice.gds").write_bytes(b"layout")
    for name in candidate.BENCH_CELLS:
        (folder / candidate.NETLIST.format(cell=name)).write_text(f"* {name}, extracted by Magic\n")
    manifest = {"gds": {"gds/fa_slice.gds": candidate.file_hash(folder / "gds" / "fa_slice.gds")},
                "netlists": {candidate.NETLIST.format(cell=name):
                             candidate.file_hash(folder / candidate.NETLIST.format(cell=name))
                             for name in candidate.BENCH_CELLS}}
    (folder / "extracted.json").write_text(json.dumps(manifest))
    return folder


def test_bench_netlist_joins_the_extracted_netlists(tmp_path):
    folder = extracted_folder(tmp_path)
    text = candidate.bench_netlist(folder).read_text()
    assert all(f"* {name}, extracted by Magic" in text for name in candidate.BENCH_CELLS)


def test_bench_refuses_a_changed_netlist(tmp_path):
    folder = extracted_folder(tmp_path)
    (folder / "build" / "extracted" / "fa_slice_m.spice").write_text("* fa_slice_m, not extracted\n")
    with pytest.raises(candidate.CandidateError, match="fa_slice_m.spice is not a netlist that signoff extract"):
        candidate.bench_netlist(folder)


def test_bench_refuses_a_layout_drawn_after_extraction(tmp_path):
    folder = extracted_folder(tmp_path)
    (folder / "gds" / "fa_slice.gds").write_bytes(b"another layout")
    with pytest.raises(candidate.CandidateError, match="not the GDS that was extracted"):
        candidate.bench_netlist(folder)


@pytest.mark.parametrize("text", [None, "{not json"])
def test_bench_refuses_without_a_record_of_extraction(tmp_path, text):
    folder = extracted_folder(tmp_path)
    if text is None:
        (folder / "extracted.json").unlink()
    else:
        (folder / "extracted.json").write_text(text)
    with pytest.raises(candidate.CandidateError, match="no record of the extraction"):
        candidate.bench_netlist(folder)


# the cache key

@pytest.fixture(scope="module")
def base_context():
    return optimise.context()


def copied_template(tmp_path, old, new):
    text = templatemod.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, new))
    return path


def copied_sources(tmp_path, relative, old, new):
    sources = tmp_path / "sources"
    for pattern in optimise.SOURCES:
        for path in ROOT.glob(pattern):
            target = sources / path.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    text = (sources / relative).read_text()
    assert old in text
    (sources / relative).write_text(text.replace(old, new, 1))
    return sources


@pytest.mark.parametrize("old, new", [("pitch_um = 4.32", "pitch_um = 4.80"), ('corners = ["tt"]', 'corners = ["ss"]'),
                                      ("route_pitch_y_um = 0.17", "route_pitch_y_um = 0.18")])
def test_template_changes_miss_the_cache(tmp_path, base_context, old, new):
    assert optimise.context(copied_template(tmp_path, old, new)) != base_context


@pytest.mark.parametrize("relative, old, new", [
    ("fastcarrysizer/layout/slice.py", "import", "import  "),
    ("benches/slice.sp", ".param lead=100p", ".param lead=101p"),
    ("fastcarrysizer/measure.py", "import", "import  "),
    ("fastcarrysizer/candidate.py", "import", "import  "),
])
def test_source_and_bench_changes_miss_the_cache(tmp_path, base_context, relative, old, new):
    assert optimise.context(sources=copied_sources(tmp_path, relative, old, new)) != base_context


def test_kit_change_misses_the_cache(tmp_path, base_context):
    kit = Path(templatemod.kitmod.kit_root("ihp-sg13g2"))
    copy = tmp_path / "pdk" / "ihp-sg13g2"
    for pattern in optimise.KIT_FILES:
        for path in kit.glob(pattern):
            target = copy / path.relative_to(kit)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    models = copy / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    models.write_text(models.read_text() + "\n* another model release\n")
    assert optimise.context(pdk_root=tmp_path / "pdk") != base_context


@pytest.mark.parametrize("old, new", [("skew = 1.0", "skew = 2.0"), ("area_um2 = 81.0", "area_um2 = 70.0"),
                                      ("generations = 3\nevaluations = 56", "generations = 9\nevaluations = 140"),
                                      ("popsize = 1\n", "popsize = 2\n")])
def test_weights_targets_and_counts_keep_the_cache(tmp_path, base_context, old, new):
    text = templatemod.DEFAULT.read_text().replace(old, new)
    if old == "popsize = 1\n":
        text = text.replace("evaluations = 56", "evaluations = 112")
    path = tmp_path / "slice.toml"
    path.write_text(text)
    assert optimise.context(path) == base_context


def test_key_follows_the_snapped_sizing(template, groups, plan, base_context):
    vector = candidate.widths(committed(), groups)
    nudged = [value + template.sizing.width_grid / 8 for value in vector]
    same = candidate.snap(vector, template, groups, plan), candidate.snap(nudged, template, groups, plan)
    assert candidate.key_of(same[0], base_context) == candidate.key_of(same[1], base_context)
    vector[0] += 0.05
    assert candidate.key_of(candidate.snap(vector, template, groups, plan), base_context) != \
        candidate.key_of(same[0], base_context)


def test_a_changed_plan_alone_misses_the_cache_and_its_skeleton(tmp_path, template, groups, plan):
    other = candidate.plan_of(groups, sizing=json.loads((ROOT / "tests" / "cases" / "plans" /
                                                         "two_finger.json").read_text()))
    evaluator = optimise.evaluator_for(tmp_path / "run")
    job = evaluator.job(candidate.widths(committed(), groups))
    assert job.sizing == committed()
    assert job.key == candidate.key_of(committed(), evaluator.context | {"skeleton": skeleton.key("fa_slice", template,
                                                                                                   plan)})
    changed = candidate.snap(candidate.widths(committed(), groups), template, groups, other)
    assert [changed[group.width] for group in groups] == [committed()[group.width] for group in groups]
    assert skeleton.key("fa_slice", template, other) != skeleton.key("fa_slice", template, plan)
    assert candidate.key_of(changed, evaluator.context | {"skeleton": skeleton.key("fa_slice", template, other)}) != \
        job.key


def test_a_changed_widest_changes_the_skeleton(tmp_path, template, plan):
    wider = templatemod.load(copied_template(tmp_path, "group_max_um = { nx = 0.54, pr = 0.82 }",
                                             "group_max_um = { nx = 0.53, pr = 0.82 }"))
    assert skeleton.key("fa_slice", wider, plan) != skeleton.key("fa_slice", template, plan)


# the CI population

def test_ci_population_snaps_to_two_vectors(template, groups, plan, base_context):
    start = candidate.widths(committed(), groups)
    other = optimise.seeded_vector(template, groups, plan, template.loop["seed"], start)
    members = optimise.ci_population(template, groups, plan, start, other)
    assert members.shape == (template.loop["ci_population"], len(groups))
    keys = {candidate.key_of(candidate.snap(member, template, groups, plan), base_context) for member in members}
    assert len(keys) == 2


def test_seeded_vector_is_fixed(template, groups, plan):
    start = candidate.widths(committed(), groups)
    first = optimise.seeded_vector(template, groups, plan, 1, start)
    assert first == optimise.seeded_vector(template, groups, plan, 1, start)
    assert first != optimise.seeded_vector(template, groups, plan, 2, start)
    bounds = candidate.bounds(template, groups, plan)
    assert all(low <= value <= high for value, (low, high) in zip(first, bounds))
    assert all(min(0.75 * old, high) - 1e-9 <= max(new, low) and new <= 1.25 * old + 1e-9
               for old, new, (low, high) in zip(start, first, bounds))


# the pool

def square(value):
    return value * value


def test_pool_maps_in_order_and_reports_each():
    seen = []
    with optimise.Pool(2, report=lambda vector, value: seen.append((vector, value))) as pool:
        assert pool(square, [3, 1, 2]) == [9, 1, 4]
    assert seen == [(3, 9), (1, 1), (2, 4)]


def test_value_carries_its_record_through_pickle():
    import pickle
    value = pickle.loads(pickle.dumps(optimise.Value(1.5, {"key": "k"})))
    assert value == 1.5 and value.record == {"key": "k"}


def test_cache_entry_garbled_fails(tmp_path):
    (tmp_path / "k.json").write_text("{not json")
    with pytest.raises(optimise.LoopError, match="cannot be read"):
        optimise.cached("k", tmp_path)
    assert optimise.cached("other", tmp_path) is None


# the netlist that the bench is fed, from the cells that make cells drew

@pytest.fixture
def extracted_candidate(tmp_path):
    """A candidate folder of the committed sizing, with the GDS of make cells, extracted by signoff here."""
    folder = tmp_path / "candidate"
    folder.mkdir()
    sizing = folder / "sizing.json"
    sizing.write_text(json.dumps(committed()))
    candidate.write_netlists(folder, templatemod.load(), sizing, ROOT)
    (folder / "gds").mkdir()
    for name in candidate.SLICES:
        shutil.copyfile(built_gds(name), folder / "gds" / f"{name}.gds")
    candidate.write_config(folder)
    candidate.extract(folder, {f"gds/{name}.gds": candidate.file_hash(folder / "gds" / f"{name}.gds")
                               for name in candidate.SLICES})
    return folder


def test_bench_takes_the_extracted_netlists(extracted_candidate):
    text = candidate.bench_netlist(extracted_candidate).read_text()
    for name in candidate.BENCH_CELLS:
        netlist = (extracted_candidate / "build" / "extracted" / f"{name}.spice").read_text()
        assert netlist.startswith(f"* {name}, extracted by Magic")
        assert netlist in text
    assert "fastcarrysizer.topology" not in text


# swing

def test_swing_floor_is_the_specifications():
    assert candidate.swing_floor() == 90.0


@pytest.mark.parametrize("first, second, words", [
    (89.99, 99.0, "fa_slice swings 89.99%"), (99.0, 89.99, "fa_slice_m swings 89.99%"),
    (None, 99.0, "no swing of fa_slice"), (99.0, float("nan"), "no swing of fa_slice_m")])
def test_swing_under_the_floor_fails(first, second, words):
    figures = {"fa_slice_h_swing_pct": first, "fa_slice_m_h_swing_pct": second}
    with pytest.raises(candidate.CandidateError, match=words):
        candidate.check_swing(figures, "tt", 90.0)


def test_swing_at_the_floor_passes():
    candidate.check_swing({"fa_slice_h_swing_pct": 90.0, "fa_slice_m_h_swing_pct": 99.9}, "tt", 90.0)


# the run's report

@pytest.mark.parametrize("first, second, same", [
    ("layout: LayoutError: fa_slice: Metal2 under its width or spacing near (1.320, 0.250) um",
     "layout: LayoutError: fa_slice: Metal2 under its width or spacing near (4.105, 2.005) um", True),
    ("layout: LayoutError: fa_slice: the modules could not be joined at 4.32 um; last reasons: ['A']",
     "layout: LayoutError: fa_slice: the modules could not be joined at 4.32 um; last reasons: ['B', 'S']", True),
    ("bench_tt: bench at tt: fa_slice swings 89.10% of VDD", "bench_tt: bench at tt: fa_slice_m swings 89.10% of VDD",
     False),
    ("gate: drc:fa_slice/Gat.a fail", "gate: drc:fa_slice/Gat.b fail", False)])
def test_like_failures_count_together(first, second, same):
    assert (optimise.failure_kind(first) == optimise.failure_kind(second)) is same


def test_report_counts_the_bench_and_the_reasons(template):
    found = {"evaluations": 3, "unique": 3, "benched": 2, "passed": 1, "failed": 2, "cached": 0,
             "reasons": [("bench_tt: output not settled", 1), ("layout: joining", 1)], "best": None, "start": None,
             "median_seconds": {"layout": 1.0}}
    text = optimise.report_text("yield", template, found, 600, "abc1234")
    assert "reached the bench     2" in text and "under the finger plan one_finger" in text
    assert "1           bench_tt: output not settled" in text and "1           layout: joining" in text


class FakeEvaluator:
    corners = ("tt",)
    root = ROOT

    def job(self, vector):
        return candidate.Job(0, "start", {}, Path("."), Path("."), ROOT, ("tt",))


def test_summary_counts_the_candidates_that_reached_the_bench(template):
    def record(key, status, steps, reason=None):
        return {"key": key, "status": status, "reason": reason, "sizing": {}, "figures": {},
                "seconds": {step: 1.0 for step in steps}}
    records = [record("a", "fail", ["netlist", "layout"], "layout: LayoutError: fa_slice: Metal2 near (1.0, 2.0) um"),
               record("b", "fail", ["netlist", "layout", "gate", "extract", "bench_tt"], "bench_tt: bench at tt: late"),
               record("c", "fail", ["netlist", "layout"], "layout: LayoutError: fa_slice: Metal2 near (3.0, 4.0) um"),
               record("c", "fail", ["netlist", "layout"], "layout: LayoutError: fa_slice: Metal2 near (3.0, 4.0) um")]
    log = optimise.Log(template, FakeEvaluator(), open("/dev/null", "w"))
    log.records = [([0.0], entry) for entry in records]
    found = optimise.summary(log, template)
    assert (found["evaluations"], found["unique"], found["benched"], found["passed"]) == (4, 3, 1, 0)
    assert found["reasons"] == [("layout: LayoutError: fa_slice: Metal2 near (x, y) um", 2),
                                ("bench_tt: bench at tt: late", 1)]


def test_previous_report_is_named(tmp_path, template):
    path = tmp_path / "sizing.rst"
    assert optimise.previous_run(path) is None
    path.write_text((ROOT / "tests" / "cases" / "reports" / "size_d244fda.rst").read_text())
    previous = optimise.previous_run(path)
    assert previous == {"run": "size", "commit": "d244fda", "evaluations": 56, "passed": 11}
    found = {"evaluations": 56, "unique": 56, "benched": 50, "passed": 40, "failed": 16, "cached": 0, "reasons": [],
             "best": None, "start": None, "median_seconds": {}}
    text = optimise.report_text("yield", template, found, 60, "abc1234", previous=previous)
    assert f"of the run {previous['run']} at {previous['commit']}, counted {previous['passed']} passed of 56" in text
    path.write_text(text)
    assert optimise.previous_run(path) == {"run": "yield", "commit": "abc1234", "evaluations": 56, "passed": 40,
                                           "reached the bench": 50}


def test_garbled_previous_report_fails(tmp_path):
    path = tmp_path / "sizing.rst"
    path.write_text("Sizing of fa_slice\n")
    with pytest.raises(optimise.LoopError, match="is not a report of a sizing run"):
        optimise.previous_run(path)
