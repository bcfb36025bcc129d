import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "python/ladclk"


def imported_modules(text):
    """Modules of ladclk that a module's text imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "ladclk":
                    found.add(parts[1] if len(parts) > 1 else "__init__")
        elif isinstance(node, ast.ImportFrom):
            parts = (node.module or "").split(".") if node.module else []
            if node.level == 0 and parts[:1] != ["ladclk"]:
                continue
            if node.level:
                parts = ["ladclk", *parts]
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found.update(alias.name for alias in node.names)
    return found


def import_graph(sources):
    return {name: imported_modules(text) for name, text in sources.items()}


def tangles(graph):
    """Sets of modules that reach each other through their imports, each of them a circle."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def connect(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                connect(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            members = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                members.add(member)
                if member == node:
                    break
            if len(members) > 1 or node in graph.get(node, ()):
                found.append(members)

    for node in sorted(graph):
        if node not in index:
            connect(node)
    return found


def circles(graph):
    """One path around each tangle of a graph."""
    return [path_around(graph, members) for members in tangles(graph)]


def path_around(graph, members):
    """A path from the first member back to itself that stays among the members."""
    start = min(members)
    paths = [[start]]
    seen = set()
    while paths:
        path = paths.pop(0)
        for target in sorted(graph.get(path[-1], ())):
            if target == start:
                return path + [start]
            if target in members and target not in seen:
                seen.add(target)
                paths.append(path + [target])
    raise AssertionError(f"no path around {sorted(members)}")


def package_sources():
    paths = sorted(PACKAGE.glob("*.py"))
    assert paths, f"no modules in {PACKAGE}"
    return {path.stem: path.read_text() for path in paths}


def test_the_package_has_no_import_circle():
    graph = import_graph(package_sources())
    found = [f"{' -> '.join(path_around(graph, members))} (among {', '.join(sorted(members))})"
             for members in tangles(graph)]
    assert not found, "import circles: " + "; ".join(found)


def test_every_imported_module_is_in_the_package():
    graph = import_graph(package_sources())
    missing = {f"{name} imports {target}" for name, targets in graph.items() for target in targets - graph.keys()}
    assert not missing


def test_the_package_graph_holds_the_loop_bench_imports():
    graph = import_graph(package_sources())
    assert {"fit", "behavioural", "trim", "blocks", "spicerun"} <= graph["loop"]
    assert "loop" not in graph["fit"] | graph["vcofixture"] | graph["behavioural"] | graph["lines"]


# known answers

PLANTED = {
    "ground": "import math\n",
    "fixture": "from ladclk import ground\n",
    "fits": "from ladclk.fixture import circuit\n",
    "bench": "import ladclk.fits\n\n\ndef run():\n    from ladclk import report\n",
    "report": "def table():\n    from . import bench\n",
}


def test_every_import_form_is_read():
    assert imported_modules("import ladclk.fit\nimport ladclk.measure as measured\n") == {"fit", "measure"}
    assert imported_modules("from ladclk import fit as fitting, pll\n") == {"fit", "pll"}
    assert imported_modules("from ladclk.loop import Setup\nfrom .blocks import bits\n") == {"loop", "blocks"}
    assert imported_modules("def run():\n    if True:\n        from ladclk.trim import icp_for\n") == {"trim"}
    assert imported_modules("import numpy\nfrom pathlib import Path\nimport ladclkx\n") == set()


def test_a_planted_circle_is_named():
    assert circles(import_graph(PLANTED)) == [["bench", "report", "bench"]]


def test_a_longer_circle_is_named_once():
    sources = dict(PLANTED, ground="from ladclk import fits\n", report="import math\n")
    assert circles(import_graph(sources)) == [["fits", "fixture", "ground", "fits"]]


def test_a_module_importing_itself_is_a_circle():
    assert circles(import_graph({"alone": "def run():\n    import ladclk.alone\n"})) == [["alone", "alone"]]


def test_a_graph_without_a_circle_passes():
    assert circles(import_graph(dict(PLANTED, report="import math\n"))) == []


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        import_graph({"broken": "from ladclk import (fit\n"})
