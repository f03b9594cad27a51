"""Every user error of the pecdac command ends in one line on stderr and exit status 2."""

import json
import os
import re
from pathlib import Path

import pytest

from pecdac import array, bootsw_bench, cells, cli, crosscheck, pitch, placement, runner, spec

REPO = Path(__file__).parents[1]
DESIGN = REPO / "design" / "pecdac8.toml"
CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parent / "fixtures" / "pecdac8.limits.toml"


def user_error(capsys, argv):
    """The one stderr line of a pecdac command that must fail with status 2."""
    status = cli.main([str(word) for word in argv])
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert status == 2, captured
    assert len(lines) == 1, captured.err
    assert "Traceback" not in captured.err
    return lines[0]


def design_without(tmp_path, text):
    original = DESIGN.read_text()
    assert text in original
    path = tmp_path / "design.toml"
    path.write_text(original.replace(text, "", 1))
    return path


def layout(tmp_path, design=DESIGN):
    return ["layout", "--design", design, "--build", tmp_path / "build"]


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


# CHARACTERISATION AND SIZING

def empty_tables(tmp_path):
    folder = tmp_path / "char"
    folder.mkdir()
    for kind in ("units", "mismatch", "tg", "nvt", "inverter", "bootsw"):
        (folder / f"{kind}.json").write_text("{}\n")
    return folder


def size(design, folder, tmp_path):
    return ["size", "--design", design, "--char", folder, "--out", tmp_path / "s.json", "--doc", tmp_path / "s.md"]


def test_size_without_characterisation(tmp_path, capsys):
    line = user_error(capsys, size(DESIGN, tmp_path / "char", tmp_path))
    assert str(tmp_path / "char" / "units.json") in line and "pecdac characterise" in line


def test_size_with_garbled_table(tmp_path, capsys):
    folder = empty_tables(tmp_path)
    (folder / "tg.json").write_text('{"corners": \n')
    line = user_error(capsys, size(DESIGN, folder, tmp_path))
    assert str(folder / "tg.json") in line


def test_size_with_table_lacking_keys(tmp_path, capsys):
    folder = empty_tables(tmp_path)
    line = user_error(capsys, size(DESIGN, folder, tmp_path))
    assert str(folder) in line and "not as characterise writes it" in line


def test_design_without_sizing_key(tmp_path, capsys):
    path = design_without(tmp_path, "margin = 1.4")
    folder = empty_tables(tmp_path)
    line = user_error(capsys, size(path, folder, tmp_path))
    assert "sizing.margin" in line and "missing" in line


def crosscheck_report(failing):
    edges = {edge: {"device": "pfet", "w": 1.0, "predicted": 1e-9, "measured": 1e-9, "settle_ns": 5.0,
                    "deviation": 0.0, "failures": ["late"] if edge in failing else []} for edge in ("rise", "fall")}
    return {"inputs": {"sizing": "s", "char": "c", "extracted": "e"},
            "msb": {"bit": 7, "corner": "ss_cold", "run": "r", "band_v": 1e-3, "tolerance": 0.2, "edges": edges},
            "ron": {}, "noise": {}}


@pytest.mark.parametrize("failing, listed, status, word", [
    (["fall"], "crosscheck:msb:fall  slower\n", 0, "MISS msb:fall"),
    (["rise"], "crosscheck:msb:fall  slower\n", 1, "FAIL msb:rise"),
    ([], "crosscheck:msb:fall  slower\n", 1, "remove the row"),
    ([], "", 0, "sizing cross-checks PASS"),
], ids=["listed", "unlisted", "stale", "clean"])
def test_check_sizing_status(tmp_path, capsys, monkeypatch, failing, listed, status, word):
    monkeypatch.setattr(crosscheck, "check", lambda *arguments, **options: crosscheck_report(failing))
    pending = tmp_path / "pending"
    pending.write_text(listed)
    argv = ["check-sizing", "--design", DESIGN, "--pending", pending, "--build", tmp_path]
    assert cli.main([str(part) for part in argv]) == status
    assert word in capsys.readouterr().out


def test_characterise_without_extraction(tmp_path, capsys):
    line = user_error(capsys, ["characterise", "--design", DESIGN, "--extracted", tmp_path / "absent.spice",
                               "--build", tmp_path / "build", "--out", tmp_path / "char"])
    assert str(tmp_path / "absent.spice") in line and "signoff extract" in line


# ARRAY

SIDE = '{"unit": {"side": 2.0}}\n'
MEASURED = {"unit_side": 2.0, "pitch_x": 5.12, "pitch_y": 3.745}


@pytest.fixture
def no_magic(monkeypatch):
    """Calls of array.draw and pitch.study, which would run Magic."""
    calls = []
    monkeypatch.setattr(array, "draw", lambda *arguments, **options: calls.append(("draw", arguments)))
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


def array_argv(tmp_path, design=DESIGN, sizing=None, study=None):
    sizing = sizing or written(tmp_path, "sizing.json", SIDE)
    study = study or written(tmp_path, "array_pitch.json", json.dumps(MEASURED))
    return ["array", "--design", design, "--sizing", sizing, "--pitch", study, "--build", tmp_path / "build",
            "--netlist", tmp_path / "netlist"]


def pitch_argv(tmp_path, sizing):
    return ["pitch", "--design", DESIGN, "--sizing", sizing, "--out", tmp_path / "p.json", "--doc", tmp_path / "p.md",
            "--build", tmp_path / "build", "--netlist", tmp_path / "netlist"]


@pytest.mark.parametrize("argv", [array_argv, pitch_argv])
def test_missing_sizing_names_file(tmp_path, capsys, no_magic, argv):
    path = tmp_path / "absent.json"
    line = user_error(capsys, argv(tmp_path, sizing=path))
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
@pytest.mark.parametrize("argv", [array_argv, pitch_argv])
def test_unusable_sizing_names_file(tmp_path, capsys, no_magic, argv, text, words):
    path = written(tmp_path, "sizing.json", text)
    line = user_error(capsys, argv(tmp_path, sizing=path))
    assert str(path) in line and words in line
    assert no_magic == []


def test_least_positive_unit_side_read(tmp_path):
    assert cli.unit_side(written(tmp_path, "sizing.json", '{"unit": {"side": 0.005}}')) == 0.005


@pytest.mark.parametrize("pitches, axis", [
    ({"pitch_x": 5.115, "pitch_y": 3.745}, "pitch_x"),
    ({"pitch_x": 5.12, "pitch_y": 3.74}, "pitch_y"),
], ids=["x_under", "y_under"])
def test_array_refuses_pitch_under_measured(tmp_path, capsys, no_magic, pitches, axis):
    line = user_error(capsys, array_argv(tmp_path, design=design_at(tmp_path, **pitches)))
    assert f"array.{axis} = {pitches[axis]} um is under the measured pitch of {MEASURED[axis]} um" in line
    assert no_magic == []


def test_array_refuses_study_of_other_unit(tmp_path, capsys, no_magic):
    study = written(tmp_path, "array_pitch.json", json.dumps(dict(MEASURED, unit_side=2.5)))
    line = user_error(capsys, array_argv(tmp_path, study=study))
    assert "made for a 2.5 um unit, the sizing chose 2.0 um" in line
    assert no_magic == []


def test_array_without_study_names_file(tmp_path, capsys, no_magic):
    path = tmp_path / "absent_pitch.json"
    line = user_error(capsys, array_argv(tmp_path, study=path))
    assert str(path) in line and "missing" in line
    assert no_magic == []


@pytest.mark.parametrize("pitches", [{"pitch_x": 5.12, "pitch_y": 3.745}, {}], ids=["equal", "design_file"])
def test_array_takes_pitch_not_under_measured(tmp_path, capsys, no_magic, pitches):
    design = design_at(tmp_path, **pitches)
    assert cli.main([str(word) for word in array_argv(tmp_path, design=design)]) == 0
    [(name, arguments)] = no_magic
    settings = placement.settings(cells.load_design(design))
    assert name == "draw" and arguments[1:4] == (2.0, settings["pitch_x"], settings["pitch_y"])
    assert (tmp_path / "netlist" / f"{array.CELL}.spice").is_file()
    assert f"wrote {tmp_path / 'build' / 'layout' / array.CELL}.gds" in capsys.readouterr().out


def test_check_ring_without_gds_names_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    line = user_error(capsys, ["check-ring", "--design", DESIGN, "--gds", path])
    assert f"no GDS at {path}" in line


def test_check_ring_garbled_gds_names_file(tmp_path, capsys):
    path = written(tmp_path, "garbled.gds", "not a stream\n")
    line = user_error(capsys, ["check-ring", "--design", DESIGN, "--gds", path])
    assert str(path) in line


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
