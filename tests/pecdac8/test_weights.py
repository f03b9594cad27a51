import json
import math
from pathlib import Path

import pytest

from pecdac.core import spec
from pecdac.pecdac8 import weights

CASES = Path(__file__).parents[1] / "cases" / "weights"
ARRAY = CASES / "array2.spice"
UNITS = CASES / "units.json"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
TT = {corner.name: corner for corner in spec.read_corners(LIMITS)}["tt"]
CELL = "array2"
BITS = 2
UNIT = 9.245
SIDE = 2.0
FRINGE = 0.8
PORTS = ["vtopp", "vtopn", "bp1", "bp0", "bpd", "bn1", "bn0", "bnd", "vss"]
NETS = ["bp1", "bp0", "bpd", "bn1", "bn0", "bnd"]
IDEAL = {"bp1": 2, "bp0": 1, "bpd": 1, "bn1": 2, "bn0": 1, "bnd": 1}
OWN = {"bp1": "vtopp", "bp0": "vtopp", "bpd": "vtopp", "bn1": "vtopn", "bn0": "vtopn", "bnd": "vtopn"}
PAST = 1e-6


class Simulate:
    """A stand-in for runner.run: records each call and answers with set figures."""

    def __init__(self, figures):
        self.figures = figures
        self.calls = []

    def __call__(self, template, params, corner, name, expect, root=None, *, templates):
        self.calls.append({"template": template, "params": params, "corner": corner.name, "name": name,
                           "root": root})
        return dict(self.figures)


def counts():
    return weights.hand_count(ARRAY, CELL, UNIT, SIDE)


def ideal_measured(scale=None):
    """What ngspice gives the case array: 2^k x (unit + fringe) to the own plate, 0 to the other."""
    scale = scale or {}
    return {net: {plate: (IDEAL[net] * (UNIT + FRINGE) * scale.get(net, 1.0) if plate == OWN[net] else 0.0)
                  for plate in weights.TOPS} for net in NETS}


def figures_of(measured):
    return {weights.figure_name(net, plate): value for net, planes in measured.items()
            for plate, value in planes.items()}


def patched(tmp_path, old, new):
    text = ARRAY.read_text()
    assert old in text
    path = tmp_path / "array2.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def rows(result):
    return {row["net"]: row for side in result["sides"].values() for row in side["rows"]}


# UNIT TABLE

def test_unit_is_read_at_the_index_of_the_unit_side():
    assert weights.unit_capacitance(UNITS, SIDE) == 9.245


def test_unit_table_without_the_unit_side_fails(tmp_path):
    path = tmp_path / "units.json"
    path.write_text(UNITS.read_text().replace("[2.5, 2.0, 20.0]", "[2.5, 3.0, 20.0]"))
    with pytest.raises(weights.WeightError, match="0 entries of side 2 um"):
        weights.unit_capacitance(path, SIDE)


def test_garbled_unit_table_fails(tmp_path):
    path = tmp_path / "units.json"
    path.write_text(UNITS.read_text()[:-30])
    with pytest.raises(weights.WeightError, match="units.json"):
        weights.unit_capacitance(path, SIDE)


def test_missing_unit_table_fails(tmp_path):
    with pytest.raises(weights.WeightError, match="is missing"):
        weights.unit_capacitance(tmp_path / "units.json", SIDE)


# HAND COUNT

def test_hand_count_of_the_case_array():
    found = counts()
    assert found["nets"]["bp1"]["units"] == {"vtopp": 2, "vtopn": 0}
    assert found["nets"]["bn0"]["units"] == {"vtopp": 0, "vtopn": 1}
    assert found["nets"]["bp1"]["mim_ff"]["vtopp"] == pytest.approx(2 * UNIT)
    assert found["nets"]["bn0"]["parasitic_ff"] == pytest.approx({"vtopp": 0.002, "vtopn": 0.8})
    assert found["dummies"] == 2
    assert found["stray"] == []


# Cw1 is written plate first and Cw2 in a unit suffix.
def test_fringe_of_one_unit_is_the_lsb_parasitic_to_vtopp():
    found = counts()
    assert found["fringe_ff"] == pytest.approx(FRINGE)
    assert found["nets"]["bpd"]["parasitic_ff"]["vtopp"] == pytest.approx(FRINGE)


def test_netlist_without_the_fringe_of_one_unit_fails(tmp_path):
    path = patched(tmp_path, "Cw1 vtopp bp0 8e-16\n", "")
    with pytest.raises(weights.WeightError, match="no parasitic from bp0 to vtopp"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_garbled_line_fails(tmp_path):
    path = patched(tmp_path, "Cw7 bp0 bpd 7e-16", "Cw7 bp0 bpd 7e-16 m=2")
    with pytest.raises(weights.WeightError, match=r"array2.spice:\d+: unparsed line cw7"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_garbled_value_fails(tmp_path):
    path = patched(tmp_path, "Cw7 bp0 bpd 7e-16", "Cw7 bp0 bpd 7e-1x6")
    with pytest.raises(weights.WeightError, match="not a SPICE value"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_instance_of_another_model_fails(tmp_path):
    path = patched(tmp_path, "vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nCw0", "vss sky130_fd_pr__cap_mim_m3_2\nCw0")
    with pytest.raises(weights.WeightError, match="unparsed line x9"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_unit_of_another_size_fails(tmp_path):
    path = patched(tmp_path, "bp0 sky130_fd_pr__cap_mim_m3_1 l=2", "bp0 sky130_fd_pr__cap_mim_m3_1 l=4")
    with pytest.raises(weights.WeightError, match="x2 is not a 2 x 2 um unit"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_other_statement_fails(tmp_path):
    path = patched(tmp_path, ".ends array2", "R1 bp0 vss 1k\n.ends array2")
    with pytest.raises(weights.WeightError, match="unparsed line r1"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_repeated_instance_fails(tmp_path):
    path = patched(tmp_path, "Cw15 vss vtopn", "Cw14 vss vtopn")
    with pytest.raises(weights.WeightError, match="cw14 repeats"):
        weights.hand_count(path, CELL, UNIT, SIDE)


def test_netlist_without_the_cell_fails():
    with pytest.raises(weights.WeightError, match="no subckt pecdac8_array"):
        weights.hand_count(ARRAY, "pecdac8_array", UNIT, SIDE)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(weights.WeightError, match="is missing"):
        weights.hand_count(tmp_path / "absent.spice", CELL, UNIT, SIDE)


def test_unit_on_a_wrong_net_is_stray(tmp_path):
    path = patched(tmp_path, "X9 vss vss", "X9 vtopp vss")
    found = weights.hand_count(path, CELL, UNIT, SIDE)
    assert found["stray"] == ["x9 vtopp vss"]
    result = weights.weights(ideal_measured(), found, BITS)
    assert result["failures"] == ["unit x9 vtopp vss joins neither a top plate to a bit net nor vss to vss"]


# ngspice reads the same capacitance through a unit drawn upside down; the count is what catches the swapped sense.
def test_unit_with_swapped_plates_is_caught(tmp_path):
    path = patched(tmp_path, "X2 vtopp bp0", "X2 bp0 vtopp")
    found = weights.hand_count(path, CELL, UNIT, SIDE)
    assert found["stray"] == ["x2 bp0 vtopp"]
    result = weights.weights(ideal_measured(), found, BITS)
    assert "bp0 has 0 units on vtopp, not 1" in result["failures"]


# MEASUREMENT WITH SET FIGURES

def test_measure_reads_every_net_and_plate(tmp_path):
    simulate = Simulate(figures_of(ideal_measured()))
    measured = weights.measure(ARRAY, CELL, PORTS, TT, tmp_path, simulate)
    assert measured == ideal_measured()
    call = simulate.calls[0]
    assert (call["template"], call["name"], call["corner"]) == ("array_weights.sp.j2", "weights_array2_tt", "tt")
    assert call["params"]["nets"] == NETS


def test_measure_fails_on_a_missing_figure(tmp_path):
    figures = figures_of(ideal_measured())
    del figures["c_bnd_vtopp"]
    with pytest.raises(weights.WeightError, match="printed no c_bnd_vtopp"):
        weights.measure(ARRAY, CELL, PORTS, TT, tmp_path, Simulate(figures))


def test_measure_fails_on_a_nan_figure(tmp_path):
    figures = figures_of(ideal_measured()) | {"c_bp1_vtopp": math.nan}
    with pytest.raises(weights.WeightError, match="c_bp1_vtopp = nan"):
        weights.measure(ARRAY, CELL, PORTS, TT, tmp_path, Simulate(figures))


def test_measure_fails_on_ports_out_of_order(tmp_path):
    ports = ["vtopp", "vtopn", "bp0", "bp1", "bpd", "bn1", "bn0", "bnd", "vss"]
    with pytest.raises(weights.WeightError, match="has ports"):
        weights.measure(ARRAY, CELL, ports, TT, tmp_path, Simulate(figures_of(ideal_measured())))


def test_measure_fails_on_a_netlist_without_the_cell(tmp_path):
    with pytest.raises(weights.WeightError, match="no subckt pecdac8_pitch"):
        weights.measure(ARRAY, "pecdac8_pitch", PORTS, TT, tmp_path, Simulate(figures_of(ideal_measured())))


def test_port_order_of_the_array_cell():
    assert weights.array_ports(BITS) == PORTS
    assert " ".join(weights.array_ports(8)) == ("vtopp vtopn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd "
                                                "bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vss")


# WEIGHTS

def test_ideal_weights_give_zero_deviation():
    result = weights.weights(ideal_measured(), counts(), BITS)
    assert all(row["deviation"] == pytest.approx(0, abs=1e-12) for row in rows(result).values())
    assert result["sides"]["p"]["unit_ff"] == pytest.approx(UNIT + FRINGE)
    assert result["failures"] == []


def test_weight_just_past_a_deviation():
    # bp1 at 2.2 units and bp0, bpd at 0.9 each keep the side's sum, and so u, where it was.
    step = 0.2 + PAST
    measured = ideal_measured({"bp1": 1 + step / 2, "bp0": 1 - step / 2, "bpd": 1 - step / 2})
    result = weights.weights(measured, counts(), BITS)
    assert rows(result)["bp1"]["deviation"] == pytest.approx(step)
    assert abs(result["largest"]["deviation"]) > 0.2
    assert result["largest"]["net"] == "bp1"


@pytest.mark.parametrize("first, second", [("bp1", "bn1"), ("bn1", "bp1")])
def test_unequal_deviations_in_both_orders(first, second):
    measured = ideal_measured({first: 1.003, second: 1.001})
    result = weights.weights(measured, counts(), BITS)
    assert result["largest"]["net"] == first
    backwards = dict(reversed(list(measured.items())))
    assert weights.weights(backwards, counts(), BITS)["largest"]["net"] == first


@pytest.mark.parametrize("first, second", [(("bn0", "vtopp"), ("bp1", "vtopn")), (("bp1", "vtopn"), ("bn0", "vtopp"))])
def test_unequal_couplings_in_both_orders(first, second):
    measured = ideal_measured()
    measured[first[0]][first[1]] = 0.003
    measured[second[0]][second[1]] = 0.001
    result = weights.weights(measured, counts(), BITS)
    assert result["largest_coupling"] == {"net": first[0], "plate": first[1], "coupling_ff": 0.003}


@pytest.mark.parametrize("first, second", [("bpd", "bnd"), ("bnd", "bpd")])
def test_unequal_netlist_differences_in_both_orders(first, second):
    result = weights.weights(ideal_measured({first: 1.004, second: 0.998}), counts(), BITS)
    assert result["largest_netlist_difference"]["net"] == first
    assert result["largest_netlist_difference"]["difference"] == pytest.approx(0.004)


def test_nan_figure_fails():
    measured = ideal_measured()
    measured["bn0"]["vtopn"] = math.nan
    with pytest.raises(weights.WeightError, match="bn0 to vtopn"):
        weights.weights(measured, counts(), BITS)


def test_missing_net_fails():
    measured = ideal_measured()
    del measured["bpd"]
    with pytest.raises(weights.WeightError, match="no net bpd"):
        weights.weights(measured, counts(), BITS)


def test_nan_deviation_fails_the_largest():
    with pytest.raises(weights.WeightError, match="bp1 deviation"):
        weights.largest([{"net": "bp0", "deviation": 0.1}, {"net": "bp1", "deviation": math.nan}])


def test_coupling_to_the_other_plate_is_reported():
    measured = ideal_measured()
    measured["bn0"]["vtopp"] = 0.002
    result = weights.weights(measured, counts(), BITS)
    assert rows(result)["bn0"]["coupling_ff"] == 0.002
    assert result["largest_coupling"] == {"net": "bn0", "plate": "vtopp", "coupling_ff": 0.002}


# HAND COMPARISON

def test_figure_just_inside_the_hand_tolerance_passes():
    result = weights.weights(ideal_measured({"bn1": 1.01 - PAST}), counts(), BITS)
    assert result["failures"] == []


def test_figure_just_past_the_hand_tolerance_fails():
    result = weights.weights(ideal_measured({"bn1": 1.01 + PAST}), counts(), BITS)
    assert len(result["failures"]) == 2
    assert result["failures"][0].startswith("bn1: ngspice 20.29 fF is +1.00% from the hand count 20.09 fF")


# Two units too many on bp1: what ngspice would give is the netlist's own sum, and the hand count at 2^1 catches it.
def test_factor_of_two_in_the_unit_count_is_caught(tmp_path):
    extra = "X10 vtopp bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nX11 vtopp bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
    path = patched(tmp_path, "X2 vtopp bp0", extra + "X2 vtopp bp0")
    found = weights.hand_count(path, CELL, UNIT, SIDE)
    measured = {net: dict(found["nets"][net]["total_ff"]) for net in NETS}
    result = weights.weights(measured, found, BITS)
    assert rows(result)["bp1"]["units"] == 4
    assert "bp1 has 4 units on vtopp, not 2" in result["failures"]
    assert any(failure.startswith("bp1: ngspice 38.58 fF is +92.04% from the hand count") for failure in
               result["failures"])


# A measurement off by 2 (the current read at twice the frequency, say) is caught against the netlist's sum.
def test_factor_of_two_in_the_measurement_is_caught():
    measured = ideal_measured({net: 0.5 for net in NETS})
    result = weights.weights(measured, counts(), BITS)
    assert rows(result)["bp1"]["deviation"] == pytest.approx(0)
    assert sum("-50.00% from the hand count" in failure for failure in result["failures"]) == len(NETS)
    assert sum("-50.00% from its units and parasitic" in failure for failure in result["failures"]) == len(NETS)


# REPORT

def result_of(measured, tmp_path):
    simulate = Simulate(figures_of(measured))
    out = tmp_path / "out" / "weights.json"
    doc = tmp_path / "doc" / "array_weights.md"
    return simulate, out, doc


def test_run_writes_json_and_page(tmp_path):
    simulate, out, doc = result_of(ideal_measured(), tmp_path)
    result = weights.run(ARRAY, CELL, BITS, SIDE, UNITS, LIMITS, out, doc, tmp_path / "build", simulate)
    assert json.loads(out.read_text())["largest"] == result["largest"]
    assert result["deck"] == (tmp_path / "build" / "runs" / "weights_array2_tt" / "deck.sp").as_posix()
    text = doc.read_text()
    assert text.splitlines()[0].startswith("Generated by `pecdac weights`")
    assert "src/pecdac/pecdac8/weights.py" in text.splitlines()[0]
    assert "run weights_array2_tt" in text and result["deck"] in text


def test_page_has_a_table_a_side_and_the_largest_deviation(tmp_path):
    simulate, out, doc = result_of(ideal_measured({"bn1": 1.002, "bp1": 1.001}), tmp_path)
    weights.run(ARRAY, CELL, BITS, SIDE, UNITS, LIMITS, out, doc, tmp_path / "build", simulate)
    text = doc.read_text()
    assert text.count("| Net | Units | ngspice C (fF) | In units of u | Deviation (units) | Hand count (fF) "
                      "| Difference (%)") == 2
    assert "| bn1 | 2 | 20.130 | 2.0020 | +0.0020 | 20.090 | +0.20 | 0 |" in text
    assert "Largest deviation: +0.0020 units, bn1." in text


def test_run_writes_then_fails_on_a_failure(tmp_path):
    simulate, out, doc = result_of(ideal_measured({"bp0": 2.0}), tmp_path)
    with pytest.raises(weights.WeightError, match=r"bp0: ngspice 20.09 fF is \+100.00%"):
        weights.run(ARRAY, CELL, BITS, SIDE, UNITS, LIMITS, out, doc, tmp_path / "build", simulate)
    assert json.loads(out.read_text())["failures"]
    assert "## Failures" in doc.read_text()


def test_run_without_a_tt_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "tt"', 'name = "typical"'))
    simulate, out, doc = result_of(ideal_measured(), tmp_path)
    with pytest.raises(weights.WeightError, match="no corner tt"):
        weights.run(ARRAY, CELL, BITS, SIDE, UNITS, limits, out, doc, tmp_path / "build", simulate)


# NGSPICE

def test_ngspice_matches_the_hand_count(tmp_path):
    found = counts()
    measured = weights.measure(ARRAY, CELL, PORTS, TT, tmp_path)
    for net in NETS:
        assert measured[net][OWN[net]] == pytest.approx(IDEAL[net] * (UNIT + found["fringe_ff"]), rel=0.01)
        assert measured[net][OWN[net]] == pytest.approx(found["nets"][net]["total_ff"][OWN[net]], rel=0.01)
    assert measured["bn0"]["vtopp"] == pytest.approx(0.002, rel=0.01)
    assert measured["bp1"]["vtopn"] == 0
