import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fastcarrysizer import kit as kitmod
from fastcarrysizer import template as templatemod
from fastcarrysizer import topology

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

SIGNOFF_CONFIG = ROOT / "signoff" / "fastcarry.toml"

# what a drawn cell and its views are made from, besides the kit's tables
DRAWING_SOURCES = (ROOT / "templates" / "slice.toml",
                   *(ROOT / "fastcarrysizer" / f"{name}.py"
                     for name in ("build", "column", "kit", "lef", "skeleton", "template", "topology", "verilog")),
                   *sorted((ROOT / "fastcarrysizer" / "layout").glob("*.py")))


def pytest_configure(config):
    config.addinivalue_line("markers", "shared_fixtures(*names): module fixtures of the module with a run "
                            "folder of their own, whose tests are kept on one pytest-xdist worker")


def pytest_collection_modifyitems(items):
    # a module fixture with a run folder of its own runs a bench, a characterisation or a drawing. Under
    # pytest-xdist the tests of a module that use one are kept on one worker, so that it runs once.
    # pytest's public API shows no fixture's scope or arguments at collection, so every module names its
    # own such fixtures in a shared_fixtures marker
    for item in items:
        shared = {name for marker in item.iter_markers("shared_fixtures") for name in marker.args}
        if shared & set(getattr(item, "fixturenames", ())):
            item.add_marker(pytest.mark.xdist_group(item.path.name))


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
    """The drawing code and the folders of the cell, of the cell it mirrors, or of every cell of a column."""
    if "column" in topology.description(name):
        folders = sorted((ROOT / "cells").iterdir())
    else:
        folders = [ROOT / "cells" / cell for cell in dict.fromkeys((name, topology.source(name)))]
    return (*DRAWING_SOURCES, *kit_tables(),
            *(path for folder in folders for path in sorted(folder.glob("*"))))


def kit_tables():
    """The rule table and layer table of the kit, which the generator reads at run time."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    return kit / kitmod.RULE_TABLE, kit / kitmod.LAYER_TABLE


def built_gds(name):
    return built(BUILD / "gds" / f"{name}.gds", "make cells", cell_sources(name))


def built_view(name, kind):
    suffix = {"cdl": "cdl", "lef": "lef", "verilog": "v"}[kind]
    return built(BUILD / "views" / kind / f"{name}.{suffix}", "make cells", cell_sources(name))


def extracted_netlist(name):
    return built(BUILD / "extracted" / f"{name}.spice", "make liberty", (built_gds(name), SIGNOFF_CONFIG))


def extracted_cell(name):
    """The extracted netlist of one of our cells, or of a kit cell, which is extracted from the kit's layout."""
    if (ROOT / "cells" / name).is_dir():
        return extracted_netlist(name)
    return built(BUILD / "extracted" / f"{name}.spice", "make liberty", ())


def subcircuit(text, name):
    found = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}\b.*?^[ \t]*\.ends\b[^\n]*", text)
    return found[0] if found else None


# figures of signoff's bench runs, which the hand checks compare with

SPEC_RUNS = BUILD / "signoff" / "fastcarry" / "spec"


def printed_figures(log, names, netlists):
    """The value of the line 'name = number' that a bench printed once for each name, from a log that is newer
    than the netlists the bench ran on."""
    built(log, "make signoff", netlists)
    text = log.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
        if len(found) != 1:
            pytest.fail(f"{shown(log)} prints the figure {name} {len(found)} times, not once", pytrace=False)
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            pytest.fail(f"{shown(log)}: the figure {name} = {found[0]!r} is not a number", pytrace=False)
        figures[name] = value
    return figures


def bench_run(bench, cells, names, corner="tt"):
    """The figures that signoff's run of a bench printed at a corner, and the folder of that run. The run must
    be newer than the extracted netlists of the cells and must have simulated exactly those subcircuits."""
    folder = SPEC_RUNS / bench / corner
    netlists = {cell: extracted_cell(cell) for cell in cells}
    figures = printed_figures(folder / "command.log", names, netlists.values())

    simulated = built(folder / "cells.spice", "make signoff", netlists.values())
    text = simulated.read_text()
    for cell, path in netlists.items():
        if subcircuit(text, cell) is None or subcircuit(text, cell) != subcircuit(path.read_text(), cell):
            pytest.fail(f"{shown(simulated)} holds another {cell} than {shown(path)}: run make signoff again",
                        pytrace=False)
    return figures, folder


@pytest.fixture(scope="session")
def template():
    return templatemod.load()


@pytest.fixture
def template_copy(tmp_path):
    """A copy of the default template that a test may edit."""
    path = tmp_path / "slice.toml"
    shutil.copy(templatemod.DEFAULT, path)
    return path


# plain ngspice decks of the second simulations, written apart from fastcarrysizer.measure

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
PLAIN_HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.option seed=1
.temp 25
"""


def run_plain_deck(text, folder, names):
    """Runs a plain deck at tt on one thread and reads exactly one value for each name."""
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models in {KIT}"
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    deck = folder / "hand.sp"
    deck.write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "hand.log").write_text(log)
    assert done.returncode == 0, log[-3000:]
    assert not re.search(r"(?im)^\s*error|failed!|timestep too small|aborted", log), log[-3000:]
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        assert len(found) == 1, f"{name} printed {len(found)} times in {folder / 'hand.log'}"
        values[name] = float(found[0])
    return values
