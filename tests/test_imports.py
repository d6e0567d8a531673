# ---------------------------------------------------------------------------
# test_imports.py : no import circle among the tool's modules
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


def module_name(path, root):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root, package="hydrant"):
    """Modules of the package that each module imports, at any depth of its code."""
    graph = {}
    for path in sorted((root / package).rglob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                names = [node.module]
            elif isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            else:
                continue
            found.update(name for name in names if name.split(".")[0] == package and name != package)
        graph[module_name(path, root)] = found
    return graph


def circle(graph):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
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


def write_package(root, sources):
    (root / "hydrant").mkdir()
    for name, text in sources.items():
        (root / "hydrant" / f"{name}.py").write_text(text)
    return root


def test_tool_has_no_import_circle():
    assert circle(imports(REPO)) is None


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_a_circle_through_a_function_body_is_found(tmp_path, first, second):
    root = write_package(tmp_path, {first: f"from hydrant.{second} import x\n",
                                    second: f"def f():\n    from hydrant.{first} import y\n"})
    assert sorted(circle(imports(root))[:2]) == ["hydrant.a", "hydrant.b"]


def test_a_chain_without_a_circle_passes(tmp_path):
    root = write_package(tmp_path, {"a": "import hydrant.b\n", "b": "from hydrant.c import z\n", "c": "import os\n"})
    assert circle(imports(root)) is None


def test_a_garbled_module_fails(tmp_path):
    root = write_package(tmp_path, {"a": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        imports(root)
