import math
from pathlib import Path

import pytest

import case_arrays
from pecdac.core import runner, spec
from pecdac.pecdac8 import steps

CASES = Path(__file__).parents[1] / "cases"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
SS_COLD = CORNERS["ss_cold"]
WIDTHS = {bit: {"p": 1.0 + bit, "n": 0.5 + bit / 10} for bit in range(8)}


def answer(count, **changes):
    """Set figures for count steps: every figure of step i is i + 1, but those changed by name."""
    figures = {f"{figure}{index}": float(index + 1) for index in range(count) for figure in steps.FIGURES}
    return figures | changes


def run_stub(figures, chosen=(7,), residue_ns=20):
    calls = []

    def simulate(template, params, corner, name, expect, root=None, *, templates):
        calls.append({"template": template, "params": params, "corner": corner.name, "name": name,
                      "expect": list(expect), "templates": templates})
        return dict(figures)

    found = steps.run(CASES / "weights" / "array2.spice", "pecdac8_array", 8, WIDTHS, 0.15, 28.0, SS_COLD, chosen,
                      residue_ns, "steps_case", simulate=simulate)
    return found, calls


# SEQUENCE

def test_msb_falls_first_and_other_bits_rise_first():
    found = steps.sequence(8, [5, 7])
    assert [(step["bit"], step["edge"], step["start"], step["end"]) for step in found] == [
        (7, "fall", 5, 45), (7, "rise", 45, 85), (5, "rise", 85, 125), (5, "fall", 125, 165)]
    assert [step["middle"] for step in found] == [5.05, 45.05, 85.05, 125.05]


@pytest.mark.parametrize("bit", [8, -1, True, 2.5, "7"])
def test_bit_outside_the_code_fails(bit):
    with pytest.raises(steps.StepError, match="is not one of 0 to 7"):
        steps.sequence(8, [7, bit])


# GATES
# At mid code only bit 7 is set: its P input is low and its N input high, every other P input high and N input
# low, and the dummy inputs stay high.

def test_gates_start_at_mid_code_and_follow_the_steps():
    waves = {wave["name"]: wave["pwl"] for wave in steps.gates(8, steps.sequence(8, [7, 6]), 1.14)}
    assert waves["inp7"] == "0n 0 5n 0 5.1n 1.14 45n 1.14 45.1n 0"
    assert waves["inn7"] == "0n 1.14 5n 1.14 5.1n 0 45n 0 45.1n 1.14"
    assert waves["inp6"] == "0n 1.14 85n 1.14 85.1n 0 125n 0 125.1n 1.14"
    assert waves["inn5"] == "0n 0"
    assert waves["inpd"] == waves["innd"] == "0 1.14"
    assert len(waves) == 18


# INVERTERS

def test_every_net_has_an_inverter_and_the_dummies_take_bit_0():
    rows = steps.inverters(WIDTHS, 8)
    assert [row["net"] for row in rows] == [f"bp{bit}" for bit in range(7, -1, -1)] + ["bpd"] + [
        f"bn{bit}" for bit in range(7, -1, -1)] + ["bnd"]
    assert rows[0] == {"net": "bp7", "gate": "inp7", "wp": 8.0, "wn": 1.2}
    assert rows[8] == {"net": "bpd", "gate": "inpd", "wp": 1.0, "wn": 0.5}
    assert rows[17]["gate"] == "innd"


def test_missing_bit_width_fails():
    widths = dict(WIDTHS)
    del widths[3]
    with pytest.raises(steps.StepError, match="not 0 to 7"):
        steps.inverters(widths, 8)


@pytest.mark.parametrize("bad", [float("nan"), "2.0", None, True])
def test_garbled_width_fails(bad):
    widths = WIDTHS | {2: {"p": bad, "n": 0.5}}
    with pytest.raises(steps.StepError, match="bit 2 p width"):
        steps.inverters(widths, 8)


# RUN WITH SET FIGURES

def test_run_reads_each_step_in_order():
    found, calls = run_stub(answer(2))
    (call,) = calls
    assert (call["template"], call["name"], call["corner"]) == (steps.TEMPLATE, "steps_case", "ss_cold")
    assert call["params"]["stop"] == 85 and call["params"]["top_ff"] == 28.0
    assert [(step["edge"], step["settle_ns"], step["residue_lsb"]) for step in found["steps"]] == [
        ("fall", 1.0, 1.0), ("rise", 2.0, 2.0)]


def test_deck_floats_both_plates_at_vcm_with_their_extra():
    _, calls = run_stub(answer(2))
    lines = runner.render(steps.TEMPLATE, calls[0]["params"], SS_COLD, templates=calls[0]["templates"]).splitlines()
    assert [line for line in lines if line.startswith(("rhold", "cextra"))] == [
        "cextrap vtopp 0 28.0f", "cextran vtopn 0 28.0f", "rholdp vtopp vcm 1e12", "rholdn vtopn vcm 1e12"]
    assert "vcm vcm 0 {vdd/2}" in lines
    assert sum(line.startswith("xp_") for line in lines) == sum(line.startswith("xn_") for line in lines) == 18


def test_plate_inside_the_band_settles_at_once():
    found, _ = run_stub(answer(2, settle0=-5.05))
    assert found["steps"][0]["settle_ns"] == 0.0


@pytest.mark.parametrize("key", ["settle1", "residue0", "pstep1"])
def test_missing_figure_fails(key):
    figures = answer(2)
    del figures[key]
    with pytest.raises(steps.StepError, match=f"printed no {key}"):
        run_stub(figures)


def test_garbled_figure_fails():
    with pytest.raises(steps.StepError, match="residue1"):
        run_stub(answer(2, residue1=float("inf")))


def test_residue_read_past_the_window_fails():
    with pytest.raises(steps.StepError, match="past the 40 ns window"):
        run_stub(answer(2), residue_ns=steps.WINDOW_NS)


# MEASURES IN NGSPICE
# A copy of the deck with each plate driven from the MSB inputs through 1 kOhm into 2 pF: tau is 2 ns. The
# differential step is 2 VDD, 256 LSB, so it settles to 0.5 LSB in 2 ns x ln 512 = 12.477 ns and leaves
# 256 x exp(-10) = 0.01162 LSB after 20 ns. VTOPP alone steps VDD and settles to VDD/512 in the same 12.477 ns.

def test_measures_read_a_single_pole(tmp_path):
    simulate = case_arrays.single_pole(tmp_path)
    found = steps.run(CASES / "weights" / "array2.spice", "array2", 8, WIDTHS, 0.15, 28.0, SS_COLD, [7], 20,
                      "single_pole", root=tmp_path, simulate=simulate)
    for step in found["steps"]:
        assert abs(step["step_lsb"]) == pytest.approx(256, rel=1e-3)
        assert step["settle_ns"] == pytest.approx(2 * math.log(512), rel=0.01)
        assert step["residue_lsb"] == pytest.approx(256 * math.exp(-10), rel=0.02)
        assert step["side_step_v"] == pytest.approx(SS_COLD.vdd, rel=1e-3)
        assert step["side_settle_ns"] == pytest.approx(2 * math.log(512), rel=0.01)
    assert [step["step_lsb"] > 0 for step in found["steps"]] == [True, False]
