import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "suisen"


def imported(path, modules):
    """The package's modules that a source file imports, anywhere in it."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module in ("suisen", None):
            found |= {alias.name for alias in node.names if alias.name in modules}
        elif isinstance(node, ast.ImportFrom) and node.module.startswith("suisen."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("suisen.")}
    return found


def circle(graph):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for other in sorted(graph[module]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def package_graph():
    modules = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}
    return {module: imported(PACKAGE / f"{module}.py", modules) - {module} for module in modules}


def test_package_has_no_import_circle():
    assert circle(package_graph()) is None


def test_circle_found_both_ways_round():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": set(), "c": {"d"}, "d": {"c"}}) == ["c", "d", "c"]
    assert circle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) is None


def test_imports_read_from_every_form(tmp_path):
    source = tmp_path / "x.py"
    source.write_text("from suisen import a, zz\nfrom suisen.b import f\nimport suisen.c\n"
                      "def g():\n    from suisen import d\n")
    assert imported(source, {"a", "b", "c", "d"}) == {"a", "b", "c", "d"}


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "x.py"
    source.write_text("from suisen import (\n")
    with pytest.raises(SyntaxError):
        imported(source, {"a"})
