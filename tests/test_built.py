import os

import pytest

import conftest
from conftest import ROOT, built, cell_sources, extracted_netlist, kit_tables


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
    assert {path.name for path in kit_tables()} == {"sg13g2_tech_default.json", "sg13g2.lyp"}
    assert set(kit_tables()) <= set(sources)
    assert all(path.exists() for path in sources)


def test_signoff_configuration_is_the_projects():
    assert conftest.SIGNOFF_CONFIG == ROOT / "signoff" / "fastcarry.toml"
    assert conftest.SIGNOFF_CONFIG.is_file()


# the kit's tables and the signoff configuration are replaced by dated copies, and each built file is
# dated after the newest of the project's own sources, so that only the replaced source can be newer

@pytest.fixture
def kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for path in kit_tables():
        path.parent.mkdir(parents=True, exist_ok=True)
    return kit_tables()


def after_the_project(name):
    return max(path.stat().st_mtime for path in cell_sources(name) if path.is_relative_to(ROOT)) + 100


@pytest.mark.parametrize("table", [0, 1])
def test_cell_older_than_a_kit_table_fails(tmp_path, kit, table):
    moment = after_the_project("aoi21_x1")
    for path in kit:
        dated(path, moment - 1)
    gds = dated(tmp_path / "aoi21_x1.gds", moment)
    assert built(gds, "make cells", cell_sources("aoi21_x1")) == gds

    dated(kit[table], moment + 1)
    with pytest.raises(pytest.fail.Exception, match=f"older than .*{kit[table].name}: run make cells again"):
        built(gds, "make cells", cell_sources("aoi21_x1"))


def test_missing_kit_table_fails(tmp_path, kit):
    moment = after_the_project("aoi21_x1")
    dated(kit[0], moment - 1)
    with pytest.raises(FileNotFoundError):
        built(dated(tmp_path / "aoi21_x1.gds", moment), "make cells", cell_sources("aoi21_x1"))


@pytest.fixture
def build(tmp_path, kit, monkeypatch):
    """A build folder with a current aoi21_x1.gds, and a signoff configuration of its own."""
    monkeypatch.setattr(conftest, "BUILD", tmp_path / "build")
    monkeypatch.setattr(conftest, "SIGNOFF_CONFIG", tmp_path / "fastcarry.toml")
    moment = after_the_project("aoi21_x1")
    for path in kit:
        dated(path, moment - 1)
    for folder in ("gds", "extracted"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    dated(tmp_path / "build" / "gds" / "aoi21_x1.gds", moment)
    return tmp_path / "build", moment


def test_netlist_newer_than_its_layout_and_configuration_is_taken(build):
    folder, moment = build
    dated(conftest.SIGNOFF_CONFIG, moment + 1)
    netlist = dated(folder / "extracted" / "aoi21_x1.spice", moment + 2)
    assert extracted_netlist("aoi21_x1") == netlist


@pytest.mark.parametrize("newer", ["aoi21_x1.gds", "fastcarry.toml"])
def test_netlist_older_than_its_layout_or_configuration_fails(build, newer):
    folder, moment = build
    dated(conftest.SIGNOFF_CONFIG, moment + 1)
    dated(folder / "extracted" / "aoi21_x1.spice", moment + 2)
    dated(folder / "gds" / "aoi21_x1.gds" if newer.endswith(".gds") else conftest.SIGNOFF_CONFIG, moment + 3)
    with pytest.raises(pytest.fail.Exception, match=f"older than .*{newer}: run make liberty again"):
        extracted_netlist("aoi21_x1")
