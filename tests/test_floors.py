import ast
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "goorc"
COMMAND_LINE = "cli"
ENTRY = "__main__"


def import_graph(folder):
    """{module: the modules of its own package that it imports anywhere in its source} of the flat package in folder."""
    folder = Path(folder)
    modules = {path.stem: path for path in sorted(folder.glob("*.py"))}
    if not modules:
        raise ValueError(f"{folder}: no modules")
    package = folder.name
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    raise ValueError(f"{path}:{node.lineno}: an import from above the package")
                module = node.module or ""
                if node.level == 0:
                    if module != package and not module.startswith(package + "."):
                        continue
                    module = module.removeprefix(package).removeprefix(".")
                found |= {module.split(".")[0]} if module else {alias.name for alias in node.names}
            elif isinstance(node, ast.Import):
                found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + ".")}
        graph[name] = found & set(modules)
    return graph


def circle(graph):
    """The modules of one circle in the graph, the first repeated at the end, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target, path + [target])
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


def floors(graph):
    """{module: floor}, 0 for a module that imports none of its package, else one above the highest it imports."""
    if circle(graph):
        raise ValueError(f"no floors in a graph with the circle {' -> '.join(circle(graph))}")
    found = {}

    def floor(name):
        if name not in found:
            found[name] = 1 + max((floor(target) for target in graph[name]), default=-1)
        return found[name]

    for name in graph:
        floor(name)
    return found


def command_line_importers(graph):
    return sorted(name for name, targets in graph.items() if COMMAND_LINE in targets and name != ENTRY)


def loaded(folder, module):
    """The modules that a fresh interpreter holds after importing package.module from the package in folder."""
    folder = Path(folder)
    script = f"import importlib, sys\nimportlib.import_module('{folder.name}.{module}')\nprint('\\n'.join(sorted(sys.modules)))\n"
    done = subprocess.run([sys.executable, "-c", script], cwd=folder.parent, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise ImportError(f"{folder.name}.{module} does not import:\n{done.stderr[-2000:]}")
    return set(done.stdout.split())


def test_no_module_but_the_entry_imports_the_command_line():
    assert command_line_importers(import_graph(PACKAGE)) == []


def test_import_graph_has_no_circle():
    assert circle(import_graph(PACKAGE)) is None


def test_command_line_is_alone_under_the_entry_on_the_top_floor():
    levels = floors(import_graph(PACKAGE))
    below = {name: level for name, level in levels.items() if name not in (COMMAND_LINE, ENTRY)}
    assert max(below.values()) < levels[COMMAND_LINE] < levels[ENTRY]


@pytest.mark.parametrize("module", sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem not in (COMMAND_LINE, ENTRY)))
def test_each_module_imported_alone_leaves_the_command_line_out(module):
    assert f"{PACKAGE.name}.{COMMAND_LINE}" not in loaded(PACKAGE, module)


@pytest.fixture
def toy(tmp_path):
    """A package whose command line sits on top of one low module, with nothing wrong in it yet."""
    folder = tmp_path / "toy"
    folder.mkdir()
    (folder / "__init__.py").write_text("class DesignError(Exception):\n    pass\n")
    (folder / "__main__.py").write_text("from .cli import main\n\nraise SystemExit(main())\n")
    (folder / "cli.py").write_text("from . import DesignError, low\n\n\ndef main():\n    return low.answer()\n")
    (folder / "low.py").write_text("def answer():\n    return 0\n")
    return folder


def test_checker_passes_the_sound_toy(toy):
    graph = import_graph(toy)
    assert graph == {"__init__": set(), "__main__": {"cli"}, "cli": {"low"}, "low": set()}
    assert command_line_importers(graph) == [] and circle(graph) is None
    assert floors(graph) == {"__init__": 0, "low": 0, "cli": 1, "__main__": 2}
    assert "toy.cli" not in loaded(toy, "low")


@pytest.mark.parametrize("source", ["from . import cli\n", "def step():\n    from .cli import main\n",
                                    "import toy.cli\n", "from toy import DesignError, cli\n"])
def test_checker_catches_a_module_that_imports_the_command_line(toy, source):
    (toy / "steps.py").write_text(source)
    assert command_line_importers(import_graph(toy)) == ["steps"]


def test_import_check_catches_a_module_that_loads_the_command_line(toy):
    (toy / "steps.py").write_text("from . import cli\n")
    assert "toy.cli" in loaded(toy, "steps")


@pytest.mark.parametrize("first, second", [("alpha", "beta"), ("beta", "alpha")])
def test_checker_catches_a_two_module_circle(toy, first, second):
    (toy / f"{first}.py").write_text(f"from . import {second}\n")
    (toy / f"{second}.py").write_text(f"def late():\n    from .{first} import late\n")
    found = circle(import_graph(toy))
    assert found is not None and set(found) == {first, second} and found[0] == found[-1] and len(found) == 3


def test_import_check_fails_on_a_module_that_does_not_import(toy):
    (toy / "alpha.py").write_text("from .beta import value\n\nvalue = 1\n")
    (toy / "beta.py").write_text("from .alpha import value\n")
    with pytest.raises(ImportError, match="toy.alpha does not import"):
        loaded(toy, "alpha")


def test_checker_refuses_a_missing_or_garbled_package(tmp_path, toy):
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no modules"):
        import_graph(tmp_path / "empty")
    (toy / "garbled.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        import_graph(toy)
    (toy / "garbled.py").write_text("from .. import outside\n")
    with pytest.raises(ValueError, match="an import from above the package"):
        import_graph(toy)
