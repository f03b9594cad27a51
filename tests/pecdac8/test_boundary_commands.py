import json
import os
from pathlib import Path

import pytest

import case_gds
from case_gds import MET1, MET2
from pecdac import cli
from pecdac.core import layout, render
from pecdac.pecdac8 import TEMPLATES, array, characterise, pitch

DESIGN = Path(__file__).parents[2] / "design" / "pecdac8.toml"
EDGE = (0.0, 0.0, 10.0, 5.0)            # the boundary, in um
INSIDE = {MET1: [(0.0, 0.0, 10.0, 1.0)], MET2: [(2.0, 1.0, 8.0, 5.0)]}
BOTTOM = (2.0, -0.005, 3.0, 1.0)        # a box one grid step below the boundary


def with_shape(layer, box):
    return {**INSIDE, layer: INSIDE.get(layer, []) + [box]}


# THE DRAWING COMMANDS
# The drawing is replaced by a stub that writes a stream; each command then checks the boundary.

def stamp(path, seconds):
    os.utime(path, (seconds, seconds))


def array_inputs(tmp_path):
    files = [tmp_path / "design.toml"] + [tmp_path / "char" / f"{kind}.json" for kind in characterise.KINDS]
    files += [tmp_path / "unit.json", tmp_path / "array_pitch.json"]
    texts = [DESIGN.read_text()] + ["{}\n"] * len(characterise.KINDS) + [
        '{"unit": {"side": 2.0}}\n', json.dumps({"unit_side": 2.0, "pitch_x": 5.12, "pitch_y": 3.745})]
    for index, (path, text) in enumerate(zip(files, texts)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        stamp(path, 1_000_000_000 + 10 * index)
    return ["--design", files[0], "--unit", files[-2], "--char", tmp_path / "char", "--build", tmp_path / "build",
            "--netlist", tmp_path / "netlist"]


def run(capsys, argv):
    status = cli.main([str(word) for word in argv])
    return status, capsys.readouterr()


def stub_array(monkeypatch, shapes, boundary_box):
    def draw(table, side, pitch_x, pitch_y, folder, gds, **options):
        case_gds.write(gds, array.CELL, shapes, boundary_box)

    monkeypatch.setattr(array, "draw", draw)


def stub_pitch(monkeypatch, shapes, boundary_box):
    def study(side, root, **options):
        case_gds.write(Path(root) / "runs" / "both" / f"{array.PITCH_CELL}.gds", array.PITCH_CELL, shapes,
                       boundary_box)
        return {"unit_side": side, "pitch_x": 5.12, "pitch_y": 3.745, "both": {"run": "both", "errors": 0},
                "runs": {"pitch_x": [], "pitch_y": []}}

    monkeypatch.setattr(pitch, "study", study)


def stub_layout(monkeypatch, shapes, boundary_box):
    def draw(cell, folder, gds):
        return case_gds.write(gds, cell.name, shapes, boundary_box)

    monkeypatch.setattr(layout, "draw", draw)


COMMANDS = {
    "array": (stub_array, lambda tmp_path: ["array"] + array_inputs(tmp_path) + ["--pitch",
                                                                                  tmp_path / "array_pitch.json"],
              array.CELL),
    "pitch": (stub_pitch, lambda tmp_path: ["pitch"] + array_inputs(tmp_path) + [
        "--out", tmp_path / "made" / "p.json", "--doc", tmp_path / "made" / "p.md"], array.PITCH_CELL),
    "layout": (stub_layout, lambda tmp_path: ["layout", "--design", DESIGN, "--build", tmp_path / "build"],
               "pecdac8_bootsw"),
}


@pytest.mark.parametrize("command", COMMANDS)
def test_command_passes_a_cell_inside_its_boundary(tmp_path, capsys, monkeypatch, command):
    stub, argv, cell = COMMANDS[command]
    stub(monkeypatch, INSIDE, EDGE)
    status, captured = run(capsys, argv(tmp_path))
    assert status == 0, captured
    assert captured.out.splitlines()[-1].startswith(f"boundary check PASS: {cell}, ")


@pytest.mark.parametrize("command", COMMANDS)
def test_command_fails_a_shape_past_the_boundary(tmp_path, capsys, monkeypatch, command):
    stub, argv, cell = COMMANDS[command]
    stub(monkeypatch, with_shape(MET2, BOTTOM), EDGE)
    status, captured = run(capsys, argv(tmp_path))
    assert status == 1, captured
    fails = [line for line in captured.out.splitlines() if "FAIL" in line]
    assert fails == [f"boundary check FAIL: {cell}, met2 69/20 sticks out 0.005 um past the bottom edge of its "
                     "boundary (0.000, 0.000) to (10.000, 5.000) um"]


@pytest.mark.parametrize("command", COMMANDS)
def test_command_fails_a_cell_without_boundary(tmp_path, capsys, monkeypatch, command):
    stub, argv, cell = COMMANDS[command]
    stub(monkeypatch, INSIDE, None)
    status, captured = run(capsys, argv(tmp_path))
    assert status == 1, captured
    assert captured.out.splitlines()[-1] == (f"boundary check FAIL: {cell} has no boundary of its own on "
                                             "prBoundary 235/4")


def test_command_with_garbled_stream_ends_in_one_line(tmp_path, capsys, monkeypatch):
    def draw(cell, folder, gds):
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        Path(gds).write_text("not a stream\n")
        return Path(gds)

    monkeypatch.setattr(layout, "draw", draw)
    status, captured = run(capsys, COMMANDS["layout"][1](tmp_path))
    assert status == 2
    [line] = captured.err.splitlines()
    assert line.startswith("pecdac: ") and "is not a readable GDS" in line


def test_drawing_scripts_save_the_subcells():
    for folder, name in ((render.FOLDER, "layout.tcl.j2"), (TEMPLATES, "array.tcl.j2")):
        text = (folder / name).read_text()
        assert text.index("writeall force {*}[cellname list children") < text.index("    save {{ cell")
