"""Every user error of the pecdac command ends in one line on stderr and exit status 2."""

import json
import os
import re
from collections import namedtuple
from pathlib import Path

import pytest

import case_arrays
import case_gds
from case_cli import user_error
from pecdac import cli
from pecdac.core import bootsw_bench, jsonfile, kit, models, runner, spec
from pecdac.pecdac8 import array, characterise, commands, crosscheck, pitch, rcstudy, steps
from pecdac.pecdac8 import design as design_file

REPO = Path(__file__).parents[2]
DESIGN = REPO / "design" / "pecdac8.toml"
CASES = Path(__file__).parents[1] / "cases"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"


def design_without(tmp_path, text):
    original = DESIGN.read_text()
    assert text in original
    path = tmp_path / "design.toml"
    path.write_text(original.replace(text, "", 1))
    return path


def layout(tmp_path, design=DESIGN):
    return ["layout", "--design", design, "--build", tmp_path / "build"]


# The inputs of the stages in the order that they are made, by their place under tmp_path
CHARS = [f"char/{kind}.json" for kind in ("units", "mismatch", "tg", "nvt", "inverter", "bootsw")]
BOOTSW_GDS = "layout/pecdac8_bootsw.gds"
BOOTSW_SPICE = "extracted/pecdac8_bootsw.spice"
ARRAY_GDS = f"layout/{array.CELL}.gds"
ARRAY_SPICE = f"extracted/{array.CELL}.spice"
RC_SPICE = f"rc/{array.CELL}.spice"
SIDE = '{"unit": {"side": 2.0}}\n'
MEASURED = {"unit_side": 2.0, "pitch_x": 5.12, "pitch_y": 3.745}
INPUTS = {"design.toml": None, BOOTSW_GDS: "not a stream\n", BOOTSW_SPICE: "* extracted\n",
          **{name: "{}\n" for name in CHARS}, "unit.json": SIDE, "array_pitch.json": json.dumps(MEASURED),
          ARRAY_GDS: "not a stream\n", ARRAY_SPICE: "* extracted\n", "sizing.json": "{}\n",
          RC_SPICE: "* extracted with resistance\nRw0 vss vss__1 0.1\n"}
EPOCH = 1_000_000_000


def stamp(path, seconds):
    os.utime(path, (seconds, seconds))


def inputs(tmp_path, design=DESIGN, texts=None):
    """Every input of the stages under tmp_path, each newer than the one before it in INPUTS."""
    texts = {**INPUTS, "design.toml": Path(design).read_text(), **(texts or {})}
    files = {}
    for index, (name, text) in enumerate(texts.items()):
        files[name] = tmp_path / name
        files[name].parent.mkdir(parents=True, exist_ok=True)
        files[name].write_text(text)
        stamp(files[name], EPOCH + 10 * index)
    return files


def unit_argv(tmp_path, files):
    return ["unit", "--design", files["design.toml"], "--char", tmp_path / "char", "--extracted", files[BOOTSW_SPICE],
            "--out", tmp_path / "made" / "unit.json"]


def size_argv(tmp_path, files):
    return ["size", "--design", files["design.toml"], "--char", tmp_path / "char", "--extracted", files[BOOTSW_SPICE],
            "--unit", files["unit.json"], "--array", files[ARRAY_SPICE], "--layout", files[ARRAY_GDS],
            "--out", tmp_path / "made" / "sizing.json", "--doc", tmp_path / "made" / "sizing.md",
            "--build", tmp_path / "build"]


def check_sizing_argv(tmp_path, files):
    """The check's arguments, with the whole block drawn after the sizing and extracted after that."""
    newest = max(path.stat().st_mtime for path in files.values())
    for index, name in enumerate(("block.gds", "block.spice"), start=1):
        (tmp_path / name).write_text(name)
        stamp(tmp_path / name, newest + 10 * index)
    return ["check-sizing", "--design", files["design.toml"], "--extracted", files[BOOTSW_SPICE],
            "--bootsw-layout", files[BOOTSW_GDS], "--unit", files["unit.json"], "--array", files[ARRAY_SPICE],
            "--layout", files[ARRAY_GDS], "--sizing", files["sizing.json"], "--char", tmp_path / "char",
            "--build", tmp_path / "build", "--pending", tmp_path / "pending", "--block", tmp_path / "block.spice",
            "--block-layout", tmp_path / "block.gds"]


def block_report(failing):
    rows = [{"bit": 0, "device": "p", "corner": "ss_cold", "net": "bp0", "load_ff": 50.0, "added_ff": 5.0,
             "tau_ns": 2.2, "block_tau_ns": 2.42}]
    return {"array": "a", "block": "b", "bound_ns": 3.2, "target_ns": 2.3, "rows": rows,
            "worst": {"bit": 0, "device": "p", "tau_ns": 2.42},
            "failures": ["over the bound"] if "block:loads" in failing else []}


def pitch_argv(tmp_path, files):
    return ["pitch", "--design", files["design.toml"], "--unit", files["unit.json"], "--char", tmp_path / "char",
            "--out", tmp_path / "made" / "p.json", "--doc", tmp_path / "made" / "p.md", "--build", tmp_path / "build",
            "--netlist", tmp_path / "netlist"]


def array_argv(tmp_path, files):
    return ["array", "--design", files["design.toml"], "--unit", files["unit.json"], "--char", tmp_path / "char",
            "--pitch", files["array_pitch.json"], "--build", tmp_path / "build", "--netlist", tmp_path / "netlist"]


def weights_argv(tmp_path, files):
    return ["weights", "--design", files["design.toml"], "--extracted", files[ARRAY_SPICE], "--layout",
            files[ARRAY_GDS], "--units", files["char/units.json"], "--unit", files["unit.json"],
            "--out", tmp_path / "made" / "w.json", "--doc", tmp_path / "made" / "w.md", "--build", tmp_path / "build"]


def rc_study_argv(tmp_path, files):
    return ["rc-study", "--design", files["design.toml"], "--rc", files[RC_SPICE], "--array", files[ARRAY_SPICE],
            "--layout", files[ARRAY_GDS], "--char", tmp_path / "char", "--sizing", files["sizing.json"],
            "--out", tmp_path / "made" / "rc.json", "--build", tmp_path / "build"]


def check_ring_argv(tmp_path, files):
    return ["check-ring", "--design", files["design.toml"], "--gds", files[ARRAY_GDS], "--unit", files["unit.json"]]


# DESIGN FILE

def test_garbled_design_names_file(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text('block = = "pecdac8"\n')
    line = user_error(capsys, layout(tmp_path, path))
    assert str(path) in line and "line 1" in line


def test_missing_design_names_file(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    line = user_error(capsys, layout(tmp_path, path))
    assert str(path) in line


def test_missing_design_key_names_key(tmp_path, capsys):
    path = design_without(tmp_path, "switch_w = 2.0\n")
    line = user_error(capsys, layout(tmp_path, path))
    assert "bootsw.switch_w" in line and "missing" in line
    assert "None" not in line


def test_design_without_bootsw_section(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text('block = "pecdac8"\n')
    assert "[bootsw]" in user_error(capsys, layout(tmp_path, path))


def test_design_without_limits(tmp_path, capsys):
    path = design_without(tmp_path, 'limits = "signoff/pecdac8.limits.toml"\n')
    line = user_error(capsys, ["check-bootsw", "--design", path, "--build", tmp_path / "build"])
    assert "names no limits file" in line and str(path) in line


def test_check_bootsw_needs_every_corner(tmp_path, capsys):
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname = "ff_cold"')
    limits = tmp_path / "short.limits.toml"
    limits.write_text(text[:start] + text[text.index("[[", start + 1):])
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('limits = "signoff/pecdac8.limits.toml"', f'limits = "{limits}"'))
    line = user_error(capsys, ["check-bootsw", "--design", path, "--build", tmp_path / "build"])
    assert f"{limits} has no corner ff_cold" in line


# CHARACTERISATION AND SIZING

def test_size_without_characterisation(tmp_path, capsys):
    argv = size_argv(tmp_path, inputs(tmp_path)) + ["--char", tmp_path / "absent"]
    line = user_error(capsys, argv)
    assert str(tmp_path / "absent" / "units.json") in line and "pecdac characterise" in line


def test_size_with_garbled_table(tmp_path, capsys):
    files = inputs(tmp_path, texts={"char/tg.json": '{"corners": \n'})
    line = user_error(capsys, size_argv(tmp_path, files))
    assert str(files["char/tg.json"]) in line


def test_size_with_table_lacking_keys(tmp_path, capsys):
    line = user_error(capsys, size_argv(tmp_path, inputs(tmp_path)))
    assert str(tmp_path / "char") in line and "not as characterise writes it" in line


def test_size_on_unusable_extracted_array(tmp_path, capsys):
    files = inputs(tmp_path, CASES / "sizing_design.toml", {name: (CASES / name).read_text() for name in CHARS})
    line = user_error(capsys, size_argv(tmp_path, files))
    assert "the extracted array does not hold the chosen 2 um unit" in line and str(files[ARRAY_SPICE]) in line


def test_unit_writes_chosen_side(tmp_path, capsys):
    files = inputs(tmp_path, CASES / "sizing_design.toml", {name: (CASES / name).read_text() for name in CHARS})
    assert cli.main([str(word) for word in unit_argv(tmp_path, files)]) == 0
    assert json.loads((tmp_path / "made" / "unit.json").read_text())["unit"]["side"] == 2.0
    assert "unit 2 x 2 um" in capsys.readouterr().out


def with_ss_cold(tables):
    """The case tables with their ss_hot entries also standing for ss_cold, where the sizing runs its steps."""
    for holder in (tables["units"]["corners"], tables["inverter"]["corners"], tables["tg"]["corners"],
                   tables["nvt"]["corners"], tables["bootsw"]["on"], tables["bootsw"]["off"]):
        holder["ss_cold"] = holder["ss_hot"]
    return tables


@pytest.fixture
def sizing_run(tmp_path, monkeypatch):
    """pecdac size on the case tables and a case array, with the step run and the rc record stood in for."""
    design = CASES / "sizing_design.toml"
    text = design.read_text().replace('block = "pecdac8"', f'block = "pecdac8"\nlimits = "{LIMITS.as_posix()}"')
    files = inputs(tmp_path, written(tmp_path, "with_limits.toml", text),
                   {name: (CASES / name).read_text() for name in CHARS})
    tables = with_ss_cold(characterise.load(CASES / "char"))
    monkeypatch.setattr(commands.characterise, "load", lambda folder: tables)
    monkeypatch.setattr(commands.weights, "capacitances", lambda *arguments: case_arrays.table({}))
    calls = {}

    def run_steps(extracted, cell, bits, widths, length, top_ff, corner, chosen, residue_ns, name, root=None):
        calls.update(chosen=list(chosen), widths=widths, corner=corner.name, residue_ns=residue_ns)
        found = [{"bit": step["bit"], "edge": step["edge"], "settle_ns": 5.0, "residue_lsb": 0.001, "step_lsb": 1.0,
                  "side_settle_ns": 5.0, "side_step_v": 0.1} for step in steps.sequence(bits, chosen)]
        return {"run": name, "corner": corner.name, "window_ns": 40, "residue_ns": residue_ns, "top_ff": top_ff,
                "steps": found}

    monkeypatch.setattr(commands.steps, "run", run_steps)

    def record(widths):
        monkeypatch.setattr(commands.rcstudy, "read", lambda path: {
            "generator": rcstudy.GENERATOR, "corner": "ss_cold", "resistors": 1, "widths": widths,
            "runs": {"c": "c", "rc": "rc"}, "edges": {}, "largest_change": 0.0, "limit": 0.02, "parasitics": "c"})

    def run(widths=None):
        record(widths or {})
        assert cli.main([str(word) for word in size_argv(tmp_path, files)]) == 0
        return json.loads((tmp_path / "made" / "sizing.json").read_text()), calls

    return run


def test_size_steps_every_bit_at_ss_cold(sizing_run):
    result, calls = sizing_run()
    assert (calls["chosen"], calls["corner"], calls["residue_ns"]) == (list(range(8)), "ss_cold", 20)
    assert [row["bit"] for row in result["steps"]["rows"]] == list(range(7, -1, -1))
    assert calls["widths"][7] == {"p": result["inverters"][0]["p"]["w"], "n": result["inverters"][0]["n"]["w"]}


def test_size_compares_the_rc_record_with_its_widths(sizing_run):
    result, calls = sizing_run()
    assert result["rc_study"]["same_widths"] is False
    widths = {str(bit): pair for bit, pair in sorted(calls["widths"].items())}
    assert sizing_run(widths)[0]["rc_study"]["same_widths"] is True


def test_design_without_sizing_key(tmp_path, capsys):
    path = design_without(tmp_path, "margin = 1.4")
    line = user_error(capsys, size_argv(tmp_path, inputs(tmp_path, path)))
    assert "sizing.margin" in line and "missing" in line


def crosscheck_report(failing):
    edges = {edge: {"device": "pfet", "w": 1.0, "predicted": 1e-9, "measured": 1e-9, "settle_ns": 5.0,
                    "deviation": 0.0, "failures": ["late"] if f"msb:{edge}" in failing else []}
             for edge in ("rise", "fall")}
    settle = {edge: {"settle_ns": 5.0, "limit_ns": 6.0, "step_lsb": 64.0,
                     "failures": ["late"] if f"settle:{edge}" in failing else []} for edge in ("rise", "fall")}
    return {"inputs": {"sizing": "s", "char": "c", "extracted": "e", "array": "a"},
            "msb": {"bit": 7, "corner": "ss_cold", "run": "r", "net": "bp7", "extra_ff": 10.0,
                    "load": {"load_ff": 500.0}, "band_v": 1e-3, "tolerance": 0.2, "target_ns": 1.0, "edges": edges,
                    "settle": settle},
            "load": {"corner": "tt", "run": "r", "unit_ff": 10.0, "extra_ff": 10.0, "tolerance": 0.01, "nets": [],
                     "failures": ["large"] if "load:tt" in failing else []},
            "ron": {}, "noise": {}}


@pytest.mark.parametrize("failing, listed, status, word", [
    (["msb:fall"], "crosscheck:msb:fall  slower\n", 0, "MISS msb:fall"),
    (["msb:rise"], "crosscheck:msb:fall  slower\n", 1, "FAIL msb:rise"),
    ([], "crosscheck:msb:fall  slower\n", 1, "remove the row"),
    ([], "", 0, "sizing cross-checks PASS"),
    (["settle:rise"], "crosscheck:settle:rise  slower\n", 0, "MISS settle:rise"),
    (["load:tt"], "", 1, "FAIL load:tt"),
    (["block:loads"], "", 1, "FAIL block:loads"),
], ids=["listed", "unlisted", "stale", "clean", "settle_listed", "load_unlisted", "block_unlisted"])
def test_check_sizing_status(tmp_path, capsys, monkeypatch, failing, listed, status, word):
    monkeypatch.setattr(crosscheck, "check", lambda *arguments, **options: crosscheck_report(failing))
    monkeypatch.setattr(crosscheck, "block_loads", lambda *arguments, **options: block_report(failing))
    monkeypatch.setattr(jsonfile, "read", lambda *arguments, **options: {})
    (tmp_path / "pending").write_text(listed)
    argv = check_sizing_argv(tmp_path, inputs(tmp_path))
    assert cli.main([str(part) for part in argv]) == status
    assert word in capsys.readouterr().out


@pytest.mark.parametrize("stale, source", [("block.spice", "block.gds"), ("block.gds", "sizing.json")])
def test_check_sizing_refuses_a_stale_block(tmp_path, capsys, monkeypatch, stale, source):
    monkeypatch.setattr(crosscheck, "check", lambda *arguments, **options: pytest.fail("ran on a stale block"))
    files = inputs(tmp_path)
    argv = check_sizing_argv(tmp_path, files)
    paths = {"block.spice": tmp_path / "block.spice", "block.gds": tmp_path / "block.gds",
             "sizing.json": files["sizing.json"]}
    stamp(paths[stale], paths[source].stat().st_mtime - 1)
    line = user_error(capsys, argv)
    assert line.startswith(f"pecdac: {paths[stale]} is older than {paths[source]}")


def test_characterise_without_extraction(tmp_path, capsys):
    files = inputs(tmp_path)
    line = user_error(capsys, ["characterise", "--design", files["design.toml"], "--extracted",
                               tmp_path / "absent.spice", "--layout", files[BOOTSW_GDS], "--build", tmp_path / "build",
                               "--out", tmp_path / "made"])
    assert str(tmp_path / "absent.spice") in line and "signoff extract" in line


# ARRAY

@pytest.fixture
def no_magic(monkeypatch):
    """Calls of array.draw and pitch.study, which would run Magic. The drawing writes one met2 box inside its
    boundary."""
    calls = []

    def draw(*arguments, **options):
        calls.append(("draw", arguments))
        case_gds.write(arguments[5], array.CELL, {case_gds.MET2: [(0.0, 0.0, 1.0, 1.0)]}, (0.0, 0.0, 1.0, 1.0))

    monkeypatch.setattr(array, "draw", draw)
    monkeypatch.setattr(pitch, "study", lambda *arguments, **options: calls.append(("study", arguments)))
    return calls


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def design_at(tmp_path, **pitches):
    text = DESIGN.read_text()
    for axis, value in pitches.items():
        text, count = re.subn(rf"^{axis} = \S+", f"{axis} = {value}", text, count=1, flags=re.M)
        assert count == 1, axis
    return written(tmp_path, "design.toml", text)


def array_with(tmp_path, design=DESIGN, unit=SIDE, study=json.dumps(MEASURED)):
    return array_argv(tmp_path, inputs(tmp_path, design, {"unit.json": unit, "array_pitch.json": study}))


def pitch_with(tmp_path, unit=SIDE):
    return pitch_argv(tmp_path, inputs(tmp_path, texts={"unit.json": unit}))


@pytest.mark.parametrize("argv", [array_with, pitch_with])
def test_missing_unit_names_file(tmp_path, capsys, no_magic, argv):
    path = tmp_path / "absent.json"
    line = user_error(capsys, argv(tmp_path) + ["--unit", path])
    assert str(path) in line and "missing" in line
    assert no_magic == []


@pytest.mark.parametrize("text, words", [
    ('{"unit": {"side": 2.0', "Expecting ',' delimiter"),
    ('{"unit": {"area": 4.0}}', "gives no unit side (KeyError"),
    ('{"unit": [2.0]}', "gives no unit side (TypeError"),
    ('{"unit": {"side": 0}}', "unit side 0 is not a positive number"),
    ('{"unit": {"side": -2.0}}', "unit side -2.0 is not a positive number"),
    ('{"unit": {"side": true}}', "unit side True is not a positive number"),
], ids=["garbled", "missing_key", "not_an_object", "zero", "negative", "bool"])
@pytest.mark.parametrize("argv", [array_with, pitch_with])
def test_unusable_unit_names_file(tmp_path, capsys, no_magic, argv, text, words):
    line = user_error(capsys, argv(tmp_path, unit=text))
    assert str(tmp_path / "unit.json") in line and words in line
    assert no_magic == []


def test_least_positive_unit_side_read(tmp_path):
    assert commands.unit_side(written(tmp_path, "unit.json", '{"unit": {"side": 0.005}}')) == 0.005


@pytest.mark.parametrize("pitches, axis", [
    ({"pitch_x": 5.115, "pitch_y": 3.745}, "pitch_x"),
    ({"pitch_x": 5.12, "pitch_y": 3.74}, "pitch_y"),
], ids=["x_under", "y_under"])
def test_array_refuses_pitch_under_measured(tmp_path, capsys, no_magic, pitches, axis):
    line = user_error(capsys, array_with(tmp_path, design=design_at(tmp_path, **pitches)))
    assert f"array.{axis} = {pitches[axis]} um is under the measured pitch of {MEASURED[axis]} um" in line
    assert no_magic == []


def test_array_refuses_study_of_other_unit(tmp_path, capsys, no_magic):
    line = user_error(capsys, array_with(tmp_path, study=json.dumps(dict(MEASURED, unit_side=2.5))))
    assert "made for a 2.5 um unit, the sizing chose 2.0 um" in line
    assert no_magic == []


def test_array_without_study_names_file(tmp_path, capsys, no_magic):
    path = tmp_path / "absent_pitch.json"
    line = user_error(capsys, array_with(tmp_path) + ["--pitch", path])
    assert str(path) in line and "missing" in line
    assert no_magic == []


@pytest.mark.parametrize("pitches", [{"pitch_x": 5.12, "pitch_y": 3.745}, {}], ids=["equal", "design_file"])
def test_array_takes_pitch_not_under_measured(tmp_path, capsys, no_magic, pitches):
    design = design_at(tmp_path, **pitches)
    assert cli.main([str(word) for word in array_with(tmp_path, design=design)]) == 0
    [(name, arguments)] = no_magic
    settings = design_file.load(design).array
    assert name == "draw" and arguments[1:4] == (2.0, settings["pitch_x"], settings["pitch_y"])
    assert (tmp_path / "netlist" / f"{array.CELL}.spice").is_file()
    assert f"wrote {tmp_path / 'build' / 'layout' / array.CELL}.gds" in capsys.readouterr().out


def test_check_ring_without_gds_names_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    line = user_error(capsys, check_ring_argv(tmp_path, inputs(tmp_path)) + ["--gds", path])
    assert f"{path} is missing" in line


def test_check_ring_garbled_gds_names_file(tmp_path, capsys):
    files = inputs(tmp_path)
    assert str(files[ARRAY_GDS]) in user_error(capsys, check_ring_argv(tmp_path, files))


# STALE INPUTS

CHAR_PAIRS = [(name, ["design.toml", BOOTSW_SPICE]) for name in CHARS]
ARRAY_PAIRS = [(ARRAY_SPICE, [ARRAY_GDS]), (ARRAY_GDS, ["design.toml", "unit.json"])]
UNIT_PAIRS = [("unit.json", ["design.toml"] + CHARS)]

# A stage's command, the inputs that it checks as (product, sources), the texts that stop it after the check, and
# the words of that later line
Stage = namedtuple("Stage", "argv pairs texts words")
STAGES = {
    "unit": Stage(unit_argv, CHAR_PAIRS, {}, "not as characterise writes it"),
    "size": Stage(size_argv, CHAR_PAIRS + ARRAY_PAIRS + [("unit.json", CHARS)], {}, "not as characterise writes it"),
    "check-sizing": Stage(check_sizing_argv, CHAR_PAIRS + ARRAY_PAIRS + [
        ("sizing.json", ["design.toml", ARRAY_SPICE] + CHARS), (BOOTSW_SPICE, [BOOTSW_GDS, "design.toml"])],
        {}, "sizing has no unit.side"),
    "pitch": Stage(pitch_argv, UNIT_PAIRS, {"unit.json": '{"unit": {"side": 0}}'},
                   "unit side 0 is not a positive number"),
    "array": Stage(array_argv, UNIT_PAIRS + [("array_pitch.json", ["unit.json"])],
                   {"array_pitch.json": json.dumps(dict(MEASURED, unit_side=2.5))}, "made for a 2.5 um unit"),
    "weights": Stage(weights_argv, ARRAY_PAIRS + [("char/units.json", ["design.toml"])], {}, "has no corner tt"),
    "check-ring": Stage(check_ring_argv, [(ARRAY_GDS, ["design.toml", "unit.json"])], {}, "is not a readable GDS"),
    "rc-study": Stage(rc_study_argv, [(RC_SPICE, [ARRAY_GDS]), ("sizing.json", [ARRAY_SPICE])], {},
                      "is not as pecdac writes or reads it"),
}
REMEDIES = {**{name: "run pecdac characterise again" for name in CHARS}, "unit.json": "run pecdac unit again",
            "array_pitch.json": "run pecdac pitch again", ARRAY_GDS: "run pecdac array again",
            ARRAY_SPICE: "run signoff extract again", BOOTSW_SPICE: "run signoff extract again",
            "sizing.json": "run pecdac size again", RC_SPICE: "run make rc-study again"}
PAIRS = [(name, product, source) for name, stage in STAGES.items()
         for product, sources in stage.pairs for source in sources]
CHECKED = [(name, path) for name, stage in STAGES.items()
           for path in dict.fromkeys(path for product, sources in stage.pairs for path in [product] + sources)]


def made_from(pairs, source, product):
    """source and every input that pairs make from it, directly or not, other than through product."""
    found = {source}
    for made, sources in pairs:
        if made != product and source in sources:
            found |= made_from(pairs, made, product)
    return found


def staged(tmp_path, stage):
    """The inputs of a stage under tmp_path, each newer than those it is made from, and its command."""
    files = inputs(tmp_path, texts=STAGES[stage].texts)
    return files, STAGES[stage].argv(tmp_path, files)


def past_freshness(line, stage):
    assert STAGES[stage].words in line
    assert "older than" not in line and "missing" not in line


@pytest.mark.parametrize("stage, product, source", PAIRS, ids=["-".join(pair) for pair in PAIRS])
def test_stale_product_refused(tmp_path, capsys, no_magic, stage, product, source):
    files, argv = staged(tmp_path, stage)

    # The source and all made from it but the product move to a second after the product, in their order, so that
    # the product is the one input older than a source.
    shift = files[product].stat().st_mtime + 1 - files[source].stat().st_mtime
    for name in made_from(STAGES[stage].pairs, source, product):
        stamp(files[name], files[name].stat().st_mtime + shift)

    line = user_error(capsys, argv)
    assert line == (f"pecdac: {files[product]} is older than {files[source]}, which it was made from; "
                    f"{REMEDIES[product]}")
    assert no_magic == []


@pytest.mark.parametrize("stage", STAGES)
def test_newer_products_taken(tmp_path, capsys, no_magic, stage):
    _, argv = staged(tmp_path, stage)
    past_freshness(user_error(capsys, argv), stage)


@pytest.mark.parametrize("stage", STAGES)
def test_products_as_old_as_sources_taken(tmp_path, capsys, no_magic, stage):
    files, argv = staged(tmp_path, stage)
    for path in files.values():
        stamp(path, EPOCH)
    past_freshness(user_error(capsys, argv), stage)


@pytest.mark.parametrize("stage, name", CHECKED, ids=["-".join(pair) for pair in CHECKED])
def test_missing_input_named(tmp_path, capsys, no_magic, stage, name):
    files, argv = staged(tmp_path, stage)
    files[name].unlink()
    assert f"{files[name]} is missing" in user_error(capsys, argv)
    assert no_magic == []


# THE WHOLE BLOCK
# pecdac block checks the boost cell's stream at a fixed path, so each test points that path into tmp_path.

@pytest.fixture
def block_inputs(tmp_path, monkeypatch):
    files = inputs(tmp_path)
    assert files[BOOTSW_GDS] == tmp_path / "layout" / "pecdac8_bootsw.gds"
    argv = ["block", "--design", files["design.toml"], "--sizing", files["sizing.json"], "--array-layout",
            files[ARRAY_GDS], "--netlist", tmp_path / "made" / "netlist", "--build", tmp_path]
    return files, argv


def block_refused(capsys, tmp_path, argv):
    line = user_error(capsys, argv)
    assert not (tmp_path / "made").exists()
    return line


def test_block_without_sizing(tmp_path, capsys, block_inputs):
    files, argv = block_inputs
    files["sizing.json"].unlink()
    line = block_refused(capsys, tmp_path, argv)
    assert line == f"pecdac: {files['sizing.json']} is missing; run pecdac size again"


@pytest.mark.parametrize("source", ["design.toml", ARRAY_GDS])
def test_block_with_sizing_older_than_its_source(tmp_path, capsys, block_inputs, source):
    files, argv = block_inputs
    stamp(files[source], files["sizing.json"].stat().st_mtime + 1)
    line = block_refused(capsys, tmp_path, argv)
    assert line == (f"pecdac: {files['sizing.json']} is older than {files[source]}, which it was made from; "
                    "run pecdac size again")


def test_block_with_boost_cell_older_than_design(tmp_path, capsys, block_inputs):
    files, argv = block_inputs
    stamp(files["design.toml"], files[BOOTSW_GDS].stat().st_mtime + 1)
    for name in ("sizing.json", ARRAY_GDS):
        stamp(files[name], files[BOOTSW_GDS].stat().st_mtime + 2)
    line = block_refused(capsys, tmp_path, argv)
    assert line == (f"pecdac: {files[BOOTSW_GDS]} is older than {files['design.toml']}, which it was made from; "
                    "run pecdac build again")


@pytest.mark.parametrize("text, words", [('{"inverters": \n', "Expecting value: line 2 column 1"),
                                         ("{}\n", "is not as pecdac size writes it (KeyError"),
                                         (json.dumps({"inverters": [], "drivers": [], "gating": {},
                                                      "settings": {"bits": 8}}), "does not size every one of 8 bits")],
                         ids=["cut", "empty", "no bits"])
def test_block_with_unusable_sizing(tmp_path, capsys, block_inputs, text, words):
    files, argv = block_inputs
    files["sizing.json"].write_text(text)
    stamp(files["sizing.json"], EPOCH + 1000)
    line = block_refused(capsys, tmp_path, argv)
    assert str(files["sizing.json"]) in line and words in line


# LIMITS FILE

def test_garbled_limits_names_file(tmp_path, capsys):
    path = tmp_path / "garbled.limits.toml"
    path.write_text(LIMITS.read_text().replace("vdd = 1.14", "vdd = = 1.14", 1))
    assert str(path) in user_error(capsys, ["corners", path])


def test_missing_limits_names_file(tmp_path, capsys):
    path = tmp_path / "absent.limits.toml"
    assert str(path) in user_error(capsys, ["corners", path])


# TOOLS AND KIT

def test_magic_not_on_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    line = user_error(capsys, layout(tmp_path))
    assert "magic" in line and "PATH" in line


def test_pdk_root_unset(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = user_error(capsys, layout(tmp_path))
    assert "PDK_ROOT is not set" in line
    assert "sky130A/" not in line


def test_pdk_root_empty(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    assert "PDK_ROOT is not set" in user_error(capsys, layout(tmp_path))


def test_kit_without_magic_start_up_file(tmp_path, capsys, monkeypatch):
    # The design file's bounds come from the kit's generator and models, so the kit keeps those two files.
    for name in (kit.MAGIC_TCL, kit.MODELS_FET):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).symlink_to(models.kit_root() / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    line = user_error(capsys, layout(tmp_path))
    assert str(tmp_path / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc") in line


def fake_check(monkeypatch, work):
    """check-bootsw with its benches replaced by work, to reach the runner from the command."""
    monkeypatch.setattr(bootsw_bench, "check", lambda *arguments, **options: work())


def test_ngspice_not_on_path(tmp_path, capsys, monkeypatch):
    tt = spec.read_corners(LIMITS)[0]
    fake_check(monkeypatch, lambda: runner.run(CASES / "divider.sp.j2", {"resistance": "1k"}, tt, "divider",
                                               ["vmid"], root=tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    line = user_error(capsys, ["check-bootsw", "--design", DESIGN, "--build", tmp_path / "build"])
    assert "ngspice is not on PATH" in line


@pytest.mark.parametrize("value", ["0", "-1", "two", ""])
def test_bad_pecdac_jobs(tmp_path, capsys, monkeypatch, value):
    fake_check(monkeypatch, runner.jobs)
    monkeypatch.setenv("PECDAC_JOBS", value)
    line = user_error(capsys, ["check-bootsw", "--design", DESIGN, "--build", tmp_path / "build"])
    assert "PECDAC_JOBS" in line and "positive whole number" in line


# ARGUMENTS

@pytest.mark.parametrize("argv", [["nothing"], ["corners"], ["layout", "--no-such-option"], []])
def test_bad_arguments(capsys, argv):
    user_error(capsys, argv)


def test_help_is_no_error(capsys):
    assert cli.main(["--help"]) == 0
    assert "corners" in capsys.readouterr().out


def test_check_sizing_reports_the_block_loads(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(crosscheck, "check", lambda *arguments, **options: crosscheck_report([]))
    monkeypatch.setattr(crosscheck, "block_loads", lambda *arguments, **options: block_report([]))
    monkeypatch.setattr(jsonfile, "read", lambda *arguments, **options: {})
    (tmp_path / "pending").write_text("")
    assert cli.main([str(part) for part in check_sizing_argv(tmp_path, inputs(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "## Bit-net loads of the whole block" in out
    assert "Worst: bit 0 pfet at 2.42 ns (pass)." in out
    assert "| 0 | pfet | ss_cold | bp0 | 50 | 5 | 2.2 | 2.42 |" in out


# COMMANDS OF EVERY BLOCK
# Each block adds its commands from its own table, so a name that two blocks share would stop the parser.

PECDAC8_COMMANDS = ("netlist", "layout", "build", "characterise", "unit", "size", "rc-config", "rc-study",
                    "check-sizing", "pitch", "array", "weights", "check-ring", "block", "check-bootsw",
                    "check-conversion")


def test_pecdac8_keeps_its_command_names():
    assert tuple(name for name, *_ in commands.COMMANDS) == PECDAC8_COMMANDS


def test_no_two_commands_share_a_name():
    names = ["corners"] + [name for block in cli.BLOCKS for name, *_ in block.COMMANDS]
    assert len(names) == len(set(names))
