import ast
from pathlib import Path

import pytest

import conftest
from conftest import ROOT


class Item:
    """The parts of a collected test that the grouping hook reads."""

    def __init__(self, path, fixturenames, shared=None):
        self.path = Path(path)
        self.fixturenames = fixturenames
        self.markers = [] if shared is None else [pytest.mark.shared_fixtures(*shared).mark]

    def iter_markers(self, name):
        return (marker for marker in self.markers if marker.name == name)

    def add_marker(self, marker):
        self.markers.append(marker.mark)

    def groups(self):
        return [marker.args for marker in self.iter_markers("xdist_group")]


def test_test_of_a_shared_fixture_is_grouped_by_its_module():
    items = [Item("tests/test_slice_hand.py", ["tmp_path_factory", "cells", "bench"], ("cells", "bench", "aligned")),
             Item("tests/test_slice_hand.py", ["tmp_path"], ("cells", "bench", "aligned")),
             Item("tests/test_template.py", ["template", "cells"]),
             Item("tests/test_characterise.py", [], ("small_library",))]
    conftest.pytest_collection_modifyitems(items)
    assert [item.groups() for item in items] == [[("test_slice_hand.py",)], [], [], []]


def test_item_without_fixtures_is_left_alone():
    item = Item("tests/test_slice_hand.py", None, ("cells",))
    del item.fixturenames
    conftest.pytest_collection_modifyitems([item])
    assert item.groups() == []


def module_fixtures_with_a_run_folder(tree):
    """Module fixtures that take tmp_path_factory, as the old private-API hook found them."""
    found = set()
    for node in ast.walk(tree):
        if not isinstance(node, ast.FunctionDef) or "tmp_path_factory" not in [arg.arg for arg in node.args.args]:
            continue
        for decorator in node.decorator_list:
            if isinstance(decorator, ast.Call) and ast.unparse(decorator.func) == "pytest.fixture" and \
                    any(keyword.arg == "scope" and ast.literal_eval(keyword.value) == "module"
                        for keyword in decorator.keywords):
                found.add(node.name)
    return found


def declared(tree):
    names = set()
    for node in tree.body:
        if isinstance(node, ast.Assign) and [ast.unparse(target) for target in node.targets] == ["pytestmark"]:
            marks = node.value.elts if isinstance(node.value, (ast.List, ast.Tuple)) else [node.value]
            for mark in marks:
                if isinstance(mark, ast.Call) and ast.unparse(mark.func) == "pytest.mark.shared_fixtures":
                    names |= {ast.literal_eval(argument) for argument in mark.args}
    return names


def test_every_shared_fixture_is_declared():
    modules = sorted((ROOT / "tests").glob("*.py"))
    assert len(modules) > 10
    for path in modules:
        tree = ast.parse(path.read_text())
        assert declared(tree) == module_fixtures_with_a_run_folder(tree), path.name


def test_undeclared_fixture_is_found():
    tree = ast.parse('import pytest\n\n'
                     'pytestmark = pytest.mark.shared_fixtures("bench")\n\n'
                     '@pytest.fixture(scope="module")\ndef bench(tmp_path_factory):\n    pass\n\n'
                     '@pytest.fixture(scope="module")\ndef deck(tmp_path_factory):\n    pass\n\n'
                     '@pytest.fixture\ndef case(tmp_path_factory):\n    pass\n')
    assert module_fixtures_with_a_run_folder(tree) == {"bench", "deck"}
    assert declared(tree) == {"bench"}
