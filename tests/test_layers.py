import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "kitrap"

# Each module may import only modules of its own layer's list, and below
LAYERS = {
    "cells": {"errors", "kit", "logic", "spice"},
    "decks": {"cells", "errors", "kit", "ngspice", "solver", "spice"},
    "constraint": {"cells", "decks", "errors", "search"},
    "arcs": {"cells", "decks", "errors", "results", "search"},
    "pins": {"cells", "decks", "errors", "logic", "results", "tables"},
    "sequential": {"cells", "constraint", "errors", "results"},
    "slice": {"cells", "decks", "errors", "kit", "results", "search", "spice", "tables"},
    "solver": {"compiled", "errors", "kernels", "sparse", "spice", "tables"},
    "tables": {"errors", "kit", "ngspice"},
}
PROCEDURES = ("arcs", "pins", "sequential", "slice")


def imported(module: str, package: Path = PACKAGE) -> set[str]:
    """The kitrap modules that a module imports, at its top or inside a function."""
    tree = ast.parse((package / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("kitrap"):
            found.add(node.module.split(".")[1] if "." in node.module else node.module)
    return found


@pytest.mark.parametrize("module", sorted(LAYERS))
def test_a_module_imports_only_its_own_layer_and_below(module):
    assert imported(module) <= LAYERS[module]


@pytest.mark.parametrize("module", PROCEDURES)
def test_no_procedure_imports_another(module):
    assert not imported(module) & (set(PROCEDURES) - {module})


def test_an_import_of_another_procedure_inside_a_function_is_seen(tmp_path):
    (tmp_path / "arcs.py").write_text("def f():\n    from .sequential import characterise_flop\n")
    assert imported("arcs", tmp_path) == {"sequential"}


def test_an_absolute_import_is_seen(tmp_path):
    (tmp_path / "pins.py").write_text("from kitrap.arcs import arc_deck\nimport math\n")
    assert imported("pins", tmp_path) == {"arcs"}
