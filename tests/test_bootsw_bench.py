import json
import os
from pathlib import Path

import pytest

from pecdac import bootsw_bench, cells, fresh, spec
from pecdac.bootsw_bench import BenchError

REPO = Path(__file__).parents[1]
DESIGN = REPO / "design" / "pecdac8.toml"
SCHEMATIC = REPO / "netlist" / "pecdac8_bootsw.spice"
LIMITS = Path(__file__).parent / "fixtures" / "pecdac8.limits.toml"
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

class Runs:
    """Set figures for every transient and DC run; records what check asks for."""

    def __init__(self, ron=1000.0, k=0.93):
        self.figures, self.solutions, self.asked, self.solved, self.plain = {}, {}, [], [], []
        self.plain_points = 3
        for name, corner in CORNERS.items():
            for vin in bootsw_bench.input_levels(corner.vdd):
                self.figures[(name, vin)] = {"k_min": k - 0.01, "k_end": k, "ron": ron}
            self.solutions[name] = [ron] * 3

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
    return design, layout, aged(tmp_path / "cell.spice", 200)


def run_check(built, runs, tmp_path, limits=LIMITS):
    design, layout, extracted = built
    return bootsw_bench.check(design, limits, extracted, layout, root=tmp_path, out=tmp_path / "report.json",
                              run_transient=runs.transient, run_dc=runs.dc)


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


def test_check_needs_every_corner(built, tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname = "ff_cold"')
    limits = tmp_path / "short.limits.toml"
    limits.write_text(text[:start] + text[text.index("# BINDING ROWS"):])
    with pytest.raises(BenchError, match="ff_cold"):
        run_check(built, Runs(), tmp_path, limits)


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
    device = bootsw_bench.main_switch(cells.load_design(DESIGN))
    [solved] = bootsw_bench.ron_dc(device, corner, "ron_dc_tt", [(vin, k_end)], tmp_path)
    assert 0.9 < k_min <= k_end < 1
    assert figures["ron"] == pytest.approx(solved, rel=0.03)
