import copy
import dataclasses
import tomllib
from pathlib import Path

import pytest

import case_arrays
from pecdac.core import relations
from pecdac.core.design import DesignError
from pecdac.pecdac8 import characterise, sizing
from pecdac.pecdac8 import design as design_file

CASES = Path(__file__).parents[1] / "cases"
TABLES = CASES / "char"
DESIGN = CASES / "sizing_design.toml"


@pytest.fixture
def tables():
    return characterise.load(TABLES)


@pytest.fixture
def design():
    return design_file.load(DESIGN)


def array_table(parasitics=None, side=2.0, units=None):
    return case_arrays.table(PARASITICS if parasitics is None else parasitics, side=side, units=units)


# 0.5 fF of fringe a unit on the MSB only; 750 fF on each plate in all, 900 fF at cap high
PARASITICS = {"bp7 vtopp": 64.0, "vss vtopp": 686.0, "bn7 vtopn": 64.0, "vss vtopn": 686.0,
              "bp7 vss": 100.0, "bn7 vss": 110.0, "bp6 bp7": 50.0, "bn6 bn7": 50.0}
ARRAY = array_table()


def sized(design, tables, array=None):
    return sizing.size(design, tables, ARRAY if array is None else array)


def file_tables(design):
    return tomllib.loads(design.path.read_text())


def with_sizing(design, **changes):
    tables = file_tables(design)
    tables["sizing"].update(changes)
    return design_file.parse(tables, design.path)


def exactly(figure, target, low, high):
    """The input between low and high at which the rising figure equals target to the last bit."""
    assert figure(low) < target < figure(high)
    while True:
        middle = (low + high) / 2
        if middle in (low, high):
            raise AssertionError(f"no input gives exactly {target}: {low} and {high} straddle it")
        found = figure(middle)
        if found == target:
            return middle
        low, high = (middle, high) if found < target else (low, middle)


# HAND VALUES OF THE CASE TABLES
# Units 10 fF at tt and 12 fF at ss_hot, so the array's parasitics scale by 1.2 at ss_hot. Each plate carries two
# 4 fF switch cells and 20 fF of wiring, 28 fF.
# Least plate, for the unit: tt 256 x 10 fF + 8 fF = 2.568 pF, ss_hot 256 x 12 fF + 8 fF = 3.080 pF
# Whole plate: tt 2560 + 750 + 28 = 3.338 pF, ss_hot 3072 + 1.2 x 750 + 28 = 4.000 pF
# LSB: tt 2 x 1.2 V / 256 = 9.375 mV, ss_hot 2 x 1.14 V / 256 = 8.906 mV
# Settling: tau_max = 20 ns / (ln2 x 9) = 20 / 6.238325 = 3.2060 ns, target at margin 2 is 1.6030 ns
# Tracking: tau_max = 85 ns / 6.238325 = 13.6255 ns, target 6.8127 ns

# BOUNDS

def test_hand_settle_bound(design, tables):
    # MSB pfet at ss_hot, bn7: 1536 + 1.2 x 64 = 1612.8 fF in series with the other 2387.2 fF of the plate is
    # 962.52 fF, with 1.2 x 110 fF to vss and 1.2 x 50 fF to bn6, 1154.52 fF;
    # 12 kOhm·um x 1154.52 fF = 13.854 ns·um, / 1.6030 ns = 8.643 um, up to 8.65 um
    result = sized(design, tables)
    assert result["bounds"]["settle_tau_max_ns"] == pytest.approx(3.21, rel=2e-3)
    assert result["inverters"][0]["bit"] == 7
    assert result["inverters"][0]["p"]["w"] == pytest.approx(8.65, abs=1e-9)


def test_hand_track_bound(design, tables):
    bounds = sized(design, tables)["bounds"]
    assert bounds["track_tau_max_ns"] == pytest.approx(13.6255, rel=1e-4)
    assert bounds["track_tau_target_ns"] == pytest.approx(6.8127, rel=1e-4)
    assert bounds["settle_tau_target_ns"] == pytest.approx(1.6030, rel=1e-4)


# UNIT SIDE
# mismatch: 3 x sqrt(256) x 0.5 %·um / 2 um = 48 x 0.0025 = 0.120 LSB; at 3 um 0.080 LSB
# noise at ss_hot: sqrt(2 x 1.380649e-23 x 398.15 K / 3.080 pF) = 59.745 uV = 0.006708 LSB (tt 56.81 uV, 0.006060 LSB)
# droop at ss_hot: 200 pA sampling + 100 pA reset at VCM = 300 pA, x 500 ns / 3.080 pF = 48.70 uV;
#   feedthrough 1.14 V x 0.8 fF / 3.080 pF = 296.1 uV; 2 x 344.8 uV / 8.906 mV = 0.07743 LSB
# droop at tt: 15 pA x 500 ns / 2.568 pF = 2.92 uV, 1.2 V x 0.7 fF / 2.568 pF = 327.1 uV; 0.07040 LSB

def test_hand_unit_side(design, tables):
    unit = sized(design, tables)["unit"]
    figures = {row["name"]: (row["figure"], row["corner"]) for row in unit["budgets"]}
    assert unit["side"] == 2.0
    assert unit["cap_ff"] == {"tt": 10.0, "ss_hot": 12.0}
    assert unit["plate_ff"] == {"tt": 2568.0, "ss_hot": 3080.0}
    assert figures["mismatch"][0] == pytest.approx(0.120, rel=1e-9)
    assert figures["noise"] == (pytest.approx(0.006708, rel=1e-3), "ss_hot")
    assert figures["droop"] == (pytest.approx(0.07743, rel=1e-3), "ss_hot")


def test_hand_droop_per_corner(design, tables):
    droop = sized(design, tables)["droop"]
    assert droop["ss_hot"]["leak_a"] == pytest.approx(300e-12, rel=1e-9)
    assert droop["ss_hot"]["leak_v"] == pytest.approx(48.701e-6, rel=1e-4)
    assert droop["ss_hot"]["feedthrough_v"] == pytest.approx(296.10e-6, rel=1e-4)
    assert droop["tt"]["lsb"] == pytest.approx(0.07040, rel=1e-3)


def test_unit_stage_needs_no_array(design, tables):
    unit = sizing.unit_stage(design, tables)
    assert unit["unit"] == sized(design, tables)["unit"]
    assert "inverters" not in unit and "array" not in unit


def test_hand_next_side(design, tables):
    unit = sizing.unit_stage(with_sizing(design, mismatch_3sigma_lsb=0.1), tables)["unit"]
    assert unit["side"] == 3.0
    assert unit["budgets"][0]["figure"] == pytest.approx(0.080, rel=1e-9)
    assert [entry["side"] for entry in unit["smaller_sides"]] == [2.0]


BUDGETS = {"mismatch": "mismatch_3sigma_lsb", "noise": "noise_lsb", "droop": "droop_lsb"}


def two_micron_figure(design, tables, name):
    values = design.sizing
    return next(figure for budget, figure, *_ in sizing.unit_budgets(tables, 2.0, values) if budget == name)


@pytest.mark.parametrize("name", sorted(BUDGETS))
def test_unit_budget_at_limit_keeps_side(design, tables, name):
    figure = two_micron_figure(design, tables, name)
    assert sized(with_sizing(design, **{BUDGETS[name]: figure}), tables)["unit"]["side"] == 2.0


@pytest.mark.parametrize("name", sorted(BUDGETS))
def test_unit_budget_just_past_takes_next_side(design, tables, name):
    figure = two_micron_figure(design, tables, name)
    result = sizing.unit_stage(with_sizing(design, **{BUDGETS[name]: figure * (1 - 1e-9)}), tables)
    assert result["unit"]["side"] == 3.0


def test_no_side_within_budget(design, tables):
    with pytest.raises(sizing.SizingError, match="no unit side"):
        sized(with_sizing(design, mismatch_3sigma_lsb=0.079), tables)


# BOTTOM-PLATE INVERTERS
# A bit drives its units and fringe in series with the rest of its plate, and its parasitics to vss and to other
# nets directly. Only bit 7 has fringe and a parasitic to vss (bp7 100 fF, bn7 110 fF), and bits 7 and 6 share
# 50 fF, so bn7 is the larger MSB load. The rest of the plate is 4000 fF at ss_hot and 3338 fF at tt.
# ss_hot: bit 7 1612.8 x 2387.2 / 4000 + 132 + 60 = 1154.52 fF; bit 6 768 x 3232 / 4000 + 60 = 680.54 fF;
#   bits 5 to 0 384 x 3616 / 4000 = 347.14, 182.78, 93.70, 47.42, 23.86, 11.96 fF
# tt: bit 7 1344 x 1994 / 3338 + 110 + 50 = 962.86 fF; bit 6 640 x 2698 / 3338 + 50 = 567.29 fF;
#   bits 5 to 0 289.32, 152.33, 78.08, 39.52, 19.88, 9.97 fF
# pfet, ss_hot binds: 12 kOhm·um x load / 1.6030 ns = 8.643, 5.095, 2.599, 1.368, 0.701 um for bits 7 to 3;
#   bits 2 to 0 need 0.355, 0.179, 0.090 um and clamp (tt at 10 kOhm·um: 6.007 um for bit 7)
# nfet, tt binds: 5 kOhm·um x load / 1.6030 ns = 3.003, 1.769, 0.902, 0.475 um for bits 7 to 4;
#   bits 3 to 0 need 0.244 um or less and clamp (ss_hot at 4 kOhm·um: 2.881 um for bit 7)

INVERTERS = {7: (8.65, 3.01, 8.64272, 3.00331), 6: (5.10, 1.77, 5.09455, 1.76948), 5: (2.60, 0.91, 2.59866, 0.90245),
             4: (1.37, 0.48, 1.36832, 0.47514), 3: (0.71, 0.42, 0.70141, 0.24355), 2: (0.42, 0.42, 0.35502, 0.12327),
             1: (0.42, 0.42, 0.17859, 0.062010), 0: (0.42, 0.42, 0.089562, 0.031098)}


@pytest.mark.parametrize("bit", sorted(INVERTERS, reverse=True))
def test_hand_inverter_widths(design, tables, bit):
    row = next(row for row in sized(design, tables)["inverters"] if row["bit"] == bit)
    pfet, nfet, pfet_needed, nfet_needed = INVERTERS[bit]
    assert row["units"] == 2 ** bit
    assert (row["p"]["w"], row["p"]["corner"], row["p"]["clamped"]) == (pytest.approx(pfet, abs=1e-9), "ss_hot",
                                                                         bit <= 2)
    assert (row["n"]["w"], row["n"]["corner"], row["n"]["clamped"]) == (pytest.approx(nfet, abs=1e-9), "tt",
                                                                         bit <= 3)
    assert (row["p"]["needed"], row["n"]["needed"]) == (pytest.approx(pfet_needed, rel=1e-4),
                                                        pytest.approx(nfet_needed, rel=1e-4))


# Bit 7's load parts at ss_hot, and the width its units alone would ask for: 1536 fF in series with the other
# 1536 fF and the 28 fF on the plate, 774.94 fF; 12 kOhm·um x 774.94 fF / 1.6030 ns = 5.801 um, up to 5.81 um
def test_hand_msb_load_parts(design, tables):
    result = sized(design, tables)
    load = result["array"]["bits"]["7"]["ss_hot"]
    assert load["net"] == "bn7"
    assert (load["own_ff"], load["rest_ff"]) == (pytest.approx(1612.8, rel=1e-12), pytest.approx(2387.2, rel=1e-12))
    assert (load["vss_ff"], load["nets_ff"]) == (pytest.approx(132.0, rel=1e-12), pytest.approx(60.0, rel=1e-12))
    assert load["load_ff"] == pytest.approx(1154.519, rel=1e-6)
    assert load["alone_ff"] == pytest.approx(774.94, rel=1e-5)
    assert result["inverters"][0]["p"]["w_alone"] == pytest.approx(5.81, abs=1e-9)
    assert result["array"]["plates"]["ss_hot"] == {"unit_ff": 12.0, "scale": pytest.approx(1.2), "cells_ff": 8.0,
                                                   "wiring_ff": 20.0, "extra_ff": 28.0,
                                                   "plate_ff": pytest.approx(4000.0, rel=1e-12)}


# The bit 7 pfet's tau at its own width: 12 kOhm·um / 8.65 um x 1154.52 fF = 1.6017 ns; the clamped bit 2 pfet
# at 0.42 um: 12 kOhm·um / 0.42 um x 47.424 fF = 1.3550 ns.
def test_hand_inverter_tau(design, tables):
    inverters = sized(design, tables)["inverters"]
    assert inverters[0]["p"]["tau_ns"] == pytest.approx(1.60164, rel=1e-4)
    assert inverters[5]["p"]["tau_ns"] == pytest.approx(1.35497, rel=1e-4)


# The plates are taken at the larger: 100 fF more from vtopn to vss at tt is 120 fF more at ss_hot.
@pytest.mark.parametrize("plate", ["vtopp", "vtopn"])
def test_larger_plate_is_taken(design, tables, plate):
    parasitics = dict(PARASITICS, **{f"vss {plate}": 786.0})
    result = sized(design, tables, array_table(parasitics))
    assert result["array"]["plates"]["ss_hot"]["plate_ff"] == pytest.approx(4120.0, rel=1e-12)
    assert result["track"]["tau_ns"] == pytest.approx(800 * 4.12e-12 * 1e9, rel=1e-9)


# The larger side is taken whichever side it is: bp7 with 120 fF to vss against bn7's 110 fF.
@pytest.mark.parametrize("vss, net", [({"bp7 vss": 100.0, "bn7 vss": 110.0}, "bn7"),
                                      ({"bp7 vss": 120.0, "bn7 vss": 110.0}, "bp7")])
def test_larger_side_of_each_bit(design, tables, vss, net):
    result = sized(design, tables, array_table(dict(PARASITICS, **vss)))
    assert result["array"]["bits"]["7"]["ss_hot"]["net"] == net
    assert result["inverters"][0]["p"]["load_ff"] == pytest.approx(962.519 + 1.2 * max(vss.values()) + 60,
                                                                   rel=1e-6)


def test_array_of_another_unit_fails(design, tables):
    with pytest.raises(sizing.SizingError, match="extracted with 2.5 um units and the sizing chose 2 um"):
        sized(design, tables, array_table(side=2.5))


@pytest.mark.parametrize("units", [{"bp7": {"vtopp": 127, "vtopn": 0}}, {"bn0": {"vtopn": 1, "vtopp": 1}}],
                         ids=["unit missing", "unit on the other plate"])
def test_array_with_wrong_units_fails(design, tables, units):
    with pytest.raises(ValueError, match=next(iter(units))):
        sized(design, tables, array_table(units=units))


def bit0_pfet(design, tables, tau):
    values = design.sizing
    plates = sizing.plates(tables, ARRAY, 2.0, values)
    return sizing.inverter_widths(tables, sizing.bit_loads(ARRAY, plates, values), values, tau)[-1]["p"]


# The bit 0 pfet needs 12 kOhm·um x 11.964 fF / tau, 0.42 um at tau = 0.34183 ns.
@pytest.mark.parametrize("factor, width, clamped", [(1 - 1e-6, 0.42, True), (1 + 1e-6, 0.43, False)])
def test_inverter_clamp_edges(design, tables, factor, width, clamped):
    sized_pfet = bit0_pfet(design, tables, 12000 * 11.964e-15 / (0.42 * factor))
    assert sized_pfet["needed"] == pytest.approx(0.42 * factor, rel=1e-9)
    assert (sized_pfet["w"], sized_pfet["clamped"]) == (pytest.approx(width, abs=1e-9), clamped)


def test_inverter_need_at_least_width_is_not_clamped(design, tables):
    tau = exactly(lambda tau: -bit0_pfet(design, tables, tau)["needed"], -0.42, 3e-10, 4e-10)
    sized_pfet = bit0_pfet(design, tables, tau)
    assert (sized_pfet["w"], sized_pfet["clamped"]) == (0.42, False)


# SAMPLING SWITCH
# ss_hot, VIN = VDD: 800 Ohm x 2 um x 4.0 pF = 6.4 ns·um, / 6.8127 ns = 0.9394 um
# tt, VIN = VDD: 600 Ohm x 2 um x 3.338 pF = 4.006 ns·um, 0.588 um

def test_hand_track_width(design, tables):
    track = sized(design, tables)["track"]
    assert track["needed"] == pytest.approx(0.9394, rel=1e-4)
    assert (track["corner"], track["vin"], track["ron_ohm_um"]) == ("ss_hot", 1.14, 1600.0)
    assert track["tau_ns"] == pytest.approx(3.2, rel=1e-9)


def track_need(design, tables, ron):
    tables = copy.deepcopy(tables)
    tables["bootsw"]["on"]["ss_hot"]["ron_ohm"][2] = ron
    values = design.sizing
    target = relations.settle_tau_max(values["sample_ns"] * 1e-9, values["bits"]) / values["margin"]
    return sizing.track_width(tables, sizing.plates(tables, ARRAY, 2.0, values), target)["needed"]


def with_on(tables, corner, key, index, value):
    tables = copy.deepcopy(tables)
    tables["bootsw"]["on"][corner][key][index] = value
    return tables


def test_track_need_at_drawn_width_passes(design, tables):
    ron = exactly(lambda ron: track_need(design, tables, ron), 2.0, 1000, 3000)
    assert sized(design, with_on(tables, "ss_hot", "ron_ohm", 2, ron))["track"]["needed"] == 2.0


def test_track_need_just_past_drawn_width_fails(design, tables):
    ron = exactly(lambda ron: track_need(design, tables, ron), 2.0, 1000, 3000)
    with pytest.raises(sizing.SizingError, match="tracking needs 2.000 um at ss_hot"):
        sized(design, with_on(tables, "ss_hot", "ron_ohm", 2, ron * (1 + 1e-6)))


# BOOST CAPACITOR
# ss_hot, VIN = VDD, k_min 0.9375: Cp = 1200 fF x 0.0625 / 0.9375 = 80 fF; k = 0.9 needs 0.9 / 0.1 x 80 = 720 fF
# Side for 720 of 1200 fF: 20 um x sqrt(0.6) = 15.49 um

def test_hand_boost_capacitor(design, tables):
    boost = sized(design, tables)["boost"]
    assert boost["parasitic_ff"] == pytest.approx(80.0, rel=1e-9)
    assert boost["needed_ff"] == pytest.approx(720.0, rel=1e-9)
    assert boost["side_needed"] == pytest.approx(15.49, rel=1e-3)
    assert (boost["corner"], boost["vin"], boost["k_min"], boost["drawn_ff"]) == ("ss_hot", 1.14, 0.9375, 1200.0)


def test_boost_at_ratio_passes(design, tables):
    boost = sized(design, with_on(tables, "ss_hot", "k_min", 2, 0.9))["boost"]
    assert boost["needed_ff"] == pytest.approx(1200.0, rel=1e-12)


def test_boost_just_under_ratio_fails(design, tables):
    with pytest.raises(sizing.SizingError, match="boost capacitor is 1200 fF"):
        sized(design, with_on(tables, "ss_hot", "k_min", 2, 0.9 - 1e-6))


@pytest.mark.parametrize("k", [0.0, 1.0, -0.5, 1.2])
def test_boost_ratio_outside_zero_and_one_fails(design, tables, k):
    with pytest.raises(sizing.SizingError, match="not between 0 and 1"):
        sized(design, with_on(tables, "tt", "k_min", 1, k))


# RESET SWITCH
# Spread from a rail to 0.5 LSB of VCM: ln((VDD/2) / (VDD/256)) = ln 128 = 4.8520
# Boosted cell at ss_hot: 700 Ohm x 2 um x 4.0 pF = 5.6 ns·um; (100 ns / 2 - 3 ns) / 4.8520 = 9.6867 ns; 0.5781 um
#   wake 3 ns + 700 Ohm x 4.0 pF x 4.8520 = 16.59 ns
# nvt at ss_hot: 5 kOhm·um x 4.0 pF = 20 ns·um; 50 ns / 4.8520 = 10.305 ns; 1.941 um, up to 1.95 um
#   (tt 3 kOhm·um x 3.338 pF = 10.01 ns·um, 0.972 um)
#   wake at 1.95 um: 5 kOhm·um / 1.95 um x 4.0 pF x 4.8520 = 49.764 ns, just inside the 50 ns window
#   (tt 3 kOhm·um / 1.95 um x 3.338 pF x 4.8520 = 24.917 ns)
# nvt droop at ss_hot, on the least plate: 1 uA/um in the VCM row x 1.95 um x 500 ns / 3.080 pF = 0.31656 V, with
#   the sampling cell's 200 pA (32.5 uV) and the feedthrough 1.14 V x 0.8 fF / 3.080 pF = 296.1 uV,
#   x 2 / 8.906 mV = 71.161 LSB
#   (tt 0.2 uA/um: 0.39 uA x 500 ns / 2.568 pF = 75.9 mV, with 1.9 uV and 327.1 uV, x 2 / 9.375 mV = 16.270 LSB)
# Boosted cell's droop at ss_hot: (200 pA sampling + 100 pA reset) x 500 ns / 3.080 pF = 48.7 uV, with 296.1 uV of
#   feedthrough, x 2 / 8.906 mV = 0.07743 LSB

def test_hand_reset_study(design, tables):
    reset = sized(design, tables)["reset"]
    assert (reset["needed_bootsw"], reset["needed_corner"]) == (pytest.approx(0.5781, rel=1e-4), "ss_hot")
    assert reset["options"]["bootsw"]["ss_hot"]["wake_ns"] == pytest.approx(16.586, rel=1e-4)
    assert reset["widths"] == {"bootsw": 2.0, "nvt": pytest.approx(1.95, abs=1e-9)}
    assert reset["options"]["nvt"]["ss_hot"]["leak_a"] == pytest.approx(1.95e-6, rel=1e-9)
    assert reset["nvt_worst_droop"] == {"corner": "ss_hot", "lsb": pytest.approx(71.161, rel=1e-4)}
    assert reset["options"]["nvt"]["tt"]["droop_lsb"] == pytest.approx(16.270, rel=1e-4)
    assert reset["options"]["bootsw"]["ss_hot"]["droop_lsb"] == pytest.approx(0.07743, rel=1e-3)
    assert reset["choice"] == "bootsw"


def test_hand_nvt_wake(design, tables):
    options = sized(design, tables)["reset"]["options"]["nvt"]
    assert options["ss_hot"]["wake_ns"] == pytest.approx(49.764, rel=1e-4)
    assert options["tt"]["wake_ns"] == pytest.approx(24.917, rel=1e-4)


def wake_need(design, tables, ron):
    values = design.sizing
    tables = with_on(tables, "ss_hot", "ron_ohm", 1, ron)
    return sizing.reset_study(tables, 2.0, values, sizing.plates(tables, ARRAY, 2.0, values))["needed_bootsw"]


# With 36 ns of start-up, 14 ns of the 50 ns window are left: 2 um is just enough at
# 14 ns / 4.8520 / (2 um x 4.0 pF) = 721.3 Ohm at VCM, still under the 800 Ohm that tracking sees.
@pytest.fixture
def late_boost(tables):
    return with_on(tables, "ss_hot", "startup_ns", 1, 36.0)


def test_wake_need_at_drawn_width_passes(design, late_boost):
    ron = exactly(lambda ron: wake_need(design, late_boost, ron), 2.0, 500.0, 799.0)
    assert ron == pytest.approx(721.35, rel=1e-5)
    result = sized(design, with_on(late_boost, "ss_hot", "ron_ohm", 1, ron))
    assert result["reset"]["needed_bootsw"] == 2.0


def test_wake_need_just_past_drawn_width_fails(design, late_boost):
    ron = exactly(lambda ron: wake_need(design, late_boost, ron), 2.0, 500.0, 799.0)
    with pytest.raises(sizing.SizingError, match="wake needs 2.000 um at ss_hot"):
        sized(design, with_on(late_boost, "ss_hot", "ron_ohm", 1, ron * (1 + 1e-6)))


def test_startup_at_wake_window_fails(design, tables):
    with pytest.raises(sizing.SizingError, match="ss_hot: boost start-up 50.00 ns leaves no time"):
        sized(design, with_on(tables, "ss_hot", "startup_ns", 1, 50.0))


def test_startup_just_under_wake_window_reaches_width_check(design, tables):
    with pytest.raises(sizing.SizingError, match="wake needs"):
        sized(design, with_on(tables, "ss_hot", "startup_ns", 1, 49.99))


def with_nvt_leak(tables, scale):
    tables = copy.deepcopy(tables)
    for entry in tables["nvt"]["corners"].values():
        off = entry["off"]
        off["current_a_per_um"] = [[current * scale for current in row] for row in off["current_a_per_um"]]
    return tables


def nvt_droop(design, tables, scale):
    return sized(design, with_nvt_leak(tables, scale))["reset"]["nvt_worst_droop"]["lsb"]


# The nvt leakage scaled by 0.0025 gives a whole droop near 0.25 LSB, sampling cell and feedthrough included; the
# budget is set to exactly that figure and to one part in 1e9 either side of it.
@pytest.mark.parametrize("factor, choice", [(1 + 1e-9, "nvt"), (1.0, "nvt"), (1 - 1e-9, "bootsw")])
def test_nvt_droop_flips_reset_choice(design, tables, factor, choice):
    leaky = with_nvt_leak(tables, 0.0025)
    droop = nvt_droop(design, leaky, 1.0)
    assert droop == pytest.approx(0.25, rel=0.02)
    result = sized(with_sizing(design, droop_lsb=droop * factor), leaky)
    assert result["reset"]["nvt_worst_droop"]["lsb"] == droop
    assert result["reset"]["choice"] == choice


# The nvt alone droops 0.24 LSB, under the 0.25 LSB budget, but the sampling cell's 200 pA at ss_hot and its
# feedthrough add 2 x (32.5 uV + 296.1 uV) / 8.906 mV = 0.074 LSB, so the reset leaves 0.314 LSB of droop.
def test_nvt_kept_only_if_whole_droop_holds(design, tables):
    result = sized(design, with_nvt_leak(tables, 0.24 / 71.0868))
    assert result["reset"]["choice"] == "bootsw"


def test_nvt_width_not_under_least_width(design, tables):
    tables = copy.deepcopy(tables)
    for entry in tables["nvt"]["corners"].values():
        entry["ron_ohm_um"] = [400.0, 500.0, 600.0]
    assert sized(design, tables)["reset"]["widths"]["nvt"] == pytest.approx(0.42, abs=1e-9)


# TRANSMISSION GATE STUDY
# ss_hot, VIN = VCM: 40 kOhm·um x 4.0 pF = 160 ns·um, / 6.8127 ns = 23.485 um, up to 23.49 um
#   (tt 35 kOhm·um x 3.338 pF = 116.8 ns·um, 17.15 um)
# droop at ss_hot, on the least plate: 200 nA/um x 23.49 um x 500 ns / 3.080 pF = 0.7627 V, x 2 / 8.906 mV
#   = 171.26 LSB

def test_hand_tg_study(design, tables):
    tg = sized(design, tables)["tg"]
    assert tg["width"] == pytest.approx(23.49, abs=1e-9)
    assert (tg["corner"], tg["vin"], tg["ron_ohm_um"]) == ("ss_hot", 0.57, 40000.0)
    assert (tg["droop_lsb"], tg["droop_corner"]) == (pytest.approx(171.26, rel=1e-4), "ss_hot")
    assert tg["leak_a_per_um"] == 2e-7


def test_tg_width_not_under_least_width(design, tables):
    tables = copy.deepcopy(tables)
    for entry in tables["tg"]["corners"].values():
        entry["ron_ohm_um"] = [300.0, 500.0, 400.0]
    assert sized(design, tables)["tg"]["width"] == pytest.approx(0.42, abs=1e-9)


# WORST PICKS IN EITHER ORDER

def corners_reversed(tables):
    tables = copy.deepcopy(tables)
    for holder, key in ((tables["units"], "corners"), (tables["inverter"], "corners"), (tables["tg"], "corners"),
                        (tables["nvt"], "corners"), (tables["bootsw"], "on"), (tables["bootsw"], "off")):
        holder[key] = dict(reversed(list(holder[key].items())))
    return tables


def levels_permuted(tables, order):
    tables = copy.deepcopy(tables)

    def pick(values):
        return [values[index] for index in order]

    for on in tables["bootsw"]["on"].values():
        for key in ("vin", "k_min", "k_end", "ron_ohm", "startup_ns"):
            on[key] = pick(on[key])
    for off in tables["bootsw"]["off"].values():
        off["vin"], off["vout"] = pick(off["vin"]), pick(off["vout"])
        off["current_a"] = [pick(row) for row in pick(off["current_a"])]
    for kind in ("tg", "nvt"):
        for entry in tables[kind]["corners"].values():
            entry["vin"], entry["ron_ohm_um"] = pick(entry["vin"]), pick(entry["ron_ohm_um"])
            off = entry["off"]
            off["far"], off["top"] = pick(off["far"]), pick(off["top"])
            off["current_a_per_um"] = [pick(row) for row in pick(off["current_a_per_um"])]
    return tables


def budget(result, name):
    return next((row["figure"], row["corner"]) for row in result["unit"]["budgets"] if row["name"] == name)


PICKS = {
    "noise": lambda result: budget(result, "noise"),
    "droop": lambda result: budget(result, "droop"),
    "leakage": lambda result: {name: entry["leak_a"] for name, entry in result["droop"].items()},
    "inverter pfet": lambda result: [(row["p"]["w"], row["p"]["corner"]) for row in result["inverters"]],
    "inverter nfet": lambda result: [(row["n"]["w"], row["n"]["corner"]) for row in result["inverters"]],
    "track": lambda result: (result["track"]["needed"], result["track"]["corner"], result["track"]["vin"]),
    "boost": lambda result: (result["boost"]["needed_ff"], result["boost"]["corner"], result["boost"]["vin"]),
    "reset cell": lambda result: (result["reset"]["needed_bootsw"], result["reset"]["needed_corner"]),
    "reset options": lambda result: result["reset"]["options"],
    "nvt": lambda result: (result["reset"]["widths"]["nvt"], result["reset"]["nvt_worst_droop"]),
    "tg width": lambda result: (result["tg"]["width"], result["tg"]["corner"], result["tg"]["vin"]),
    "tg droop": lambda result: (result["tg"]["droop_lsb"], result["tg"]["droop_corner"]),
}
ORDERS = {"corners reversed": corners_reversed, "levels reversed": lambda tables: levels_permuted(tables, (2, 1, 0)),
          "levels rotated": lambda tables: levels_permuted(tables, (1, 2, 0))}


@pytest.mark.parametrize("order", sorted(ORDERS))
@pytest.mark.parametrize("pick", sorted(PICKS))
def test_worst_in_either_order(design, tables, order, pick):
    assert PICKS[pick](sized(design, ORDERS[order](tables))) == PICKS[pick](sized(design, tables))


def test_orders_do_move_the_levels(tables):
    assert levels_permuted(tables, (1, 2, 0))["bootsw"]["on"]["ss_hot"]["vin"] == [0.57, 1.14, 0.0]
    assert list(corners_reversed(tables)["bootsw"]["off"]) == ["ss_hot", "tt"]


# DRIVERS AND GATING
# F = 4, r = 2: a stage's pfet and nfet together are a quarter of the gate width it drives, split 2:1.
# 18.68 um of gate: 4.67 um, nfet 1.5567 up to 1.56 um, pfet 3.1133 up to 3.12 um.
# 2 um of gate: 0.5 um, nfet 0.17 and pfet 0.34 um, both held at 0.42 um.
# 4 um of gate: 1.0 um, nfet 0.34 um held at 0.42 um, pfet 0.67 um.

@pytest.mark.parametrize("load, p, n", [(18.68, 3.12, 1.56), (2.0, 0.42, 0.42), (4.0, 0.67, 0.42)],
                         ids=["msb", "both clamped", "nfet clamped"])
def test_hand_driver_stage(design, load, p, n):
    stage = sizing.driver_stage(load, design.sizing)
    assert (stage["p"], stage["n"]) == (pytest.approx(p, abs=1e-9), pytest.approx(n, abs=1e-9))
    assert (stage["load_um"], stage["needed_um"]) == (load, pytest.approx(load / 4, rel=1e-12))


# At r = 1 and F = 1, 1.68 um of gate splits into 0.84 um each; r = 3 moves the split the other way.
@pytest.mark.parametrize("ratio, p, n", [(1, 0.84, 0.84), (3, 1.26, 0.42)])
def test_driver_stage_follows_the_ratio(design, ratio, p, n):
    stage = sizing.driver_stage(1.68, with_sizing(design, driver_fanout=1, driver_ratio=ratio).sizing)
    assert (stage["p"], stage["n"]) == (pytest.approx(p, abs=1e-9), pytest.approx(n, abs=1e-9))


# Bit 7's inverter of the case tables, 8.65 + 3.01 = 11.66 um of gate: 2.915 um, nfet 0.9717 up to 0.98 um, pfet
# 1.9433 up to 1.95 um. The N side's first stage drives those 2.93 um: 0.7325 um, nfet 0.2442 held at 0.42 um,
# pfet 0.4883 up to 0.49 um.
def test_hand_msb_drivers(design, tables):
    msb = sized(design, tables)["drivers"][0]
    last, first = msb["p_side"][0], msb["n_side"][0]
    assert msb["bit"] == 7 and msb["n_side"][1] == last
    assert (last["p"], last["n"]) == (pytest.approx(1.95, abs=1e-9), pytest.approx(0.98, abs=1e-9))
    assert (first["p"], first["n"]) == (pytest.approx(0.49, abs=1e-9), pytest.approx(0.42, abs=1e-9))


def test_driver_of_each_bit(design, tables):
    result = sized(design, tables)
    assert [row["bit"] for row in result["drivers"]] == list(range(7, -1, -1))
    for row, inverter in zip(result["drivers"], result["inverters"]):
        assert row["p_side"][0]["load_um"] == pytest.approx(inverter["p"]["w"] + inverter["n"]["w"], rel=1e-12)


# The drawn boost cell by hand. EN gates: men 0.5, mep 4.0, map 3.0 and mbn 2.0 um, 9.5 um a cell. PD gates: mdn 1.0
# and mdp 6.0 um, 7.0 um a cell.
# EN driver, two cells, 19 um: 4.75 um, nfet 1.5833 up to 1.59, pfet 3.1667 up to 3.17 um.
# NAND, 4.76 um: 1.19 um, nfet 0.3967 held at 0.42 and doubled to 0.84 um, pfet 0.7933 up to 0.80 um.
# PD driver, four cells, 28 um: 7 um, nfet 2.3333 up to 2.34, pfet 4.6667 up to 4.67 um.
# PD inverter, 7.01 um of the PD driver and 2 x 1.64 um of the NANDs, 10.29 um: 2.5725 um, nfet 0.8575 up to
# 0.86, pfet 1.715 up to 1.72 um.
GATING = {"enable": (3.17, 1.59), "nand": (0.80, 0.84), "pdi": (4.67, 2.34), "pdb": (1.72, 0.86)}


def test_hand_gating_widths(design):
    gating = sizing.gating_widths(design.cell(), design.sizing)
    assert (gating["en_load_um"], gating["pd_load_um"]) == (pytest.approx(9.5, abs=1e-12),
                                                            pytest.approx(7.0, abs=1e-12))
    found = {name: (gating[name]["p"], gating[name]["n"]) for name in GATING}
    assert found == {name: (pytest.approx(p, abs=1e-9), pytest.approx(n, abs=1e-9))
                     for name, (p, n) in GATING.items()}
    assert gating["pdb"]["load_um"] == pytest.approx(10.29, abs=1e-9)


def test_size_carries_the_gating(design, tables):
    assert sized(design, tables)["gating"] == sizing.gating_widths(design.cell(), design.sizing)


@pytest.mark.parametrize("net", ["en", "pd"])
def test_boost_cell_without_a_gate_fails(design, net):
    cell = design.cell()
    devices = tuple(dataclasses.replace(device, g="vss") if device.g == net else device for device in cell.devices)
    with pytest.raises(sizing.SizingError, match="pecdac8_bootsw has no gate on en or on pd"):
        sizing.gating_widths(dataclasses.replace(cell, devices=devices), design.sizing)


def test_every_driver_has_its_rows(design, tables):
    result = sized(design, tables)
    names = [row["name"] for row in result["rows"]]
    for bit in range(8):
        for stage in ("driver", "N-side complement"):
            for model in ("pfet_01v8", "nfet_01v8"):
                assert names.count(f"bit {bit} {stage} {model} width") == 1
    msb = {row["name"]: row for row in result["rows"]}
    assert msb["bit 7 N-side complement nfet_01v8 width"]["how"] == "least width, clamped"
    assert msb["bit 7 driver pfet_01v8 width"]["value"] == pytest.approx(1.95, abs=1e-9)


# DESIGN FILE

def test_settings_of_case_file(design):
    values = design.sizing
    assert values["bits"] == 8 and values["margin"] == 2.0 and values["top_wiring_ff"] == 20


@pytest.mark.parametrize("key", sorted(design_file.SIZING))
def test_missing_setting_fails(design, key):
    tables = file_tables(design)
    del tables["sizing"][key]
    with pytest.raises(DesignError, match=f"sizing.{key} is missing"):
        design_file.parse(tables, design.path).sizing


@pytest.mark.parametrize("bad", [True, "1", None, float("nan")], ids=["bool", "string", "none", "nan"])
@pytest.mark.parametrize("key", sorted(design_file.SIZING))
def test_garbled_setting_fails(design, key, bad):
    with pytest.raises(DesignError, match=f"sizing.{key}"):
        with_sizing(design, **{key: bad}).sizing


@pytest.mark.parametrize("key, at, under", [("margin", 1.4, 1.39), ("min_width", 0.42, 0.41),
                                            ("width_step", 0.005, 0.004), ("bits", 1, 0),
                                            ("driver_fanout", 1, 0.9999999999999999)])
def test_setting_at_and_under_least(design, key, at, under):
    assert with_sizing(design, **{key: at}).sizing[key] == at
    with pytest.raises(DesignError, match=f"sizing.{key} = {under} is under"):
        with_sizing(design, **{key: under}).sizing


@pytest.mark.parametrize("key", ["settle_window_ns", "hold_ns", "droop_lsb", "top_wiring_ff", "settle_residue_lsb",
                                 "driver_ratio"])
def test_zero_setting_fails(design, key):
    with pytest.raises(DesignError, match="not positive"):
        with_sizing(design, **{key: 0}).sizing


@pytest.mark.parametrize("ratio", [-2, -5e-324])
def test_negative_driver_ratio_fails(design, ratio):
    with pytest.raises(DesignError, match=f"sizing.driver_ratio = {ratio} is not positive"):
        with_sizing(design, driver_ratio=ratio).sizing


def test_least_positive_driver_ratio_passes(design):
    assert with_sizing(design, driver_ratio=5e-324).sizing["driver_ratio"] == 5e-324


def test_boost_ratio_of_one_fails(design):
    with pytest.raises(DesignError, match="must lie under 1"):
        with_sizing(design, boost_ratio=1.0).sizing


# The boost capacitor is sized for k of 0.9 or more, as the margin is held at 1.4 or more.
def test_boost_ratio_under_plan_fails(design):
    with pytest.raises(DesignError, match="boost_ratio"):
        with_sizing(design, boost_ratio=0.89).sizing


def test_unknown_setting_fails(design):
    with pytest.raises(DesignError, match="unknown keys settle_ns"):
        with_sizing(design, settle_ns=20).sizing


def test_no_sizing_section_fails(design):
    tables = file_tables(design)
    del tables["sizing"]
    with pytest.raises(DesignError, match=r"no \[sizing\] section"):
        design_file.parse(tables, design.path).sizing


# Each garbled list is refused by candidate_sides, which tests/pecdac8/test_characterise.py runs case by case.
def test_garbled_unit_sides_fail(design, tables):
    with pytest.raises(DesignError, match="unit_sides"):
        sized(with_sizing(design, unit_sides=[2.0, "3.0"]), tables)


def test_side_without_characterisation_fails(design, tables):
    with pytest.raises(sizing.SizingError, match="no 2.5 um unit at tt"):
        sized(with_sizing(design, unit_sides=[2.5, 3.0]), tables)


# TABLES

def test_bits_unlike_inverter_table_fail(design, tables):
    tables["inverter"]["bits"] = 7
    with pytest.raises(sizing.SizingError, match="characterised for 7 bits, the design has 8"):
        sized(design, tables)


def vcm_moved(tables, where):
    tables = copy.deepcopy(tables)
    if where == "bootsw on":
        tables["bootsw"]["on"]["ss_hot"]["vin"][1] = 0.58
    elif where == "bootsw off":
        tables["bootsw"]["off"]["ss_hot"]["vin"][1] = 0.58
    elif where == "nvt on":
        tables["nvt"]["corners"]["ss_hot"]["vin"][1] = 0.58
    else:
        tables["nvt"]["corners"]["ss_hot"]["off"]["far"][1] = 0.58
    return tables


@pytest.mark.parametrize("where", ["bootsw on", "bootsw off", "nvt on", "nvt off"])
def test_table_without_vcm_level_fails(design, tables, where):
    with pytest.raises(sizing.SizingError, match="no input level at VCM = 0.57 V"):
        sized(design, vcm_moved(tables, where))


HOLDERS = {
    "units": lambda tables: tables["units"]["corners"],
    "inverter": lambda tables: tables["inverter"]["corners"],
    "tg": lambda tables: tables["tg"]["corners"],
    "nvt": lambda tables: tables["nvt"]["corners"],
    "bootsw on": lambda tables: tables["bootsw"]["on"],
    "bootsw off": lambda tables: tables["bootsw"]["off"],
}


@pytest.mark.parametrize("kind", sorted(HOLDERS))
def test_table_without_a_corner_fails(design, tables, kind):
    del HOLDERS[kind](tables)["ss_hot"]
    with pytest.raises(sizing.SizingError, match="ss_hot"):
        sized(design, tables)


# A NaN is never larger than a number, so a plain worst pick would step over it.
@pytest.mark.parametrize("kind", ["bootsw on", "tg"])
def test_nan_figure_fails(design, tables, kind):
    if kind == "tg":
        tables["tg"]["corners"]["ss_hot"]["ron_ohm_um"][1] = float("nan")
    else:
        tables["bootsw"]["on"]["ss_hot"]["ron_ohm"][2] = float("nan")
    with pytest.raises(sizing.SizingError):
        sized(design, tables)


# SETTLING ON THE EXTRACTED ARRAY

def steps_found(residues):
    """A step transient's result with the given residue of each (bit, edge)."""
    return {"run": "size_steps_ss_cold", "corner": "ss_cold", "residue_ns": 20, "window_ns": 40, "top_ff": 28.0,
            "steps": [{"bit": bit, "edge": edge, "settle_ns": 5.0, "residue_lsb": residue, "step_lsb": 1.0,
                       "side_settle_ns": 5.0, "side_step_v": 0.1} for (bit, edge), residue in residues.items()]}


def test_residue_at_budget_passes(design):
    judged = sizing.judge_steps(steps_found({(7, "fall"): 0.05, (7, "rise"): 0.01}), design.sizing)
    assert judged["failures"] == []
    assert judged["rows"][0] | {"settle_ns": None, "step_lsb": None} == {
        "bit": 7, "edge": "fall", "residue_lsb": 0.05, "settle_ns": None, "step_lsb": None}


def test_residue_just_past_budget_fails(design):
    judged = sizing.judge_steps(steps_found({(7, "fall"): 0.01, (7, "rise"): 0.05 * (1 + 1e-9), (6, "rise"): 0.0}),
                                design.sizing)
    assert [failure.split(":")[0] for failure in judged["failures"]] == ["bit 7"]
    assert "rise edge" in judged["failures"][0]


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_residue_worst_edge_either_order(design, first, second):
    judged = sizing.judge_steps(steps_found({(5, first): 0.02, (5, second): 0.03}), design.sizing)
    assert (judged["rows"][0]["edge"], judged["rows"][0]["residue_lsb"]) == (second, 0.03)


def test_residue_rows_follow_the_bits_down(design):
    judged = sizing.judge_steps(steps_found({(2, "rise"): 0.0, (7, "fall"): 0.0, (4, "rise"): 0.0}),
                                design.sizing)
    assert [row["bit"] for row in judged["rows"]] == [7, 4, 2]


def test_residue_rows_carry_the_differential_settling(design):
    found = steps_found({(7, "fall"): 0.0, (7, "rise"): 0.0})
    for step, settle in zip(found["steps"], (11.4, 11.7)):
        step["settle_ns"] = settle
    judged = sizing.judge_steps(found, design.sizing)
    assert judged["rows"][0]["settle_ns"] == {"fall": 11.4, "rise": 11.7}


def test_residue_not_a_number_fails(design):
    with pytest.raises(sizing.SizingError, match="not a finite number"):
        sizing.judge_steps(steps_found({(7, "fall"): float("nan"), (7, "rise"): 0.0}), design.sizing)


# MARGIN COLUMN
# An inverter row's margin is the settle bound over its tau: bit 7 pfet 3.2060 ns / 1.6016 ns = 2.0017. The
# sampling switch's is the track bound over its tau: 13.6255 ns / 3.2 ns = 4.2580. Either bound in the other's
# place moves each margin by 85 / 20 = 4.25.

def test_inverter_rows_take_the_settle_margin(design, tables):
    result = sized(design, tables)
    margins = {row["name"]: row["margin"] for row in result["rows"]}
    settle = relations.settle_tau_max(20e-9, 8) * 1e9
    assert settle == pytest.approx(3.2060, rel=1e-4)
    assert margins["bit 7 pfet_01v8 width"] == pytest.approx(2.0017, rel=1e-4)
    for row in result["inverters"]:
        for device, model in (("p", "pfet_01v8"), ("n", "nfet_01v8")):
            assert margins[f"bit {row['bit']} {model} width"] == pytest.approx(settle / row[device]["tau_ns"],
                                                                               rel=1e-12)


def test_sampling_switch_row_takes_the_track_margin(design, tables):
    result = sized(design, tables)
    row = next(row for row in result["rows"] if row["name"] == "sampling switch width")
    track = relations.settle_tau_max(85e-9, 8) * 1e9
    assert track == pytest.approx(13.6255, rel=1e-4)
    assert row["margin"] == pytest.approx(4.2580, rel=1e-4)
    assert row["margin"] == pytest.approx(track / result["track"]["tau_ns"], rel=1e-12)
