import itertools
import json
import re
from pathlib import Path

import pytest

import case_gds
from pecdac.core import layout
from pecdac.pecdac8 import array, design, pitch, placement
from test_array import UNIT

REPO = Path(__file__).parents[2]
DESIGN = REPO / "design" / "pecdac8.toml"
STUDY = REPO / "doc" / "array_pitch.json"
SIZING = REPO / "doc" / "sizing.md"

MEASURED = {"unit_side": 2.0, "pitch_x": 5.12, "pitch_y": 3.745}
SETTINGS = {"pitch_x": 5.12, "pitch_y": 3.75}


def runs(axis, *results):
    """Runs along one axis from (pitch, errors) pairs, the other axis loose."""
    other = "pitch_y" if axis == "pitch_x" else "pitch_x"
    found = []
    for value, errors in results:
        rules = {} if errors == 0 else {"Metal3 spacing < 0.3um (met3.2)": errors or 1}
        found.append({axis: value, other: 7.0, "errors": errors, "rules": rules, "run": f"{axis}_{value:.3f}"})
    return found


def sizing_side():
    """The unit side of the committed sizing report's table."""
    found = re.findall(r"^\| unit side \| ([0-9.]+) um \|", SIZING.read_text(), re.M)
    assert len(found) == 1, f"{SIZING} gives {len(found)} unit sides"
    return float(found[0])


def study_file(tmp_path, text):
    path = tmp_path / "array_pitch.json"
    path.write_text(text)
    return path


# SMALLEST CLEAN PITCH

@pytest.mark.parametrize("axis", ["pitch_x", "pitch_y"])
def test_clean_above_failure(axis):
    assert pitch.smallest_clean(runs(axis, (4.9, 3), (5.0, 0), (5.1, 0)), axis) == 5.0


def test_clean_below_failure_not_taken():
    assert pitch.smallest_clean(runs("pitch_y", (3.6, 0), (3.7, 2), (3.745, 0), (3.8, 0)), "pitch_y") == 3.745


def test_largest_not_clean_fails():
    with pytest.raises(pitch.PitchError, match="largest pitch_x tried, 5.1 um, is not clean"):
        pitch.smallest_clean(runs("pitch_x", (4.9, 0), (5.0, 0), (5.1, 1)), "pitch_x")


def test_not_drawn_between_clean_counts_as_failing():
    assert pitch.smallest_clean(runs("pitch_x", (4.9, 0), (4.95, None), (5.0, 0)), "pitch_x") == 5.0


def test_not_drawn_largest_fails():
    with pytest.raises(pitch.PitchError, match="is not clean"):
        pitch.smallest_clean(runs("pitch_x", (4.9, 0), (5.0, None)), "pitch_x")


def test_run_order_does_not_matter():
    tried = runs("pitch_y", (3.6, 0), (3.7, 5), (3.74, 1), (3.745, 0), (3.75, 0), (3.8, 0))
    answers = {pitch.smallest_clean(list(order), "pitch_y") for order in itertools.permutations(tried)}
    assert answers == {3.745}


def test_disagreeing_runs_at_one_pitch_order_free():
    tried = runs("pitch_x", (4.9, 0), (5.0, 0), (5.0, 2))

    def outcome(order):
        try:
            return pitch.smallest_clean(order, "pitch_x")
        except pitch.PitchError:
            return "refused"

    assert outcome(tried) == outcome(tried[::-1])


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)], ids=["clean_first", "failing_first"])
def test_pitch_with_any_failing_run_fails(first, second):
    tried = runs("pitch_x", (4.9, 0), (5.0, first), (5.0, second), (5.1, 0))
    assert pitch.smallest_clean(tried, "pitch_x") == 5.1


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)], ids=["clean_first", "failing_first"])
def test_largest_pitch_with_any_failing_run_fails(first, second):
    with pytest.raises(pitch.PitchError, match="largest pitch_x tried, 5.1 um, is not clean"):
        pitch.smallest_clean(runs("pitch_x", (5.0, 0), (5.1, first), (5.1, second)), "pitch_x")


def test_no_runs_fail():
    with pytest.raises(pitch.PitchError, match="no run along pitch_x"):
        pitch.smallest_clean([], "pitch_x")


# DESIGN PITCH AGAINST THE STUDY

def test_design_at_measured_pitch_passes():
    pitch.check_design(dict(MEASURED), MEASURED, 2.0)


@pytest.mark.parametrize("axis", ["pitch_x", "pitch_y"])
def test_design_just_under_measured_fails(axis):
    settings = dict(SETTINGS, **{axis: round(MEASURED[axis] - 0.005, 3)})
    with pytest.raises(pitch.PitchError, match=f"array.{axis} = .* is under the measured pitch"):
        pitch.check_design(settings, MEASURED, 2.0)


def test_study_of_other_unit_fails():
    with pytest.raises(pitch.PitchError, match="made for a 2.5 um unit, the sizing chose 2.0 um"):
        pitch.check_design(SETTINGS, dict(MEASURED, unit_side=2.5), 2.0)


# STUDY FILE

def test_missing_study_fails(tmp_path):
    with pytest.raises(pitch.PitchError, match="is missing"):
        pitch.load(tmp_path / "array_pitch.json")


def test_garbled_study_fails(tmp_path):
    with pytest.raises(pitch.PitchError):
        pitch.load(study_file(tmp_path, '{"unit_side": 2.0, "pitch_x": 5.0,'))


@pytest.mark.parametrize("key", ["unit_side", "pitch_x", "pitch_y"])
def test_study_missing_key_fails(tmp_path, key):
    measured = {name: value for name, value in MEASURED.items() if name != key}
    with pytest.raises(pitch.PitchError, match=f"{key} is missing or not a positive number"):
        pitch.load(study_file(tmp_path, json.dumps(measured)))


def test_study_bool_pitch_fails(tmp_path):
    with pytest.raises(pitch.PitchError, match="pitch_x is missing or not a positive number"):
        pitch.load(study_file(tmp_path, json.dumps(dict(MEASURED, pitch_x=True))))


def test_study_not_an_object_fails(tmp_path):
    with pytest.raises(pitch.PitchError, match="does not hold a table"):
        pitch.load(study_file(tmp_path, "[2.0, 5.0, 3.745]"))


def test_study_read_back(tmp_path):
    assert pitch.load(study_file(tmp_path, json.dumps(MEASURED))) == MEASURED


@pytest.mark.parametrize("key", ["unit_side", "pitch_x", "pitch_y"])
@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity", "0.0", "-0.005", "0"])
def test_study_unusable_number_fails(tmp_path, key, value):
    text = json.dumps(MEASURED).replace(f'"{key}": {MEASURED[key]}', f'"{key}": {value}')
    assert text != json.dumps(MEASURED)
    # The JSON reader refuses a value that is no number before any key is read, and names the value.
    message = f"{key} is missing or not a positive number"
    if value.endswith(("NaN", "Infinity")):
        message = f"{value} is not a number"
    with pytest.raises(pitch.PitchError, match=message):
        pitch.load(study_file(tmp_path, text))


def test_study_least_positive_pitch_read(tmp_path):
    assert pitch.load(study_file(tmp_path, json.dumps(dict(MEASURED, pitch_y=0.005))))["pitch_y"] == 0.005


# STUDY REPORT

def report():
    tried_x = runs("pitch_x", (5.0, 3), (5.1, None), (5.12, 0))
    tried_y = runs("pitch_y", (3.7, 2), (3.745, 0), (3.8, 0))
    both = {"pitch_x": 5.12, "pitch_y": 3.745, "errors": 0, "rules": {}, "run": "x5.120_y3.745"}
    result = dict(MEASURED, runs={"pitch_x": tried_x, "pitch_y": tried_y}, both=both, study=[2, 2, 2])
    return result, pitch.markdown(result, "design/pecdac8.toml and build/sizing.json")


def test_report_gives_both_pitches():
    _, text = report()
    assert "| x | 5.120 |" in text
    assert "| y | 3.745 |" in text
    assert "(x5.120_y3.745) has 0 errors" in text


def test_report_lists_every_run():
    result, text = report()
    rows = [line for line in text.splitlines() if re.match(r"\| \d\.\d{3} \| \d\.\d{3} \|", line)]
    assert len(rows) == len(result["runs"]["pitch_x"]) + len(result["runs"]["pitch_y"])
    for run in result["runs"]["pitch_x"] + result["runs"]["pitch_y"]:
        errors = "not drawn" if run["errors"] is None else run["errors"]
        assert f"| {run['pitch_x']:.3f} | {run['pitch_y']:.3f} | {errors} |" in text


# COMMITTED DESIGN AND STUDY

def design_pitch():
    return design.load(DESIGN).array


def test_design_pitch_not_under_measured():
    pitch.check_design(design_pitch(), pitch.load(STUDY), sizing_side())


@pytest.mark.parametrize("axis", ["pitch_x", "pitch_y"])
def test_design_pitch_under_measured_refused(axis):
    measured = pitch.load(STUDY)
    settings = dict(design_pitch(), **{axis: round(measured[axis] - 0.005, 3)})
    with pytest.raises(pitch.PitchError, match=f"array.{axis}"):
        pitch.check_design(settings, measured, sizing_side())


def test_committed_study_agrees_with_its_runs():
    measured = pitch.load(STUDY)
    for axis in ("pitch_x", "pitch_y"):
        assert pitch.smallest_clean(measured["runs"][axis], axis) == measured[axis], axis
    both = measured["both"]
    assert (both["pitch_x"], both["pitch_y"], both["errors"]) == (measured["pitch_x"], measured["pitch_y"], 0)


@pytest.mark.parametrize("errors", [None, 3], ids=["not_drawn", "errors"])
def test_study_fails_when_both_pitches_together_are_not_clean(tmp_path, monkeypatch, errors):
    # Each axis is clean from 5.0 and 3.7 um on its own; the run at both measured pitches is then set to fail.
    def run_one(table, unit, pitch_x, pitch_y, root):
        x, y = round(pitch_x * 0.005, 3), round(pitch_y * 0.005, 3)
        if (x, y) == (5.0, 3.7):
            return {"pitch_x": x, "pitch_y": y, "run": "both", "errors": errors, "rules": {}}
        clean = x >= 5.0 and y >= 3.7
        return {"pitch_x": x, "pitch_y": y, "run": f"{x}_{y}", "errors": 0 if clean else 1, "rules": {}}

    monkeypatch.setattr(pitch.array, "probe_unit", lambda side, folder: None)
    monkeypatch.setattr(pitch, "extent", lambda unit: (800, 600))
    monkeypatch.setattr(pitch, "run_one", run_one)
    monkeypatch.setattr(pitch, "sweep", lambda table, unit, points, root, workers:
                        [run_one(table, unit, x, y, root) for x, y in points])
    with pytest.raises(pitch.PitchError, match="5.0 x 3.7 um"):
        pitch.study(2.0, tmp_path)


# BISECTION
# With the extent stubbed to 800 x 600 internal units the sweeps start at 4.3 and 3.3 um. The fake runs are clean
# from 5.035 um in x and 3.745 um in y, both off the 0.1 um grid, so only the bisection finds them.

def fine_runs(table, unit, pitch_x, pitch_y, root):
    x, y = round(pitch_x * layout.UNIT, 3), round(pitch_y * layout.UNIT, 3)
    clean = x >= 5.035 and y >= 3.745
    return {"pitch_x": x, "pitch_y": y, "run": f"{x}_{y}", "errors": 0 if clean else 1, "rules": {}}


def test_bisection_finds_pitch_on_fine_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(pitch.array, "probe_unit", lambda side, folder: None)
    monkeypatch.setattr(pitch, "extent", lambda unit: (800, 600))
    monkeypatch.setattr(pitch, "run_one", fine_runs)
    monkeypatch.setattr(pitch, "sweep", lambda table, unit, points, root, workers:
                        [fine_runs(table, unit, x, y, root) for x, y in points])
    result = pitch.study(2.0, tmp_path)
    assert (result["pitch_x"], result["pitch_y"]) == (5.035, 3.745)
    assert (result["both"]["pitch_x"], result["both"]["pitch_y"], result["both"]["errors"]) == (5.035, 3.745, 0)
    for axis, low, high in (("pitch_x", 5.0, 5.1), ("pitch_y", 3.7, 3.8)):
        fine = [run[axis] for run in result["runs"][axis] if round(run[axis] * 10, 6) % 1]
        assert fine and all(low < value < high for value in fine), axis


# ONE STUDY RUN
# Magic is replaced by the stub of tests/case_gds.py, which writes a one-box stream where the run's drawing puts
# its GDS, prints the set lines, and writes the stream again in the boundary stage; the rest of the drawing is the
# generator's own.

def one_run(tmp_path, monkeypatch, lines):
    magic = case_gds.Magic(array.PITCH_CELL, {case_gds.MET2: [(0.0, 0.0, 1.0, 1.0)]}, output="\n".join(lines) + "\n")
    calls = []

    def recorded(script, folder, stage=None):
        calls.append((Path(folder), stage))
        return magic(script, folder, stage)

    monkeypatch.setattr(layout, "magic_command", recorded)
    result = pitch.run_one(placement.place(*pitch.STUDY), UNIT, 1024, 749, tmp_path)
    return result, [folder for folder, stage in calls if stage is None]


def test_run_one_reads_the_drc_of_its_drawing(tmp_path, monkeypatch):
    lines = ["DRCCOUNT 3", "DRCRULE 3 Metal3 spacing < 0.3um (met3.2)"]
    result, calls = one_run(tmp_path, monkeypatch, lines)
    assert result == {"pitch_x": 5.12, "pitch_y": 3.745, "run": "x5.120_y3.745", "errors": 3,
                      "rules": {"Metal3 spacing < 0.3um (met3.2)": 3}}
    assert calls == [tmp_path / "x5.120_y3.745" / "draw"]


def test_run_one_clean_drawing(tmp_path, monkeypatch):
    result, _ = one_run(tmp_path, monkeypatch, ["DRCCOUNT 0"])
    assert (result["errors"], result["rules"]) == (0, {})


def test_run_one_undrawn_pitch_counts_as_failing(tmp_path, monkeypatch):
    result, _ = one_run(tmp_path, monkeypatch, ["DRCRULE 3 Metal3 spacing < 0.3um (met3.2)"])
    assert result["errors"] is None
    assert list(result["rules"]) == [f"Magic printed no DRC count in {tmp_path / 'x5.120_y3.745' / 'draw'}"]
