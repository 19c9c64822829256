import os
import shutil
import subprocess

import pytest

from conftest import ROOT

PACKAGES = ROOT / "setup" / "python.mk"


@pytest.fixture
def project(tmp_path):
    """The Makefile, pyproject.toml and the package lists in a folder of their own, with a venv marked done."""
    for name in ("Makefile", "pyproject.toml", "setup/python.mk"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".done").write_text("")
    return tmp_path


def dates(project, **seconds):
    for name, moment in seconds.items():
        path = project / {"pyproject": "pyproject.toml", "packages": "setup/python.mk", "done": ".venv/.done"}[name]
        os.utime(path, (moment, moment))


def make(project, *arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(project), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_venv_newer_than_both_is_current(project):
    dates(project, pyproject=1000, packages=1000, done=2000)
    assert make(project, "-q", ".venv/.done").returncode == 0


@pytest.mark.parametrize("newer", ["packages", "pyproject"])
def test_venv_older_than_either_is_made_again(project, newer):
    dates(project, pyproject=1000, packages=1000, done=2000)
    dates(project, **{newer: 2001})
    assert make(project, "-q", ".venv/.done").returncode == 1


def test_recipe_installs_the_listed_packages(project):
    with (project / "setup" / "python.mk").open("a") as stream:
        stream.write("VENV_PACKAGES += added-package\nVENV_PACKAGES_NO_DEPS += added-plugin\n")
    done = make(project, "-n", ".venv/.done")
    assert done.returncode == 0, done.stderr
    installs = [line for line in done.stdout.splitlines() if "uv pip install" in line]
    with_deps = [line for line in installs if "--no-deps" not in line]
    without_deps = [line for line in installs if "--no-deps" in line and " -e ." not in line]
    assert len(with_deps) == len(without_deps) == 1, done.stdout
    for name in ("gdsfactory~=9.51.0", "pytest-xdist", "added-package"):
        assert name in with_deps[0]
    assert "ihp-gdsfactory==2.0.1" in without_deps[0] and "added-plugin" in without_deps[0]
    assert "ihp-gdsfactory" not in with_deps[0]


def test_missing_package_list_fails(project):
    (project / "setup" / "python.mk").unlink()
    done = make(project, "-n", ".venv/.done")
    assert done.returncode != 0
    assert "python.mk" in done.stderr
