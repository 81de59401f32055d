# ----------------------------------------------------------------------
# test_imports.py   The package's modules import one another without a cycle
# ----------------------------------------------------------------------
#
# Every import of a module of the package counts, those inside functions
# too: an import moved into a function hides a cycle, it does not end it.

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_name(path, root):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, root, modules):
    """Modules of the package that one file imports, anywhere in the file."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module or ""
            for alias in node.names:
                whole = f"{base}.{alias.name}"
                if whole in modules:
                    found.add(whole)
                elif base in modules:
                    found.add(base)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in modules}
    found.discard(name)
    return found


def graph(root, package):
    """Each module of the package and the modules of the package it imports."""
    modules = {module_name(path, root): path for path in sorted((root / package).rglob("*.py"))}
    return {name: imports(path, root, modules) for name, path in modules.items()}


def cycle(edges):
    """One import cycle as a list of modules, the first repeated at the end, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def reaches(edges, start):
    """Every module that `start` imports, directly or through others."""
    seen, todo = set(), [start]
    while todo:
        for other in edges[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    return seen


# ---------------------------------------------------------------- the check on planted cases

def plant(folder, files):
    package = folder / "planted"
    package.mkdir()
    (package / "__init__.py").write_text("")
    for name, text in files.items():
        (package / f"{name}.py").write_text(text)
    return graph(folder, "planted")


def test_planted_cycle_inside_a_function_is_found(tmp_path):
    edges = plant(tmp_path, {
        "a": "from . import b\n",
        "b": "from .c import value\n",
        "c": "value = 1\n\n\ndef late():\n    from . import a\n    return a\n",
    })
    assert cycle(edges) == ["planted.a", "planted.b", "planted.c", "planted.a"]


def test_planted_cycle_through_a_subpackage_is_found(tmp_path):
    plant(tmp_path, {"a": "from .sub import d\n", "b": "import planted.a\n"})
    (tmp_path / "planted/sub").mkdir()
    (tmp_path / "planted/sub/__init__.py").write_text("")
    (tmp_path / "planted/sub/d.py").write_text("from ..b import name\n")
    edges = graph(tmp_path, "planted")
    assert edges["planted.a"] == {"planted.sub.d"} and edges["planted.sub.d"] == {"planted.b"}
    assert cycle(edges) == ["planted.a", "planted.sub.d", "planted.b", "planted.a"]


def test_planted_layers_without_a_cycle_pass(tmp_path):
    edges = plant(tmp_path, {
        "bottom": "import math\n",
        "middle": "from . import bottom\nfrom .bottom import math\n",
        "top": "from . import bottom, middle\n\n\ndef late():\n    from . import middle\n",
    })
    assert cycle(edges) is None
    assert reaches(edges, "planted.top") == {"planted.bottom", "planted.middle"}


# ---------------------------------------------------------------- the package

@pytest.fixture(scope="module")
def package():
    return graph(ROOT, "scurel")


def test_package_has_no_import_cycle(package):
    assert "scurel.sizing" in package and "scurel.layout.top" in package
    assert cycle(package) is None


def test_design_layers_read_from_the_bottom(package):
    # device figures at the bottom, gm-cell and parasitics above them,
    # sizing above those, the node report apart
    assert not reaches(package, "scurel.primitives")
    for name in ("scurel.gmcell", "scurel.parasitics"):
        assert "scurel.primitives" in package[name]
        assert not {"scurel.sizing", "scurel.report"} & reaches(package, name)
    assert {"scurel.gmcell", "scurel.parasitics", "scurel.primitives"} <= package["scurel.sizing"]
    assert "scurel.report" not in reaches(package, "scurel.sizing")
