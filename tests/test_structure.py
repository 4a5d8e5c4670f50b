import ast

import pytest

from conftest import ROOT


def module_name(path, base):
    parts = path.relative_to(base).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, name, modules):
    """Modules of the package that a file imports, at its top or inside a function."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            named = {f"{target}.{alias.name}" for alias in node.names} & modules
            found |= named or ({target} & modules)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names} & modules
    return found - {name}


def graph(package=ROOT / "empsize"):
    files = {module_name(path, package.parent): path for path in package.rglob("*.py")}
    return {name: imports(path, name, set(files)) for name, path in files.items()}


def cycles(edges):
    """Every cycle of the import graph, each as its modules from the least name."""
    found = set()

    def walk(start, node, path):
        for following in sorted(edges.get(node, ())):
            if following == start:
                found.add(tuple(path))
            elif following not in path and following > start:
                walk(start, following, path + [following])
    for start in sorted(edges):
        walk(start, start, [start])
    return sorted(found)


def test_no_two_modules_import_each_other():
    assert cycles(graph()) == []


def test_a_block_module_imports_no_other_block_but_its_bias():
    edges = graph()
    blocks = {name for name in edges if name.startswith("empsize.blocks.")}
    for name in blocks:
        assert edges[name] & blocks <= {"empsize.blocks.cgmbias"}, name
    assert not edges["empsize.blocks.cgmbias"] & blocks


# THE CHECK ITSELF
def test_a_cycle_is_found_in_either_order():
    assert cycles({"a": {"b"}, "b": {"a"}}) == [("a", "b")]
    assert cycles({"b": {"a"}, "a": {"b"}}) == [("a", "b")]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == [("a", "b", "c")]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def package(tmp_path, size_text, fcota_text):
    root = tmp_path / "empsize"
    (root / "blocks").mkdir(parents=True)
    (root / "__init__.py").write_text("")
    (root / "blocks" / "__init__.py").write_text("")
    (root / "size.py").write_text(size_text)
    (root / "blocks" / "fcota.py").write_text(fcota_text)
    return root


def test_imports_inside_functions_and_relative_imports_count(tmp_path):
    root = package(tmp_path, "def main():\n    from .blocks.fcota import FoldedCascode\n", "from .. import size\n")
    assert cycles(graph(root)) == [("empsize.blocks.fcota", "empsize.size")]
    root = package(tmp_path / "other", "import empsize.blocks.fcota\n", "from ..size import main\n")
    assert cycles(graph(root)) == [("empsize.blocks.fcota", "empsize.size")]
    root = package(tmp_path / "apart", "from .blocks import fcota\n", "import math\n")
    assert cycles(graph(root)) == []


def test_an_unreadable_module_fails(tmp_path):
    root = package(tmp_path, "def (\n", "")
    with pytest.raises(SyntaxError):
        graph(root)
