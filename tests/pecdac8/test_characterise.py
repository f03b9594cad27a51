import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from pecdac.core import bootsw_bench, fresh, render, runner, spec, sweeps
from pecdac.core.design import DesignError
from pecdac.pecdac8 import characterise
from pecdac.pecdac8 import design as design_file

REPO = Path(__file__).parents[2]
CASES = Path(__file__).parents[1] / "cases"
TABLES = CASES / "char"
DESIGN = CASES / "sizing_design.toml"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
KINDS = ("units", "mismatch", "tg", "nvt", "inverter", "bootsw")


@pytest.fixture
def design():
    return tomllib.loads(DESIGN.read_text())


def parsed(tables):
    return design_file.parse(tables, DESIGN)


@pytest.fixture
def values(design):
    found = parsed(design).characterise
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
    assert parsed(design).characterise == {"levels": 3, "gate_l": 0.35, "nvt_l": 0.5, "inverter_l": 0.15,
                                           "inverter_wp": 4.0, "inverter_wn": 0.42, "inverter_units": 32,
                                           "mismatch_samples": 40, "mismatch_seed": 1}


@pytest.mark.parametrize("key", sorted(design_file.CHARACTERISE))
def test_missing_setting_fails(design, key):
    del design["characterise"][key]
    with pytest.raises(DesignError, match=f"characterise.{key} is missing"):
        parsed(design).characterise


@pytest.mark.parametrize("bad", [True, "3", None, float("nan")], ids=["bool", "string", "none", "nan"])
@pytest.mark.parametrize("key", sorted(design_file.CHARACTERISE))
def test_garbled_setting_fails(design, key, bad):
    design["characterise"][key] = bad
    with pytest.raises(DesignError, match=f"characterise.{key}"):
        parsed(design).characterise


@pytest.mark.parametrize("key", sorted(design_file.CHARACTERISE))
def test_setting_at_and_under_least(design, key):
    least, whole = design_file.CHARACTERISE[key]
    design["characterise"][key] = least
    assert parsed(design).characterise[key] == least
    design["characterise"][key] = least - 1 if whole else round(least - 0.01, 6)
    with pytest.raises(DesignError, match=f"characterise.{key} = .* is under {least}"):
        parsed(design).characterise


def test_whole_setting_refuses_a_fraction(design):
    design["characterise"]["mismatch_samples"] = 40.0
    with pytest.raises(DesignError, match="whole number"):
        parsed(design).characterise


def test_unknown_setting_fails(design):
    design["characterise"]["samples"] = 40
    with pytest.raises(DesignError, match="unknown keys samples"):
        parsed(design).characterise


def test_no_characterise_section_fails(design):
    del design["characterise"]
    with pytest.raises(DesignError, match=r"no \[characterise\] section"):
        parsed(design).characterise


# An even count of levels from 0 V to VDD has no level at VCM, and sizing needs the reset switches there.
@pytest.mark.parametrize("count", [2, 4])
def test_even_levels_fail(design, count):
    design["characterise"]["levels"] = count
    with pytest.raises(DesignError, match="levels"):
        parsed(design).characterise


# The transmission gate is drawn at 0.35 um or more, and the kit's pfet_01v8_lvt has no bin under 0.35 um.
def test_short_gate_length_fails(design):
    design["characterise"]["gate_l"] = 0.34
    with pytest.raises(DesignError, match="gate_l"):
        parsed(design).characterise


def test_levels_hand_values():
    assert sweeps.levels(1.14, 3) == [0.0, 0.57, 1.14]
    assert sweeps.levels(1.2, 9)[4] == 0.6
    assert sweeps.levels(1.26, 9)[1] == 0.1575


# UNIT SIDES

@pytest.fixture
def cell():
    return design_file.load(REPO / "design" / "pecdac8.toml").cell()


def test_unit_sides_add_reference_and_boost(design, cell):
    design["sizing"]["unit_sides"] = [3.0, 2.5]
    assert characterise.unit_sides(parsed(design).unit_sides, cell) == [2.0, 2.5, 3.0, 20.0]


@pytest.mark.parametrize("sides", [None, [], 2.5, [True], ["3.0"], [1.99], [float("nan")]],
                         ids=["missing", "empty", "number", "bool", "string", "under", "nan"])
def test_garbled_unit_sides_fail(design, cell, sides):
    if sides is None:
        del design["sizing"]["unit_sides"]
    else:
        design["sizing"]["unit_sides"] = sides
    with pytest.raises(DesignError, match="sizing.unit_sides"):
        characterise.unit_sides(parsed(design).unit_sides, cell)


# CORNERS

def without_corner(text, name):
    start = text.index(f'[[corner]]\nname = "{name}"')
    ends = [index for index in (text.find("[[corner]]", start + 1), text.find("# BINDING ROWS", start))
            if index > 0]
    return text[:start] + text[min(ends):]


@pytest.mark.parametrize("name", design_file.CORNERS)
def test_characterise_needs_every_corner(design, tmp_path, name):
    limits = tmp_path / "short.limits.toml"
    limits.write_text(without_corner(LIMITS.read_text(), name))
    assert name not in {corner.name for corner in spec.read_corners(limits)}
    with pytest.raises(characterise.CharacteriseError, match=f"no corner {name}"):
        characterise.characterise(parsed(design | {"limits": str(limits)}), tmp_path / "cell.spice",
                                  tmp_path / "cell.gds", out=tmp_path / "char", root=tmp_path)
    assert not (tmp_path / "runs").exists()


# MISMATCH FIGURES
# 9.9 and 10.1 fF: mean 10 fF, stdev sqrt((0.1² + 0.1²) / 1) = 0.1414 fF, sigma 1.414 %, A_C 1.414 % x 2 um

def test_mismatch_hand_values():
    found = sweeps.mismatch_figures([9.9, 10.1], 2.0, "hand", "", 1)
    assert found["mean_ff"] == pytest.approx(10.0, rel=1e-12)
    assert found["sigma_rel"] == pytest.approx(0.014142, rel=1e-4)
    assert found["a_c_pct_um"] == pytest.approx(2.8284, rel=1e-4)
    assert found["samples"] == 2


@pytest.mark.parametrize("samples", [[], [9.24]], ids=["none", "one"])
def test_mismatch_without_spread_samples_fails(samples):
    with pytest.raises(sweeps.SweepError, match="give no spread"):
        sweeps.mismatch_figures(samples, 2.0, "mc")


def test_mismatch_zero_spread_fails():
    with pytest.raises(sweeps.SweepError, match="no spread; the section draws no mismatch"):
        sweeps.mismatch_figures([9.24] * 40, 2.0, "mc")


@pytest.mark.parametrize("bad", [0.0, -9.24, float("nan"), float("inf"), True, "9.24", None])
def test_mismatch_garbled_sample_fails(bad):
    with pytest.raises(sweeps.SweepError, match="not a positive capacitance"):
        sweeps.mismatch_figures([9.2, bad, 9.3], 2.0, "mc")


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

def switch_table(kind, corner, values, root):
    return sweeps.run_switch(kind, characterise.switch_devices(kind, values), corner, values["levels"],
                             characterise.PREFIX, root)


def test_tg_switch_at_tt(tmp_path, values):
    table = switch_table("tg", CORNERS["tt"], values, tmp_path)
    low, middle, high = table["ron_ohm_um"]
    off = table["off"]["current_a_per_um"]
    assert table["vin"] == [0.0, 0.6, 1.2] and table["off"]["far"] == [0.0, 0.6, 1.2]
    assert middle == pytest.approx(35e3, rel=0.1)
    assert low < middle / 4 and high < middle / 4
    assert off[0][2] > 0 > off[2][0]
    assert max(abs(current) for row in off for current in row) < 10e-9
    assert 0 < table["coff_ff_per_um"] < 0.1


def test_nvt_switch_at_tt(tmp_path, values):
    table = switch_table("nvt", CORNERS["tt"], values, tmp_path)
    assert table["ron_ohm_um"][1] == pytest.approx(3.1e3, rel=0.15)
    assert abs(table["off"]["current_a_per_um"][1][0]) > 1e-6


# A second deck holds the off switch alone and reads Coff over three decades, each point divided by its own
# frequency; the figure is flat over them, so the characterisation's one-point figure must be that value.
@pytest.mark.parametrize("kind", ["tg", "nvt"])
def test_switch_coff_against_a_sweep(tmp_path, values, kind):
    table = switch_table(kind, CORNERS["tt"], values, tmp_path)
    figures = runner.run("coff_sweep.sp.j2", {"devices": characterise.switch_devices(kind, values)},
                         CORNERS["tt"], f"coff_sweep_{kind}", ["f_low", "f_high", "c_100k", "c_100meg"],
                         root=tmp_path, templates=TABLES)
    assert (figures["f_low"], figures["f_high"]) == (pytest.approx(1e5, rel=1e-9), pytest.approx(1e8, rel=1e-9))
    assert figures["c_100k"] > 0
    assert figures["c_100meg"] == pytest.approx(figures["c_100k"], rel=0.01)
    assert table["coff_ff_per_um"] == pytest.approx(figures["c_100k"], rel=0.05)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = tmp_path_factory.mktemp("inverter")
    found = design_file.load(DESIGN).characterise
    found["bits"] = 8
    return root, found, sweeps.run_inverter(CORNERS["ss_cold"], found["inverter_units"], characterise.UNIT_SIDE,
                                            11.24, found["inverter_wp"], found["inverter_wn"], found["inverter_l"],
                                            found["bits"], characterise.PREFIX, root)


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
    figures = runner.run("rdc_devices.sp.j2", params, CORNERS["ss_cold"], "rdc_devices", ["rdc_p", "rdc_n"],
                         root=root, templates=TABLES)
    assert table["rdc_p_ohm_um"] == pytest.approx(figures["rdc_p"] * 4.0, rel=0.03)
    assert table["rdc_n_ohm_um"] == pytest.approx(figures["rdc_n"] * 0.42, rel=0.03)


@pytest.mark.parametrize("name, value", [("tt", 9.24), ("ss_cold", 11.24), ("ff_hot", 7.52)])
def test_units_at_each_cap_level(tmp_path, name, value):
    table = sweeps.run_units(CORNERS[name], [2.0, 3.0], characterise.PREFIX, tmp_path)
    small, large = table["cap_ff"]
    assert small == pytest.approx(value, rel=0.01)
    assert characterise.unit_failures(CORNERS[name], small) == []
    assert 1.5 * small < large < 2.25 * small


def mismatch_of(values, root):
    return sweeps.run_mismatch(CORNERS["tt"], values["mismatch_samples"], characterise.UNIT_SIDE,
                               values["mismatch_seed"], characterise.PREFIX, root)


# A_C of about 0.47 %·um gives sigma near 0.235 % for a 2 um unit; 40 samples estimate it within about 11 %.
def test_mismatch_of_a_two_micron_unit(tmp_path, values):
    found = mismatch_of(values, tmp_path)
    assert found["samples"] == 40 and found["seed"] == 1 and found["section"] == "tt_mm"
    assert 0.0016 < found["sigma_rel"] < 0.0032
    assert found["mean_ff"] == pytest.approx(9.24, rel=0.01)
    assert found["a_c_pct_um"] == pytest.approx(100 * found["sigma_rel"] * 2.0, rel=1e-12)


def test_mismatch_same_seed_same_samples(tmp_path, values):
    first = mismatch_of(values, tmp_path / "first")
    again = mismatch_of(values, tmp_path / "again")
    other = mismatch_of(dict(values, mismatch_seed=2), tmp_path / "other")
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
        bootsw_bench.run_on(tmp_path / "cell.spice", CORNERS["tt"], values["levels"], characterise.PREFIX,
                            tmp_path)


# OFF CELL

def test_bootsw_off_capacitances_of_known_cell(values, tmp_path):
    # From the input only cio couples, 1 fF. At the output every other node is held by its source, so cov, cio
    # and coe add: 5 + 1 + 2 = 8 fF.
    table = bootsw_bench.run_off(CASES / "off_cell.spice", CORNERS["tt"], values["levels"], characterise.PREFIX,
                                 tmp_path)
    assert table["coff_ff"] == pytest.approx(1.0, rel=1e-3)
    assert table["cout_ff"] == pytest.approx(8.0, rel=1e-3)


# Five output levels against the three inputs, so that the table's axes can't stand for each other; each printed
# current carries its input and output index.
def test_bootsw_off_table_axes(values, tmp_path, monkeypatch):
    values = dict(values, levels=5)
    figures = {"coff_ff": 1.0, "cout_ff": 8.0}
    figures.update({f"ioff{vin}_{vout}": 1e-12 * (10 * vin + vout) for vin in range(3) for vout in range(5)})
    seen = {}

    def run(template, params, corner, name, expect, root=None, *, templates):
        seen.update(params)
        return dict(figures)

    monkeypatch.setattr(runner, "run", run)
    table = bootsw_bench.run_off(CASES / "off_cell.spice", CORNERS["tt"], values["levels"], characterise.PREFIX,
                                 tmp_path)
    assert sorted(table) == ["coff_ff", "cout_ff", "current_a", "deck", "run", "vin", "vout"]
    assert table["vin"] == seen["inputs"] == [0.0, 0.6, 1.2]
    assert table["vout"] == seen["outputs"] == [0.0, 0.3, 0.6, 0.9, 1.2]
    assert table["current_a"][2][3] == pytest.approx(23e-12, rel=1e-12)
    assert [len(row) for row in table["current_a"]] == [5, 5, 5]
    assert (table["coff_ff"], table["cout_ff"]) == (1.0, 8.0)


# THE WHOLE CHARACTERISATION WITH SET FIGURES
# runner.run is replaced by a stub that answers each deck with figures set by its corner, so that every table
# characterise() writes can be read back against them. Each corner's 2 um unit lies 0.1 % a corner index above
# its cap level, inside the 1 % check, and the other sides scale with their area.

ORDER = {name: index for index, name in enumerate(characterise.CORNERS)}
STUB_SIDES = [2.0, 2.5, 4.0, 20.0]


def stub_cap(corner, side):
    return characterise.UNIT_FF[corner.cap] * (1 + 0.001 * ORDER[corner.name]) * (side / 2) ** 2


def stub_startup(corner, index):
    return 2.0 + ORDER[corner.name] + 0.25 * index


def stub_leak(row, column):
    return 1e-12 * (row + 1) + 1e-13 * column


class StubRunner:
    """A stand-in for runner.run that records each call and answers with figures set by the template and the
    corner."""

    def __init__(self, units=stub_cap):
        self.units = units
        self.calls = []

    def __call__(self, template, params, corner, name, expect, mismatch=False, seed=None, root=None, *, templates):
        self.calls.append({"template": template, "params": params, "corner": corner.name, "name": name,
                           "mismatch": mismatch, "seed": seed, "templates": templates})
        shift = ORDER[corner.name]
        if template == "cap_units.sp.j2":
            return {f"cap{index}": self.units(corner, side) for index, side in enumerate(params["sides"])}
        if template == "char_inverter.sp.j2":
            return {"rise_ns": 10.0 + shift, "fall_ns": 20.0 + shift, "rdc_p": 3000.0, "rdc_n": 6000.0,
                    "ioff_p": 1e-12, "ioff_n": 2e-12}
        if template == "cap_mismatch.sp.j2":
            return {f"cap{index}": 9.24 + (0.02 if index % 2 else -0.02) for index in range(params["samples"])}
        if template == "char_switch.sp.j2":
            figures = {"coff_ff": 0.01 * (1 + shift)}
            for index in range(len(params["inputs"])):
                figures[f"ron{index}"] = 1000.0 * (1 + shift) + index
                figures |= {f"ioff{far}_{index}": stub_leak(far, index) for far in range(3)}
            return figures
        if template == "char_bootsw_on.sp.j2":
            figures = {}
            for index in range(len(params["points"])):
                figures |= {f"k_min{index}": 0.90 + 0.01 * shift + 0.001 * index,
                            f"k_end{index}": 0.95 + 0.01 * shift + 0.001 * index,
                            f"ron{index}": 500.0 + 100 * shift + 10 * index,
                            f"startup_ns{index}": stub_startup(corner, index)}
            return figures
        if template == "char_bootsw_off.sp.j2":
            figures = {"coff_ff": 0.5 + shift, "cout_ff": 4.0 + shift}
            figures |= {f"ioff{vin}_{vout}": stub_leak(vin, vout) for vin in range(3)
                        for vout in range(len(params["outputs"]))}
            return figures
        raise AssertionError(f"the stub has no figures for {template}")


def whole_inputs(folder, changes=()):
    """The case design with candidate sides out of order and each (line, new line) of changes, and a layout and
    an extraction of the boost cell, each newer than what it was made from."""
    design = folder / "design.toml"
    text = DESIGN.read_text().replace('block = "pecdac8"\n', f'block = "pecdac8"\nlimits = "{LIMITS}"\n')
    for old, new in (("unit_sides = [2.0, 3.0]", "unit_sides = [4.0, 2.5, 2.0]"), *changes):
        assert text.count(f"\n{old}\n") == 1
        text = text.replace(f"\n{old}\n", f"\n{new}\n")
    design.write_text(text)
    layout = folder / "pecdac8_bootsw.mag"
    layout.write_text("magic\n")
    extracted = folder / "pecdac8_bootsw.spice"
    extracted.write_text(".subckt pecdac8_bootsw in out en pd vdd vss\n.ends\n")
    for age, path in enumerate((design, layout, extracted)):
        os.utime(path, (1_000_000 + 1000 * age, 1_000_000 + 1000 * age))
    return design, layout, extracted


def characterised(folder, monkeypatch, stub=None, changes=()):
    stub = stub or StubRunner()
    monkeypatch.setattr(runner, "run", stub)
    design, layout, extracted = whole_inputs(folder, changes)
    out = folder / "char"
    written = characterise.characterise(design_file.load(design), extracted, layout, out=out, root=folder / "build")
    return written, out, stub


def test_characterise_writes_one_table_a_kind(tmp_path, monkeypatch):
    written, out, _ = characterised(tmp_path, monkeypatch)
    assert written == [out / f"{kind}.json" for kind in KINDS]
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{kind}.json" for kind in KINDS)
    assert sorted(characterise.load(out)) == sorted(KINDS)
    assert not (tmp_path / "build").exists()


# The 2 um reference is added once whether or not the candidates hold it, and the boost capacitor's 20 um side.
# Python's set holds these four sides out of order, so the list must be sorted.
@pytest.mark.parametrize("candidates", ["[4.0, 2.5, 2.0]", "[4.0, 2.5]"], ids=["with reference", "without"])
def test_characterise_units_at_candidate_reference_and_boost_sides(tmp_path, monkeypatch, candidates):
    changes = [("unit_sides = [4.0, 2.5, 2.0]", f"unit_sides = {candidates}")]
    _, out, stub = characterised(tmp_path, monkeypatch, changes=changes)
    units = characterise.load(out)["units"]["corners"]
    assert sorted(units) == sorted(characterise.CORNERS)
    assert all(units[name]["side_um"] == STUB_SIDES for name in characterise.CORNERS)
    assert [call["params"]["sides"] for call in stub.calls if call["template"] == "cap_units.sp.j2"] == (
        [STUB_SIDES] * len(characterise.CORNERS))


# At ss_hot, cap high: 11.24 fF x 1.002 = 11.26248 fF at 2 um and x 100 = 1126.248 fF at the boost side.
def test_characterise_units_table_holds_each_corner_figures(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    units = characterise.load(out)["units"]["corners"]
    assert units["ss_hot"]["cap_ff"][0] == pytest.approx(11.26248, rel=1e-12)
    assert units["ss_hot"]["cap_ff"][3] == pytest.approx(1126.248, rel=1e-12)
    for name in characterise.CORNERS:
        corner = CORNERS[name]
        assert units[name]["cap_ff"] == [pytest.approx(stub_cap(corner, side), rel=1e-12) for side in STUB_SIDES]
        assert (units[name]["run"], units[name]["vdd"], units[name]["temp"], units[name]["cap"]) == (
            f"char_units_{name}", corner.vdd, corner.temp, corner.cap)


# R_eff·W = t / (ln(2^9) x 32 units) x W; at tt 10 ns into 32 x 9.24 fF with the 4 um pfet is
# 10 ns / (6.2383 x 295.68 fF) x 4 um = 21.686 kOhm·um.
def test_characterise_inverter_loads_its_corner_reference_unit(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    inverter = characterise.load(out)["inverter"]["corners"]
    assert inverter["tt"]["reff_p_ohm_um"] == pytest.approx(21686, rel=1e-4)
    for name in characterise.CORNERS:
        load = 32 * stub_cap(CORNERS[name], 2.0)
        rise = 10.0 + ORDER[name]
        assert (inverter[name]["run"], inverter[name]["load_ff"]) == (f"char_inverter_{name}",
                                                                     pytest.approx(load, rel=1e-12))
        assert inverter[name]["reff_p_ohm_um"] == pytest.approx(rise * 1e-9 / (9 * math.log(2) * load * 1e-15) * 4.0,
                                                                rel=1e-12)


def test_characterise_bootsw_on_holds_the_startup_series(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    on = characterise.load(out)["bootsw"]["on"]
    assert sorted(on) == sorted(characterise.CORNERS)
    assert on["ff_hot"]["startup_ns"] == [5.0, 5.25, 5.5]
    for name in characterise.CORNERS:
        assert on[name]["startup_ns"] == [stub_startup(CORNERS[name], index) for index in range(3)]
        assert on[name]["ron_ohm"] == [500.0 + 100 * ORDER[name] + 10 * index for index in range(3)]
        assert on[name]["k_min"] == [pytest.approx(0.90 + 0.01 * ORDER[name] + 0.001 * index) for index in range(3)]
        assert on[name]["k_end"] == [pytest.approx(0.95 + 0.01 * ORDER[name] + 0.001 * index) for index in range(3)]
        assert on[name]["vin"] == sweeps.levels(CORNERS[name].vdd, 3)


def test_characterise_takes_each_table_from_its_own_corner(tmp_path, monkeypatch):
    _, out, stub = characterised(tmp_path, monkeypatch)
    tables = characterise.load(out)
    held = {"tg": tables["tg"]["corners"], "nvt": tables["nvt"]["corners"], "bootsw_on": tables["bootsw"]["on"],
            "bootsw_off": tables["bootsw"]["off"]}
    for kind, corners in held.items():
        assert {name: entry["run"] for name, entry in corners.items()} == {
            name: f"char_{kind}_{name}" for name in characterise.CORNERS}
    assert all(call["name"].endswith(f"_{call['corner']}") for call in stub.calls)
    for name in characterise.CORNERS:
        assert tables["bootsw"]["off"][name]["cout_ff"] == 4.0 + ORDER[name]
        assert tables["tg"]["corners"][name]["coff_ff_per_um"] == pytest.approx(0.01 * (1 + ORDER[name]))
    assert len(stub.calls) == 6 * len(characterise.CORNERS) + 1


def test_characterise_draws_mismatch_at_tt_with_the_design_seed(tmp_path, monkeypatch):
    changes = [("mismatch_samples = 40", "mismatch_samples = 12"), ("mismatch_seed = 1", "mismatch_seed = 7")]
    _, out, stub = characterised(tmp_path, monkeypatch, changes=changes)
    mismatch = characterise.load(out)["mismatch"]
    (call,) = [call for call in stub.calls if call["template"] == "cap_mismatch.sp.j2"]
    assert (call["corner"], call["mismatch"], call["seed"], call["params"]["samples"]) == ("tt", True, 7, 12)
    assert (mismatch["run"], mismatch["section"], mismatch["samples"], mismatch["seed"]) == (
        "char_mismatch_tt", "tt_mm", 12, 7)


def test_characterise_refuses_an_extraction_older_than_its_layout(tmp_path, monkeypatch):
    stub = StubRunner()
    monkeypatch.setattr(runner, "run", stub)
    design, layout, extracted = whole_inputs(tmp_path)
    os.utime(layout, (2_000_000, 2_000_000))
    with pytest.raises(fresh.StaleInput, match="older than"):
        characterise.characterise(design_file.load(design), extracted, layout, out=tmp_path / "char",
                                  root=tmp_path / "build")
    assert stub.calls == [] and not (tmp_path / "char").exists()


# ff_cold is cap low, 7.52 fF: 7.5952 fF at 1 % passes the check, and 1 % and a little more fails it.
@pytest.mark.parametrize("factor, failing", [(1.01, False), (1.0101, True)])
def test_characterise_stops_on_a_unit_off_its_level(tmp_path, monkeypatch, factor, failing):
    def units(corner, side):
        return characterise.UNIT_FF[corner.cap] * (factor if corner.name == "ff_cold" else 1.0) * (side / 2) ** 2

    stub = StubRunner(units)
    if failing:
        with pytest.raises(characterise.CharacteriseError, match="ff_cold: the 2 um unit is 7.596 fF"):
            characterised(tmp_path, monkeypatch, stub)
        assert not any(call["template"] == "char_inverter.sp.j2" for call in stub.calls)
        assert not (tmp_path / "char").exists()
    else:
        _, out, _ = characterised(tmp_path, monkeypatch, stub)
        assert characterise.load(out)["inverter"]["corners"]["ff_cold"]["load_ff"] == pytest.approx(32 * 7.5952)


def test_characterise_names_the_reference_devices(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    tables = characterise.load(out)
    assert [device["model"] for device in tables["tg"]["devices"]] == ["nfet_01v8_lvt", "pfet_01v8_lvt"]
    assert [(device["model"], device["l"]) for device in tables["nvt"]["devices"]] == [("nfet_03v3_nvt", 0.5)]
    inverter = tables["inverter"]
    assert (inverter["wp"], inverter["wn"], inverter["l"], inverter["units"], inverter["bits"]) == (
        4.0, 0.42, 0.15, 32, 8)
    drawn = tables["bootsw"]["drawn"]
    assert (drawn["ms"], drawn["cb"]) == ({"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.35},
                                         {"model": "cap_mim_m3_1", "w": 20.0, "l": 20.0})
    assert tables["bootsw"]["netlist"] == (tmp_path / "pecdac8_bootsw.spice").as_posix()


# With 6 bits R_eff·W = t / (ln(2^7) x 32 units) x W; at tt 10 ns / (4.8520 x 295.68 fF) x 4 um = 27.882 kOhm·um.
def test_characterise_inverter_takes_the_design_bits(tmp_path, monkeypatch):
    _, out, stub = characterised(tmp_path, monkeypatch, changes=[("bits = 8", "bits = 6")])
    inverter = characterise.load(out)["inverter"]
    (call,) = [call for call in stub.calls if call["name"] == "char_inverter_tt"]
    assert (inverter["bits"], call["params"]["bits"]) == (6, 6)
    assert inverter["corners"]["tt"]["reff_p_ohm_um"] == pytest.approx(27882, rel=1e-4)


def test_characterise_switch_tables_hold_each_series(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    tables = characterise.load(out)
    for kind in ("tg", "nvt"):
        for name, entry in tables[kind]["corners"].items():
            vdd = CORNERS[name].vdd
            assert entry["vin"] == entry["off"]["top"] == sweeps.levels(vdd, 3)
            assert entry["off"]["far"] == [0.0, round(vdd / 2, 6), vdd]
            assert entry["ron_ohm_um"] == [1000.0 * (1 + ORDER[name]) + index for index in range(3)]
            assert entry["off"]["current_a_per_um"] == [[stub_leak(far, index) for index in range(3)]
                                                        for far in range(3)]


# Per micron of the 4 um pfet and the 0.42 um nfet: at tt R_eff·W of the 20 ns fall is
# 20 ns / (6.2383 x 295.68 fF) x 0.42 um = 4.5540 kOhm·um, R_dc·W 3 kOhm x 4 um and 6 kOhm x 0.42 um.
def test_characterise_inverter_figures_per_micron(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    tt = characterise.load(out)["inverter"]["corners"]["tt"]
    assert tt["reff_n_ohm_um"] == pytest.approx(4554.0, rel=1e-4)
    assert (tt["rdc_p_ohm_um"], tt["rdc_n_ohm_um"]) == (pytest.approx(12000.0), pytest.approx(2520.0))
    assert (tt["ioff_p_a_per_um"], tt["ioff_n_a_per_um"]) == (pytest.approx(0.25e-12), pytest.approx(2e-12 / 0.42))
    assert (tt["rise_ns"], tt["fall_ns"]) == (10.0, 20.0)


def test_characterise_bootsw_off_table_by_input(tmp_path, monkeypatch):
    _, out, _ = characterised(tmp_path, monkeypatch)
    off = characterise.load(out)["bootsw"]["off"]
    for name, entry in off.items():
        vdd = CORNERS[name].vdd
        assert (entry["vin"], entry["vout"]) == ([0.0, round(vdd / 2, 6), vdd], sweeps.levels(vdd, 3))
        assert entry["current_a"] == [[stub_leak(vin, vout) for vout in range(3)] for vin in range(3)]
        assert (entry["coff_ff"], entry["cout_ff"]) == (0.5 + ORDER[name], 4.0 + ORDER[name])


# The on cell's output is held 1 mV from each input towards mid-rail, and above VCM at VCM: at ss_hot 0.001,
# 0.571 and 1.139 V.
def test_characterise_holds_the_on_cell_output_next_to_its_input(tmp_path, monkeypatch):
    _, _, stub = characterised(tmp_path, monkeypatch)
    (call,) = [call for call in stub.calls if call["name"] == "char_bootsw_on_ss_hot"]
    assert [(point["vin"], point["hold"]) for point in call["params"]["points"]] == [
        (0.0, pytest.approx(0.001)), (0.57, pytest.approx(0.571)), (1.14, pytest.approx(1.139))]
    assert call["params"]["netlist"] == (tmp_path / "pecdac8_bootsw.spice").resolve()


def test_characterise_runs_the_core_sweep_decks(tmp_path, monkeypatch):
    _, _, stub = characterised(tmp_path, monkeypatch)
    assert {call["templates"] for call in stub.calls} == {render.FOLDER}
    assert all((render.FOLDER / call["template"]).is_file() for call in stub.calls)
