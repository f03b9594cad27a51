import ast
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

SEPARATORS = {"&&", "||", ";", "|"}


class FaultEntryError(Exception):
    pass


def repository_root():
    for folder in Path(__file__).resolve().parents:
        if (folder / "pyproject.toml").is_file():
            return folder
    raise FaultEntryError(f"no pyproject.toml above {__file__}")


ROOT = repository_root()


# READERS

def load_faults(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FaultEntryError(f"{path}: {error}") from error
    faults = table.get("fault")
    if not isinstance(faults, list) or not faults or not all(isinstance(fault, dict) for fault in faults):
        raise FaultEntryError(f"{path}: no [[fault]] entries")
    return faults


def defined_tests(path):
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    return {node.name for node in ast.walk(tree)
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test")}


def make_targets(makefile):
    """Targets of the Makefile's rule lines; variable assignments and recipe lines are no rules."""
    targets = set()
    for match in re.finditer(r"^([^\s#:=][^#:=]*?)\s*::?(?!=)", Path(makefile).read_text(), re.M):
        targets.update(match.group(1).split())
    return targets


def commands(fault):
    return [fault[key] for key in ("build", "command") if key in fault]


def after(tokens, word):
    """The arguments that follow each run of word (as the program name) up to a shell separator."""
    found = []
    for index, token in enumerate(tokens):
        if token == word or token.endswith("/" + word):
            for argument in tokens[index + 1:]:
                if argument in SEPARATORS:
                    break
                found.append(argument)
    return found


# CHECKERS

def patch_problems(root, fault):
    if "patch" not in fault:
        return ["no patch"]
    patch = root / fault["patch"]
    if not patch.is_file():
        return [f"patch {fault['patch']} does not exist"]

    problems = []
    text = patch.read_text()
    header = re.split(r"^(?:--- |diff )", text, maxsplit=1, flags=re.M)[0]
    if "deliberate test bug" not in header.lower():
        problems.append(f"{fault['patch']} does not say above its diff that it is a deliberate test bug")
    patched = sorted(set(re.findall(r"^(?:---|\+\+\+) [ab]/(\S+)", text, re.M)))
    if not patched:
        problems.append(f"{fault['patch']} patches no file")
    problems += [f"{fault['patch']} patches {path}, which does not exist" for path in patched
                 if not (root / path).is_file()]

    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        problems.append(f"git apply --check {fault['patch']}: {result.stderr.strip()}")
    return problems


def make_problems(root, fault):
    targets = make_targets(root / "Makefile")
    problems = []
    for command in commands(fault):
        for argument in after(shlex.split(command), "make"):
            if not argument.startswith("-") and "=" not in argument and argument not in targets:
                problems.append(f"{command!r}: {argument} is no target of the Makefile")
    return problems


def selection_problems(root, fault):
    problems = []
    for command in commands(fault):
        arguments = after(shlex.split(command), "pytest")
        paths = [argument.split("::")[0] for argument in arguments
                 if argument.endswith(".py") or ".py::" in argument]
        missing = [path for path in paths if not (root / path).is_file()]
        problems += [f"{command!r}: {path} does not exist" for path in missing]

        expressions = [arguments[index + 1] for index, argument in enumerate(arguments[:-1]) if argument == "-k"]
        if expressions and not paths:
            problems.append(f"{command!r}: -k without a test file")
        if missing or not paths or not expressions:
            continue
        names = set().union(*(defined_tests(root / path) for path in paths))
        for expression in expressions:
            for word in set(re.findall(r"\w+", expression)) - {"and", "or", "not"}:
                if not any(word.lower() in name.lower() for name in names):
                    problems.append(f"{command!r}: -k {word} matches no test function of {', '.join(paths)}")
    return problems


def says_problems(root, fault):
    if "says" not in fault:
        return []
    says = fault["says"]
    node = re.search(r"(\S+\.py)::(\S+)", says)
    if node:
        path, function = node.group(1), node.group(2).split("::")[-1].split("[")[0]
        if not (root / path).is_file():
            return [f"says {says!r}: {path} does not exist"]
        if function not in defined_tests(root / path):
            return [f"says {says!r}: {path} defines no {function}"]
        return []

    sources = sorted((root / "src").rglob("*.py"))
    if not sources:
        return [f"says {says!r}: no .py files under src/"]
    if not any(says in path.read_text() for path in sources):
        return [f"says {says!r}: no source under src/ holds this text"]
    return []


# REAL ENTRIES

FAULTS = load_faults(ROOT / "signoff" / "pecdac8.toml")
CHECKERS = [patch_problems, make_problems, selection_problems, says_problems]


@pytest.mark.parametrize("checker", CHECKERS, ids=lambda checker: checker.__name__)
@pytest.mark.parametrize("fault", FAULTS, ids=[fault.get("name", "unnamed") for fault in FAULTS])
def test_fault_entry(fault, checker):
    assert checker(ROOT, fault) == []


# MADE-UP PROJECT

MAKEFILE = """PYTHON ?= python3
PECDAC = PYTHONPATH=src $(PYTHON) -m pecdac.cli

cells:
\t$(PECDAC) build

array check-ring: cells
\t$(PECDAC) array

.PHONY: cells array check-ring
"""

SOURCE = """def bound(ts, bits):
    return ts / (0.693 * (bits + 1))


def report(findings):
    return f"ring check FAIL: {len(findings)} findings"
"""

TESTS = """def test_hand_settle_bound():
    pass


class TestRing:
    def test_gap_found(self):
        pass
"""

DIFF = """--- a/src/pecdac/relations.py
+++ b/src/pecdac/relations.py
@@ -1,3 +1,3 @@
 def bound(ts, bits):
-    return ts / (0.693 * (bits + 1))
+    return ts / (bits + 1)
""" + " \n"

SETTLE = {"name": "settle", "patch": "tests/faults/settle.patch",
          "command": ".venv/bin/python -m pytest -q -p no:cacheprovider tests/test_sizing.py -k hand_settle_bound",
          "says": "FAILED tests/test_sizing.py::test_hand_settle_bound"}
RING = {"name": "ring", "patch": "tests/faults/settle.patch", "build": "make array", "command": "make check-ring",
        "says": "ring check FAIL"}


@pytest.fixture
def project(tmp_path):
    files = {"Makefile": MAKEFILE, "src/pecdac/relations.py": SOURCE, "tests/test_sizing.py": TESTS,
             "tests/faults/settle.patch": "Deliberate test bug: ln2 dropped.\n\n" + DIFF}
    for relative, text in files.items():
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_text(text)
    return tmp_path


def write_patch(project, text):
    (project / "tests/faults/settle.patch").write_text(text)


@pytest.mark.parametrize("checker", CHECKERS, ids=lambda checker: checker.__name__)
@pytest.mark.parametrize("fault", [SETTLE, RING], ids=["settle", "ring"])
def test_correct_entry_passes(project, fault, checker):
    assert checker(project, fault) == []


# PATCH

def test_missing_patch_fails(project):
    assert patch_problems(project, SETTLE | {"patch": "tests/faults/gone.patch"}) == [
        "patch tests/faults/gone.patch does not exist"]


def test_patch_of_missing_file_fails(project):
    write_patch(project, "Deliberate test bug: ln2 dropped.\n\n" + DIFF.replace("relations.py", "gone.py"))
    problems = patch_problems(project, SETTLE)
    assert problems[0] == "tests/faults/settle.patch patches src/pecdac/gone.py, which does not exist"
    assert problems[1].startswith("git apply --check")


def test_patch_without_deliberate_header_fails(project):
    write_patch(project, "ln2 dropped.\n\n" + DIFF)
    assert patch_problems(project, SETTLE) == [
        "tests/faults/settle.patch does not say above its diff that it is a deliberate test bug"]


def test_deliberate_words_inside_diff_are_no_header(project):
    write_patch(project, DIFF + "+# Deliberate test bug\n")
    assert "deliberate test bug" in patch_problems(project, SETTLE)[0]


def test_patch_that_does_not_apply_fails(project):
    (project / "src/pecdac/relations.py").write_text(SOURCE.replace("0.693", "0.69"))
    problems = patch_problems(project, SETTLE)
    assert len(problems) == 1 and problems[0].startswith("git apply --check tests/faults/settle.patch: error")


# MAKE TARGETS

@pytest.mark.parametrize("build", ["make cels", "make PECDAC", "make cells && make arrays"])
def test_make_target_not_in_makefile_fails(project, build):
    assert make_problems(project, RING | {"build": build}) == [
        f"{build!r}: {build.split()[-1]} is no target of the Makefile"]


def test_variable_setting_is_no_target(project):
    assert make_problems(project, RING | {"build": "make DESIGN=design/other.toml cells"}) == []


# TEST SELECTION

def test_missing_test_file_fails(project):
    command = SETTLE["command"].replace("test_sizing.py", "test_gone.py")
    assert selection_problems(project, SETTLE | {"command": command}) == [
        f"{command!r}: tests/test_gone.py does not exist"]


def test_k_matching_no_test_fails(project):
    command = SETTLE["command"].replace("hand_settle_bound", "hand_settle_bond")
    assert selection_problems(project, SETTLE | {"command": command}) == [
        f"{command!r}: -k hand_settle_bond matches no test function of tests/test_sizing.py"]


def test_k_matches_method_of_test_class(project):
    command = SETTLE["command"].replace("hand_settle_bound", "gap_found")
    assert selection_problems(project, SETTLE | {"command": command}) == []


def test_k_without_test_file_fails(project):
    command = ".venv/bin/python -m pytest -q -k hand_settle_bound"
    assert selection_problems(project, SETTLE | {"command": command}) == [f"{command!r}: -k without a test file"]


# SAYS

def test_says_missing_test_fails(project):
    says = "FAILED tests/test_sizing.py::test_hand_settle_bond"
    assert says_problems(project, SETTLE | {"says": says}) == [
        f"says {says!r}: tests/test_sizing.py defines no test_hand_settle_bond"]


def test_says_missing_test_file_fails(project):
    says = "FAILED tests/test_gone.py::test_hand_settle_bound"
    assert says_problems(project, SETTLE | {"says": says}) == [f"says {says!r}: tests/test_gone.py does not exist"]


def test_says_text_not_in_source_fails(project):
    assert says_problems(project, RING | {"says": "ring check FAILED"}) == [
        "says 'ring check FAILED': no source under src/ holds this text"]


# FAULT TABLE

def test_garbled_toml_fails(tmp_path):
    (tmp_path / "pecdac8.toml").write_text('[[fault]]\nname = "settle\npatch = "tests/faults/settle.patch"\n')
    with pytest.raises(FaultEntryError, match="pecdac8.toml"):
        load_faults(tmp_path / "pecdac8.toml")


def test_missing_toml_fails(tmp_path):
    with pytest.raises(FaultEntryError, match="pecdac8.toml"):
        load_faults(tmp_path / "pecdac8.toml")


def test_table_without_faults_fails(tmp_path):
    (tmp_path / "pecdac8.toml").write_text('[[cell]]\nname = "pecdac8"\n')
    with pytest.raises(FaultEntryError, match="no \\[\\[fault\\]\\] entries"):
        load_faults(tmp_path / "pecdac8.toml")
