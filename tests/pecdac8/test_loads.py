import copy
from pathlib import Path

import pytest

import case_arrays
from pecdac.core import spec
from pecdac.pecdac8 import crosscheck, loads, weights

CASES = Path(__file__).parents[1] / "cases"
ARRAY = CASES / "weights" / "array2.spice"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
UNIT = 9.245
EXTRA = 10.0


@pytest.fixture
def table():
    return weights.capacitances(ARRAY, "array2", 2.0)


# HAND VALUES OF THE CASE ARRAY
# vtopp holds 4 units, 36.98 fF, and parasitics of 1.6 (bp1), 0.8 (bp0), 0.8 (bpd), 0.002 (bn0) and 2.8 fF (vss),
# 6.002 fF; with 10 fF more it is 52.982 fF. vtopn holds 36.98 + 1.6 + 0.8 + 0.8 + 3.0 + 10 = 53.18 fF.
# bp1: 2 units and 1.6 fF of fringe, 20.09 fF, in series with 32.892 fF is 12.4722 fF; 3 fF to vss and 2 fF to bp0
#   give 17.4722 fF. bn1: 20.09 fF in series with 33.09 fF is 12.5005 fF, with 3 fF to vss and 2 + 0.01 fF to bn0
#   and bp0, 17.5105 fF.
# bp0: 10.045 fF in series with 42.937 fF is 8.1405 fF, with 2 + 0.7 + 0.01 fF to bp1, bpd and bn1, 10.8505 fF.
# bn0: 10.045 fF in series with 43.135 fF is 8.1476 fF, with 2 + 0.7 + 0.002 fF to bn1, bnd and vtopp, 10.8496 fF.
# bpd and bnd: 8.1405 and 8.1476 fF in series, with 0.7 fF to bp0 and bn0, 8.8405 and 8.8476 fF.

def test_hand_plates(table):
    assert loads.plate_ff(table, "vtopp", UNIT, 1.0, EXTRA) == pytest.approx(52.982, rel=1e-12)
    assert loads.plate_ff(table, "vtopn", UNIT, 1.0, EXTRA) == pytest.approx(53.18, rel=1e-12)


@pytest.mark.parametrize("net, plate, parts", [
    ("bp1", "vtopp", (20.09, 32.892, 12.472166, 3.0, 2.0, 17.472166)),
    ("bn1", "vtopn", (20.09, 33.09, 12.500528, 3.0, 2.01, 17.510528)),
    ("bp0", "vtopp", (10.045, 42.937, 8.140541, 0.0, 2.71, 10.850541)),
    ("bn0", "vtopn", (10.045, 43.135, 8.147632, 0.0, 2.702, 10.849632)),
])
def test_hand_bit_loads(table, net, plate, parts):
    load = loads.bit_load(table, net, plate, UNIT, 1.0, EXTRA)
    found = tuple(load[key] for key in ("own_ff", "rest_ff", "series_ff", "vss_ff", "nets_ff", "load_ff"))
    assert found == pytest.approx(parts, rel=1e-6)
    assert load["units"] == int(net[-1] == "1") + 1


# At cap high the unit is 11.24 fF and the parasitics grow by 1.2: bp1 is 24.4 fF in series with 37.7624 fF,
# 14.8225 fF, with 3.6 fF to vss and 2.4 fF to bp0, 20.8225 fF.
def test_hand_bit_load_at_cap_high(table):
    assert loads.bit_load(table, "bp1", "vtopp", 11.24, 1.2, EXTRA)["load_ff"] == pytest.approx(20.822506, rel=1e-6)


# Units alone: 2 units in series with the other 2 and 10 fF, 18.49 x 28.49 / 46.98 = 11.2129 fF.
def test_hand_units_alone():
    assert loads.units_alone(2, 2, UNIT, EXTRA) == pytest.approx(11.212859, rel=1e-6)


# Without anything more on the plate bp1 sees 20.09 fF in series with 22.892 fF, 10.6998 fF, and 5 fF directly.
def test_nothing_more_on_the_plate_is_a_load_too(table):
    assert loads.bit_load(table, "bp1", "vtopp", UNIT, 1.0, 0.0)["load_ff"] == pytest.approx(15.699834, rel=1e-6)


def test_worst_side_takes_the_larger_net(table):
    assert loads.worst_side(table, 1, 2, UNIT, 1.0, EXTRA)["net"] == "bn1"
    assert loads.worst_side(table, 0, 2, UNIT, 1.0, EXTRA)["net"] == "bp0"


def test_worst_side_tie_keeps_p():
    table = case_arrays.table({"bp1 vss": 3.0, "bn1 vss": 3.0, "vss vtopp": 2.8, "vss vtopn": 2.8}, bits=2)
    loads_of = [loads.bit_load(table, net, plate, UNIT, 1.0, EXTRA)["load_ff"]
                for net, plate in (("bp1", "vtopp"), ("bn1", "vtopn"))]
    assert loads_of[0] == loads_of[1]
    assert loads.worst_side(table, 1, 2, UNIT, 1.0, EXTRA)["net"] == "bp1"


@pytest.mark.parametrize("first, second, larger", [(3.0, 3.5, "bn1"), (3.5, 3.0, "bp1")])
def test_worst_side_either_order(table, first, second, larger):
    table = copy.deepcopy(table)
    table["parasitic_ff"][weights.pair_key("bp1", "vss")] = first
    table["parasitic_ff"][weights.pair_key("bn1", "vss")] = second
    assert loads.worst_side(table, 1, 2, UNIT, 1.0, EXTRA)["net"] == larger


def test_ideal_units_pass(table):
    loads.check_units(table, 2)


@pytest.mark.parametrize("net, held", [("bp1", {"vtopp": 1, "vtopn": 0}), ("bp1", {"vtopp": 3, "vtopn": 0}),
                                       ("bnd", {"vtopp": 1, "vtopn": 1})],
                         ids=["unit missing", "unit too many", "unit on the other plate"])
def test_wrong_units_fail(table, net, held):
    table["units"][net] = held
    with pytest.raises(loads.LoadError, match=net):
        loads.check_units(table, 2)


def test_array_of_other_bits_fails(table):
    with pytest.raises(loads.LoadError, match="no bottom net bp2"):
        loads.check_units(table, 3)


def test_missing_net_fails(table):
    with pytest.raises(loads.LoadError, match="no bottom net bp5"):
        loads.bit_load(table, "bp5", "vtopp", UNIT, 1.0, EXTRA)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, "10", None, True], ids=["nan", "negative", "text", "none",
                                                                             "bool"])
@pytest.mark.parametrize("what", ["unit_ff", "scale", "extra_ff"])
def test_garbled_number_fails(table, what, bad):
    values = {"unit_ff": UNIT, "scale": 1.0, "extra_ff": EXTRA} | {what: bad}
    with pytest.raises(loads.LoadError):
        loads.bit_load(table, "bp1", "vtopp", values["unit_ff"], values["scale"], values["extra_ff"])


# SECOND SIMULATION
# The relation against an AC run of the case array at tt, through the same check that make check-sizing runs.

def test_loads_agree_with_ac_run(table, tmp_path):
    netlist = tmp_path / "pecdac8_array.spice"
    netlist.write_text(ARRAY.read_text().replace("array2", "pecdac8_array"))
    table = weights.capacitances(netlist, "pecdac8_array", 2.0)
    sizing = {"settings": {"bits": 2}, "unit": {"side": 2.0, "cap_ff": {"tt": UNIT}},
              "array": {"plates": {"tt": {"extra_ff": EXTRA}}}}
    result = crosscheck.load(sizing, table, netlist, CORNERS["tt"], root=tmp_path)
    assert result["failures"] == []
    assert {row["net"]: row["measured"] for row in result["nets"]} == pytest.approx(
        {"bp1": 17.472, "bp0": 10.851, "bpd": 8.841, "bn1": 17.511, "bn0": 10.850, "bnd": 8.848}, abs=2e-3)
