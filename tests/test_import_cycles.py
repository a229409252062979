"""Import cycles of the package."""

import ast
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class GraphError(ValueError):
    """A package whose imports cannot be read."""


def say(message):
    print(f"test_import_cycles: {message}", flush=True)


def modules(folder, package):
    """Each module of a package folder by dotted name, with its file."""
    if not os.path.isfile(os.path.join(folder, "__init__.py")):
        raise GraphError(f"{folder} is not a package folder")
    found = {}
    for here, dirs, files in os.walk(folder):
        dirs[:] = sorted(name for name in dirs if os.path.isfile(os.path.join(here, name, "__init__.py")))
        parts = [package] + os.path.relpath(here, folder).split(os.sep)
        parts = [part for part in parts if part != "."]
        for name in sorted(files):
            if not name.endswith(".py"):
                continue
            dotted = ".".join(parts if name == "__init__.py" else parts + [name[:-3]])
            found[dotted] = os.path.join(here, name)
    return found


def imported(path, dotted, known):
    """Modules of the package that one file imports anywhere in its text, function bodies included.

    A from-import of a name that is a module counts as an import of that
    module, and of the package that holds it otherwise."""
    try:
        with open(path, encoding="utf-8") as handle:
            tree = ast.parse(handle.read(), path)
    except (OSError, UnicodeDecodeError, SyntaxError) as error:
        raise GraphError(f"cannot read the imports of {path}: {error}") from None
    is_package = os.path.basename(path) == "__init__.py"
    here = dotted if is_package else dotted.rpartition(".")[0]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = here.split(".")
                if node.level - 1 >= len(parts):
                    raise GraphError(f"{path}, line {node.lineno}: a relative import above the package")
                stem = ".".join(parts[:len(parts) - node.level + 1])
                base = f"{stem}.{base}" if base else stem
            for alias in node.names:
                name = f"{base}.{alias.name}"
                targets.add(name if name in known else base)
    return sorted(name for name in targets if name in known and name != dotted)


def graph(folder, package):
    """Import graph of a package: each module and the modules of the package it imports."""
    found = modules(folder, package)
    return {name: imported(path, name, found) for name, path in found.items()}


def cycles(edges):
    """Every strongly connected group of two or more modules, sorted."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(start):
        # Walk without recursion, since a deep package would pass Python's limit
        work = [(start, iter(edges[start]))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = len(index)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(edges[child])))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                group = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    group.append(member)
                    if member == node:
                        break
                if len(group) > 1:
                    groups.append(sorted(group))

    for name in sorted(edges):
        if name not in index:
            visit(name)
    return sorted(groups)


def report(edges):
    """Lines of the graph, one importing module a line, and of each cycle."""
    lines = [f"{name} -> {', '.join(targets)}" for name, targets in sorted(edges.items()) if targets]
    found = cycles(edges)
    lines += [f"import cycle among {', '.join(group)}" for group in found] or ["no import cycle"]
    return lines


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return str(root)


# ---------------------------------------------------------------- the package

def test_the_package_has_no_import_cycle():
    edges = graph(os.path.join(ROOT, "irolatch"), "irolatch")
    say(f"read the imports of {len(edges)} modules of irolatch")
    for line in report(edges):
        say(line)
    assert cycles(edges) == []


# ---------------------------------------------------------------- the check

def test_reports_a_cycle_through_a_function_body(tmp_path):
    say("reading a package whose second module imports the first inside a function")
    folder = write(tmp_path / "pack", {
        "__init__.py": '"""Pack."""\n',
        "first.py": "from pack import second\n",
        "second.py": "def late():\n    from pack import first\n",
    })
    assert cycles(graph(folder, "pack")) == [["pack.first", "pack.second"]]


def test_reports_a_cycle_through_three_modules_and_a_relative_import(tmp_path):
    say("reading a package of three modules in a circle, one of them in a subpackage")
    folder = write(tmp_path / "pack", {
        "__init__.py": "",
        "first.py": "import pack.second\n",
        "second.py": "from pack.inner import third as t\n",
        "inner/__init__.py": "",
        "inner/third.py": "from .. import first\n",
    })
    assert cycles(graph(folder, "pack")) == [["pack.first", "pack.inner.third", "pack.second"]]


def test_passes_a_package_that_imports_downwards(tmp_path):
    say("reading a package of two layers, an outside import and a module that imports itself")
    folder = write(tmp_path / "pack", {
        "__init__.py": "",
        "low.py": "import os\n",
        "high.py": "from pack import low\nfrom pack.low import name\nimport json\nimport pack.high\n",
    })
    edges = graph(folder, "pack")
    assert edges == {"pack": [], "pack.high": ["pack.low"], "pack.low": []}
    assert cycles(edges) == []
    assert report(edges)[-1] == "no import cycle"


def test_refuses_a_garbled_module(tmp_path):
    say("reading a package with a module that does not parse")
    folder = write(tmp_path / "pack", {"__init__.py": "", "bad.py": "from pack import (\n"})
    with pytest.raises(GraphError, match="cannot read the imports"):
        graph(folder, "pack")


def test_refuses_a_relative_import_above_the_package(tmp_path):
    say("reading a package whose module imports from above the package")
    folder = write(tmp_path / "pack", {"__init__.py": "", "high.py": "from .. import outside\n"})
    with pytest.raises(GraphError, match="above the package"):
        graph(folder, "pack")


def test_refuses_a_missing_package(tmp_path):
    say("reading a folder without __init__.py")
    with pytest.raises(GraphError, match="not a package folder"):
        graph(str(tmp_path / "none"), "none")

