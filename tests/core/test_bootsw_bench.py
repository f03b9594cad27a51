import json
import os
import tomllib
from pathlib import Path

import pytest

from pecdac.core import bootsw, bootsw_bench, fresh, render, runner, spec
from pecdac.core.bootsw_bench import BenchError

REPO = Path(__file__).parents[2]
CASES = Path(__file__).parents[1] / "cases"
DESIGN = REPO / "design" / "pecdac8.toml"
SCHEMATIC = REPO / "netlist" / "pecdac8_bootsw.spice"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}


# RON_FAILURES

@pytest.mark.parametrize("extracted, failing", [(1100, False), (1100.2, True), (900, False), (899.8, True),
                                                (1000, False)])
def test_ron_tolerance_edges(extracted, failing):
    failures = bootsw_bench.ron_failures(extracted, 1000)
    assert bool(failures) == failing


def test_ron_failure_names_both_figures():
    assert bootsw_bench.ron_failures(1200, 1000) == ["extracted 1200 Ohm is +20.0% from the schematic's 1000 Ohm"]
    assert bootsw_bench.ron_failures(800, 1000) == ["extracted 800 Ohm is -20.0% from the schematic's 1000 Ohm"]


@pytest.mark.parametrize("bad", ["1000", None, True, float("nan"), float("inf"), 0, -1000])
@pytest.mark.parametrize("slot", range(2))
def test_ron_rejects_garbled_inputs(bad, slot):
    values = [1000, 1000]
    values[slot] = bad
    with pytest.raises(BenchError):
        bootsw_bench.ron_failures(*values)


# BOOST_FIGURES

def test_boost_figures_in_order():
    assert bootsw_bench.boost_figures({"k_min": 0.92, "k_end": 0.93}) == (0.92, 0.93)
    assert bootsw_bench.boost_figures({"k_min": 0.93, "k_end": 0.93}) == (0.93, 0.93)


def test_boost_least_above_end_is_an_error():
    with pytest.raises(BenchError, match="above"):
        bootsw_bench.boost_figures({"k_min": 0.9301, "k_end": 0.93})


@pytest.mark.parametrize("figures", [{"k_end": 0.93}, {"k_min": 0.93}, {"k_min": "0.9", "k_end": 0.93},
                                     {"k_min": 0.9, "k_end": float("nan")}, {"k_min": None, "k_end": 0.93}])
def test_boost_figures_missing_or_garbled(figures):
    with pytest.raises(BenchError):
        bootsw_bench.boost_figures(figures)


# FRESH

def aged(path, seconds):
    path.write_text("x")
    os.utime(path, (seconds, seconds))
    return path


def test_fresh_passes_a_newer_extraction(tmp_path):
    sources = [aged(tmp_path / "cell.gds", 100), aged(tmp_path / "design.toml", 100)]
    bootsw_bench.fresh(aged(tmp_path / "cell.spice", 200), sources)


@pytest.mark.parametrize("stale", ["cell.gds", "design.toml"])
def test_fresh_refuses_an_older_extraction(tmp_path, stale):
    sources = [aged(tmp_path / "cell.gds", 100), aged(tmp_path / "design.toml", 100)]
    aged(tmp_path / stale, 300)
    extracted = aged(tmp_path / "cell.spice", 200)
    with pytest.raises(fresh.StaleInput) as error:
        bootsw_bench.fresh(extracted, sources)
    assert str(extracted) in str(error.value) and stale in str(error.value)


def test_fresh_needs_every_file(tmp_path):
    with pytest.raises(fresh.StaleInput, match="cell.spice is missing"):
        bootsw_bench.fresh(tmp_path / "cell.spice", [aged(tmp_path / "cell.gds", 100)])
    with pytest.raises(fresh.StaleInput, match="other.gds is missing"):
        bootsw_bench.fresh(aged(tmp_path / "cell.spice", 200), [tmp_path / "other.gds"])


# CHECK WITH STUBBED RUNS

HOLD_DEVICES = ("mep", "mop", "mbp", "map", "mxp", "mgu", "mch")


def hold_figures(supply=10.0, share=0.5):
    """Figures of one hold run: supply at each level, share of it in MOP and the rest spread over the others."""
    figures = {}
    for index in range(3):
        figures[f"supply_{index}"] = supply + index
        for device in HOLD_DEVICES:
            part = share if device == "mop" else (1 - share) / (len(HOLD_DEVICES) - 1) / 2
            figures[f"{device}_{index}"] = part * (supply + index)
    return figures


class Runs:
    """Set figures for every transient, DC and hold run; records what check asks for."""

    def __init__(self, ron=1000.0, k=0.93):
        self.figures, self.solutions, self.asked, self.solved, self.plain = {}, {}, [], [], []
        self.held, self.probes = {}, []
        self.plain_points = 3
        for name, corner in CORNERS.items():
            for vin in bootsw_bench.input_levels(corner.vdd):
                self.figures[(name, vin)] = {"k_min": k - 0.01, "k_end": k, "ron": ron}
            self.solutions[name] = [ron] * 3
            self.held[name] = hold_figures()

    def hold(self, netlist, corner, name, probes, root):
        self.probes.append((corner.name, dict(probes)))
        return dict(self.held[corner.name])

    def transient(self, netlist, corner, name, vin, root):
        self.asked.append((corner.name, vin))
        return dict(self.figures[(corner.name, vin)])

    def dc(self, device, corner, name, points, root, library=None):
        if library is not None:
            self.plain.append((corner.name, list(points), Path(library).name))
            return [value * 1.12 for value in self.solutions[corner.name]][:self.plain_points]
        self.solved.append((corner.name, list(points)))
        return list(self.solutions[corner.name])


@pytest.fixture
def built(tmp_path):
    layout = aged(tmp_path / "cell.gds", 100)
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text())
    os.utime(design, (100, 100))
    extracted = tmp_path / "cell.spice"
    extracted.write_text(SCHEMATIC.read_text())
    os.utime(extracted, (200, 200))
    return design, layout, extracted


def run_check(built, runs, tmp_path, corners=tuple(CORNERS.values())):
    design, layout, extracted = built
    return bootsw_bench.check(bootsw_cell(), design, corners, extracted, layout, root=tmp_path,
                              out=tmp_path / "report.json", run_transient=runs.transient, run_dc=runs.dc,
                              run_hold=runs.hold)


def test_check_asks_for_every_corner_and_level(built, tmp_path):
    runs = Runs()
    report = run_check(built, runs, tmp_path)
    expected = {(name, vin) for name, corner in CORNERS.items() for vin in bootsw_bench.input_levels(corner.vdd)}
    assert sorted(runs.asked) == sorted(expected)
    assert sorted(name for name, _ in runs.solved) == sorted(CORNERS)
    assert len(report["ron"]) == 15
    assert report["failures"] == []
    assert json.loads((tmp_path / "report.json").read_text())["ron"] == report["ron"]


def test_check_solves_the_plain_library_at_ss_hot(built, tmp_path):
    runs = Runs()
    runs.figures[("ss_hot", 0.57)].update(k_min=0.9, k_end=0.915)
    report = run_check(built, runs, tmp_path)
    assert runs.plain == [("ss_hot", [(0.0, 0.93), (0.57, 0.915), (1.14, 0.93)], "sky130.lib.spice")]
    assert [row["plain"] / row["combined"] for row in report["plain"]] == pytest.approx([1.12] * 3)


def test_check_needs_every_plain_solution(built, tmp_path):
    runs = Runs()
    runs.plain_points = 2
    with pytest.raises(BenchError, match="2 DC solutions"):
        run_check(built, runs, tmp_path)


def test_check_solves_the_schematic_at_the_extracted_k(built, tmp_path):
    runs = Runs()
    runs.figures[("ss_hot", 1.14)].update(k_min=0.9, k_end=0.9123)
    run_check(built, runs, tmp_path)
    points = dict(runs.solved)["ss_hot"]
    assert points == [(0.0, 0.93), (0.57, 0.93), (1.14, 0.9123)]


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("level", range(3))
def test_check_fails_just_past_the_tolerance(built, tmp_path, corner, level):
    runs = Runs()
    vin = bootsw_bench.input_levels(CORNERS[corner].vdd)[level]
    runs.figures[(corner, vin)]["ron"] = 1100.2
    report = run_check(built, runs, tmp_path)
    assert report["failures"] == [f"{corner} vin {vin:.2f}: extracted 1100 Ohm is +10.0% from the schematic's "
                                  "1000 Ohm"]


def test_check_passes_at_the_tolerance(built, tmp_path):
    runs = Runs()
    runs.figures[("tt", 0.6)]["ron"] = 1100.0
    runs.solutions["ff_cold"][2] = 1100.0
    assert run_check(built, runs, tmp_path)["failures"] == []


def test_check_fails_a_low_extracted_figure(built, tmp_path):
    runs = Runs()
    runs.solutions["ss_cold"][0] = 1112.5
    report = run_check(built, runs, tmp_path)
    assert len(report["failures"]) == 1 and report["failures"][0].startswith("ss_cold vin 0.00")


def test_check_runs_the_corners_given(built, tmp_path):
    runs = Runs()
    report = run_check(built, runs, tmp_path, [CORNERS[name] for name in ("ss_hot", "tt")])
    assert sorted({name for name, _ in runs.asked}) == ["ss_hot", "tt"]
    assert [row["corner"] for row in report["ron"]][::3] == ["ss_hot", "tt"]


def test_check_needs_the_plain_library_corner(built, tmp_path):
    with pytest.raises(BenchError, match="hold no ss_hot"):
        run_check(built, Runs(), tmp_path, [CORNERS[name] for name in ("tt", "ff_cold")])


def test_check_needs_every_figure(built, tmp_path):
    runs = Runs()
    del runs.figures[("ff_hot", 0.63)]["ron"]
    with pytest.raises(BenchError, match="ff_hot vin 0.63"):
        run_check(built, runs, tmp_path)


def test_check_needs_every_solution(built, tmp_path):
    runs = Runs()
    runs.solutions["tt"] = runs.solutions["tt"][:2]
    with pytest.raises(BenchError, match="tt: 2 DC solutions"):
        run_check(built, runs, tmp_path)


def test_check_refuses_an_inverted_boost(built, tmp_path):
    runs = Runs()
    runs.figures[("ss_cold", 0.57)]["k_min"] = 0.95
    with pytest.raises(BenchError, match="above"):
        run_check(built, runs, tmp_path)


@pytest.mark.parametrize("source", [1, 0], ids=["layout", "design"])
def test_check_refuses_a_stale_extraction(built, tmp_path, source):
    os.utime(built[source], (300, 300))
    with pytest.raises(fresh.StaleInput, match=f"older than {built[source]}"):
        run_check(built, Runs(), tmp_path)


# ONE POINT IN NGSPICE
# The schematic stands in for the extracted cell: its transient and the DC
# solution of its main switch at the same k must agree well inside the
# tolerance.

def test_transient_against_dc_at_tt(tmp_path):
    corner = CORNERS["tt"]
    vin = corner.vdd / 2
    figures = bootsw_bench.transient(SCHEMATIC, corner, "ron_tt", vin, tmp_path)
    k_min, k_end = bootsw_bench.boost_figures(figures)
    device = bootsw.main_switch(bootsw_cell())
    [solved] = bootsw_bench.ron_dc(device, corner, "ron_dc_tt", [(vin, k_end)], tmp_path)
    assert 0.9 < k_min <= k_end < 1
    assert figures["ron"] == pytest.approx(solved, rel=0.03)


# HOLD PROBES

def bootsw_cell():
    """The boost cell at the sizes of pecdac8's design file."""
    return bootsw.cell(bootsw.Sizes(**tomllib.loads(DESIGN.read_text())["bootsw"]))


def magic_style(text):
    """The schematic netlist as Magic writes an extraction: numbered instances with junction sizes, MOP with drain
    and source swapped and MGU's line continued."""
    lines, names, count = [], {}, 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            lines.append(line)
            continue
        name, count = f"X{count}", count + 1
        names[words[0][1:]] = name
        if words[0] == "xmop":
            words[1], words[3] = words[3], words[1]
        sizes = "ad=1.74 pd=12.58 as=1.74 ps=12.58 " if len(words) == 8 else ""
        text = f"{name} {' '.join(words[1:-2])} {sizes}{' '.join(words[-2:])}"
        lines.append(text.replace(" ad=", "\n+ ad=") if words[0] == "xmgu" else text)
    return "\n".join(lines) + "\n", names


def test_hold_devices_are_the_pfets_on_vdd():
    assert [device.name for device in bootsw.hold_devices(bootsw_cell())] == list(HOLD_DEVICES)


def test_hold_probes_of_the_schematic():
    probes = bootsw_bench.hold_probes(SCHEMATIC, bootsw_cell())
    models = {device.name: device.model for device in bootsw_cell().devices}
    assert probes == {name: f"x{name}.msky130_fd_pr__{models[name]}" for name in HOLD_DEVICES}


def test_hold_probes_of_an_extraction(tmp_path):
    text, names = magic_style(SCHEMATIC.read_text())
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    probes = bootsw_bench.hold_probes(path, bootsw_cell())
    models = {device.name: device.model for device in bootsw_cell().devices}
    assert probes == {name: f"{names[name].lower()}.msky130_fd_pr__{models[name]}" for name in HOLD_DEVICES}


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


MOP_LINE = "xmop mid enn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18\n"


@pytest.mark.parametrize("new, message", [
    ("", "0 devices match MOP"),
    (MOP_LINE + MOP_LINE.replace("xmop", "xmop2"), "2 devices match MOP"),
    (MOP_LINE.replace("l=0.18", "l=0.35"), "0 devices match MOP"),
    (MOP_LINE.replace("pfet_01v8", "pfet_01v8_lvt"), "0 devices match MOP"),
    (MOP_LINE.replace("enn vdd", "en vdd"), "0 devices match MOP"),
    (MOP_LINE.replace("w=6", "w=6u"), "unreadable parameter 'w=6u'"),
    (MOP_LINE.replace("w=6", "w"), "unreadable parameter 'w'"),
    (MOP_LINE.replace("sky130_fd_pr__pfet_01v8", "pfet_01v8"), "no single kit model"),
], ids=["missing", "twice", "length", "model", "gate", "unit", "bare", "model_name"])
def test_hold_probes_refuse_a_garbled_mop(tmp_path, new, message):
    with pytest.raises(BenchError, match=message):
        bootsw_bench.hold_probes(edited(tmp_path, MOP_LINE, new), bootsw_cell())


def test_hold_probes_need_the_subcircuit_and_the_file(tmp_path):
    with pytest.raises(BenchError, match="no subckt pecdac8_bootsw"):
        bootsw_bench.hold_probes(edited(tmp_path, ".subckt pecdac8_bootsw", ".subckt other"), bootsw_cell())
    with pytest.raises(BenchError, match="is missing"):
        bootsw_bench.hold_probes(tmp_path / "none.spice", bootsw_cell())


# HOLD ROWS

LEVELS = (0.0, 0.6, 1.2)


def test_hold_rows_by_level():
    rows = bootsw_bench.hold_rows(hold_figures(), LEVELS, HOLD_DEVICES)
    assert [row["vin"] for row in rows] == list(LEVELS)
    assert [row["supply_na"] for row in rows] == [10.0, 11.0, 12.0]
    assert rows[2]["devices_na"]["mop"] == 6.0
    assert list(rows[0]["devices_na"]) == list(HOLD_DEVICES)


@pytest.mark.parametrize("key", ["supply_1", "mop_0", "mch_2"])
def test_hold_rows_need_every_figure(key):
    figures = hold_figures()
    del figures[key]
    with pytest.raises(BenchError, match=f"no {key}"):
        bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "3", None, True])
@pytest.mark.parametrize("key", ["supply_0", "mgu_1"])
def test_hold_rows_refuse_garbled_figures(key, bad):
    figures = hold_figures()
    figures[key] = bad
    with pytest.raises(BenchError):
        bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)


@pytest.mark.parametrize("supply", [0.0, -1e-3])
def test_hold_rows_refuse_a_supply_that_draws_nothing(supply):
    figures = hold_figures()
    figures["supply_2"] = supply
    with pytest.raises(BenchError, match="not positive"):
        bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)


def test_hold_rows_refuse_a_negative_device():
    figures = hold_figures()
    figures["map_0"] = -1e-6
    with pytest.raises(BenchError, match="negative"):
        bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)


@pytest.mark.parametrize("excess, failing", [(1.0, False), (1.0101, True)])
def test_hold_rows_devices_at_most_the_supply(excess, failing):
    figures = hold_figures(share=1.0)
    for index in range(3):
        for device in HOLD_DEVICES:
            figures[f"{device}_{index}"] = 0.0
        figures[f"mop_{index}"] = figures[f"supply_{index}"] * excess
        if excess == 1.0:
            figures[f"mgu_{index}"] = figures[f"supply_{index}"] * 0.0099
    if failing:
        with pytest.raises(BenchError, match="more than"):
            bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)
    else:
        bootsw_bench.hold_rows(figures, LEVELS, HOLD_DEVICES)


# HOLD IN THE CHECK

def test_check_holds_every_corner(built, tmp_path):
    runs = Runs()
    runs.held["ff_hot"]["supply_1"] = 1563.8
    report = run_check(built, runs, tmp_path)
    assert sorted(name for name, _ in runs.probes) == sorted(CORNERS)
    assert runs.probes[0][1] == bootsw_bench.hold_probes(built[2], bootsw_cell())
    assert len(report["hold"]) == 15
    assert {(row["corner"], row["vin"]) for row in report["hold"]} == {
        (name, vin) for name, corner in CORNERS.items() for vin in bootsw_bench.input_levels(corner.vdd)}
    assert [row["supply_na"] for row in report["hold"] if row["corner"] == "ff_hot"] == [10.0, 1563.8, 12.0]


def test_check_needs_every_hold_figure(built, tmp_path):
    runs = Runs()
    del runs.held["ss_hot"]["mop_2"]
    with pytest.raises(BenchError, match="ss_hot: vin 1.14: the hold bench gave no mop_2"):
        run_check(built, runs, tmp_path)


def test_check_needs_the_hold_devices_in_the_extraction(built, tmp_path):
    extracted = built[2]
    extracted.write_text(extracted.read_text().replace("xmop", "* xmop"))
    os.utime(extracted, (200, 200))
    with pytest.raises(BenchError, match="0 devices match MOP"):
        run_check(built, Runs(), tmp_path)


def test_hold_deck_probes_each_cell():
    corner = CORNERS["tt"]
    text = runner.render("bootsw_hold.sp.j2", {"netlist": "cell.spice", "levels": LEVELS,
                                               "probes": [("mop", "x4.msky130_fd_pr__pfet_01v8")]}, corner,
                         templates=render.FOLDER)
    assert "x2 in2 out en pd vdd2 vss pecdac8_bootsw" in text
    assert "vin1 in1 0 0.6" in text
    assert "let mop_2 = abs(@m.x2.x4.msky130_fd_pr__pfet_01v8[id])*1e9" in text
    assert "let supply_0 = -i(vdd0)*1e9" in text


# HOLD CURRENT IN NGSPICE
# The schematic stands in for the extracted cell. A second deck holds each net
# at its logic level of hold, but for MID and NM, which float, so that each
# device leaks on its own: the current from the high level and MOP's own must
# agree with the hold bench's well inside a factor of 2.

HOLD_LEVELS = {"vdd": "high", "enn": "high", "enb": "high", "x": "high", "q": "high", "eni": "0", "en": "0",
               "pd": "0", "vss": "0", "y": "0", "g": "0", "p": "0", "in": "in", "out": "out", "mid": "mid", "nm": "nm"}


def test_hold_against_logic_levels_at_ff_hot(tmp_path):
    corner = CORNERS["ff_hot"]
    cell = bootsw_cell()
    devices = [device.name for device in bootsw.hold_devices(cell)]
    figures = bootsw_bench.hold(SCHEMATIC, corner, "hold_ff_hot", bootsw_bench.hold_probes(SCHEMATIC, cell), tmp_path)
    row = bootsw_bench.hold_rows(figures, bootsw_bench.input_levels(corner.vdd), devices)[1]

    alone = []
    for device in cell.devices:
        if device.is_cap:
            continue
        nets = [HOLD_LEVELS[net] for net in device.nets]
        if device.name == "mop":
            nets[2] = "sense"
        alone.append({"name": device.name, "nets": nets, "model": device.model, "w": device.w, "l": device.l})
    levels = runner.run(CASES / "hold_levels.sp.j2", {"devices": alone, "vin": row["vin"]}, corner, "hold_levels",
                        ["high_na", "sensed_na"], root=tmp_path)
    assert row["supply_na"] == pytest.approx(levels["high_na"], rel=0.1)
    assert row["devices_na"]["mop"] == pytest.approx(levels["sensed_na"], rel=0.1)
    assert 0 < row["devices_na"]["mop"] < row["supply_na"]
