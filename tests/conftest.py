import shutil
from pathlib import Path

import pytest

from fastcarrysizer import template as templatemod

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def template():
    return templatemod.load()


@pytest.fixture
def template_copy(tmp_path):
    """A copy of the default template that a test may edit."""
    path = tmp_path / "slice.toml"
    shutil.copy(templatemod.DEFAULT, path)
    return path


@pytest.fixture(scope="session")
def built(template, tmp_path_factory):
    """aoi21_x1 and oai21_x1 drawn into a scratch tree."""
    from fastcarrysizer import build

    root = tmp_path_factory.mktemp("tree")
    shutil.copytree(ROOT / "cells", root / "cells")
    return {name: build.build(name, template, root) for name in ("aoi21_x1", "oai21_x1")}
