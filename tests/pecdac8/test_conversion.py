import json
import os
from pathlib import Path

import pytest

from case_cli import user_error
from pecdac import cli
from pecdac.core import runner, spec
from pecdac.pecdac8 import block, conversion
from pecdac.pecdac8.conversion import ConversionError

REPO = Path(__file__).parents[2]
DESIGN = REPO / "design" / "pecdac8.toml"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}

BITS = 8
VDD = 1.2
LSB = 2 * VDD / 256

# The test block: 2 x 2 um units of 9.245 fF, 1.1 fF of fringe a unit from each bit net to its plate, 80 fF from
# each plate to vss, and two switch cells of 10.8 fF output capacitance, 9 fF of it wiring on their output.
UNIT_FF = 9.245
FRINGE_FF = 1.1
PLATE_VSS_FF = 80.0
CELLS_FF = 21.6
CELL_WIRING_FF = 9.0

# By hand: 256 units (255 of the bits and the dummy), the fringe of 255 units, the plate's 80 fF to vss and the
# devices of two cells, 21.6 - 2 x 9 = 3.6 fF
PLATE_FF = 256 * 9.245 + 255 * 1.1 + 80 + 3.6
BIT_UNIT_FF = 9.245 + 1.1


# TEST INPUTS

def block_text(ports=None, extra=()):
    lines = ["* pecdac8 of the conversion tests", ".subckt pecdac8 " + " ".join(ports or block.top_ports(BITS))]
    count = 0
    for side, plate in (("p", "vtopp"), ("n", "vtopn")):
        for bit in range(BITS):
            for _ in range(2 ** bit):
                lines.append(f"X{count} {plate} b{side}{bit} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
                count += 1
            lines.append(f"Cw{side}{bit} b{side}{bit} {plate} {2 ** bit * FRINGE_FF * 1e-15:.6g}")
        lines.append(f"X{count} {plate} vrefn sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
        lines.append(f"Cw{side}vss {plate} vss {PLATE_VSS_FF * 1e-15:.6g}")
        lines.append(f"X{count + 1} x{side}_p x{side}_g vinp vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 "
                     f"ps=4.58 w=2 l=0.35")
        lines.append(f"X{count + 2} x{side}_q x{side}_p sky130_fd_pr__cap_mim_m3_1 l=20 w=20")
        count += 3
    lines += list(extra) + [".ends pecdac8", ""]
    return "\n".join(lines)


def bootsw_text():
    return "\n".join([".subckt pecdac8_bootsw in out en pd vdd vss", f"Cw0 out vss {CELL_WIRING_FF * 1e-15:.6g}",
                      "X0 p g in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35", ".ends pecdac8_bootsw", ""])


def weights_table(c_ff=BIT_UNIT_FF):
    sides = {side: {"plate": plate, "rows": [{"net": f"b{side}{bit}", "c_ff": 2 ** bit * c_ff}
                                             for bit in range(BITS - 1, -1, -1)]
                                   + [{"net": f"b{side}d", "c_ff": c_ff}]}
             for side, plate in (("p", "vtopp"), ("n", "vtopn"))}
    return {"bits": BITS, "unit_ff": UNIT_FF, "side": 2.0, "sides": sides}


def sizing_table():
    return {"array": {"plates": {"tt": {"cells_ff": CELLS_FF, "plate_ff": 2777.0}}}}


NAMES = {"bootsw": "extracted/pecdac8_bootsw.spice", "sizing": "sizing.json", "weights": "array_weights.json",
         "layout": "layout/pecdac8.gds", "extracted": "extracted/pecdac8.spice"}


def inputs(tmp_path, **texts):
    """The command's input files under tmp_path/build, each one second newer than the one before."""
    build = tmp_path / "build"
    contents = {"bootsw": bootsw_text(), "sizing": json.dumps(sizing_table()),
                "weights": json.dumps(weights_table()), "layout": "not read", "extracted": block_text()}
    contents.update(texts)
    paths = {}
    for index, (key, name) in enumerate(NAMES.items()):
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(contents[key])
        os.utime(path, (1_000_000 + index, 1_000_000 + index))
        paths[key] = path
    return paths


def argv(paths, tmp_path, *more):
    return ["check-conversion", "--design", DESIGN, "--extracted", paths["extracted"], "--layout", paths["layout"],
            "--sizing", paths["sizing"], "--weights", paths["weights"], "--bootsw-extracted", paths["bootsw"],
            "--build", tmp_path / "build", "--doc", tmp_path / "build" / "doc" / "conversion.md", *more]


def hand_plates(code, input_lsb=conversion.INPUT_LSB):
    """VTOPP and VTOPN of the test block after code, counted by hand from the sampled mid code."""
    moved = sum(((code >> bit) & 1) * 2 ** bit for bit in range(BITS)) - 128
    step = VDD * moved * BIT_UNIT_FF / PLATE_FF
    return VDD / 2 + input_lsb * LSB / 2 + step, VDD / 2 - input_lsb * LSB / 2 - step


class Stub:
    """A runner that prints the hand values of the test block, with offsets in LSB on chosen figures."""

    def __init__(self, offsets=None, drop=None):
        self.offsets = offsets or {}
        self.drop = drop
        self.calls = []

    def __call__(self, template, params, corner, name, expect, root=None, *, templates):
        self.calls.append({"template": template, "params": params, "corner": corner, "name": name, "root": root,
                           "templates": templates})
        figures = {}
        for trial in params["trials"]:
            vtopp, vtopn = hand_plates(trial["code"], params["input_lsb"])
            for reading in ("settle", "end"):
                for plate, value in (("vtopp", vtopp), ("vtopn", vtopn)):
                    key = f"{plate}_{reading}{trial['index']}"
                    figures[key] = value + self.offsets.get(key, 0.0) * LSB
        figures.pop(self.drop, None)
        return figures


def run_check(tmp_path, stub, **options):
    paths = inputs(tmp_path)
    return conversion.check(paths["extracted"], paths["layout"], paths["sizing"], paths["weights"], paths["bootsw"],
                            CORNERS, BITS, root=tmp_path / "build", simulate=stub, **options)


# IDEAL SAR

def test_sar_codes_by_hand():
    # +0.5 LSB: mid code leaves VTOPP - VTOPN at +0.5 LSB, so bit 7 falls and every later bit stays set.
    trials, code = conversion.sar(BITS, VDD, 0.5 * LSB, conversion.binary(BITS))
    assert [trial["code"] for trial in trials] == [128, 64, 96, 112, 120, 124, 126, 127]
    assert [trial["keep"] for trial in trials] == [False] + [True] * 7
    assert [trial["residue_lsb"] for trial in trials] == pytest.approx([0.5, -63.5, -31.5, -15.5, -7.5, -3.5,
                                                                        -1.5, -0.5])
    assert code == 127

    trials, code = conversion.sar(BITS, VDD, -0.5 * LSB, conversion.binary(BITS))
    assert [trial["code"] for trial in trials] == [128, 192, 160, 144, 136, 132, 130, 129]
    assert code == 128


def test_plate_values_by_hand():
    vinp, vinn = 0.6 + 0.25 * LSB, 0.6 - 0.25 * LSB
    # Binary: code 64 moves each plate by VREF x (64 - 128)/256 = -0.3 V, code 96 by -0.15 V.
    assert conversion.plate_values(64, BITS, VDD, vinp, vinn, conversion.binary(BITS)) == pytest.approx(
        (vinp - 0.3, vinn + 0.3), abs=1e-12)
    assert conversion.plate_values(96, BITS, VDD, vinp, vinn, conversion.binary(BITS)) == pytest.approx(
        (vinp - 0.15, vinn + 0.15), abs=1e-12)

    # 10 fF a unit over 2700 fF on P, 2800 fF on N: code 96 moves P by 1.2 x (640 + 320 - 1280)/2700.
    model = {side: {"caps": {bit: 10.0 * 2 ** bit for bit in range(BITS)}, "total": total}
             for side, total in (("p", 2700.0), ("n", 2800.0))}
    assert conversion.plate_values(96, BITS, VDD, vinp, vinn, model) == pytest.approx(
        (vinp - 1.2 * 320 / 2700, vinn + 1.2 * 320 / 2800), abs=1e-12)
    assert conversion.plate_values(128, BITS, VDD, vinp, vinn, model) == (vinp, vinn)


@pytest.mark.parametrize("input_lsb", [0, 0.2, -0.2, 1.1, 63.9])
def test_marginal_input_refused(input_lsb):
    with pytest.raises(ConversionError, match="decision"):
        conversion.decisions(BITS, VDD, input_lsb, {"binary": conversion.binary(BITS)})


@pytest.mark.parametrize("input_lsb", [128, -128.5, float("nan"), float("inf")])
def test_input_outside_full_scale_refused(input_lsb):
    with pytest.raises(ConversionError):
        conversion.decisions(BITS, VDD, input_lsb, {"binary": conversion.binary(BITS)})


def test_input_taken_when_clear_of_every_decision():
    found = conversion.decisions(BITS, VDD, 0.5, {"binary": conversion.binary(BITS)})
    assert found["binary"][1] == 127


# EXTRACTED CAPACITANCES

def test_plate_total_by_hand(tmp_path):
    result = run_check(tmp_path, Stub())
    assert result["plates"]["p"]["total_ff"] == pytest.approx(PLATE_FF)
    assert result["plates"]["n"]["total_ff"] == pytest.approx(PLATE_FF)
    assert result["plates"]["p"]["devices_ff"] == pytest.approx(3.6)
    assert result["cell_wiring_ff"] == pytest.approx(9.0)
    assert result["plates"]["p"]["attenuation"] == pytest.approx(255 * BIT_UNIT_FF / PLATE_FF)


def test_run_follows_the_subckt_port_order(tmp_path):
    order = list(reversed(block.top_ports(BITS)))
    paths = inputs(tmp_path, extracted=block_text(order))
    stub = Stub()
    conversion.check(paths["extracted"], paths["layout"], paths["sizing"], paths["weights"], paths["bootsw"],
                     CORNERS, BITS, root=tmp_path / "build", simulate=stub)
    call = stub.calls[0]
    assert call["params"]["ports"] == order
    assert call["corner"].name == "tt" and call["name"] == "conversion_tt"
    deck = runner.render(call["template"], call["params"], call["corner"], templates=call["templates"])
    assert f"xdut {' '.join(order)} pecdac8" in deck
    assert "vb6 b6 0 pwl(0n 0 175n 0 175.5n {vdd})" in deck
    assert "vsample sample 0 pwl(0n 0 37n 0 37.5n {vdd} 122.5n {vdd} 123n 0)" in deck
    assert ".tran 0.02n 525n 0 0.1n" in deck


def test_schedule_holds_mid_code_until_the_second_trial():
    trials, _ = conversion.sar(BITS, VDD, 0.5 * LSB, conversion.binary(BITS))
    timing = conversion.schedule(trials, BITS)
    periods = timing["periods"]
    assert [period["start"] for period in periods] == [125 + 50 * index for index in range(8)]
    assert [(period["settle"], period["end"]) for period in periods[:2]] == [(145, 175), (195, 225)]
    waves = {wave["port"]: wave["pwl"] for wave in timing["code"]}
    assert waves["b7"] == "0n {vdd} 175n {vdd} 175.5n 0"
    assert waves["b0"] == "0n 0 475n 0 475.5n {vdd}"
    assert timing["controls"]["pd"] == "0n {vdd} 20n {vdd} 20.5n 0"
    assert timing["controls"]["reset"] == "0n {vdd} 35.5n {vdd} 36n 0"


# JUDGEMENT

def test_hand_figures_pass(tmp_path):
    result = run_check(tmp_path, Stub())
    assert result["failures"] == []
    assert all(abs(row["error"]["lsb"]) < 1e-9 for row in result["rows"])
    binary = result["rows"][1]["readings"]["end"]["binary"]["errors"]["difference"]
    assert binary == pytest.approx((0.6 - 2 * VDD * 64 * BIT_UNIT_FF / PLATE_FF) / LSB)


@pytest.mark.parametrize("key", ["vtopp_settle3", "vtopp_end3", "vtopn_end5", "vtopn_settle8"])
@pytest.mark.parametrize("offset, failing", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_limit_edges(tmp_path, key, offset, failing):
    result = run_check(tmp_path, Stub({key: offset}))
    assert bool(result["failures"]) == failing
    trial = int(key[-1])
    assert result["worst"] == trial
    assert abs(result["rows"][trial - 1]["error"]["lsb"]) == pytest.approx(abs(offset))


def test_equal_offsets_cancel_in_the_difference_but_fail_each_plate(tmp_path):
    result = run_check(tmp_path, Stub({"vtopp_end4": 1.2, "vtopn_end4": 1.2}))
    error = result["rows"][3]["readings"]["end"]["extracted"]["errors"]
    assert error["difference"] == pytest.approx(0, abs=1e-9)
    assert len(result["failures"]) == 1
    assert result["failures"][0].startswith("trial 4 (code 112): VTOPP is +1.200 LSB")


def judged_row(trial, settle, end):
    def reading(errors):
        return {"extracted": {"errors": dict(zip(conversion.QUANTITIES, errors))}}
    return {"trial": trial, "code": 100 + trial, "readings": {"settle": reading(settle), "end": reading(end)}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_trial_in_both_orders(order):
    rows = [judged_row(1, (0.3, 0.1, 0.1), (0.2, 0.1, 0.1)), judged_row(2, (0.1, 0.1, -0.5), (0.1, 0.4, 0.1))]
    worst, failures = conversion.judge([rows[index] for index in order], "extracted")
    assert worst["trial"] == 2 and worst["error"] == {"lsb": -0.5, "reading": "settle", "quantity": "vtopn"}
    assert failures == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_reading_in_both_orders(order):
    readings = [(0.2, 0.7, 0.1), (-0.8, 0.1, 0.1)]
    row = judged_row(1, readings[order[0]], readings[order[1]])
    worst, _ = conversion.judge([row], "extracted")
    assert worst["error"]["lsb"] == -0.8
    assert worst["error"]["quantity"] == "difference"


def test_ties_keep_the_earlier_trial_reading_and_quantity():
    rows = [judged_row(1, (0.1, 0.1, 0.1), (0.1, -0.4, 0.4)), judged_row(2, (0.4, 0.1, 0.1), (0.1, 0.1, 0.1))]
    worst, _ = conversion.judge(rows, "extracted")
    assert worst["trial"] == 1 and worst["error"] == {"lsb": -0.4, "reading": "end", "quantity": "vtopp"}
    assert rows[1]["error"]["quantity"] == "difference"


def test_limit_itself_fails():
    _, failures = conversion.judge([judged_row(1, (1.0, 0, 0), (0, 0, 0))], "extracted")
    assert len(failures) == 1


@pytest.mark.parametrize("drop", ["vtopp_settle1", "vtopn_end8"])
def test_missing_figure_fails(tmp_path, drop):
    with pytest.raises(ConversionError, match=f"no {drop}"):
        run_check(tmp_path, Stub(drop=drop))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ConversionError, match="not a number"):
        run_check(tmp_path, Stub({"vtopn_settle2": float("nan")}))


# COMMAND

def test_command_passes_and_writes_report(tmp_path, capsys, monkeypatch):
    paths = inputs(tmp_path)
    monkeypatch.setattr(runner, "run", Stub())
    assert cli.main([str(word) for word in argv(paths, tmp_path)]) == 0
    report = (tmp_path / "build" / "doc" / "conversion.md").read_text()
    assert report.splitlines()[0] == "<!-- generated by `pecdac check-conversion`; do not edit -->"
    assert "conversion_tt" in report and str(paths["extracted"].as_posix()) in report and "+0.5 LSB" in report
    assert report.count("| 64 (01000000) |") == 2
    assert "conversion check PASS" in capsys.readouterr().out


def test_command_fails_past_the_limit(tmp_path, capsys, monkeypatch):
    paths = inputs(tmp_path)
    monkeypatch.setattr(runner, "run", Stub({"vtopp_end2": 1.001}))
    assert cli.main([str(word) for word in argv(paths, tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL trial 2 (code 64)" in out and "conversion check FAIL" in out
    assert "## Failures" in (tmp_path / "build" / "doc" / "conversion.md").read_text()


def no_run(*arguments, **options):
    raise AssertionError("the command ran ngspice on an input it should have refused")


@pytest.mark.parametrize("key", list(NAMES))
def test_missing_input_named(tmp_path, capsys, monkeypatch, key):
    paths = inputs(tmp_path)
    paths[key].unlink()
    monkeypatch.setattr(runner, "run", no_run)
    line = user_error(capsys, argv(paths, tmp_path))
    assert str(paths[key]) in line and "missing" in line


GARBLED = [
    ("extracted", "not a netlist\n", "no subckt pecdac8"),
    ("extracted", block_text().replace(".ends pecdac8", ""), "no .ends"),
    ("extracted", block_text(list(block.top_ports(BITS))[:-1]), "has ports"),
    ("extracted", block_text(extra=["R1 vtopp vss 1k"]), "unparsed line"),
    ("extracted", block_text(extra=["Cx vtopp vss lots"]), "not a SPICE value"),
    ("extracted", block_text(extra=["Xu vtopp bp3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3"]), "not a 2 x 2 um unit"),
    ("extracted", block_text().replace("Cwp7 bp7 vtopp", "Cwp7 bp7 vss"), "more than 1% apart"),
    ("weights", "{", "array_weights.json: Expecting property name"),
    ("weights", json.dumps({"bits": BITS}), "not as pecdac weights writes it"),
    ("weights", json.dumps(weights_table()).replace('"bp3"', '"bp9"'), "not as pecdac weights writes it"),
    ("weights", json.dumps(dict(weights_table(), bits=7)), "7 bits"),
    ("weights", json.dumps(dict(weights_table(), unit_ff="9.2")), "not a number"),
    ("weights", json.dumps(weights_table(BIT_UNIT_FF * 1.02)), "more than 1% apart"),
    ("sizing", "[]", "sizing.json does not hold a table"),
    ("sizing", json.dumps({"array": {"plates": {"ss_cold": {}}}}), "not as pecdac size writes it"),
    ("sizing", json.dumps({"array": {"plates": {"tt": {"cells_ff": -1, "plate_ff": 2777}}}}), "not positive"),
    ("bootsw", "* nothing\n", "no subckt pecdac8_bootsw"),
    ("bootsw", bootsw_text().replace("9e-15", "11e-15"), "more than their output capacitance"),
]


@pytest.mark.parametrize("key, text, words", GARBLED)
def test_garbled_input_named(tmp_path, capsys, monkeypatch, key, text, words):
    paths = inputs(tmp_path, **{key: text})
    monkeypatch.setattr(runner, "run", no_run)
    line = user_error(capsys, argv(paths, tmp_path))
    assert words in line


@pytest.mark.parametrize("product, source", [("extracted", "layout"), ("layout", "sizing"), ("sizing", "bootsw")])
def test_stale_input_refused(tmp_path, capsys, monkeypatch, product, source):
    paths = inputs(tmp_path)
    later = paths[product].stat().st_mtime + 10
    os.utime(paths[source], (later, later))
    monkeypatch.setattr(runner, "run", no_run)
    line = user_error(capsys, argv(paths, tmp_path))
    assert f"{paths[product]} is older than {paths[source]}" in line


def test_extraction_as_old_as_layout_taken(tmp_path, monkeypatch):
    paths = inputs(tmp_path)
    stamp = paths["extracted"].stat().st_mtime
    os.utime(paths["layout"], (stamp, stamp))
    monkeypatch.setattr(runner, "run", Stub())
    assert cli.main([str(word) for word in argv(paths, tmp_path)]) == 0


@pytest.mark.parametrize("value", ["half", "0", "nan", "200"])
def test_bad_input_option(tmp_path, capsys, monkeypatch, value):
    paths = inputs(tmp_path)
    monkeypatch.setattr(runner, "run", no_run)
    line = user_error(capsys, argv(paths, tmp_path, "--input-lsb", value))
    assert "input" in line


def test_limits_without_tt(tmp_path):
    corners = {name: corner for name, corner in CORNERS.items() if name != "tt"}
    paths = inputs(tmp_path)
    with pytest.raises(ConversionError, match="no corner tt"):
        conversion.check(paths["extracted"], paths["layout"], paths["sizing"], paths["weights"], paths["bootsw"],
                         corners, BITS, root=tmp_path / "build", simulate=no_run)

