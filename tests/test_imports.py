"""The modules of python/reeve import one another without a cycle."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "python" / "reeve"


def own_imports(path):
    """Names of the reeve modules that one source file imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "reeve":
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("reeve."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("reeve."))
    return names


def import_graph():
    return {path.stem: own_imports(path) for path in PACKAGE.glob("*.py") if path.stem != "__init__"}


def find_cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_package_has_no_import_cycle():
    graph = import_graph()
    assert {"captable", "synthesis", "common"} <= set(graph)
    assert find_cycle(graph) is None


def test_common_imports_no_module_of_its_own_package():
    assert own_imports(PACKAGE / "common.py") == set()


def test_a_two_module_cycle_is_found():
    assert find_cycle({"captable": {"synthesis", "common"}, "synthesis": {"captable"}, "common": set()}) \
        == ["captable", "synthesis", "captable"]


def test_a_longer_cycle_is_found_from_either_end():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}}
    assert find_cycle(graph) == ["a", "b", "c", "a"]
    assert find_cycle({"x": {"c"}, **graph}) == ["a", "b", "c", "a"]


def test_the_import_forms_are_all_read(tmp_path):
    source = tmp_path / "m.py"
    source.write_text("import numpy\nimport reeve.gaps\nfrom reeve import captable, sampled\n"
                      "from reeve.common import ORDER\nfrom scipy import signal\n")
    assert own_imports(source) == {"gaps", "captable", "sampled", "common"}
