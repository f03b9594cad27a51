import json
import tomllib
from pathlib import Path

import pytest

from pecdac.core import spec
from pecdac.pecdac8 import rcstudy

REPO = Path(__file__).parents[2]
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
SS_COLD = {corner.name: corner for corner in spec.read_corners(LIMITS)}["ss_cold"]
SIZING = {"settings": {"bits": 8, "settle_window_ns": 20},
          "inverters": [{"bit": bit, "p": {"w": 1.0 + bit}, "n": {"w": 0.5}} for bit in range(7, -1, -1)],
          "array": {"plates": {"ss_cold": {"extra_ff": 60.0}}}}


# CONFIGURATION

def test_config_takes_the_array_cell_with_rc(tmp_path):
    out = rcstudy.config(REPO / "signoff" / "pecdac8.toml", tmp_path / "rc.toml")
    written = tomllib.loads(out.read_text())
    original = next(cell for cell in tomllib.loads((REPO / "signoff" / "pecdac8.toml").read_text())["cell"]
                    if cell["name"] == "pecdac8_array")
    assert written["include"] == "signoff/pecdac8.limits.toml" and written["name"] == "pecdac8"
    assert written["cell"] == [dict(original, parasitics="rc")]


@pytest.mark.parametrize("text", ['include = "x.toml"\n', '[[cell]]\nname = "pecdac8_array"\n', "include = \n"],
                         ids=["no cell", "no include", "garbled"])
def test_config_refuses_a_configuration_without_the_cell(tmp_path, text):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    with pytest.raises(rcstudy.StudyError, match=str(path)):
        rcstudy.config(path, tmp_path / "rc.toml")


def test_config_of_missing_file_fails(tmp_path):
    with pytest.raises(rcstudy.StudyError, match="is missing"):
        rcstudy.config(tmp_path / "absent.toml", tmp_path / "rc.toml")


# STUDY WITH SET FIGURES

def netlists(tmp_path, resistors=True):
    plain = tmp_path / "c.spice"
    plain.write_text(".subckt pecdac8_array a b\nC0 a b 1f\n.ends\n")
    resistive = tmp_path / "rc.spice"
    resistive.write_text(".subckt pecdac8_array a b\n" + ("Rw0 a a__1 0.3\n" if resistors else "")
                         + "C0 a__1 b 1f\n.ends\n")
    return plain, resistive


def study(tmp_path, fall, rise, resistors=True, calls=None):
    """The study with the c netlist settling in 10 ns on both edges and the rc netlist in the given times."""
    plain, resistive = netlists(tmp_path, resistors)

    def simulate(template, params, corner, name, expect, root=None, *, templates):
        if calls is not None:
            calls.append({"name": name, "params": params})
        times = (10.0, 10.0) if params["netlist"] == plain.resolve() else (fall, rise)
        return {f"{figure}{index}": 1.0 for index in range(2) for figure in ("residue", "step", "psettle", "pstep")} \
            | {"settle0": times[0], "settle1": times[1]}

    return rcstudy.study(SIZING, 0.15, plain, resistive, SS_COLD, root=tmp_path, simulate=simulate)


@pytest.mark.parametrize("fall, rise, parasitics", [
    (10.2, 10.0, "c"), (10.0, 10.2 * (1 + 1e-6), "rc"), (9.8, 10.0, "c"), (10.0, 9.8 * (1 - 1e-6), "rc")],
    ids=["fall at limit", "rise past", "faster at limit", "faster past"])
def test_largest_change_decides_the_parasitics(tmp_path, fall, rise, parasitics):
    record = study(tmp_path, fall, rise)
    assert record["parasitics"] == parasitics
    assert record["edges"]["fall"]["change"] == pytest.approx(fall / 10 - 1, rel=1e-9)
    assert record["runs"] == {"c": "rc_study_c_ss_cold", "rc": "rc_study_rc_ss_cold"}
    assert record["resistors"] == 1 and record["widths"]["7"] == {"p": 8.0, "n": 0.5}


@pytest.mark.parametrize("fall, rise, largest", [(10.1, 10.05, 0.01), (10.05, 10.1, 0.01)])
def test_largest_change_either_order(tmp_path, fall, rise, largest):
    assert study(tmp_path, fall, rise)["largest_change"] == pytest.approx(largest, rel=1e-9)


def test_netlist_without_resistors_is_no_rc_extraction(tmp_path):
    with pytest.raises(rcstudy.StudyError, match="no rc extraction"):
        study(tmp_path, 10.0, 10.0, resistors=False)


def test_each_run_steps_the_msb_of_its_own_netlist(tmp_path):
    calls = []
    study(tmp_path, 10.1, 10.0, calls=calls)
    assert [(call["name"], call["params"]["netlist"].name) for call in calls] == [
        ("rc_study_c_ss_cold", "c.spice"), ("rc_study_rc_ss_cold", "rc.spice")]
    for call in calls:
        assert [(step["bit"], step["edge"]) for step in call["params"]["steps"]] == [(7, "fall"), (7, "rise")]
        assert (call["params"]["residue_ns"], call["params"]["top_ff"]) == (20, 60.0)


def test_resistors_counted_in_either_case(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(".subckt pecdac8_array a b\nRw0 a a__1 0.3\nrw1 b b__1 0.2\nC0 a__1 b__1 1f\n.ends\n")
    assert rcstudy.resistors(path) == 2


# RECORD

def test_missing_record_is_none(tmp_path):
    assert rcstudy.read(tmp_path / "absent.json") is None


@pytest.mark.parametrize("text", ['{"generator": "pecdac rc-study"', '{"generator": "other"}', "[1]"],
                         ids=["garbled", "other generator", "not a table"])
def test_unusable_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(rcstudy.StudyError, match=str(path)):
        rcstudy.read(path)


def test_record_round_trip(tmp_path):
    record = study(tmp_path, 10.1, 10.0)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert rcstudy.read(path) == json.loads(json.dumps(record))
