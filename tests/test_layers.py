"""Import layers of the sizing"""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "jiasize"

# The steps of make size from the model up, and the command on top
LAYERS = ("model", "bipolar", "core", "noise", "size")


def imports_of(path):
    """The jiasize modules a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "jiasize":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("jiasize."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("jiasize.")}
    return found


def graph(package):
    edges = {}
    for path in sorted(package.rglob("*.py")):
        name = path.relative_to(package).parts[0].removesuffix(".py")
        edges.setdefault(name, set()).update(imports_of(path) - {name})
    return edges


def circle(edges):
    """The first import circle of a graph as a list of modules, or None."""
    done, path = set(), []

    # Walk depth first; a module met again on the walk's own path closes a circle
    def visit(name):
        if name in path:
            return path[path.index(name):] + [name]
        if name in done:
            return None
        path.append(name)
        for dep in sorted(edges.get(name, ())):
            found = visit(dep)
            if found:
                return found
        path.pop()
        done.add(name)
        return None
    for name in sorted(edges):
        found = visit(name)
        if found:
            return found
    return None


def test_the_package_has_no_import_circle():
    edges = graph(PACKAGE)
    print({name: sorted(deps) for name, deps in edges.items()})
    assert circle(edges) is None


@pytest.mark.parametrize("step", LAYERS[:-1])
def test_no_step_imports_a_step_above_it(step):
    above = set(LAYERS[LAYERS.index(step) + 1:]) | {"report"}
    assert imports_of(PACKAGE / f"{step}.py") & above == set()


def test_a_circle_through_a_function_level_import_is_found(tmp_path):
    (tmp_path / "a.py").write_text('"""A"""\nfrom jiasize import b\n')
    (tmp_path / "b.py").write_text('"""B"""\n\n\ndef f():\n    from jiasize.a import g\n')
    (tmp_path / "c.py").write_text('"""C"""\nimport jiasize.a\n')
    assert circle(graph(tmp_path)) == ["a", "b", "a"]
    assert circle({"c": {"a"}, "a": set()}) is None
