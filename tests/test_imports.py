"""Imports of idras/: data flows one way, with no circle."""

import ast
from pathlib import Path

import pytest

from idras import kit

PACKAGE = kit.ROOT / "idras"


def imported(source: Path) -> set[str]:
    """The idras modules that a source file imports, at any depth of the file."""
    found = set()
    for node in ast.walk(ast.parse(source.read_text(), str(source))):
        if isinstance(node, ast.ImportFrom) and node.module == "idras":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("idras."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("idras."))
    return found


def graph(folder: Path) -> dict[str, set[str]]:
    sources = sorted(folder.glob("*.py"))
    if not sources:
        raise FileNotFoundError(f"no modules in {folder}")
    modules = {source.stem for source in sources}
    out = {}
    for source in sources:
        edges = imported(source)
        unknown = edges - modules
        if unknown:
            raise ValueError(f"{source.name} imports {sorted(unknown)}, which idras lacks")
        out[source.stem] = edges
    return out


def cycle(edges: dict[str, set[str]]) -> list[str]:
    """One circle of imports, as the modules around it, or [] when there is none."""
    state: dict[str, str] = {}
    path: list[str] = []

    def visit(module: str) -> list[str]:
        state[module] = "open"
        path.append(module)
        for target in sorted(edges[module]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[module] = "done"
        path.pop()
        return []

    for module in sorted(edges):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return []


def write_package(folder: Path, modules: dict[str, str]) -> Path:
    folder.mkdir()
    for name, text in modules.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_idras_has_no_import_circle():
    edges = graph(PACKAGE)
    print(f"{len(edges)} modules, {sum(len(e) for e in edges.values())} imports between them")
    found = cycle(edges)
    assert not found, f"import circle: {' -> '.join(found)}"


def test_plots_and_report_stand_where_the_data_flow_puts_them():
    edges = graph(PACKAGE)
    importers = sorted(module for module, targets in edges.items() if "report" in targets)
    print(f"plots imports {sorted(edges['plots'])}; report is imported by {importers}")
    assert not edges["plots"]
    assert importers == ["cli"]


def test_circle_is_found_in_either_order(tmp_path):
    # a circle through three modules, walked from each end
    for order, modules in (("forward", {"a": "from idras import b\n", "b": "from idras import c\n",
                                        "c": "import idras.a\n"}),
                           ("backward", {"a": "from idras.c import x\n", "b": "from idras import a\n",
                                         "c": "def f():\n    from idras import b\n"})):
        found = cycle(graph(write_package(tmp_path / order, modules)))
        print(f"{order}: {' -> '.join(found)}")
        assert len(found) == 4 and found[0] == found[-1]


def test_chain_without_circle_passes(tmp_path):
    edges = graph(write_package(tmp_path / "chain", {"a": "from idras import b, c\n", "b": "from idras import c\n",
                                                     "c": "import math\n"}))
    assert cycle(edges) == []


def test_unknown_or_garbled_module_fails(tmp_path):
    with pytest.raises(ValueError, match="lacks"):
        graph(write_package(tmp_path / "unknown", {"a": "from idras import nomodule\n"}))
    with pytest.raises(SyntaxError):
        graph(write_package(tmp_path / "garbled", {"a": "from idras import (\n"}))
    with pytest.raises(FileNotFoundError):
        graph(tmp_path / "empty")
