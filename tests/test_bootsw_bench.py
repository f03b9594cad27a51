from pathlib import Path

import pytest

from pecdac import bootsw_bench, netlist, spec
from pecdac.bootsw_bench import BenchError, Fet

REPO = Path(__file__).parents[1]
SCHEMATIC = REPO / "netlist" / "pecdac8_bootsw.spice"
LIMITS = REPO / "signoff" / "pecdac8.limits.toml"

CELL = """* three devices
.subckt pecdac8_bootsw in out en pd vdd vss
XMS out g in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xmt g x q q sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xcb q p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends pecdac8_bootsw
"""


# READ_FETS

def test_read_fets_maps_nets():
    fets = bootsw_bench.read_fets(CELL)
    assert fets == [Fet("xms", "nfet_01v8_lvt", "out", "xdut.g", "in", "vss"),
                    Fet("xmt", "pfet_01v8_lvt", "xdut.g", "xdut.x", "xdut.q", "xdut.q")]


@pytest.mark.parametrize("line", [
    "xm1 out g in vss nfet_01v8 w=1 l=0.15",
    "xm1 out g in vss sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 w=1 l=0.15",
])
def test_read_fets_needs_one_model(line):
    with pytest.raises(BenchError, match="cannot read"):
        bootsw_bench.read_fets(CELL + line + "\n")


@pytest.mark.parametrize("line", [
    "xm1 out g in sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xm1 out g in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
])
def test_read_fets_needs_four_nets(line):
    with pytest.raises(BenchError, match="four nets"):
        bootsw_bench.read_fets(CELL + line + "\n")


def test_read_fets_needs_a_mos():
    with pytest.raises(BenchError, match="no MOS"):
        bootsw_bench.read_fets(".subckt c q p\nxcb q p sky130_fd_pr__cap_mim_m3_1 w=16 l=16\n.ends c\n")


@pytest.mark.parametrize("text", ["", CELL + CELL])
def test_read_fets_needs_one_flat_subcircuit(text):
    with pytest.raises(BenchError, match="one flat .subckt"):
        bootsw_bench.read_fets(text)


STRESS_ROWS = [
    {"corner": "ff_hot", "case": "sample_vdd_from_vcm", "channel_v": 1.9, "channel_at": "x6_dg"},
    {"corner": "ff_cold", "case": "sample_0_from_vcm", "channel_v": 1.5, "channel_at": "x3_dg"},
    {"corner": "ff_hot", "case": "sample_vdd_from_0", "channel_v": 2.2, "channel_at": "x6_dg"},
]


def test_stress_judges_only_operating_cases():
    assert bootsw_bench.stress_failures(STRESS_ROWS, 1.95) == []
    assert bootsw_bench.stress_failures(list(reversed(STRESS_ROWS)), 1.95) == []


def test_stress_just_past_the_limit():
    rows = [dict(STRESS_ROWS[0], channel_v=1.9501)] + STRESS_ROWS[1:]
    assert bootsw_bench.stress_failures(rows, 1.95) == ["ff_hot sample_vdd_from_vcm: x6_dg sees 1.950 V"]
    rows = [dict(STRESS_ROWS[1], channel_v=1.96)]
    assert len(bootsw_bench.stress_failures(rows, 1.95)) == 1


# PAIRS

def test_pairs_skip_one_node():
    found = bootsw_bench.pairs(bootsw_bench.read_fets(CELL))
    names = [p[0] for p in found]
    assert names == ["xms_dg", "xms_ds", "xms_gs", "xms_gb", "xms_db", "xms_sb",
                     "xmt_dg", "xmt_ds", "xmt_gs", "xmt_gb", "xmt_db"]
    assert found[0] == ("xms_dg", "out", "xdut.g", "channel")
    assert found[3] == ("xms_gb", "xdut.g", "vss", "body")


# WORST_VOLTAGE

PAIRS = [("xa_dg", "a", "b", "channel"), ("xb_dg", "c", "d", "channel"), ("xa_gb", "a", "vss", "body")]
QUIET = {"xa_dg_hi": 0.5, "xa_dg_lo": -0.4, "xb_dg_hi": 0.3, "xb_dg_lo": -0.2, "xa_gb_hi": 2.4, "xa_gb_lo": 0.0}


@pytest.mark.parametrize("key, value, name", [
    ("xa_dg_hi", 1.7, "xa_dg"),
    ("xa_dg_lo", -1.7, "xa_dg"),
    ("xb_dg_hi", 1.7, "xb_dg"),
    ("xb_dg_lo", -1.7, "xb_dg"),
])
def test_worst_voltage_anywhere(key, value, name):
    figures = dict(QUIET, **{key: value})
    assert bootsw_bench.worst_voltage(figures, PAIRS, "channel") == (1.7, name)


def test_worst_voltage_by_kind():
    assert bootsw_bench.worst_voltage(QUIET, PAIRS, "channel") == (0.5, "xa_dg")
    assert bootsw_bench.worst_voltage(QUIET, PAIRS, "body") == (2.4, "xa_gb")


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_worst_voltage_bad_figure(value):
    figures = dict(QUIET)
    if value is None:
        del figures["xb_dg_lo"]
    else:
        figures["xb_dg_lo"] = value
    with pytest.raises(BenchError, match="xb_dg_lo"):
        bootsw_bench.worst_voltage(figures, PAIRS, "channel")


def test_worst_voltage_no_pair_of_kind():
    with pytest.raises(BenchError, match="no body pair"):
        bootsw_bench.worst_voltage(QUIET, PAIRS[:2], "body")


# RON_FAILURES
# Bounds of 500 and 2000 Ohm keep the spread cases clear of the range check.

@pytest.mark.parametrize("extracted, failing", [(1249, False), (1251, True), (751, False), (749, True)])
def test_ron_spread(extracted, failing):
    failures = bootsw_bench.ron_failures(extracted, 1000, 500, 2000)
    assert bool(failures) == failing
    assert all("differ" in f for f in failures)


@pytest.mark.parametrize("extracted, schematic, label", [
    (1000.5, 950, "extracted"),
    (950, 1000.5, "schematic"),
    (899.5, 950, "extracted"),
    (950, 899.5, "schematic"),
])
def test_ron_outside_bounds(extracted, schematic, label):
    failures = bootsw_bench.ron_failures(extracted, schematic, 900, 1000)
    assert len(failures) == 1
    assert failures[0].startswith(label)


def test_ron_on_bounds_passes():
    assert bootsw_bench.ron_failures(1000, 900, 900, 1000) == []
    assert bootsw_bench.ron_failures(900, 1000, 900, 1000) == []


@pytest.mark.parametrize("bad", ["1000", None, True, float("nan"), float("inf"), 0, -1000])
@pytest.mark.parametrize("slot", range(4))
def test_ron_rejects_bad_inputs(bad, slot):
    values = [1000, 1000, 900, 1100]
    values[slot] = bad
    with pytest.raises(BenchError):
        bootsw_bench.ron_failures(*values)


# BOOST_FAILURES

def test_boost_just_under_and_at_least():
    assert bootsw_bench.boost_failures(0.9, 0.9) == []
    failures = bootsw_bench.boost_failures(0.8999, 0.9)
    assert len(failures) == 1
    assert "under 0.9" in failures[0]


@pytest.mark.parametrize("bad", ["0.95", None, True, float("nan"), float("inf")])
def test_boost_rejects_bad_ratio(bad):
    with pytest.raises(BenchError):
        bootsw_bench.boost_failures(bad, 0.9)


# HAND VALUE OF THE MAIN SWITCH STRESS
# Sampling VDD onto a load left at VDD/2, the gate rises to VIN + k*VDD while
# the output still sits near VDD/2, so the peak gate-to-output voltage is
# VDD + k*VDD - VDD/2, about 1.77 V at tt.

def test_main_switch_gate_to_output(tmp_path):
    schematic = SCHEMATIC
    if not schematic.is_file():
        schematic = netlist.write_all(REPO / "design" / "pecdac8.toml", tmp_path / "netlist")[0]
    corner = next(c for c in spec.read_corners(LIMITS) if c.name == "tt")
    fets = bootsw_bench.read_fets(schematic.read_text())
    figures, pair_list = bootsw_bench.transient(schematic, fets, corner, "bootsw_tt_hand", corner.vdd, tmp_path,
                                                out_start=corner.vdd / 2)

    assert ("xms_dg", "out", "xdut.g", "channel") in pair_list
    k = figures["k_end"]
    hand = corner.vdd + k * corner.vdd - corner.vdd / 2
    assert -figures["xms_dg_lo"] == pytest.approx(hand, rel=0.10)


# POWER-DOWN

def test_off_passes_a_quiet_switch():
    assert bootsw_bench.off_failures(0.01, -0.00004, 1.26) == []


def test_off_just_past_each_limit():
    assert len(bootsw_bench.off_failures(0.1001, 0.0, 1.26)) == 1
    assert len(bootsw_bench.off_failures(0.0, 1.26 / 512 * 1.001, 1.26)) == 1
    assert len(bootsw_bench.off_failures(0.0, -1.26 / 512 * 1.001, 1.26)) == 1
    assert bootsw_bench.off_failures(0.0, 1.26 / 512 * 0.999, 1.26) == []


@pytest.mark.parametrize("value", [None, "0.1", True, float("nan")])
def test_off_rejects_garbled_figures(value):
    with pytest.raises(BenchError):
        bootsw_bench.off_failures(value, 0.0, 1.26)


# NAMES

def test_schematic_names_match_by_nets_not_order():
    schematic = bootsw_bench.read_fets(CELL)
    extracted = bootsw_bench.read_fets(CELL.replace("XMS out g in", "X0 in g out").replace("xmt g x q q", "X1 g x q q"))
    assert bootsw_bench.schematic_names(extracted, schematic) == {"x0": "xms", "x1": "xmt"}
    assert bootsw_bench.schematic_names(list(reversed(extracted)), schematic) == {"x0": "xms", "x1": "xmt"}


def test_schematic_names_keep_an_unmatched_device():
    schematic = bootsw_bench.read_fets(CELL)
    extracted = bootsw_bench.read_fets(CELL.replace("XMS out g in vss", "X0 out g in vdd"))
    assert bootsw_bench.schematic_names(extracted, schematic)["x0"] == "x0"
