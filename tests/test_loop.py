import json
import shutil
from pathlib import Path

import pytest

from conftest import built_gds
from fastcarrysizer import candidate, optimise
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

def test_committed_sizing_snaps_to_itself(template, groups):
    candidate.check_groups(template, groups)
    assert candidate.snap(candidate.totals(committed(), groups), template, groups) == committed()


def test_fourteen_groups_in_the_sizing_order(groups):
    assert [group.width for group in groups] == [name for name in committed() if name.startswith("w")]
    assert len(groups) == 14


def test_fingers_are_the_fewest_that_fit(tmp_path, groups):
    wide = copied_template(tmp_path, "total_max_um = { n = 0.74, p = 1.12 }", "total_max_um = { n = 2.22, p = 3.36 }")
    template = templatemod.load(wide)
    vector = candidate.totals(committed(), groups)
    index = [group.name for group in groups].index("nc")
    widest = template.loop["finger_max_um"]["n"]
    for total, fingers in ((widest - 0.01, 1), (widest, 1), (widest + 0.01, 2), (2 * widest, 2),
                           (2 * widest + 0.01, 3)):
        vector[index] = total
        sizing = candidate.snap(vector, template, groups)
        assert sizing["fnc"] == fingers
        assert sizing["wnc"] <= widest + 1e-9
        assert sizing["wnc"] * fingers <= total + 1e-9


def test_width_per_finger_on_the_grid(template, groups):
    vector = [0.437 + 0.1113 * number for number in range(len(groups))]
    sizing = candidate.snap(vector, template, groups)
    for group in groups:
        steps = sizing[group.width] / template.sizing.width_grid
        assert abs(steps - round(steps)) < 1e-6


@pytest.mark.parametrize("total, expected", [(0.01, 0.15), (0.149, 0.15), (0.151, 0.15), (0.74, 0.74), (0.75, 0.74), (9.0, 0.74)])
def test_totals_held_to_the_bounds(template, groups, total, expected):
    vector = candidate.totals(committed(), groups)
    index = [group.name for group in groups].index("ni")
    vector[index] = total
    sizing = candidate.snap(vector, template, groups)
    assert sizing["wni"] * sizing["fni"] == pytest.approx(expected)


@pytest.mark.parametrize("restorer, pass_width, expected", [
    (0.84, 0.42, 0.84), (0.85, 0.42, 0.84), (0.85, 0.4249, 0.84), (0.30, 0.42, 0.30), (1.0, 0.45, 0.90)])
def test_restorer_under_twice_the_pass_width(template, groups, restorer, pass_width, expected):
    vector = candidate.totals(committed(), groups)
    names = [group.name for group in groups]
    vector[names.index("pr")], vector[names.index("nx")] = restorer, pass_width
    sizing = candidate.snap(vector, template, groups)
    assert sizing["wpr"] * sizing["fpr"] == pytest.approx(expected)


@pytest.mark.parametrize("vector", [[0.4] * 13, [0.4] * 13 + [float("nan")]])
def test_garbled_vector_refused(template, groups, vector):
    with pytest.raises(candidate.CandidateError):
        candidate.snap(vector, template, groups)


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


def test_key_follows_the_snapped_sizing(template, groups, base_context):
    vector = candidate.totals(committed(), groups)
    nudged = [value + template.sizing.width_grid / 8 for value in vector]
    same = candidate.snap(vector, template, groups), candidate.snap(nudged, template, groups)
    assert candidate.key_of(same[0], base_context) == candidate.key_of(same[1], base_context)
    vector[0] += 0.05
    assert candidate.key_of(candidate.snap(vector, template, groups), base_context) != \
        candidate.key_of(same[0], base_context)


# the CI population

def test_ci_population_snaps_to_two_vectors(template, groups, base_context):
    start = candidate.totals(committed(), groups)
    other = optimise.seeded_vector(template, groups, template.loop["seed"], start)
    members = optimise.ci_population(template, groups, start, other)
    assert members.shape == (template.loop["ci_population"], len(groups))
    keys = {candidate.key_of(candidate.snap(member, template, groups), base_context) for member in members}
    assert len(keys) == 2


def test_seeded_vector_is_fixed(template, groups):
    start = candidate.totals(committed(), groups)
    first = optimise.seeded_vector(template, groups, 1, start)
    assert first == optimise.seeded_vector(template, groups, 1, start)
    assert first != optimise.seeded_vector(template, groups, 2, start)
    assert all(low <= value <= high for value, (low, high) in zip(first, candidate.bounds(template, groups)))
    assert all(0.75 * old - 1e-9 <= max(new, 0.15) and new <= 1.25 * old + 1e-9 for old, new in zip(start, first))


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
