import shutil
from pathlib import Path

import pytest

from fastcarrysizer import template as templatemod

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# what a drawn cell and its views are made from
DRAWING_SOURCES = (ROOT / "templates" / "slice.toml",
                   *(ROOT / "fastcarrysizer" / f"{name}.py" for name in ("build", "kit", "lef", "template", "topology")),
                   *sorted((ROOT / "fastcarrysizer" / "layout").glob("*.py")))


def pytest_collection_modifyitems(items):
    # a module fixture with a run folder of its own runs a bench, a characterisation or a drawing. Under
    # pytest-xdist the tests of a module that use one are kept on one worker, so that it runs once
    for item in items:
        for definitions in item._fixtureinfo.name2fixturedefs.values():
            if definitions[-1].scope == "module" and "tmp_path_factory" in definitions[-1].argnames:
                item.add_marker(pytest.mark.xdist_group(item.path.name))
                break


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def built(path, target, sources):
    """A file that the Makefile writes under build/, which must be newer than what it is made from."""
    if not path.is_file():
        pytest.fail(f"{shown(path)} is missing: run {target} first", pytrace=False)

    # a stale file would test a layout that the sources no longer give
    made = path.stat().st_mtime
    if newer := [source for source in sources if source.stat().st_mtime > made]:
        pytest.fail(f"{shown(path)} is older than {shown(newer[0])}: run {target} again", pytrace=False)
    return path


def cell_sources(name):
    return (*DRAWING_SOURCES, *sorted((ROOT / "cells" / name).glob("*")))


def built_gds(name):
    return built(BUILD / "gds" / f"{name}.gds", "make cells", cell_sources(name))


def built_view(name, kind):
    suffix = {"cdl": "cdl", "lef": "lef", "verilog": "v"}[kind]
    return built(BUILD / "views" / kind / f"{name}.{suffix}", "make cells", cell_sources(name))


def extracted_netlist(name):
    return built(BUILD / "extracted" / f"{name}.spice", "make liberty", (built_gds(name),))


@pytest.fixture(scope="session")
def template():
    return templatemod.load()


@pytest.fixture
def template_copy(tmp_path):
    """A copy of the default template that a test may edit."""
    path = tmp_path / "slice.toml"
    shutil.copy(templatemod.DEFAULT, path)
    return path
