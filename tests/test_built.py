import os

import pytest

import conftest
from conftest import ROOT, built, cell_sources, extracted_netlist, kit_tables, printed_figures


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


# figures printed by a bench under signoff

LOG = "carry_rise_ps = 1600.4000\ncarry_fall_ps = 1867.4000\npasses_011 = 2\n"


def bench_log(tmp_path, text=LOG, seconds=2000):
    path = tmp_path / "command.log"
    path.write_text(text)
    os.utime(path, (seconds, seconds))
    return path


def test_printed_figures_are_read(tmp_path):
    netlist = dated(tmp_path / "column8.spice", 1000)
    figures = printed_figures(bench_log(tmp_path), ("carry_fall_ps", "passes_011"), [netlist])
    assert figures == {"carry_fall_ps": 1867.4, "passes_011": 2}


def test_missing_log_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="command.log is missing: run make signoff first"):
        printed_figures(tmp_path / "command.log", ("carry_rise_ps",), ())


def test_log_older_than_a_netlist_fails(tmp_path):
    netlists = [dated(tmp_path / "fa_slice.spice", 1000), dated(tmp_path / "column8.spice", 2001)]
    with pytest.raises(pytest.fail.Exception, match="command.log is older than .*column8.spice: run make signoff"):
        printed_figures(bench_log(tmp_path), ("carry_rise_ps",), netlists)


@pytest.mark.parametrize("name", ["kit_rise_ps", "carry_rise", "rise_ps"])
def test_figure_not_printed_fails(tmp_path, name):
    with pytest.raises(pytest.fail.Exception, match=f"command.log prints the figure {name} 0 times"):
        printed_figures(bench_log(tmp_path), (name,), ())


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="prints the figure carry_rise_ps 2 times"):
        printed_figures(bench_log(tmp_path, LOG + "carry_rise_ps = 1500.0000\n"), ("carry_rise_ps",), ())


@pytest.mark.parametrize("value", ["1867.4 ps", "1,867.4", "", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    text = LOG.replace("1867.4000", value)
    with pytest.raises(pytest.fail.Exception, match=r"command.log: the figure carry_fall_ps = .* is not a number"):
        printed_figures(bench_log(tmp_path, text), ("carry_rise_ps", "carry_fall_ps"), ())


INVERTER = ".subckt sg13g2_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n"


@pytest.fixture
def spec_run(tmp_path, monkeypatch):
    """A build folder with an extracted sg13g2_inv_1 and a bench run of it under signoff."""
    monkeypatch.setattr(conftest, "BUILD", tmp_path)
    monkeypatch.setattr(conftest, "SPEC_RUNS", tmp_path / "spec")
    (tmp_path / "extracted").mkdir()
    netlist = tmp_path / "extracted" / "sg13g2_inv_1.spice"
    netlist.write_text("* sg13g2_inv_1, extracted by Magic\n" + INVERTER)
    os.utime(netlist, (1000, 1000))
    folder = tmp_path / "spec" / "inverter" / "tt"
    folder.mkdir(parents=True)
    bench_log(folder)
    return folder


def test_bench_run_of_the_extracted_netlist(spec_run):
    (spec_run / "cells.spice").write_text("* The cells of bench inverter\n" + INVERTER)
    figures, folder = conftest.bench_run("inverter", ("sg13g2_inv_1",), ("carry_rise_ps",))
    assert figures == {"carry_rise_ps": 1600.4}
    assert folder == spec_run


@pytest.mark.parametrize("text", [INVERTER.replace("0.74u", "0.84u"), ""])
def test_bench_run_of_another_netlist_fails(spec_run, text):
    (spec_run / "cells.spice").write_text(text)
    with pytest.raises(pytest.fail.Exception, match="cells.spice holds another sg13g2_inv_1 than .*sg13g2_inv_1.spice"):
        conftest.bench_run("inverter", ("sg13g2_inv_1",), ("carry_rise_ps",))


def test_bench_run_without_its_netlist_fails(spec_run):
    with pytest.raises(pytest.fail.Exception, match="cells.spice is missing: run make signoff first"):
        conftest.bench_run("inverter", ("sg13g2_inv_1",), ("carry_rise_ps",))
