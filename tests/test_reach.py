import json

import pytest

from conftest import BUILD, ROOT, built, shown
from fastcarrysizer import candidate, reach, skeleton, topology
from fastcarrysizer.layout.rowcell import LayoutError

FOLDER = ROOT / "tests" / "cases" / "reach"
OWN = ROOT / "cells" / "fa_slice" / "sizing.json"
SLICES = ("fa_slice", "fa_slice_m")
CORNERS = ("least", "widest", "least_widest", "widest_least")
SAMPLES = tuple(f"lhs_{number:02d}" for number in range(1, 13))
CASES = sorted(FOLDER.glob("*.json"))


def sizing(name):
    return json.loads((FOLDER / f"{name}.json").read_text())


@pytest.fixture(scope="module")
def groups():
    return candidate.groups()


@pytest.fixture(scope="module")
def plan(groups):
    return candidate.plan_of(groups)


@pytest.fixture(scope="module")
def limits(template, groups, plan):
    return dict(zip((group.name for group in groups), candidate.bounds(template, groups, plan)))


# the committed cases

def test_committed_reach_sizings_are_current(tmp_path):
    reach.main(["--output", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.glob("*.json"))
    assert written == sorted(f"{name}.json" for name in CORNERS + SAMPLES)
    assert written == sorted(path.name for path in FOLDER.glob("*.json"))
    for name in written:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name


def test_corners_are_the_corners_of_the_bounds(groups, limits):
    for kind in "np":
        names = [group.name for group in groups if group.kind == kind]
        least = [limits[name][0] for name in names]
        widest = [limits[name][1] for name in names]
        alternate = [least[number] if number % 2 == 0 else widest[number] for number in range(len(names))]
        other = [widest[number] if number % 2 == 0 else least[number] for number in range(len(names))]
        for corner, expected in (("least", least), ("widest", widest), ("least_widest", alternate),
                                 ("widest_least", other)):
            assert [sizing(corner)[f"w{name}"] for name in names] == expected, corner


def test_every_case_is_a_full_sizing_of_the_plan(template, groups, plan, limits):
    ratio = template.loop["restorer_ratio_max"]
    for name in CORNERS + SAMPLES:
        case = sizing(name)
        assert set(case) == set(json.loads(OWN.read_text())), name
        assert candidate.plan_of(groups, sizing=case) == plan, name
        assert all(case[group.fingers] == plan.fingers[group.name] for group in groups), name
        restorer = case[f"w{candidate.RESTORER}"] * case[f"f{candidate.RESTORER}"]
        assert restorer <= ratio * case[f"w{candidate.PASS}"] * case[f"f{candidate.PASS}"] + 1e-9, name


def test_samples_lie_inside_the_bounds_and_differ(template, groups, limits):
    grid = template.sizing.width_grid
    vectors = []
    for name in SAMPLES:
        case = sizing(name)
        for group in groups:
            least, widest = limits[group.name]
            width = case[group.width]
            assert least - 1e-9 <= width <= widest + 1e-9, (name, group.width)
            assert abs(width / grid - round(width / grid)) < 1e-6, (name, group.width)
        vectors.append(tuple(candidate.widths(case, groups)))
    corners = {tuple(candidate.widths(sizing(name), groups)) for name in CORNERS}
    assert len(set(vectors)) == len(SAMPLES)
    assert not corners & set(vectors)


# stretching the kept skeleton

pytestmark = pytest.mark.shared_fixtures("kept")


@pytest.fixture(scope="module")
def kept(template, tmp_path_factory):
    """fa_slice's kept skeleton, routed by python -m fastcarrysizer.skeleton, and a folder for the layouts
    stretched from it."""
    cell = topology.load("fa_slice", template, ROOT, OWN)
    plan = skeleton.check(json.loads(OWN.read_text()), template, skeleton.kinds(cell), shown(OWN))
    folder = BUILD / "skeletons" / skeleton.key("fa_slice", template, plan)
    if (folder / "failed.json").is_file():
        reason = json.loads((folder / "failed.json").read_text())["reason"]
        pytest.fail(f"{shown(folder)}: {reason}", pytrace=False)
    built(folder / "skeleton.pickle", ".venv/bin/python -m fastcarrysizer.skeleton", ())
    return skeleton.load("fa_slice", template, OWN), tmp_path_factory.mktemp("reach")


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_both_slices_stretch(kept, template, path):
    found, folder = kept
    for name in SLICES:
        layout, drawing = skeleton.stretch(found, topology.load(name, template, ROOT, path))
        assert drawing.width == pytest.approx(found.slices[name].width)
        layout.write(str(folder / f"{path.stem}_{name}.gds"))


@pytest.mark.parametrize("step", [0.01, -0.01], ids=["past_widest", "under_least"])
def test_a_width_outside_the_bounds_is_refused(kept, template, limits, tmp_path, step):
    least, widest = limits[candidate.PASS]
    width = round(widest + step if step > 0 else least + step, 6)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(json.loads(OWN.read_text()) | {f"w{candidate.PASS}": width}))
    for name in SLICES:
        with pytest.raises(LayoutError, match=f"at {width} um lies outside"):
            skeleton.stretch(kept[0], topology.load(name, template, ROOT, path))


def test_a_sizing_without_its_plan_is_refused(template, tmp_path):
    garbled = json.loads(OWN.read_text())
    del garbled["plan"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(skeleton.PlanError, match="names no finger plan"):
        skeleton.load("fa_slice", template, path)
