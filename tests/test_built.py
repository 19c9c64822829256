import os

import pytest

from conftest import ROOT, built, cell_sources


def dated(path, seconds):
    path.write_text(path.name)
    os.utime(path, (seconds, seconds))
    return path


def test_missing_file_names_the_target(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing: run make liberty first"):
        built(tmp_path / "fa_slice.spice", "make liberty", ())


def test_file_newer_than_its_sources_is_taken(tmp_path):
    sources = [dated(tmp_path / "sizing.json", 1000), dated(tmp_path / "slice.py", 1999)]
    path = dated(tmp_path / "fa_slice.gds", 2000)
    assert built(path, "make cells", sources) == path


@pytest.mark.parametrize("order", [1, -1])
def test_file_older_than_one_source_fails(tmp_path, order):
    sources = [dated(tmp_path / "sizing.json", 1000), dated(tmp_path / "slice.py", 2001)][::order]
    with pytest.raises(pytest.fail.Exception, match="older than .*slice.py: run make cells again"):
        built(dated(tmp_path / "fa_slice.gds", 2000), "make cells", sources)


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        built(dated(tmp_path / "fa_slice.gds", 2000), "make cells", [tmp_path / "slice.py"])


def test_sources_of_a_cell():
    sources = cell_sources("aoi21_x1")
    assert ROOT / "cells" / "aoi21_x1" / "sizing.json" in sources
    assert ROOT / "fastcarrysizer" / "layout" / "rowcell.py" in sources
    assert all(path.exists() for path in sources)
