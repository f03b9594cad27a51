import copy
import json
import math
import re
from pathlib import Path

import pytest

import case_arrays
from pecdac.core import netlist, relations, runner, spec
from pecdac.pecdac8 import TEMPLATES, crosscheck, design, steps
from pecdac.pecdac8.crosscheck import CrosscheckError

REPO = Path(__file__).parents[2]
DESIGN = REPO / "design" / "pecdac8.toml"
CASES = Path(__file__).parents[1] / "cases"
CELL = CASES / "xcheck_cell.spice"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
SS_COLD = CORNERS["ss_cold"]
TT = CORNERS["tt"]

SIZING = json.loads((CASES / "xcheck_sizing.json").read_text())
INVERTER = json.loads((CASES / "xcheck_inverter.json").read_text())
BOOTSW = json.loads((CASES / "xcheck_bootsw.json").read_text())

# 100 fF from bp7 to vss and 40 fF from each plate to vss; each plate carries 60 fF more in the deck
PARASITICS = {"bp7 vss": 100.0, "vss vtopp": 40.0, "vss vtopn": 40.0}
ARRAY = case_arrays.table(PARASITICS)

# R_eff·W / W times the load of bp7 as the deck holds it at ss_cold: 128 units of 11.23926 fF, 1438.625 fF, in
# series with the other 128 units, 40 fF and 60 fF, 1538.625 fF, is 743.473 fF, and 100 fF to vss gives 843.473 fF.
REFF = INVERTER["corners"]["ss_cold"]
LOAD = (1438.62528 * 1538.62528 / 2977.25056 + 100) * 1e-15
PREDICTED = {"rise": REFF["reff_p_ohm_um"] / 9.36 * LOAD, "fall": REFF["reff_n_ohm_um"] / 1.62 * LOAD}
BAND = SS_COLD.vdd / 512
# ln(2^9) x the 2.2900 ns target is 20 ns / 1.4 = 14.2857 ns.
LIMIT_NS = 20 / 1.4
PAST = 1e-6
ORDER = ("fall", "rise")


class Simulate:
    """A stand-in for runner.run: records each call and answers with set figures."""

    def __init__(self, answer):
        self.answer = answer
        self.calls = []

    def __call__(self, template, params, corner, name, expect, root=None, *, templates):
        self.calls.append({"template": template, "params": params, "corner": corner.name, "name": name,
                           "expect": list(expect), "root": root, "templates": templates})
        return self.answer(template, params, corner)


def msb_figures(rise=1.0, fall=1.0, settle=None):
    """Step figures whose taus on VTOPP are the given multiples of the predicted ones, for a VDD/2 step, and whose
    differential settling times are 10 ns unless given."""
    step = SS_COLD.vdd / 2
    factors = {"rise": rise, "fall": fall}
    figures = {}
    for index, edge in enumerate(ORDER):
        figures |= {f"psettle{index}": PREDICTED[edge] * factors[edge] * math.log(step / BAND) * 1e9,
                    f"pstep{index}": step, f"settle{index}": (settle or {}).get(edge, 10.0),
                    f"residue{index}": 0.001, f"step{index}": 128.0 if edge == "rise" else -128.0}
    return figures


def run_msb(figures, sizing=SIZING, inverter=INVERTER, array=ARRAY):
    simulate = Simulate(lambda *_: dict(figures))
    return crosscheck.msb(sizing, inverter, array, CASES / "absent.spice", SS_COLD, simulate=simulate), simulate


def ron_figures(factors, table=BOOTSW["on"]["tt"]["ron_ohm"]):
    return {f"ron{index}": value * factors.get(index, 1.0) for index, value in enumerate(table)}


def run_ron(figures, sizing=SIZING, bootsw=BOOTSW, corner=TT, netlist=CELL):
    simulate = Simulate(lambda *_: dict(figures))
    return crosscheck.ron(sizing, bootsw, corner, netlist, simulate=simulate), simulate


def ktc(corner):
    return relations.ktc_noise_diff(256 * SIZING["unit"]["cap_ff"][corner.name] * 1e-15, corner.temp)


def noise_figures(factor=1.0, topp=0.0, topn=0.0, corner=TT, gatep=None, gaten=None):
    return {"topp_error": topp, "topn_error": topn, "noise_v": ktc(corner) * factor,
            "gatep_boost": corner.vdd if gatep is None else gatep, "gaten_boost": corner.vdd if gaten is None else gaten}


def run_noise(figures, sizing=SIZING, corner=TT, netlist=CELL):
    simulate = Simulate(lambda *_: dict(figures))
    return crosscheck.noise(sizing, corner, netlist, simulate=simulate), simulate


def without(table, path):
    table = copy.deepcopy(table)
    *parents, last = path
    inner = table
    for key in parents:
        inner = inner[key]
    del inner[last]
    return table


def replaced(table, path, value):
    table = copy.deepcopy(table)
    *parents, last = path
    inner = table
    for key in parents:
        inner = inner[key]
    inner[last] = value
    return table


# MSB PATH

def test_msb_predicted_tau_is_the_hand_value():
    # 27.22 kOhm·um / 9.36 um and 4.309 kOhm·um / 1.62 um, each into 843.47 fF
    result, _ = run_msb(msb_figures())
    assert result["load"]["load_ff"] == pytest.approx(843.4729, rel=1e-6)
    assert result["edges"]["rise"]["predicted"] == pytest.approx(2.4533e-9, rel=1e-4)
    assert result["edges"]["fall"]["predicted"] == pytest.approx(2.2437e-9, rel=1e-4)
    assert result["edges"]["rise"]["device"] == "pfet" and result["edges"]["fall"]["device"] == "nfet"
    assert result["band_v"] == pytest.approx(1.14 / 512)
    assert result["settle"]["rise"]["limit_ns"] == pytest.approx(LIMIT_NS, rel=1e-9)


def test_msb_deck_holds_every_sized_inverter_on_the_extracted_array():
    _, simulate = run_msb(msb_figures())
    (call,) = simulate.calls
    assert (call["template"], call["corner"], call["name"]) == (steps.TEMPLATE, "ss_cold", "xcheck_msb_ss_cold")
    params = call["params"]
    assert [row["net"] for row in params["inverters"]][:2] == ["bp7", "bp6"]
    assert params["inverters"][0] == {"net": "bp7", "gate": "inp7", "wp": 9.36, "wn": 1.62}
    assert len(params["inverters"]) == 18
    assert (params["l"], params["top_ff"], params["residue_ns"]) == (0.15, 60.0, 20)
    assert [(step["bit"], step["edge"]) for step in params["steps"]] == [(7, "fall"), (7, "rise")]
    assert params["netlist"] == (CASES / "absent.spice").resolve()


def test_msb_agreeing_transient_passes():
    result, _ = run_msb(msb_figures())
    assert result["failures"] == []
    assert result["edges"]["rise"]["measured"] == pytest.approx(PREDICTED["rise"], rel=1e-12)


@pytest.mark.parametrize("factor, failing", [(1.2, False), (1.2 + PAST, True), (0.8, False), (0.8 - PAST, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_msb_tolerance_edges(edge, factor, failing):
    result, _ = run_msb(msb_figures(**{edge: factor}))
    assert bool(result["failures"]) == failing
    assert all(failure.startswith(f"{edge}:") for failure in result["failures"])


@pytest.mark.parametrize("rise, fall, expected", [(1.1, 0.85, "fall"), (0.85, 1.1, "rise")])
def test_msb_worst_edge_either_order(rise, fall, expected):
    result, _ = run_msb(msb_figures(rise=rise, fall=fall))
    assert result["worst"] == expected


@pytest.mark.parametrize("settle, failing", [(LIMIT_NS, False), (LIMIT_NS * (1 + PAST), True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_msb_settling_limit_edges(edge, settle, failing):
    result, _ = run_msb(msb_figures(settle={edge: settle}))
    assert bool(result["settle"][edge]["failures"]) == failing
    assert result["failures"] == [f"settle {failure}" for failure in result["settle"][edge]["failures"]]
    assert [key for key in crosscheck.failure_keys(report_of(result)) if key.startswith("settle")] == (
        [f"settle:{edge}"] if failing else [])


def test_msb_settling_miss_is_not_the_listed_tau_miss():
    result, _ = run_msb(msb_figures(fall=0.5, settle={"fall": LIMIT_NS + 1}))
    verdict = crosscheck.judge(report_of(result), {"msb:fall": "listed"})
    assert list(verdict["listed"]) == ["msb:fall"] and list(verdict["unlisted"]) == ["settle:fall"]


def test_msb_settling_within_rounding_of_the_limit_passes():
    result, _ = run_msb(msb_figures(settle={"rise": LIMIT_NS * (1 + 1e-12)}))
    assert result["failures"] == []


def test_msb_settling_is_the_differential_figure():
    figures = msb_figures(settle={"fall": 9.0, "rise": 11.0})
    result, _ = run_msb(figures)
    assert {edge: entry["settle_ns"] for edge, entry in result["settle"].items()} == {"fall": 9.0, "rise": 11.0}
    assert result["edges"]["fall"]["settle_ns"] == pytest.approx(figures["psettle0"], rel=1e-12)


def report_of(msb_result):
    return {"msb": msb_result, "load": {"corner": "tt", "failures": []}, "ron": {}, "noise": {}}


@pytest.mark.parametrize("factor", [0.99, 1.0])
def test_msb_plate_inside_the_band_gives_no_tau(factor):
    figures = msb_figures() | {"pstep0": BAND * factor}
    result, _ = run_msb(figures)
    assert result["edges"]["fall"]["measured"] is None
    assert result["worst"] == "fall"
    assert len(result["failures"]) == 1 and "gives no tau" in result["failures"][0]


def test_msb_plate_moving_in_the_second_half_fails():
    result, _ = run_msb(msb_figures() | {"psettle1": steps.WINDOW_NS / 2 + PAST})
    assert result["edges"]["rise"]["measured"] is None
    assert "second half" in result["failures"][0]


@pytest.mark.parametrize("key", ["psettle1", "pstep1", "psettle0", "settle0", "step1"])
def test_msb_missing_figure_raises(key):
    figures = msb_figures()
    del figures[key]
    with pytest.raises(CrosscheckError, match=key):
        run_msb(figures)


@pytest.mark.parametrize("sizing, inverter", [
    (without(SIZING, ("settings", "bits")), INVERTER),
    (without(SIZING, ("settings", "settle_window_ns")), INVERTER),
    (without(SIZING, ("unit", "cap_ff", "ss_cold")), INVERTER),
    (without(SIZING, ("unit", "side")), INVERTER),
    (without(SIZING, ("bounds", "settle_tau_target_ns")), INVERTER),
    (without(SIZING, ("array", "plates", "ss_cold")), INVERTER),
    (replaced(SIZING, ("array", "plates", "ss_cold", "extra_ff"), -60.0), INVERTER),
    (replaced(SIZING, ("inverters",), SIZING["inverters"][1:]), INVERTER),
    (replaced(SIZING, ("inverters",), SIZING["inverters"] + SIZING["inverters"][:1]), INVERTER),
    (replaced(SIZING, ("inverters", 0, "p", "w"), "17.11"), INVERTER),
    (replaced(SIZING, ("inverters", 0, "n", "w"), -2.95), INVERTER),
    (without(SIZING, ("inverters", 0, "n")), INVERTER),
    (SIZING, without(INVERTER, ("corners", "ss_cold"))),
    (SIZING, without(INVERTER, ("l",))),
    (SIZING, replaced(INVERTER, ("corners", "ss_cold", "reff_p_ohm_um"), float("nan"))),
    (SIZING, without(INVERTER, ("corners", "ss_cold", "reff_n_ohm_um"))),
], ids=["bits", "window", "unit corner", "unit side", "target", "plate corner", "plate negative", "bit 7 row",
        "bit repeated", "width text", "width negative", "nfet row", "inverter corner", "length", "reff nan",
        "reff missing"])
def test_msb_missing_or_garbled_input_raises(sizing, inverter):
    with pytest.raises(CrosscheckError):
        run_msb(msb_figures(), sizing, inverter)


# LOADS OF THE BIT NETS

def load_figures(factors=None, corner=TT):
    """Load figures equal to the relation at the corner's unit, each net's times its factor."""
    unit = SIZING["unit"]["cap_ff"][corner.name]
    figures = {}
    for side, (plate, _) in case_arrays.TOPS.items():
        for net in crosscheck.placement.nets(8, side):
            value = crosscheck.loads.bit_load(ARRAY, net, plate, unit, 1.0, 60.0)["load_ff"]
            figures[f"load_{net}"] = value * (factors or {}).get(net, 1.0)
    return figures


def run_load(figures, sizing=SIZING, array=ARRAY):
    simulate = Simulate(lambda *_: dict(figures))
    return crosscheck.load(sizing, array, CASES / "absent.spice", TT, simulate=simulate), simulate


# bp7 at tt: 1183.36 fF in series with the other 1183.36 fF, 40 fF and 60 fF is 615.67 fF; with 100 fF to vss
# 715.67 fF.
def test_load_predicted_is_the_hand_value():
    result, simulate = run_load(load_figures())
    assert result["nets"][0]["net"] == "bp7"
    assert result["nets"][0]["predicted"] == pytest.approx(715.6665, rel=1e-6)
    assert len(result["nets"]) == 18 and result["failures"] == []
    (call,) = simulate.calls
    assert (call["template"], call["name"], call["params"]["top_ff"]) == ("array_load.sp.j2", "xcheck_load_tt", 60.0)
    assert "vtopp" not in call["params"]["held"] and "vss" in call["params"]["held"]


@pytest.mark.parametrize("factor, failing", [(1.01, False), (1.01 + PAST, True), (0.99, False), (0.99 - PAST, True)])
def test_load_tolerance_edges(factor, failing):
    result, _ = run_load(load_figures({"bn3": factor}))
    assert bool(result["failures"]) == failing
    assert all(failure.startswith("bn3:") for failure in result["failures"])


@pytest.mark.parametrize("bp2, bn5, expected", [(1.002, 0.996, "bn5"), (0.996, 1.002, "bp2")])
def test_load_worst_net_either_order(bp2, bn5, expected):
    result, _ = run_load(load_figures({"bp2": bp2, "bn5": bn5}))
    assert result["worst_net"] == expected


@pytest.mark.parametrize("key", ["load_bp7", "load_bnd"])
def test_load_missing_figure_raises(key):
    figures = load_figures()
    del figures[key]
    with pytest.raises(CrosscheckError, match=key):
        run_load(figures)


def test_load_garbled_figure_raises():
    with pytest.raises(CrosscheckError, match="load_bp0"):
        run_load(load_figures() | {"load_bp0": -3.0})


# SAMPLING SWITCH

def test_ron_predicted_scales_drawn_to_sized():
    result, _ = run_ron(ron_figures({}))
    assert [row["predicted"] for row in result["levels"]] == BOOTSW["on"]["tt"]["ron_ohm"]
    wider = replaced(SIZING, ("track", "drawn"), 4.0)
    result, _ = run_ron(ron_figures({}), sizing=wider)
    assert [row["predicted"] for row in result["levels"]] == [value / 2 for value in BOOTSW["on"]["tt"]["ron_ohm"]]
    assert len(result["failures"]) == 9


def test_ron_deck_holds_gate_and_output_per_level():
    _, simulate = run_ron(ron_figures({}))
    (call,) = simulate.calls
    assert (call["template"], call["name"]) == ("xcheck_ron.sp.j2", "xcheck_ron_tt")
    points = call["params"]["points"]
    assert [point["k"] for point in points] == BOOTSW["on"]["tt"]["k_end"]
    assert points[0]["delta"] == pytest.approx(1e-3) and points[-1]["delta"] == pytest.approx(-1e-3)
    assert call["expect"] == [f"ron{index}" for index in range(9)]


@pytest.mark.parametrize("factor, failing", [(1.25, False), (1.25 + PAST, True), (0.75, False), (0.75 - PAST, True)])
def test_ron_tolerance_edges(factor, failing):
    result, _ = run_ron(ron_figures({4: factor}))
    assert bool(result["failures"]) == failing
    assert all(failure.startswith("vin 0.6 V:") for failure in result["failures"])


@pytest.mark.parametrize("factors, expected", [({1: 1.1, 7: 0.85}, 1.05), ({1: 0.85, 7: 1.1}, 0.15)])
def test_ron_worst_level_either_order(factors, expected):
    result, _ = run_ron(ron_figures(factors))
    assert result["worst_vin"] == expected


@pytest.mark.parametrize("bootsw, sizing", [
    (without(BOOTSW, ("on", "tt")), SIZING),
    (replaced(BOOTSW, ("on", "tt", "k_end"), BOOTSW["on"]["tt"]["k_end"][:-1]), SIZING),
    (replaced(BOOTSW, ("on", "tt", "ron_ohm", 3), 0), SIZING),
    (replaced(BOOTSW, ("on", "tt", "k_end", 3), 1.2), SIZING),
    (replaced(BOOTSW, ("on", "tt", "vin"), []), SIZING),
    (replaced(BOOTSW, ("on", "tt", "vin", 2), None), SIZING),
    (without(BOOTSW, ("drawn", "ms")), SIZING),
    (BOOTSW, without(SIZING, ("track", "drawn"))),
], ids=["corner", "lengths", "ron zero", "k above 1", "no levels", "level none", "drawn", "sized"])
def test_ron_missing_or_garbled_input_raises(bootsw, sizing):
    with pytest.raises(CrosscheckError):
        run_ron(ron_figures({}), sizing=sizing, bootsw=bootsw)


@pytest.mark.parametrize("figures", [
    {f"ron{index}": 1000.0 for index in range(8)},
    {f"ron{index}": 1000.0 for index in range(8)} | {"ron8": float("nan")},
    {f"ron{index}": 1000.0 for index in range(8)} | {"ron8": -1000.0},
], ids=["missing", "nan", "negative"])
def test_ron_missing_or_garbled_figure_raises(figures):
    with pytest.raises(CrosscheckError, match="ron8"):
        run_ron(figures)


# SAMPLED NOISE

def test_noise_predicted_is_the_hand_value():
    # sqrt(2·k·300.15 K / (256 · 9.245 fF)) = 59.18 uV
    result, simulate = run_noise(noise_figures())
    assert result["predicted"] == pytest.approx(59.18e-6, rel=1e-3)
    params = simulate.calls[0]["params"]
    assert (params["units"], params["unit_side"]) == (256, 2.0)
    assert simulate.calls[0]["name"] == "xcheck_noise_tt"


@pytest.mark.parametrize("factor, failing", [(1.2, False), (1.2 + PAST, True), (0.8, False), (0.8 - PAST, True)])
def test_noise_tolerance_edges(factor, failing):
    result, _ = run_noise(noise_figures(factor))
    assert bool(result["failures"]) == failing


@pytest.mark.parametrize("error, failing", [(1e-3, False), (-1e-3, False), (1e-3 + 1e-9, True),
                                            (-1e-3 - 1e-9, True)])
@pytest.mark.parametrize("plate", ["topp", "topn"])
def test_noise_operating_point_edges(plate, error, failing):
    result, _ = run_noise(noise_figures(**{plate: error}))
    assert bool(result["failures"]) == failing
    if failing:
        assert result["measured"] is None and result["deviation"] is None
        assert result["failures"][0].startswith(f"operating point: {plate}")
    else:
        assert result["measured"] == pytest.approx(result["predicted"])


@pytest.mark.parametrize("offset, failing", [(1e-3, False), (-1e-3, False), (1e-3 + 1e-9, True),
                                             (-1e-3 - 1e-9, True)])
@pytest.mark.parametrize("gate", ["gatep", "gaten"])
def test_noise_gate_not_held_at_vdd_fails(gate, offset, failing):
    result, _ = run_noise(noise_figures(**{gate: TT.vdd + offset}))
    assert bool(result["failures"]) == failing
    if failing:
        assert result["measured"] is None
        assert f"the gate over top{gate[-1]}" in result["failures"][0]


def test_noise_operating_point_failure_takes_no_figure():
    figures = noise_figures(topp=0.5)
    del figures["noise_v"]
    result, _ = run_noise(figures)
    assert result["measured"] is None and len(result["failures"]) == 1


@pytest.mark.parametrize("key", ["noise_v", "topp_error", "topn_error", "gatep_boost", "gaten_boost"])
def test_noise_missing_figure_raises(key):
    figures = noise_figures()
    del figures[key]
    with pytest.raises(CrosscheckError, match=key):
        run_noise(figures)


@pytest.mark.parametrize("sizing", [without(SIZING, ("unit", "cap_ff", "tt")), without(SIZING, ("settings",)),
                                    replaced(SIZING, ("unit", "cap_ff", "tt"), 0)])
def test_noise_missing_or_garbled_input_raises(sizing):
    with pytest.raises(CrosscheckError):
        run_noise(noise_figures(), sizing=sizing)


# GATE NET

@pytest.mark.parametrize("text", [
    ".subckt pecdac8_bootsw in out en pd vdd vss\nxms out gate in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\n.ends\n",
    (".subckt other in out\nxms out g in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\n.ends\n"
     ".subckt pecdac8_bootsw in out en pd vdd vss\nxms out x in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\n.ends\n"),
    ".subckt pecdac8_bootsw in out en pd vdd vss\n* xms out g in vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n",
    ".subckt pecdac8_bootsw in out en pd vdd vss\nxms out x in vss sky130_fd_pr__nfet_01v8_lvt g=2\n.ends\n",
], ids=["renamed", "other cell", "comment", "parameter"])
@pytest.mark.parametrize("check", ["ron", "noise"])
def test_netlist_without_the_gate_net_raises(tmp_path, check, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match="net g"):
        if check == "ron":
            run_ron(ron_figures({}), netlist=path)
        else:
            run_noise(noise_figures(), netlist=path)


def test_gate_net_on_a_continuation_line_is_found(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt pecdac8_bootsw in out en pd vdd vss\nX18 out\n+ g in vss sky130_fd_pr__nfet_01v8_lvt "
                    "w=2 l=0.35\n.ends\n")
    result, _ = run_noise(noise_figures(), netlist=path)
    assert result["failures"] == []


@pytest.mark.parametrize("check", ["ron", "noise"])
def test_missing_netlist_raises(tmp_path, check):
    with pytest.raises(CrosscheckError, match="missing"):
        if check == "ron":
            run_ron(ron_figures({}), netlist=tmp_path / "absent.spice")
        else:
            run_noise(noise_figures(), netlist=tmp_path / "absent.spice")


# ALL THREE WITH SET FIGURES

def full_bootsw():
    table = copy.deepcopy(BOOTSW)
    table["on"] = {name: copy.deepcopy(BOOTSW["on"]["tt"]) for name in CORNERS}
    return table


class Figures:
    """Answers every run of check: each figure the prediction times a factor set per (template, corner)."""

    def __init__(self):
        self.factors = {}

    def __call__(self, template, params, corner):
        factor = self.factors.get((template, corner.name), 1.0)
        if template == steps.TEMPLATE:
            return msb_figures(factor, factor)
        if template == "array_load.sp.j2":
            return load_figures({net: factor for net in ("bp7", "bn0")})
        if template == "xcheck_ron.sp.j2":
            return ron_figures({index: factor for index in range(9)})
        return noise_figures(factor, corner=corner)


@pytest.fixture
def inputs(tmp_path):
    char = tmp_path / "char"
    char.mkdir()
    (char / "inverter.json").write_text(json.dumps(INVERTER))
    (char / "bootsw.json").write_text(json.dumps(full_bootsw()))
    (tmp_path / "sizing.json").write_text(json.dumps(SIZING))
    (tmp_path / "cell.spice").write_text(CELL.read_text())
    case_arrays.netlist(tmp_path / "array.spice", PARASITICS)
    return {"design_path": DESIGN, "limits_path": LIMITS, "extracted": tmp_path / "cell.spice",
            "array_path": tmp_path / "array.spice", "sizing_path": tmp_path / "sizing.json", "char_folder": char,
            "root": tmp_path / "build", "out": tmp_path / "report" / "xcheck.json"}


def design_naming(design_path, limits_path, folder):
    """The design of design_path, read from a copy under folder whose limits key names limits_path."""
    # A missing design file goes to the design reader as it is, so that its own refusal is what the test sees.
    if not Path(design_path).is_file():
        return design.load(design_path)
    text, count = re.subn(r"^limits = .*$", f"limits = {json.dumps(str(limits_path))}",
                          Path(design_path).read_text(), flags=re.M)
    assert count == 1, f"{design_path} has {count} limits keys"
    path = Path(folder) / "design" / Path(design_path).name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return design.load(path)


def run_check(inputs, figures=None):
    simulate = Simulate(figures or Figures())
    files = {key: value for key, value in inputs.items() if key not in ("design_path", "limits_path")}
    chosen = design_naming(inputs["design_path"], inputs["limits_path"], Path(inputs["root"]).parent)
    return crosscheck.check(chosen, **files, simulate=simulate), simulate


def test_check_runs_msb_at_ss_cold_and_the_rest_everywhere(inputs):
    report, simulate = run_check(inputs)
    names = sorted(call["name"] for call in simulate.calls)
    assert names == sorted(["xcheck_msb_ss_cold", "xcheck_load_tt"] + [f"xcheck_{kind}_{name}"
                                                                        for kind in ("ron", "noise")
                                                                        for name in CORNERS])
    assert all(call["root"] == inputs["root"] for call in simulate.calls)
    assert report["failures"] == []
    assert json.loads(inputs["out"].read_text()) == json.loads(json.dumps(report))


def test_check_gathers_every_failure_with_its_corner(inputs):
    figures = Figures()
    figures.factors = {("xcheck_noise.sp.j2", "ff_hot"): 1.3, ("xcheck_ron.sp.j2", "ss_hot"): 0.7,
                       (steps.TEMPLATE, "ss_cold"): 0.5, ("array_load.sp.j2", "tt"): 1.02}
    report, _ = run_check(inputs, figures)
    assert [failure.split(":")[0] for failure in report["failures"]] == (
        ["msb ss_cold rise", "msb ss_cold fall", "load tt bp7", "load tt bn0"]
        + [f"ron ss_hot vin {level:.4g} V" for level in BOOTSW["on"]["tt"]["vin"]] + ["noise ff_hot noise"])
    assert sorted(crosscheck.failure_keys(report)) == ["load:tt", "msb:fall", "msb:rise", "noise:ff_hot",
                                                       "ron:ss_hot"]


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_check_worst_corner_either_order(inputs, first, second):
    figures = Figures()
    figures.factors = {("xcheck_noise.sp.j2", first): 1.1, ("xcheck_noise.sp.j2", second): 0.85,
                       ("xcheck_ron.sp.j2", first): 1.1, ("xcheck_ron.sp.j2", second): 0.85}
    report, _ = run_check(inputs, figures)
    assert report["worst"]["noise"]["corner"] == second
    assert report["worst"]["ron"]["corner"] == second


def test_check_missing_corner_raises(inputs, tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname = "ff_cold"')
    end = text.index("[[", start + 1)
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:start] + text[end:])
    assert "ff_cold" not in {corner.name for corner in spec.read_corners(limits)}
    with pytest.raises(CrosscheckError, match="ff_cold"):
        run_check(inputs | {"limits_path": limits})


# The design file is read before the check, which takes the design read from it.
@pytest.mark.parametrize("key, name, error", [("design_path", None, FileNotFoundError),
                                              ("extracted", None, CrosscheckError),
                                              ("sizing_path", None, CrosscheckError),
                                              ("array_path", None, CrosscheckError),
                                              ("char_folder", "inverter.json", CrosscheckError),
                                              ("char_folder", "bootsw.json", CrosscheckError)])
def test_check_missing_file_raises(inputs, key, name, error):
    if name:
        (inputs[key] / name).unlink()
    else:
        inputs = inputs | {key: inputs["root"] / "absent"}
    with pytest.raises(error, match="missing"):
        run_check(inputs)


def test_check_missing_limits_file_raises(inputs):
    with pytest.raises(spec.SpecError, match="no such limits file"):
        run_check(inputs | {"limits_path": inputs["root"] / "absent.toml"})


@pytest.mark.parametrize("file", ["sizing.json", "char/inverter.json", "char/bootsw.json"])
@pytest.mark.parametrize("text", ['{"unit": ', "[1, 2]"])
def test_check_garbled_file_raises(inputs, file, text):
    (inputs["sizing_path"].parent / file).write_text(text)
    with pytest.raises(CrosscheckError):
        run_check(inputs)


@pytest.mark.parametrize("file, table", [
    ("char/bootsw.json", without(full_bootsw(), ("on", "ss_hot"))),
    ("char/inverter.json", without(INVERTER, ("corners", "ss_cold"))),
    ("sizing.json", without(SIZING, ("unit", "cap_ff", "ff_cold"))),
], ids=["bootsw", "inverter", "sizing"])
def test_check_table_without_a_corner_raises(inputs, file, table):
    (inputs["sizing_path"].parent / file).write_text(json.dumps(table))
    with pytest.raises(CrosscheckError):
        run_check(inputs)


def test_check_refuses_tables_of_another_switch(inputs):
    table = replaced(full_bootsw(), ("drawn", "ms", "w"), 3.0)
    (inputs["char_folder"] / "bootsw.json").write_text(json.dumps(table))
    with pytest.raises(CrosscheckError, match="draws"):
        run_check(inputs)


def test_check_refuses_an_array_with_a_unit_too_few(inputs):
    text = inputs["array_path"].read_text()
    inputs["array_path"].write_text("\n".join(line for line in text.splitlines() if not line.startswith("X0 ")) + "\n")
    with pytest.raises(CrosscheckError, match="extracted array"):
        run_check(inputs)


# SHORT FORMS IN NGSPICE

@pytest.fixture(scope="module")
def msb_short(tmp_path_factory):
    folder = tmp_path_factory.mktemp("msb")
    path = case_arrays.netlist(folder / "array.spice", PARASITICS)
    return crosscheck.msb(SIZING, INVERTER, ARRAY, path, SS_COLD, root=folder)


def test_msb_short_form_step_of_the_plate(msb_short):
    # bp7's 1438.6 fF of the 2977.3 fF on VTOPP move it by 1.14 V x 0.4832 = 0.5509 V, and VTOPP - VTOPN by twice
    # that, 123.70 LSB. VTOPP alone steps 1.5 % more, because it swings from VCM to near 0 V and the kit's MIM
    # model has a voltage coefficient; VTOPN swings up by as much less.
    for edge in ("rise", "fall"):
        assert msb_short["edges"][edge]["step_v"] == pytest.approx(1.14 * 1438.62528 / 2977.25056, rel=0.02)
        assert 0 < msb_short["edges"][edge]["settle_ns"] < steps.WINDOW_NS / 2
        assert abs(msb_short["settle"][edge]["step_lsb"]) == pytest.approx(123.70, rel=0.002)


def test_msb_short_form_rise_agrees(msb_short):
    assert [failure for failure in msb_short["failures"] if failure.startswith("rise")] == []


def test_msb_short_form_settles_within_the_prediction(msb_short):
    assert [failure for failure in msb_short["failures"] if failure.startswith("settle")] == []


@pytest.mark.xfail(strict=True, reason=(
    "at ss_cold the falling edge of the MSB path settles faster than R_eff·W/W·C_load predicts: on this case "
    "array with the case widths 1.41 ns against 2.24 ns (-37 %), on the extracted pecdac8_array 1.34 ns against "
    "1.93 ns (-31 %). The nfet R_eff·W comes from a 0.42 um reference device, about 1.66 times that of a 3 um "
    "nfet, and the other bits' nfets speed the fall of the top plate; the pfet edge, which binds, agrees"))
def test_msb_short_form_fall_agrees(msb_short):
    assert [failure for failure in msb_short["failures"] if failure.startswith("fall")] == []


def test_msb_measure_reads_a_single_pole(tmp_path):
    # A copy of the deck with each plate driven from the MSB inputs through 1 kOhm into 2 pF: tau is 2 ns on both
    # edges, and VTOPP steps by VDD.
    simulate = case_arrays.single_pole(tmp_path)
    path = case_arrays.netlist(tmp_path / "array.spice", PARASITICS)
    result = crosscheck.msb(SIZING, INVERTER, ARRAY, path, SS_COLD, root=tmp_path, simulate=simulate)
    for edge in ("rise", "fall"):
        assert result["edges"][edge]["step_v"] == pytest.approx(SS_COLD.vdd, rel=1e-3)
        assert result["edges"][edge]["measured"] == pytest.approx(2e-9, rel=0.01)


@pytest.fixture
def schematic(tmp_path):
    return netlist.write_cell(design.load(DESIGN).cell(), tmp_path, "design/pecdac8.toml")


def test_ron_short_form_schematic_at_tt(schematic, tmp_path):
    result = crosscheck.ron(SIZING, BOOTSW, TT, schematic, root=tmp_path)
    assert len(result["levels"]) == 9
    assert result["failures"] == []


def test_noise_short_form_schematic_at_tt(schematic, tmp_path):
    result = crosscheck.noise(SIZING, TT, schematic, root=tmp_path)
    assert all(abs(error) < 1e-6 for error in result["op_error_v"].values())
    assert result["failures"] == []


def test_noise_guard_catches_a_gate_left_low(schematic, tmp_path):
    # A copy of the deck that holds each gate net at 20 mV, where the operating point of .noise puts an
    # uncharged boost: the switches are off and the top plates sit far from their inputs.
    text = (TEMPLATES / "xcheck_noise.sp.j2").read_text()
    patched = tmp_path / "gate_low.sp.j2"
    patched.write_text(text.replace("vgp xsp.g 0 {vdd/2 + vdd}", "vgp xsp.g 0 0.02")
                       .replace("vgn xsn.g 0 {vdd/2 + vdd}", "vgn xsn.g 0 0.02"))
    assert patched.read_text().count(" 0.02\n") == 2

    def simulate(template, params, corner, name, expect, root=None, *, templates):
        return runner.run(patched, params, corner, name, expect, root=root, templates=templates)

    result = crosscheck.noise(SIZING, TT, schematic, root=tmp_path, simulate=simulate)
    assert result["measured"] is None
    assert [failure.split(":")[0] for failure in result["failures"]] == ["operating point"] * 4


def test_noise_guard_catches_gates_left_unheld(schematic, tmp_path):
    # Without the bench sources the schematic's gates settle near 1.05 V, the plates still follow their inputs
    # within 1 mV and the noise reads 14 % low, so only the gate check stops the figure.
    text = (TEMPLATES / "xcheck_noise.sp.j2").read_text()
    patched = tmp_path / "gate_free.sp.j2"
    patched.write_text(text.replace("vgp xsp.g 0 {vdd/2 + vdd}\n", "").replace("vgn xsn.g 0 {vdd/2 + vdd}\n", ""))
    assert "vgp" not in patched.read_text() and "vgn" not in patched.read_text()

    def simulate(template, params, corner, name, expect, root=None, *, templates):
        return runner.run(patched, params, corner, name, expect, root=root, templates=templates)

    result = crosscheck.noise(SIZING, TT, schematic, root=tmp_path, simulate=simulate)
    assert result["measured"] is None
    assert all(abs(error) < 1e-3 for error in result["op_error_v"].values())
    assert [failure for failure in result["failures"] if "the gate over" in failure] != []


# BIT-NET LOADS OF THE WHOLE BLOCK

def wiring_netlist(path, cell, capacitors):
    lines = [f".subckt {cell} bp1 bp0 bn1 bn0 vss", "X0 vtopp bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2"]
    lines += [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(capacitors)]
    path.write_text("\n".join(lines + [f".ends {cell}", ""]))
    return path


def test_net_wiring_counts_each_capacitor_on_both_its_nets(tmp_path):
    path = wiring_netlist(tmp_path / "a.spice", "pecdac8", [("bp1", "vss", "3f"), ("bp1", "bn1", "2e-15"),
                                                           ("bp0", "bp0", "1f"), ("bn0", "vss", "0.5f")])
    found = crosscheck.net_wiring(path, "pecdac8", ["bp1", "bn1", "bp0", "bn0"])
    assert found == pytest.approx({"bp1": 5.0, "bn1": 2.0, "bp0": 0.0, "bn0": 0.5})


@pytest.mark.parametrize("line, words", [(("bp1", "vss", "3q"), "is not a SPICE value"),
                                         (("bp1", "vss", "3f extra"), "unparsed capacitor")])
def test_net_wiring_refuses_a_garbled_capacitor(tmp_path, line, words):
    path = wiring_netlist(tmp_path / "a.spice", "pecdac8", [line])
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.net_wiring(path, "pecdac8", ["bp1"])


def test_net_wiring_refuses_a_net_it_does_not_hold(tmp_path):
    path = wiring_netlist(tmp_path / "a.spice", "pecdac8", [("bp1", "vss", "3f")])
    with pytest.raises(CrosscheckError, match="pecdac8 has no net bp7"):
        crosscheck.net_wiring(path, "pecdac8", ["bp1", "bp7"])


def test_net_wiring_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(CrosscheckError, match="missing"):
        crosscheck.net_wiring(tmp_path / "absent.spice", "pecdac8", ["bp1"])


def block_sizing(tau_ns=2.0):
    inverters = [{"bit": bit, "p": {"load_ff": 100.0, "tau_ns": tau_ns, "corner": "ss_cold"},
                  "n": {"load_ff": 100.0, "tau_ns": tau_ns / 2, "corner": "ss_hot"}} for bit in (1, 0)]
    return {"bounds": {"settle_tau_max_ns": 3.0, "settle_tau_target_ns": 2.0}, "inverters": inverters}


def block_netlists(tmp_path, added):
    """The array with 10 fF on every bit net, and the block with added fF more on each net named."""
    nets = ("bp1", "bp0", "bn1", "bn0")
    alone = wiring_netlist(tmp_path / "array.spice", "pecdac8_array", [(net, "vss", "10f") for net in nets])
    whole = wiring_netlist(tmp_path / "block.spice", "pecdac8",
                           [(net, "vss", f"{10 + added.get(net, 0.0):g}f") for net in nets])
    return alone, whole


def test_block_loads_scale_each_tau_by_the_added_load(tmp_path):
    alone, whole = block_netlists(tmp_path, {"bp0": 20.0, "bn0": 5.0})
    result = crosscheck.block_loads(block_sizing(), alone, whole)
    row = next(row for row in result["rows"] if row["bit"] == 0 and row["device"] == "p")
    assert row["net"] == "bp0" and row["added_ff"] == pytest.approx(20.0)
    assert row["block_tau_ns"] == pytest.approx(2.0 * 120 / 100)
    assert result["worst"] == {"bit": 0, "device": "p", "tau_ns": pytest.approx(2.4)}
    assert result["failures"] == []


@pytest.mark.parametrize("added", [{"bp0": 20.0, "bn0": 5.0}, {"bp0": 5.0, "bn0": 20.0}])
def test_block_loads_take_the_larger_side_in_either_order(tmp_path, added):
    alone, whole = block_netlists(tmp_path, added)
    result = crosscheck.block_loads(block_sizing(), alone, whole)
    row = next(row for row in result["rows"] if row["bit"] == 0 and row["device"] == "p")
    assert row["net"] == max(added, key=added.get) and row["added_ff"] == pytest.approx(20.0)


@pytest.mark.parametrize("added, failing", [(49.0, False), (51.0, True)])
def test_block_loads_fail_just_past_the_bound(tmp_path, added, failing):
    # 2 ns at 100 fF reaches the 3 ns bound at 150 fF
    alone, whole = block_netlists(tmp_path, {"bp1": added})
    result = crosscheck.block_loads(block_sizing(), alone, whole)
    assert bool(result["failures"]) is failing
    if failing:
        assert result["failures"] == ["bit 1 pfet: tau 3.020 ns with the block's 51.0 fF on bp1, over the bound of "
                                      "3.000 ns"]


def test_block_loads_judge_the_nfet_too(tmp_path):
    # the nfet at 2.9 ns passes the 3 ns bound by itself and fails it with 4 fF more on 100 fF
    alone, whole = block_netlists(tmp_path, {"bp0": 4.0})
    sizing = block_sizing(tau_ns=1.0)
    sizing["inverters"][1]["n"]["tau_ns"] = 2.9
    result = crosscheck.block_loads(sizing, alone, whole)
    assert result["failures"] == ["bit 0 nfet: tau 3.016 ns with the block's 4.0 fF on bp0, over the bound of "
                                  "3.000 ns"]
    assert result["worst"] == {"bit": 0, "device": "n", "tau_ns": pytest.approx(3.016)}


def test_block_loads_refuse_a_sizing_without_its_bound(tmp_path):
    alone, whole = block_netlists(tmp_path, {})
    sizing = block_sizing()
    del sizing["bounds"]["settle_tau_max_ns"]
    with pytest.raises(CrosscheckError, match="bounds.settle_tau_max_ns"):
        crosscheck.block_loads(sizing, alone, whole)


class LoadFactors(Figures):
    """Figures of check whose load of each net named is its prediction times the factor given."""

    def __init__(self, factors):
        super().__init__()
        self.load_factors = factors

    def __call__(self, template, params, corner):
        if template == "array_load.sp.j2":
            return load_figures(self.load_factors)
        return super().__call__(template, params, corner)


# The report's worst load names the worst net and carries that net's own deviation, whichever of bp7 and bn7
# deviates more.
@pytest.mark.parametrize("bp7, bn7, expected, deviation", [(0.997, 1.004, "bn7", 0.004),
                                                            (1.004, 0.997, "bp7", 0.004)])
def test_check_worst_load_carries_its_own_deviation(inputs, bp7, bn7, expected, deviation):
    report, _ = run_check(inputs, LoadFactors({"bp7": bp7, "bn7": bn7}))
    rows = {row["net"]: row["deviation"] for row in report["load"]["nets"]}
    assert (rows["bp7"], rows["bn7"]) == (pytest.approx(bp7 - 1, abs=1e-12), pytest.approx(bn7 - 1, abs=1e-12))
    assert report["worst"]["load"] == {"net": expected, "deviation": pytest.approx(deviation, abs=1e-12)}
