import math
import re
import shutil
from pathlib import Path

import pytest

from pecdac import bootsw_bench, cells, characterise, runner, spec

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
TABLES = CASES / "char"
DESIGN = CASES / "sizing_design.toml"
LIMITS = Path(__file__).parent / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
KINDS = ("units", "mismatch", "tg", "nvt", "inverter", "bootsw")


@pytest.fixture
def design():
    return cells.load_design(DESIGN)


@pytest.fixture
def values(design):
    found = characterise.settings(design)
    found["bits"] = 8
    return found


def copied_tables(folder):
    for kind in KINDS:
        shutil.copy(TABLES / f"{kind}.json", folder / f"{kind}.json")
    return folder


# TABLES

def test_load_reads_every_kind():
    tables = characterise.load(TABLES)
    assert sorted(tables) == sorted(KINDS)
    assert tables["units"]["corners"]["ss_hot"]["cap_ff"] == [12.0, 27.0, 1200.0]


@pytest.mark.parametrize("kind", KINDS)
def test_load_fails_on_a_missing_table(tmp_path, kind):
    (copied_tables(tmp_path) / f"{kind}.json").unlink()
    with pytest.raises(characterise.CharacteriseError, match=f"{kind}.json is missing"):
        characterise.load(tmp_path)


@pytest.mark.parametrize("kind", ["units", "bootsw"])
def test_load_fails_on_garbled_json(tmp_path, kind):
    path = copied_tables(tmp_path) / f"{kind}.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(characterise.CharacteriseError, match=f"{kind}.json"):
        characterise.load(tmp_path)


# Python's json module reads NaN and Infinity, which are not JSON, and a run that prints nan for a figure it
# does not expect writes one.
def test_load_fails_on_nan(tmp_path):
    path = copied_tables(tmp_path) / "tg.json"
    path.write_text(path.read_text().replace("35000.0", "NaN"))
    with pytest.raises(characterise.CharacteriseError, match="tg.json"):
        characterise.load(tmp_path)


# DESIGN FILE

def test_settings_of_case_file(design):
    assert characterise.settings(design) == {"levels": 3, "gate_l": 0.35, "nvt_l": 0.5, "inverter_l": 0.15,
                                             "inverter_wp": 4.0, "inverter_wn": 0.42, "inverter_units": 32,
                                             "mismatch_samples": 40, "mismatch_seed": 1}


@pytest.mark.parametrize("key", sorted(characterise.SETTINGS))
def test_missing_setting_fails(design, key):
    del design["characterise"][key]
    with pytest.raises(cells.DesignError, match=f"characterise.{key} is missing"):
        characterise.settings(design)


@pytest.mark.parametrize("bad", [True, "3", None, float("nan")], ids=["bool", "string", "none", "nan"])
@pytest.mark.parametrize("key", sorted(characterise.SETTINGS))
def test_garbled_setting_fails(design, key, bad):
    design["characterise"][key] = bad
    with pytest.raises(cells.DesignError, match=f"characterise.{key}"):
        characterise.settings(design)


@pytest.mark.parametrize("key", sorted(characterise.SETTINGS))
def test_setting_at_and_under_least(design, key):
    least, whole = characterise.SETTINGS[key]
    design["characterise"][key] = least
    assert characterise.settings(design)[key] == least
    design["characterise"][key] = least - 1 if whole else round(least - 0.01, 6)
    with pytest.raises(cells.DesignError, match=f"characterise.{key} = .* is under {least}"):
        characterise.settings(design)


def test_whole_setting_refuses_a_fraction(design):
    design["characterise"]["mismatch_samples"] = 40.0
    with pytest.raises(cells.DesignError, match="whole number"):
        characterise.settings(design)


def test_unknown_setting_fails(design):
    design["characterise"]["samples"] = 40
    with pytest.raises(cells.DesignError, match="unknown keys samples"):
        characterise.settings(design)


def test_no_characterise_section_fails(design):
    del design["characterise"]
    with pytest.raises(cells.DesignError, match=r"no \[characterise\] section"):
        characterise.settings(design)


# An even count of levels from 0 V to VDD has no level at VCM, and sizing needs the reset switches there.
@pytest.mark.parametrize("count", [2, 4])
def test_even_levels_fail(design, count):
    design["characterise"]["levels"] = count
    with pytest.raises(cells.DesignError, match="levels"):
        characterise.settings(design)


# The transmission gate is drawn at 0.35 um or more, and the kit's pfet_01v8_lvt has no bin under 0.35 um.
def test_short_gate_length_fails(design):
    design["characterise"]["gate_l"] = 0.34
    with pytest.raises(cells.DesignError, match="gate_l"):
        characterise.settings(design)


def test_levels_hand_values():
    assert characterise.levels(1.14, 3) == [0.0, 0.57, 1.14]
    assert characterise.levels(1.2, 9)[4] == 0.6
    assert characterise.levels(1.26, 9)[1] == 0.1575


# UNIT SIDES

@pytest.fixture
def cell():
    return cells.bootsw(cells.load_design(REPO / "design" / "pecdac8.toml"))


def test_unit_sides_add_reference_and_boost(design, cell):
    design["sizing"]["unit_sides"] = [3.0, 2.5]
    assert characterise.unit_sides(design, cell) == [2.0, 2.5, 3.0, 20.0]


@pytest.mark.parametrize("sides", [None, [], 2.5, [True], ["3.0"], [1.99], [float("nan")]],
                         ids=["missing", "empty", "number", "bool", "string", "under", "nan"])
def test_garbled_unit_sides_fail(design, cell, sides):
    if sides is None:
        del design["sizing"]["unit_sides"]
    else:
        design["sizing"]["unit_sides"] = sides
    with pytest.raises(cells.DesignError, match="sizing.unit_sides"):
        characterise.unit_sides(design, cell)


# CORNERS

def without_corner(text, name):
    start = text.index(f'[[corner]]\nname = "{name}"')
    ends = [index for index in (text.find("[[corner]]", start + 1), text.find("# BINDING ROWS", start))
            if index > 0]
    return text[:start] + text[min(ends):]


@pytest.mark.parametrize("name", characterise.CORNERS)
def test_characterise_needs_every_corner(tmp_path, name):
    limits = tmp_path / "short.limits.toml"
    limits.write_text(without_corner(LIMITS.read_text(), name))
    assert name not in {corner.name for corner in spec.read_corners(limits)}
    with pytest.raises(characterise.CharacteriseError, match=f"no corner {name}"):
        characterise.characterise(DESIGN, limits, tmp_path / "cell.spice", tmp_path / "cell.gds",
                                  out=tmp_path / "char", root=tmp_path)
    assert not (tmp_path / "runs").exists()


# MISMATCH FIGURES
# 9.9 and 10.1 fF: mean 10 fF, stdev sqrt((0.1² + 0.1²) / 1) = 0.1414 fF, sigma 1.414 %, A_C 1.414 % x 2 um

def test_mismatch_hand_values():
    found = characterise.mismatch_figures([9.9, 10.1], 2.0, "hand", "", 1)
    assert found["mean_ff"] == pytest.approx(10.0, rel=1e-12)
    assert found["sigma_rel"] == pytest.approx(0.014142, rel=1e-4)
    assert found["a_c_pct_um"] == pytest.approx(2.8284, rel=1e-4)
    assert found["samples"] == 2


@pytest.mark.parametrize("samples", [[], [9.24]], ids=["none", "one"])
def test_mismatch_without_spread_samples_fails(samples):
    with pytest.raises(characterise.CharacteriseError, match="give no spread"):
        characterise.mismatch_figures(samples, 2.0, "mc")


def test_mismatch_zero_spread_fails():
    with pytest.raises(characterise.CharacteriseError, match="no spread; the section draws no mismatch"):
        characterise.mismatch_figures([9.24] * 40, 2.0, "mc")


@pytest.mark.parametrize("bad", [0.0, -9.24, float("nan"), float("inf"), True, "9.24", None])
def test_mismatch_garbled_sample_fails(bad):
    with pytest.raises(characterise.CharacteriseError, match="not a positive capacitance"):
        characterise.mismatch_figures([9.2, bad, 9.3], 2.0, "mc")


# UNIT AGAINST ITS CAP LEVEL
# 1 % of 7.52, 9.24 and 11.24 fF is 0.0752, 0.0924 and 0.1124 fF.

LEVEL_CORNERS = {"low": "ff_hot", "typ": "tt", "high": "ss_cold"}


@pytest.mark.parametrize("factor, failing", [(1.0099, False), (0.9901, False), (1.0101, True), (0.9899, True)])
@pytest.mark.parametrize("level", sorted(LEVEL_CORNERS))
def test_unit_just_inside_and_past_one_percent(level, factor, failing):
    corner = CORNERS[LEVEL_CORNERS[level]]
    failures = characterise.unit_failures(corner, characterise.UNIT_FF[level] * factor)
    assert bool(failures) == failing
    if failing:
        assert failures[0].startswith(f"{corner.name}: the 2 um unit is") and f"of cap {level}" in failures[0]


AT_ONE_PERCENT = {"low": (7.5952, 7.4448), "typ": (9.3324, 9.1476), "high": (11.3524, 11.1276)}


@pytest.mark.parametrize("level", ["low", "typ", "high"])
def test_unit_at_one_percent_passes(level):
    corner = CORNERS[LEVEL_CORNERS[level]]
    assert [characterise.unit_failures(corner, measured) for measured in AT_ONE_PERCENT[level]] == [[], []]


def test_unit_of_wrong_level_fails():
    failures = characterise.unit_failures(CORNERS["ss_cold"], 9.24)
    assert failures == ["ss_cold: the 2 um unit is 9.240 fF, not 11.24 fF of cap high"]


# NGSPICE RUNS
# Each is one short run of the kit models; known figures come from the Switches table and the Unit capacitor
# section of the plan.

def test_tg_switch_at_tt(tmp_path, values):
    table = characterise.run_switch("tg", CORNERS["tt"], values, tmp_path)
    low, middle, high = table["ron_ohm_um"]
    off = table["off"]["current_a_per_um"]
    assert table["vin"] == [0.0, 0.6, 1.2] and table["off"]["far"] == [0.0, 0.6, 1.2]
    assert middle == pytest.approx(35e3, rel=0.1)
    assert low < middle / 4 and high < middle / 4
    assert off[0][2] > 0 > off[2][0]
    assert max(abs(current) for row in off for current in row) < 10e-9
    assert 0 < table["coff_ff_per_um"] < 0.1


def test_nvt_switch_at_tt(tmp_path, values):
    table = characterise.run_switch("nvt", CORNERS["tt"], values, tmp_path)
    assert table["ron_ohm_um"][1] == pytest.approx(3.1e3, rel=0.15)
    assert abs(table["off"]["current_a_per_um"][1][0]) > 1e-6


# A second deck holds the off switch alone and reads Coff over three decades, each point divided by its own
# frequency; the figure is flat over them, so the characterisation's one-point figure must be that value.
@pytest.mark.parametrize("kind", ["tg", "nvt"])
def test_switch_coff_against_a_sweep(tmp_path, values, kind):
    table = characterise.run_switch(kind, CORNERS["tt"], values, tmp_path)
    figures = runner.run(TABLES / "coff_sweep.sp.j2", {"devices": characterise.switch_devices(kind, values)},
                         CORNERS["tt"], f"coff_sweep_{kind}", ["f_low", "f_high", "c_100k", "c_100meg"],
                         root=tmp_path)
    assert (figures["f_low"], figures["f_high"]) == (pytest.approx(1e5, rel=1e-9), pytest.approx(1e8, rel=1e-9))
    assert figures["c_100k"] > 0
    assert figures["c_100meg"] == pytest.approx(figures["c_100k"], rel=0.01)
    assert table["coff_ff_per_um"] == pytest.approx(figures["c_100k"], rel=0.05)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = tmp_path_factory.mktemp("inverter")
    found = characterise.settings(cells.load_design(DESIGN))
    found["bits"] = 8
    return root, found, characterise.run_inverter(CORNERS["ss_cold"], found, 11.24, root)


# At ss_cold the pfet carries about 40 uA/um at 0.57 V in the small signal (14.3 kOhm·um) and slews at 12 uA/um
# (47.5 kOhm·um), so its large-signal figure lies between.
def test_inverter_at_ss_cold(inverter):
    _, _, table = inverter
    assert table["load_ff"] == pytest.approx(32 * 11.24, rel=1e-9)
    assert table["rdc_p_ohm_um"] == pytest.approx(14.25e3, rel=0.2)
    assert 1.3 * table["rdc_p_ohm_um"] < table["reff_p_ohm_um"] < 0.57 / 12e-6
    assert 1.3 < table["reff_n_ohm_um"] / table["rdc_n_ohm_um"] < 2.5
    assert table["rise_ns"] < table["fall_ns"]
    assert 0 < table["ioff_p_a_per_um"] < 1e-10 and 0 < table["ioff_n_a_per_um"] < 1e-10


def printed(root, name, figure):
    text = (Path(root) / "runs" / name / "run.txt").read_text()
    return float(re.search(rf"^{figure}\s*=\s*(\S+)", text, re.M).group(1))


# R_eff·W = t / (ln(2^9) x C) x W; the rise near 15.3 ns into 32 x 11.24 fF gives
# 15.3 ns / (6.2383 x 359.7 fF) = 6.82 kOhm, x 4 um = 27.3 kOhm·um.
def test_inverter_reff_from_printed_settle_time(inverter):
    root, found, table = inverter
    load = 32 * 11.24e-15
    rise = printed(root, "char_inverter_ss_cold", "rise_ns") * 1e-9
    fall = printed(root, "char_inverter_ss_cold", "fall_ns") * 1e-9
    assert table["reff_p_ohm_um"] == pytest.approx(rise / (9 * math.log(2) * load) * 4.0, rel=1e-6)
    assert table["reff_n_ohm_um"] == pytest.approx(fall / (9 * math.log(2) * load) * 0.42, rel=1e-6)


# A second deck holds each device alone on its own sources with 2 mV across it, where the characterisation puts
# 1 mV beside the shared VREF supplies.
def test_inverter_rdc_against_one_device(inverter):
    root, found, table = inverter
    params = {"wp": found["inverter_wp"], "wn": found["inverter_wn"], "l": found["inverter_l"]}
    figures = runner.run(TABLES / "rdc_devices.sp.j2", params, CORNERS["ss_cold"], "rdc_devices",
                         ["rdc_p", "rdc_n"], root=root)
    assert table["rdc_p_ohm_um"] == pytest.approx(figures["rdc_p"] * 4.0, rel=0.03)
    assert table["rdc_n_ohm_um"] == pytest.approx(figures["rdc_n"] * 0.42, rel=0.03)


@pytest.mark.parametrize("name, value", [("tt", 9.24), ("ss_cold", 11.24), ("ff_hot", 7.52)])
def test_units_at_each_cap_level(tmp_path, name, value):
    table = characterise.run_units(CORNERS[name], [2.0, 3.0], tmp_path)
    small, large = table["cap_ff"]
    assert small == pytest.approx(value, rel=0.01)
    assert characterise.unit_failures(CORNERS[name], small) == []
    assert 1.5 * small < large < 2.25 * small


# A_C of about 0.47 %·um gives sigma near 0.235 % for a 2 um unit; 40 samples estimate it within about 11 %.
def test_mismatch_of_a_two_micron_unit(tmp_path, values):
    found = characterise.run_mismatch(CORNERS["tt"], values, tmp_path)
    assert found["samples"] == 40 and found["seed"] == 1 and found["section"] == "tt_mm"
    assert 0.0016 < found["sigma_rel"] < 0.0032
    assert found["mean_ff"] == pytest.approx(9.24, rel=0.01)
    assert found["a_c_pct_um"] == pytest.approx(100 * found["sigma_rel"] * 2.0, rel=1e-12)


def test_mismatch_same_seed_same_samples(tmp_path, values):
    first = characterise.run_mismatch(CORNERS["tt"], values, tmp_path / "first")
    again = characterise.run_mismatch(CORNERS["tt"], values, tmp_path / "again")
    other = characterise.run_mismatch(CORNERS["tt"], dict(values, mismatch_seed=2), tmp_path / "other")
    keep = ("mean_ff", "sigma_rel")
    assert [first[key] for key in keep] == [again[key] for key in keep]
    assert first["sigma_rel"] != other["sigma_rel"]


# BOOST ORDER OF THE DRAWN CELL

@pytest.mark.parametrize("level", [0, 1, 2])
def test_bootsw_on_refuses_k_least_over_k_end_at_any_level(values, tmp_path, monkeypatch, level):
    values = dict(values, levels=3)
    figures = {}
    for index in range(3):
        figures.update({f"k_min{index}": 0.93, f"k_end{index}": 0.94, f"ron{index}": 1500.0,
                        f"startup_ns{index}": 2.0})
    figures[f"k_min{level}"] = 0.95
    monkeypatch.setattr(runner, "run", lambda *arguments, **options: dict(figures))
    with pytest.raises(bootsw_bench.BenchError, match="k least 0.9500 lies above"):
        characterise.run_bootsw_on(tmp_path / "cell.spice", CORNERS["tt"], values, tmp_path)


# OFF CELL

def test_bootsw_off_capacitances_of_known_cell(values, tmp_path):
    # From the input only cio couples, 1 fF. At the output every other node is held by its source, so cov, cio
    # and coe add: 5 + 1 + 2 = 8 fF.
    table = characterise.run_bootsw_off(CASES / "off_cell.spice", CORNERS["tt"], values, tmp_path)
    assert table["coff_ff"] == pytest.approx(1.0, rel=1e-3)
    assert table["cout_ff"] == pytest.approx(8.0, rel=1e-3)


# Five output levels against the three inputs, so that the table's axes can't stand for each other; each printed
# current carries its input and output index.
def test_bootsw_off_table_axes(values, tmp_path, monkeypatch):
    values = dict(values, levels=5)
    figures = {"coff_ff": 1.0, "cout_ff": 8.0}
    figures.update({f"ioff{vin}_{vout}": 1e-12 * (10 * vin + vout) for vin in range(3) for vout in range(5)})
    seen = {}

    def run(template, params, corner, name, expect, root=None):
        seen.update(params)
        return dict(figures)

    monkeypatch.setattr(runner, "run", run)
    table = characterise.run_bootsw_off(CASES / "off_cell.spice", CORNERS["tt"], values, tmp_path)
    assert sorted(table) == ["coff_ff", "cout_ff", "current_a", "deck", "run", "vin", "vout"]
    assert table["vin"] == seen["inputs"] == [0.0, 0.6, 1.2]
    assert table["vout"] == seen["outputs"] == [0.0, 0.3, 0.6, 0.9, 1.2]
    assert table["current_a"][2][3] == pytest.approx(23e-12, rel=1e-12)
    assert [len(row) for row in table["current_a"]] == [5, 5, 5]
    assert (table["coff_ff"], table["cout_ff"]) == (1.0, 8.0)
