import json
from pathlib import Path

import pytest

from fastcarrysizer import corners
from fastcarrysizer.layout import slice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases" / "sizings"


def test_committed_sizings_are_current(template, tmp_path):
    corners.main(["--output", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.glob("*.json"))
    assert written == sorted(path.name for path in FOLDER.glob("*.json"))
    for name in written:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name


def test_widest_fills_both_rows_and_no_more(template):
    widest = corners.widest(template)
    rows = slice.slice_rows(template, template.slice.pitch)
    rules, grid = template.rules, template.sizing.width_grid
    room = rows.pmos_top - rows.nmos_bottom - rules["NW_d"] - rules["NW_c"]
    assert 2 * widest <= room + 1e-9
    assert 2 * (widest + grid) > room + 1e-9
    assert corners.widest(template, 4.80) > widest


def test_groups_alternate_within_each_kind(template):
    sizings = corners.corner_sizings("fa_slice", template)
    groups = corners.width_groups("fa_slice")
    least, widest = template.rules["Act_a"], corners.widest(template)
    for kind in "np":
        names = [name for name in groups if groups[name] == kind]
        assert [sizings["least_widest"][name] for name in names] == \
            [least if number % 2 == 0 else widest for number in range(len(names))]
        assert [sizings["widest_least"][name] for name in names] == \
            [widest if number % 2 == 0 else least for number in range(len(names))]
    # the corners keep the cell's finger counts, and name no finger plan, whose bounds they leave
    own = json.loads((ROOT / "cells" / "fa_slice" / "sizing.json").read_text())
    for sizing in sizings.values():
        assert {key: value for key, value in sizing.items() if key not in groups} == \
            {key: value for key, value in own.items() if key not in groups and key not in ("plan", "sides")}
    assert set(sizings["least"][name] for name in groups) == {least}
    assert set(sizings["widest"][name] for name in groups) == {widest}


def test_every_width_parameter_has_a_kind():
    groups = corners.width_groups("fa_slice")
    assert len(groups) == 14
    assert set(groups.values()) == {"n", "p"}
    assert groups["wni"] == "n" and groups["wpr"] == "p"


def test_a_missing_sizing_file_is_refused(template, tmp_path):
    from fastcarrysizer import topology
    with pytest.raises(topology.TopologyError, match="missing"):
        topology.load("fa_slice", template, sizing=tmp_path / "none.json")
