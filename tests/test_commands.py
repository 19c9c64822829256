import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "commands"
# signoff passes a bench's files in the environment, which these runs must not inherit
ENVIRONMENT = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def run(arguments, cwd=ROOT, environment=ENVIRONMENT):
    return subprocess.run([sys.executable, *arguments], cwd=cwd, env=environment, capture_output=True, text=True,
                          timeout=120)


def command(name, *arguments, **options):
    return run(["-m", f"fastcarrysizer.{name}", *map(str, arguments)], **options)


def assert_refused(done, *words):
    assert "Traceback" not in done.stdout + done.stderr, done.stderr
    assert done.returncode == 1, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    for word in words:
        assert word in lines[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# build

@pytest.mark.parametrize("arguments, words", [
    (["no_such_cell"], ["build: no_such_cell:", "cells/no_such_cell/cell.toml is missing"]),
    (["aoi21_x1", "--pitch", "4.56"], ["build: --pitch 4.56 um is off the 0.48 um grid"]),
    (["aoi21_x1", "--pitch", "5.28"], ["build: --pitch 5.28 um lies outside 3.78 to 5.04 um"]),
    (["aoi21_x1", "--pitch", "3.36"], ["build: --pitch 3.36 um lies outside 3.78 to 5.04 um"]),
    (["aoi21_x1", "--pitch", "wide"], ["build: --pitch 'wide' is not a number"]),
])
def test_build_refuses_an_argument(tmp_path, arguments, words):
    assert_refused(command("build", *arguments, "--output", tmp_path), *words)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("old, new, words", [
    ("pitch_um = 4.32", "pitch_um = 4.56", "bit pitch 4.56 um is off the 0.48 um grid"),
    ("pitch_um = 4.32", "pitch_um = 5.28", "bit pitch 5.28 um lies outside 3.78 to 5.04 um"),
    ("pitch_um = 4.32", 'pitch_um = "wide"', "slice.pitch_um is not a number: 'wide'"),
])
def test_build_refuses_a_template(tmp_path, template_copy, old, new, words):
    edit(template_copy, old, new)
    done = command("build", "aoi21_x1", "--template", template_copy, "--output", tmp_path)
    assert_refused(done, f"build: {template_copy}: {words}")


def test_build_refuses_a_pin_column_past_the_slice(tmp_path, template_copy):
    # the template cannot know the slice's width, so the drawing refuses it, from the module plans alone
    edit(template_copy, "x_um = [1.44, 1.92, 2.40]", "x_um = [1.44, 1.92, 200.0]")
    done = command("build", "fa_slice", "--template", template_copy, "--output", tmp_path)
    assert_refused(done, "build: the skeleton of plan one_finger at 4.32 um cannot be drawn: fa_slice: a pin column "
                         "of the template lies outside 0.21 to 18.51 um")


def test_build_refuses_a_negative_width(tmp_path):
    # a copy of the package reads its cells from the copy's root, where the case cell is placed
    for folder in ("fastcarrysizer", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(CASES / "negative_width_x1", tmp_path / "cells" / "negative_width_x1")
    environment = ENVIRONMENT | {"PYTHONPATH": str(tmp_path)}
    done = command("build", "negative_width_x1", cwd=tmp_path, environment=environment)
    assert_refused(done, "build: cells/negative_width_x1/topology.sp:3: width wn = -0.74 of "
                         "cells/negative_width_x1/sizing.json is not a positive number")
    assert not (tmp_path / "build").exists()


# characterise

@pytest.mark.parametrize("arguments, words", [
    (["no_such_cell"], ["characterise: no_such_cell:", "cells/no_such_cell/cell.toml does not exist"]),
    (["aoi21_x1"], ["characterise: aoi21_x1:", "aoi21_x1.spice does not exist"]),
    (["aoi21_x1", "--corner", "xx"], ["characterise: no corner xx in spec/fastcarry.limits.toml"]),
])
def test_characterise_refuses(tmp_path, arguments, words):
    done = command("characterise", *arguments, "--netlists", tmp_path / "extracted", "--output", tmp_path / "lib",
                   "--work", tmp_path / "work", "--workers", 1)
    assert_refused(done, *words)


# benches

def test_measure_refuses_a_missing_deck(tmp_path):
    done = command("measure", "carry_cell", tmp_path / "none.sp", "--header", CASES / "header.spice",
                   "--netlist", CASES / "netlist_without_column8.spice", "--folder", tmp_path / "run")
    assert_refused(done, f"carry_cell: bench {tmp_path / 'none.sp'} does not exist")


def test_measure_refuses_a_header_without_vdd(tmp_path):
    done = command("measure", "carry_cell", ROOT / "benches" / "carry_cell.sp",
                   "--header", CASES / "header_without_vdd.spice",
                   "--netlist", CASES / "netlist_without_column8.spice", "--folder", tmp_path / "run")
    assert_refused(done, "carry_cell:", "header_without_vdd.spice sets no .param vdd")


def test_measure_refuses_a_missing_header(tmp_path):
    done = command("measure", "slice", ROOT / "benches" / "slice.sp", "--folder", tmp_path / "run")
    assert_refused(done, "slice: no header: give --header or run under signoff")


def test_column_bench_refuses_a_netlist_without_the_column(tmp_path):
    netlist = CASES / "netlist_without_column8.spice"
    done = command("column_bench", ROOT / "benches" / "column.sp", "--header", CASES / "header.spice",
                   "--netlist", netlist, "--folder", tmp_path / "run")
    assert_refused(done, f"column: {netlist} defines no subcircuit column8")


def test_column_bench_refuses_a_missing_deck(tmp_path):
    done = command("column_bench", tmp_path / "none.sp", "--header", CASES / "header.spice",
                   "--netlist", CASES / "netlist_without_column8.spice", "--folder", tmp_path / "run")
    assert_refused(done, "column: bench", "none.sp does not exist")


# a fault that is not an input's keeps its traceback

@pytest.mark.parametrize("module, patch, arguments", [
    ("build", "build.build = fail", ["aoi21_x1", "--output", "{folder}"]),
    ("characterise", "characterise.characterise = fail", ["aoi21_x1", "--work", "{folder}"]),
    ("measure", "measure.Setup = fail", ["carry_cell", "benches/carry_cell.sp", "--header", "h", "--netlist", "n",
                                         "--folder", "{folder}"]),
    ("column_bench", "measure.Setup = fail", ["benches/column.sp", "--header", "h", "--netlist", "n",
                                              "--folder", "{folder}"]),
])
def test_bug_keeps_its_traceback(tmp_path, module, patch, arguments):
    arguments = [argument.format(folder=tmp_path) for argument in arguments]
    script = (f"import sys\nfrom fastcarrysizer import {module}, measure\n"
              f"def fail(*arguments, **options):\n    raise ZeroDivisionError('a bug')\n"
              f"{patch}\nsys.exit({module}.main({arguments!r}))\n")
    done = run(["-c", script])
    assert done.returncode == 1
    assert "Traceback" in done.stderr
    assert done.stderr.splitlines()[-1] == "ZeroDivisionError: a bug"


# optimise

def test_optimise_refuses_a_template(template_copy):
    edit(template_copy, "evaluations = 56", "evaluations = 57")
    done = command("optimise", "--template", template_copy, "--run", "refused")
    assert_refused(done, f"optimise: {template_copy}: loop.evaluations = 57")
    assert not (ROOT / "build" / "runs" / "refused").exists()
