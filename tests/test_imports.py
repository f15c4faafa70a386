"""The package's modules import each other in one direction only."""

import ast

import pytest

from arnos.cells import ROOT

PACKAGE = ROOT / "arnos"

# bottom first; a module may import only modules above it in this list
LAYERS = ["kit", "ngspice", "cells", "enob", "cellbench", "preamp", "gmid", "pelgrom", "study", "recovery", "cli"]


def own_imports(path):
    """Names of the package's modules that a source file imports, at any depth in the file."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                names.add(node.module.split(".")[0])
            else:
                names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("arnos"):
            parts = node.module.split(".")
            names.update(parts[1:2] or [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("arnos."))
    return names


def test_every_module_is_in_the_layer_list():
    modules = {path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    assert modules == set(LAYERS)


@pytest.mark.parametrize("module", LAYERS)
def test_imports_point_down(module):
    allowed = set(LAYERS[:LAYERS.index(module)])
    found = own_imports(PACKAGE / f"{module}.py")
    assert found <= allowed, f"{module} imports {sorted(found - allowed)} from above it"


def test_the_check_sees_an_import_inside_a_function(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("def f():\n    from . import gmid\n    from .study import Study\n")
    assert own_imports(source) == {"gmid", "study"}
