"""The design file is checked whole when a command reads it: a value past its bound, an unknown key or a file that
is not text ends the command with one line and exit status 2, before it writes anything."""

import copy
import dataclasses
import json
import math
import os
import tomllib
from pathlib import Path

import pytest

from case_cli import user_error
from pecdac.core.design import DesignError
from pecdac.pecdac8 import design as design_file

REPO = Path(__file__).parents[2]
DESIGN = REPO / "design" / "pecdac8.toml"
CASES = Path(__file__).parents[1] / "cases"
CHARS = ("units", "mismatch", "tg", "nvt", "inverter", "bootsw")
EPOCH = 1_000_000_000


def edited(tmp_path, old, new):
    """A copy of the design file with one edit."""
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def files_under(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


def refused(capsys, tmp_path, argv):
    """The one stderr line of a command that must fail with status 2 and leave tmp_path as it found it."""
    before = files_under(tmp_path)
    line = user_error(capsys, argv)
    assert files_under(tmp_path) == before
    return line


def build_argv(tmp_path, design):
    return ["build", "--design", design, "--out", tmp_path / "netlist", "--benches", tmp_path / "benches",
            "--build", tmp_path / "build"]


def netlist_argv(tmp_path, design):
    return ["netlist", "--design", design, "--out", tmp_path / "netlist", "--benches", tmp_path / "benches"]


def array_argv(tmp_path, design):
    return ["array", "--design", design, "--unit", tmp_path / "unit.json", "--char", tmp_path / "char",
            "--pitch", tmp_path / "array_pitch.json", "--build", tmp_path / "build", "--netlist", tmp_path / "netlist"]


# THE REVIEW'S CASES

def test_boost_side_past_the_generator_writes_no_netlist(tmp_path, capsys):
    design = edited(tmp_path, "boost_side = 20.0", "boost_side = 1e6")
    line = refused(capsys, tmp_path, build_argv(tmp_path, design))
    assert str(design) in line
    assert "bootsw.boost_side = 1000000.0 is over 30 um" in line
    assert "sky130::cap_check" in line and "sky130A.tcl" in line


def test_switch_width_past_the_generator_never_reaches_magic(tmp_path, capsys):
    design = edited(tmp_path, "switch_w = 2.0", "switch_w = 1e30")
    line = refused(capsys, tmp_path, build_argv(tmp_path, design))
    assert "bootsw.switch_w = 1e+30 is over 28 um" in line and "sky130::mos_check" in line


def test_pitch_past_the_gds_range_never_reaches_magic(tmp_path, capsys):
    design = edited(tmp_path, "pitch_x = 5.12", "pitch_x = 1e30")
    line = refused(capsys, tmp_path, array_argv(tmp_path, design))
    assert "array.pitch_x = 1e+30 is over" in line and "GDS" in line and "35 columns" in line


def test_bit_count_past_the_array_with_a_matching_table(tmp_path, capsys):
    design = edited(tmp_path, "bits = 8", "bits = 2000")
    names = [design]
    for kind in CHARS:
        table = json.loads((CASES / "char" / f"{kind}.json").read_text())
        if kind == "inverter":
            table["bits"] = 2000
        path = tmp_path / "char" / f"{kind}.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(table))
        names.append(path)
    extracted = tmp_path / "pecdac8_bootsw.spice"
    extracted.write_text("* extracted\n")
    names.insert(1, extracted)
    for index, path in enumerate(names):
        os.utime(path, (EPOCH + 10 * index, EPOCH + 10 * index))
    line = refused(capsys, tmp_path, ["unit", "--design", design, "--char", tmp_path / "char", "--extracted",
                                      extracted, "--out", tmp_path / "made" / "unit.json"])
    assert "sizing.bits = 2000 is over 12, the most bits whose halves (4096 units each) the tool places" in line


def test_unknown_bootsw_key_is_refused(tmp_path, capsys):
    design = edited(tmp_path, "switch_l = 0.35", "switch_l = 0.35\nswich_l = 0.5")
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert "[bootsw] has unknown keys swich_l" in line


@pytest.mark.parametrize("data", [b"\xff\xd8\xff\xe0\x00\x10JFIF\x00", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"],
                         ids=["not_utf8", "control_bytes"])
def test_binary_design_file_names_itself(tmp_path, capsys, data):
    design = tmp_path / "design.toml"
    design.write_bytes(data)
    line = refused(capsys, tmp_path, build_argv(tmp_path, design))
    assert f"design file {design}" in line
    assert "codec" not in line


def test_not_utf8_is_said(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_bytes(DESIGN.read_bytes().replace(b"pecdac8 design file", b"pecdac8 design \xff file"))
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert f"design file {design} is not UTF-8 text: byte 0xff" in line


# UNKNOWN KEYS

@pytest.mark.parametrize("anchor, where", [
    ('limits = "signoff/pecdac8.limits.toml"\n', "the top level"),
    ("[bootsw]\n", "[bootsw]"),
    ("[characterise]\n", "[characterise]"),
    ("[sizing]\n", "[sizing]"),
    ("[array]\n", "[array]"),
])
def test_unknown_key_in_each_section(tmp_path, capsys, anchor, where):
    design = edited(tmp_path, anchor, anchor + "stray_key = 1\n")
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert f"{where} has unknown keys stray_key" in line


@pytest.mark.parametrize("old, new, words", [
    ('block = "pecdac8"', 'block = "trimdac5"', "block = 'trimdac5' is not 'pecdac8'"),
    ('limits = "signoff/pecdac8.limits.toml"', "limits = 3", "limits = 3 is not the path"),
], ids=["block", "limits"])
def test_top_level_values(tmp_path, capsys, old, new, words):
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, edited(tmp_path, old, new)))
    assert words in line


def test_section_that_is_no_table():
    with pytest.raises(DesignError, match=r"array = 3 is not a \[array\] section"):
        design_file.parse({"block": "pecdac8", "array": 3}, DESIGN)


def test_bit_count_must_fill_the_array(tmp_path, capsys):
    design = edited(tmp_path, "bits = 8", "bits = 9")
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert "sizing.bits = 9 needs 2^9 units" in line and "is 256" in line


# DRIVER SETTINGS
@pytest.mark.parametrize("old, new, words", [
    ("driver_fanout = 4", "driver_fanout = 0.9999999999999999", "sizing.driver_fanout = 0.9999999999999999 is under 1"),
    ("driver_ratio = 2", "driver_ratio = 0", "sizing.driver_ratio = 0 is not positive"),
    ("driver_ratio = 2", "driver_ratio = -2", "sizing.driver_ratio = -2 is not positive"),
    ("driver_fanout = 4", 'driver_fanout = "4"', "sizing.driver_fanout must be a finite number, got '4'"),
    ("driver_ratio = 2", "driver_ratio = nan", "sizing.driver_ratio must be a finite number, got nan"),
    ("driver_fanout = 4", "driver_fanout = true", "sizing.driver_fanout must be a finite number, got True"),
    ("driver_ratio = 2", "driver_ratio = [2]", "sizing.driver_ratio must be a finite number, got [2]"),
    ("driver_fanout = 4 ", "", "sizing.driver_fanout is missing"),
], ids=["fanout_under_one", "ratio_zero", "ratio_negative", "fanout_string", "ratio_nan", "fanout_bool",
        "ratio_list", "fanout_missing"])
def test_driver_setting_refused(tmp_path, capsys, old, new, words):
    design = edited(tmp_path, old, new)
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert str(design) in line and words in line


@pytest.mark.parametrize("old, new", [("driver_fanout = 4", "driver_fanout = 1"),
                                      ("driver_ratio = 2", "driver_ratio = 1e-300")], ids=["fanout", "ratio"])
def test_driver_setting_at_its_limit_is_read(tmp_path, old, new):
    design_file.load(edited(tmp_path, old, new))


def test_misspelt_driver_key_is_refused(tmp_path, capsys):
    design = edited(tmp_path, "driver_ratio = 2", "driver_ratio = 2\ndriver_fanouts = 4")
    line = refused(capsys, tmp_path, netlist_argv(tmp_path, design))
    assert "[sizing] has unknown keys driver_fanouts" in line

def test_valid_design_reads_as_toml():
    tables = tomllib.loads(DESIGN.read_text())
    design = design_file.load(DESIGN)
    assert design.limits == tables["limits"]
    assert dataclasses.asdict(design.bootsw) == tables["bootsw"]
    assert design.characterise == tables["characterise"]
    assert design.sizing == {key: value for key, value in tables["sizing"].items() if key != "unit_sides"}
    assert design.unit_sides == tables["sizing"]["unit_sides"]
    assert design.array == tables["array"]


# BOUNDS AT AND JUST PAST

@pytest.fixture
def design():
    return copy.deepcopy(tomllib.loads(DESIGN.read_text()))


def alone(design, name):
    """The design read from one section of its tables, as the stage that needs that section reads it."""
    return design_file.parse({name: design[name]}, DESIGN)


def past(bound):
    return math.nextafter(bound, math.inf)


# The generator's limits are inclusive and the model bins' tops are not: a value on the top of the last bin finds
# no model in ngspice.
BOOTSW = [("switch_w", 28.0, True, "mos_check"), ("switch_l", 20.2, False, "models_fet.spice"),
          ("boost_side", 30.0, True, "cap_check"), ("bottom_w", 28.0, True, "mos_check"),
          ("transfer_w", 28.0, True, "mos_check")]


@pytest.mark.parametrize("key, bound, inclusive, source", BOOTSW, ids=[row[0] for row in BOOTSW])
def test_bootsw_bound(design, key, bound, inclusive, source):
    design["bootsw"][key] = bound if inclusive else round(bound - 0.001, 6)
    alone(design, "bootsw").cell()
    design["bootsw"][key] = past(bound) if inclusive else bound
    with pytest.raises(DesignError, match=rf"bootsw\.{key} = .* is (over|not under) {bound:g} um.*{source}"):
        alone(design, "bootsw").cell()


def test_boost_side_at_bound_is_drawn_as_written(design):
    design["bootsw"]["boost_side"] = 30.0
    cap = next(device for device in alone(design, "bootsw").cell().devices if device.is_cap)
    assert (cap.w, cap.l) == (30.0, 30.0)


CHARACTERISE = [("gate_l", 20.2), ("nvt_l", 0.908), ("inverter_l", 20.2), ("inverter_wp", 1010.0),
                ("inverter_wn", 1010.0)]


@pytest.mark.parametrize("key, bound", CHARACTERISE, ids=[row[0] for row in CHARACTERISE])
def test_characterise_model_bin_bound(design, key, bound):
    design["characterise"][key] = round(bound - 0.001, 6)
    assert alone(design, "characterise").characterise[key] == round(bound - 0.001, 6)
    design["characterise"][key] = bound
    with pytest.raises(DesignError, match=rf"characterise\.{key} = {bound} is not under {bound:g} um.*bin"):
        alone(design, "characterise")


def test_mismatch_seed_bound(design):
    design["characterise"]["mismatch_seed"] = 2 ** 31 - 1
    assert alone(design, "characterise").characterise["mismatch_seed"] == 2 ** 31 - 1
    design["characterise"]["mismatch_seed"] = 2 ** 31
    with pytest.raises(DesignError, match=r"mismatch_seed = 2147483648 is over 2147483647.*ngspice"):
        alone(design, "characterise")


SIZING = [("bits", 12, 13, r"over 12, .*places"), ("settle_window_ns", 39.95, 39.951, r"over 39.95 ns, .*window"),
          ("min_width", 1009.999, 1010.0, r"not under 1010 um, .*nfet_01v8")]


@pytest.mark.parametrize("key, at, beyond, words", SIZING, ids=[row[0] for row in SIZING])
def test_sizing_bound(design, key, at, beyond, words):
    design["sizing"][key] = at
    assert alone(design, "sizing").sizing[key] == at
    design["sizing"][key] = beyond
    with pytest.raises(DesignError, match=rf"sizing\.{key} = {beyond} is {words}"):
        alone(design, "sizing")


def test_unit_side_bound(design):
    design["sizing"]["unit_sides"] = [2.0, 30.0]
    assert design_file.candidate_sides(design["sizing"]) == [2.0, 30.0]
    design["sizing"]["unit_sides"] = [2.0, 30.001]
    with pytest.raises(DesignError, match=r"unit_sides holds 30.001, which is over 30 um.*cap_check"):
        design_file.candidate_sides(design["sizing"])


@pytest.mark.parametrize("axis, count", [("pitch_x", 35), ("pitch_y", 18)])
def test_pitch_bound(design, axis, count):
    bound = design_file.GDS_MOST_UM / count
    design["array"][axis] = bound
    assert alone(design, "array").array[axis] == bound
    design["array"][axis] = past(bound)
    with pytest.raises(DesignError, match=rf"array\.{axis} = .* is over {bound:.10g} um.*GDS"):
        alone(design, "array")


@pytest.mark.parametrize("key, pitch, span", [("half_columns", "pitch_x", lambda count: 2 * count + 3),
                                              ("rows", "pitch_y", lambda count: count + 2)])
def test_count_bound(design, key, pitch, span):
    most = next(count for count in range(int(design_file.GDS_MOST_UM / design["array"][pitch]), 0, -1)
                if design["array"][pitch] <= design_file.GDS_MOST_UM / span(count))
    design["array"][key] = most
    assert alone(design, "array").array[key] == most
    design["array"][key] = most + 1
    with pytest.raises(DesignError, match=rf"array\.{pitch} = .* is over"):
        alone(design, "array")


# TRACK POSITIONS
# A half of 9 bits fits the generator's 8 bit track positions as 32 x 16 and crowds a column with 9 nets as
# 64 x 8; 12 bits fits as 32 x 128 and crowds as 64 x 64.

@pytest.mark.parametrize("bits, rows, half_columns, crowded", [(9, 32, 16, None), (9, 64, 8, 9), (12, 32, 128, None),
                                                               (12, 64, 64, 10)],
                         ids=["9_bits_fit", "9_bits_crowded", "12_bits_fit", "12_bits_crowded"])
def test_track_positions_at_load(design, bits, rows, half_columns, crowded):
    design["sizing"]["bits"] = bits
    design["array"].update(rows=rows, half_columns=half_columns)
    if crowded is None:
        design_file.parse(design, DESIGN)
        return
    with pytest.raises(DesignError, match=rf"puts {crowded} nets in column \d+, more than the 8 bit track"):
        design_file.parse(design, DESIGN)


def test_odd_rows_refused_at_load(design):
    design["array"].update(rows=1, half_columns=256)
    with pytest.raises(DesignError, match=r"\[array\]: rows = 1 is odd"):
        design_file.parse(design, DESIGN)


# SECTIONS HANDED TO THE STAGES
# A stage that adds a key to its section, as the characterisation adds the bit count, must leave the design as read.

@pytest.mark.parametrize("name", ["characterise", "sizing", "array", "unit_sides"])
def test_each_section_handed_out_is_a_copy(name):
    design = design_file.load(DESIGN)
    section = getattr(design, name)
    if isinstance(section, list):
        section.append(99.0)
    else:
        section["added"] = 1
    assert getattr(design, name) == getattr(design_file.load(DESIGN), name)
