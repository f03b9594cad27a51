import ast
from collections import deque
from pathlib import Path

import pytest

CORE = "core"


class ImportCheckError(Exception):
    pass


def repository_root():
    for folder in Path(__file__).resolve().parents:
        if (folder / "pyproject.toml").is_file():
            return folder
    raise ImportCheckError(f"no pyproject.toml above {__file__}")


PACKAGE = repository_root() / "src" / "pecdac"


# MODULES AND EDGES

def collect(root):
    """Modules under root by dotted name, each with its file, whether it is a package, and its subpackage."""
    root = Path(root)
    if not root.is_dir():
        raise ImportCheckError(f"no package folder {root}")
    modules = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        package = parts[-1] == "__init__"
        name = ".".join((root.name,) + (parts[:-1] if package else parts))
        group = parts[0] if len(parts) > 1 else None
        modules[name] = {"path": path, "package": package, "group": group}
    if not modules:
        raise ImportCheckError(f"no .py files under {root}")
    return modules


def resolve(modules, folders, where, base, attribute=None):
    """The module that an import of base (or of attribute from base) loads; None for a folder without code."""
    if attribute is not None:
        submodule = f"{base}.{attribute}"
        if submodule in modules:
            return submodule
        if submodule in folders:
            return None
    if base in modules:
        return base
    if base in folders and attribute is None:
        return None
    named = base if attribute is None else f"{base}.{attribute}"
    raise ImportCheckError(f"{where}: import of {named} finds no module of the package")


def edges(root):
    """Every import of a package module as (importer, imported, line), inside functions and classes as well."""
    root = Path(root)
    modules = collect(root)
    folders = {".".join((root.name,) + path.relative_to(root).parts) for path in root.rglob("*") if path.is_dir()}
    folders.add(root.name)
    found = []
    for name, module in modules.items():
        path = module["path"]
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, ValueError) as error:
            raise ImportCheckError(f"{path}: {error}") from error

        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            where, targets = f"{path}:{node.lineno}", []
            if isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name == root.name or alias.name.startswith(root.name + "."):
                        targets.append(resolve(modules, folders, where, alias.name))
            else:
                if node.level:
                    package = name.split(".") if module["package"] else name.split(".")[:-1]
                    if node.level > len(package):
                        raise ImportCheckError(f"{where}: relative import above {root.name}")
                    base = ".".join(package[:len(package) - node.level + 1] + ([node.module] if node.module else []))
                elif node.module == root.name or node.module.startswith(root.name + "."):
                    base = node.module
                else:
                    continue
                for alias in node.names:
                    targets.append(resolve(modules, folders, where, base, None if alias.name == "*" else alias.name))
            for target in targets:
                # A module naming itself, as an __init__ taking a name from its own package, is no edge.
                if target is not None and target != name:
                    found.append((name, target, node.lineno))
    return modules, found


# RULES

def core_problems(root):
    modules, found = edges(root)
    blocks = {module["group"] for module in modules.values()} - {None, CORE}
    return [f"{source}, line {line}: imports {target} of block {modules[target]['group']}"
            for source, target, line in found
            if modules[source]["group"] == CORE and modules[target]["group"] in blocks]


def block_problems(root):
    modules, found = edges(root)
    blocks = {module["group"] for module in modules.values()} - {None, CORE}
    problems = []
    for source, target, line in found:
        source_block, target_block = modules[source]["group"], modules[target]["group"]
        if source_block in blocks and target_block in blocks and source_block != target_block:
            problems.append(f"{source}, line {line}: imports {target} of block {target_block}")
    return problems


def reachable(graph, start):
    seen, stack = set(), [start]
    while stack:
        for target in graph[stack.pop()]:
            if target not in seen:
                seen.add(target)
                stack.append(target)
    return seen


def shortest_cycle(graph, start):
    queue, seen = deque([[start]]), set()
    while queue:
        path = queue.popleft()
        for target in sorted(graph[path[-1]]):
            if target == start:
                return path + [start]
            if target not in seen:
                seen.add(target)
                queue.append(path + [target])
    return None


def loop_problems(root):
    """One line a loop: its modules in name order, then the shortest cycle through the first of them."""
    modules, found = edges(root)
    graph = {name: set() for name in modules}
    for source, target, _ in found:
        graph[source].add(target)
    reach = {name: reachable(graph, name) for name in graph}

    loops = []
    for name in sorted(graph):
        if name in reach[name] and not any(name in loop for loop in loops):
            loops.append(sorted(other for other in reach[name] if name in reach[other]))
    return [f"loop of {len(loop)} modules: {', '.join(loop)}; for one, "
            + " -> ".join(shortest_cycle(graph, loop[0])) for loop in loops]


# REAL PACKAGE

def test_core_imports_no_block():
    problems = core_problems(PACKAGE)
    assert not problems, "\n".join(problems)


def test_no_block_imports_another_block():
    problems = block_problems(PACKAGE)
    assert not problems, "\n".join(problems)


def test_no_import_loop():
    problems = loop_problems(PACKAGE)
    assert not problems, "\n".join(problems)


# PLANTED PACKAGES

def plant(tmp_path, files):
    """A package pecdac under tmp_path from {relative path: text}, with an __init__.py in every folder of a module."""
    root = tmp_path / "pecdac"
    root.mkdir()
    (root / "__init__.py").touch()
    for relative, text in files.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        if path.suffix == ".py":
            for folder in path.relative_to(root).parents:
                (root / folder / "__init__.py").touch()
    return root


def test_three_module_loop_through_function_import_fails(tmp_path):
    root = plant(tmp_path, {
        "a.py": "from pecdac import b\n",
        "b.py": "import pecdac.c\n",
        "c.py": "def build():\n    from . import a\n    return a\n",
    })
    assert loop_problems(root) == ["loop of 3 modules: pecdac.a, pecdac.b, pecdac.c; for one, "
                                   "pecdac.a -> pecdac.b -> pecdac.c -> pecdac.a"]


def test_direct_loop_of_names_fails(tmp_path):
    root = plant(tmp_path, {
        "core/a.py": "from .b import LIMIT\nGAIN = 2\n",
        "core/b.py": "LIMIT = 1\n\n\nclass Table:\n    from .a import GAIN\n",
    })
    assert loop_problems(root) == ["loop of 2 modules: pecdac.core.a, pecdac.core.b; for one, "
                                   "pecdac.core.a -> pecdac.core.b -> pecdac.core.a"]


def test_core_importing_block_fails(tmp_path):
    root = plant(tmp_path, {
        "core/models.py": "def read():\n    from ..pecdac8 import cells\n",
        "pecdac8/cells.py": "",
    })
    assert core_problems(root) == ["pecdac.core.models, line 2: imports pecdac.pecdac8.cells of block pecdac8"]


def test_block_importing_other_block_fails(tmp_path):
    root = plant(tmp_path, {
        "pecdac8/cells.py": "from pecdac.trimdac5.cells import Device\n",
        "trimdac5/cells.py": "class Device:\n    pass\n",
    })
    assert block_problems(root) == [
        "pecdac.pecdac8.cells, line 1: imports pecdac.trimdac5.cells of block trimdac5"]


def test_block_importing_core_passes(tmp_path):
    root = plant(tmp_path, {
        "core/models.py": "",
        "pecdac8/cells.py": "from ..core import models\nimport pecdac.core.models\n",
    })
    assert (core_problems(root), block_problems(root), loop_problems(root)) == ([], [], [])


def test_top_module_importing_core_and_blocks_passes(tmp_path):
    root = plant(tmp_path, {
        "cli.py": "import os\nimport pecdac_tools\nfrom pecdac.core import models\n"
                  "from pecdac.pecdac8 import cells\nfrom .trimdac5 import cells as trim_cells\n",
        "core/models.py": "",
        "pecdac8/cells.py": "from pecdac.core.models import *\n",
        "trimdac5/cells.py": "from ..core import models\n",
    })
    assert (core_problems(root), block_problems(root), loop_problems(root)) == ([], [], [])


def test_name_from_sibling_passes(tmp_path):
    root = plant(tmp_path, {"core/a.py": "from .b import LIMIT\n", "core/b.py": "LIMIT = 1\n"})
    assert loop_problems(root) == []


# EDGES

def test_data_folder_is_no_block_and_no_edge(tmp_path):
    root = plant(tmp_path, {"core/a.py": "from pecdac import templates\n", "templates/cell.spice.j2": ""})
    assert edges(root)[1] == []
    assert {module["group"] for module in collect(root).values()} == {None, "core"}


def test_name_is_edge_to_module_holding_it(tmp_path):
    root = plant(tmp_path, {
        "core/__init__.py": "LIMIT = 1\n",
        "core/a.py": "from pecdac.core import LIMIT, b\n",
        "core/b.py": "",
    })
    assert edges(root)[1] == [("pecdac.core.a", "pecdac.core", 1), ("pecdac.core.a", "pecdac.core.b", 1)]


def test_parent_packages_are_no_edges(tmp_path):
    root = plant(tmp_path, {"cli.py": "import pecdac.core.models\n", "core/models.py": ""})
    assert edges(root)[1] == [("pecdac.cli", "pecdac.core.models", 1)]


def test_relative_import_two_levels_up(tmp_path):
    root = plant(tmp_path, {"cli.py": "", "pecdac8/sub/deep.py": "from .. import cells\nfrom ...cli import main\n",
                            "pecdac8/cells.py": ""})
    assert edges(root)[1] == [("pecdac.pecdac8.sub.deep", "pecdac.pecdac8.cells", 1),
                              ("pecdac.pecdac8.sub.deep", "pecdac.cli", 2)]


# GARBLED INPUT

def test_syntax_error_fails(tmp_path):
    root = plant(tmp_path, {"a.py": "from . import b\n", "b.py": "def broken(:\n"})
    with pytest.raises(ImportCheckError, match="b.py"):
        loop_problems(root)


def test_missing_root_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no package folder"):
        loop_problems(tmp_path / "pecdac")


def test_import_of_missing_module_fails(tmp_path):
    root = plant(tmp_path, {"a.py": "from .units import LIMIT\n", "core/other.py": ""})
    with pytest.raises(ImportCheckError, match="a.py:1: import of pecdac.units.LIMIT finds no module"):
        edges(root)


def test_relative_import_above_root_fails(tmp_path):
    root = plant(tmp_path, {"a.py": "from .. import other\n"})
    with pytest.raises(ImportCheckError, match="above pecdac"):
        edges(root)
