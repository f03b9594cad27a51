import copy
from pathlib import Path

import pytest

import case_arrays
from pecdac.pecdac8 import characterise, crosscheck, sizing, sizing_report
from pecdac.pecdac8 import design as design_file

CASES = Path(__file__).parents[1] / "cases"
PARASITICS = {"bp7 vtopp": 64.0, "vss vtopp": 686.0, "bn7 vtopn": 64.0, "vss vtopn": 686.0, "bp7 vss": 100.0}


def steps_found(residues):
    return {"run": "size_steps_ss_cold", "corner": "ss_cold", "residue_ns": 20, "window_ns": 40, "top_ff": 28.0,
            "steps": [{"bit": bit, "edge": edge, "settle_ns": 6.0 if edge == "rise" else 5.0,
                       "residue_lsb": residues.get(bit, 0.001), "step_lsb": 2 ** bit if edge == "rise" else -2 ** bit,
                       "side_settle_ns": 5.0, "side_step_v": 0.1}
                      for bit in range(7, -1, -1) for edge in (("fall", "rise") if bit == 7 else ("rise", "fall"))]}


@pytest.fixture(scope="module")
def sized():
    tables = characterise.load(CASES / "char")
    design = design_file.load(CASES / "sizing_design.toml")
    result = sizing.size(design, tables, case_arrays.table(PARASITICS))
    result["steps"] = sizing.judge_steps(steps_found({}), result["settings"])
    result["rc_study"] = {"path": "doc/sizing_rc.json", "record": None, "same_widths": False}
    return result, tables


# SIZING REPORT

def test_every_row_is_in_the_table(sized):
    result, tables = sized
    text = sizing_report.markdown(result, tables, "design.toml", "char")
    table = text.split("## Chosen values", 1)[1].split("##", 1)[0]
    for row in result["rows"]:
        assert f"| {row['name']} | " in table
    assert len([line for line in table.splitlines() if line.startswith("| ")]) == len(result["rows"]) + 1


def driver_row_names(result):
    return {row["name"] for row in sizing.driver_rows(result["drivers"], result["gating"], result["settings"])}


def test_every_row_names_relation_run_and_source(sized):
    result, _ = sized
    drivers = driver_row_names(result)
    assert len(drivers) == 2 * (2 * 8 + 4)
    for row in result["rows"]:
        assert row["relation"] and row["source"], row["name"]
        if row["name"] not in drivers:
            assert row["run"], row["name"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the driver and gating rows come from the fan-out rule alone and name no run; no ngspice run of the tool "
    "or of benches/ holds a driver's delay yet, since the settle bench of the whole block is not written"))
def test_every_driver_row_names_a_run(sized):
    result, _ = sized
    drivers = driver_row_names(result)
    assert all(row["run"] for row in result["rows"] if row["name"] in drivers)


def test_rows_follow_the_bits_down(sized):
    result, tables = sized
    text = sizing_report.markdown(result, tables, "design.toml", "char")
    places = [text.index(f"| bit {bit} pfet_01v8 width |") for bit in range(7, -1, -1)]
    assert places == sorted(places)


def test_reset_decision_follows_the_choice(sized):
    result, tables = sized
    kept = copy.deepcopy(result)
    kept["reset"]["choice"] = "nvt"
    assert "The boosted lvt cell is kept" in sizing_report.markdown(result, tables, "d", "c")
    assert "nfet_03v3_nvt is kept" in sizing_report.markdown(kept, tables, "d", "c")


def test_same_input_gives_the_same_page(sized):
    result, tables = sized
    assert sizing_report.markdown(result, tables, "d", "c") == sizing_report.markdown(copy.deepcopy(result),
                                                                                       copy.deepcopy(tables), "d", "c")


# LISTED MISSES OF THE CROSS-CHECKS

def report(msb=(), ron=(), noise=()):
    return {"msb": {"edges": {edge: {"failures": ["late"] if edge in msb else []} for edge in ("rise", "fall")},
                    "settle": {edge: {"failures": []} for edge in ("rise", "fall")}},
            "load": {"corner": "tt", "failures": []},
            "ron": {name: {"failures": ["off"] if name in ron else []} for name in ("tt", "ss_hot")},
            "noise": {name: {"failures": ["low"] if name in noise else []} for name in ("tt", "ss_hot")}}


def test_listed_failure_is_a_miss():
    verdict = crosscheck.judge(report(msb=["fall"]), {"msb:fall": "reason"})
    assert verdict == {"listed": {"msb:fall": ["late"]}, "unlisted": {}, "stale": []}


@pytest.mark.parametrize("failing, key", [({"msb": ["rise"]}, "msb:rise"), ({"ron": ["ss_hot"]}, "ron:ss_hot"),
                                          ({"noise": ["tt"]}, "noise:tt")])
def test_unlisted_failure_fails(failing, key):
    verdict = crosscheck.judge(report(**failing), {"msb:fall": "reason"})
    assert list(verdict["unlisted"]) == [key]
    assert verdict["stale"] == ["msb:fall"]


def test_listed_row_that_passes_is_stale():
    assert crosscheck.judge(report(), {"noise:tt": "reason"})["stale"] == ["noise:tt"]


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\npecdac8:spec:dnl  not built\ncrosscheck:msb:fall   faster than predicted\n")
    assert crosscheck.listed_misses(path) == {"msb:fall": "faster than predicted"}


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crosscheck:msb:fall\n")
    with pytest.raises(crosscheck.CrosscheckError, match="gives no reason"):
        crosscheck.listed_misses(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="is missing"):
        crosscheck.listed_misses(tmp_path / "pending")


def test_reset_study_lists_both_options_at_ff_hot_and_ss_cold(sized):
    result, tables = sized
    result = copy.deepcopy(result)
    for option in ("bootsw", "nvt"):
        figures = result["reset"]["options"][option]
        figures["ff_hot"], figures["ss_cold"] = figures.pop("tt"), figures.pop("ss_hot")
    text = sizing_report.markdown(result, tables, "d", "c")
    table = text.split("## Reset switch study", 1)[1].split("##", 1)[0]
    rows = [line.split(" | ")[:3] for line in table.splitlines() if line.startswith("| bootsw") or
            line.startswith("| nvt")]
    assert [(option.strip("| "), corner) for option, _, corner in rows] == [
        ("bootsw", "ff_hot"), ("bootsw", "ss_cold"), ("nvt", "ff_hot"), ("nvt", "ss_cold")]


# LOADS AND SETTLING

def section(text, heading):
    return text.split(f"## {heading}", 1)[1].split("\n## ", 1)[0]


def test_loads_table_has_every_bit_with_its_net(sized):
    result, tables = sized
    table = section(sizing_report.markdown(result, tables, "d", "c"), "Loads from the extracted array")
    rows = [line.split(" | ") for line in table.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [(row[0].strip("| "), row[1]) for row in rows if len(row) == 9] == [
        ("7", "bp7"), ("6", "bp6"), ("5", "bp5"), ("4", "bp4"), ("3", "bp3"), ("2", "bp2"), ("1", "bp1"),
        ("0", "bp0")]


def test_inverter_table_gives_load_and_growth(sized):
    result, tables = sized
    table = section(sizing_report.markdown(result, tables, "d", "c"), "Bottom-plate inverters")
    row = next(line for line in table.splitlines() if line.startswith("| 7 | 128 |"))
    cells_of_row = row.strip("| ").split(" | ")
    pfet = result["inverters"][0]["p"]
    assert cells_of_row[2] == f"{pfet['w']:.4g}" and cells_of_row[6] == f"{pfet['w_alone']:.4g}"
    assert cells_of_row[7] == f"{pfet['w'] / pfet['w_alone']:.3g}"


@pytest.mark.parametrize("residue, status", [(0.05, "pass"), (0.05 * (1 + 1e-9), "fail")])
def test_settling_table_marks_each_bit(sized, residue, status):
    result, tables = sized
    result = copy.deepcopy(result)
    result["steps"] = sizing.judge_steps(steps_found({3: residue}), result["settings"])
    table = section(sizing_report.markdown(result, tables, "d", "c"), "Settling on the extracted array")
    rows = {line.split(" | ")[0].strip("| "): line.rstrip(" |").split(" | ")[-1] for line in table.splitlines()
            if line.startswith("| ") and line[2].isdigit()}
    assert rows == {str(bit): status if bit == 3 else "pass" for bit in range(8)}


# WIRING RESISTANCE

def rc_record(change, parasitics):
    return {"generator": "pecdac rc-study", "corner": "ss_cold", "resistors": 5274,
            "runs": {"c": "rc_study_c_ss_cold", "rc": "rc_study_rc_ss_cold"},
            "edges": {"fall": {"c_ns": 11.0, "rc_ns": 11.0 * (1 + change), "change": change},
                      "rise": {"c_ns": 12.0, "rc_ns": 12.0, "change": 0.0}},
            "largest_change": abs(change), "limit": 0.02, "parasitics": parasitics}


@pytest.mark.parametrize("record, same, words", [
    (None, False, "No record of `make rc-study`"),
    (rc_record(0.006, "c"), True, "within the 2% below which the array keeps parasitics"),
    (rc_record(0.03, "rc"), False, "over the 2% at which the array takes parasitics"),
], ids=["none", "kept", "taken"])
def test_rc_section_says_what_the_record_holds(sized, record, same, words):
    result, tables = sized
    result = dict(result, rc_study={"path": "doc/sizing_rc.json", "record": record, "same_widths": same})
    text = section(sizing_report.markdown(result, tables, "d", "c"), "Wiring resistance of the array")
    assert words in text
    if record:
        assert ("with the widths of this sizing" in text) == same
        assert "| fall | 11 | " in text


# DROOP TABLE
# Feedthrough is VDD x Coff over the least plate: tt 1.2 V x 0.7 fF / 2.568 pF = 0.327 mV, ss_hot
# 1.14 V x 0.8 fF / 3.080 pF = 0.296 mV. Each row's droop is twice its leakage and feedthrough over the LSB of
# 9.375 mV at tt and 8.906 mV at ss_hot, to the three digits the table prints.

def test_droop_table_agrees_with_its_own_columns(sized):
    result, tables = sized
    table = section(sizing_report.markdown(result, tables, "d", "c"), "Droop of the chosen switches")
    rows = {cells_of_row[0]: [float(cell) for cell in cells_of_row[1:]]
            for cells_of_row in (line.strip("| ").split(" | ") for line in table.splitlines()
                                 if line.startswith("| tt ") or line.startswith("| ss_hot "))}
    assert sorted(rows) == ["ss_hot", "tt"]
    assert rows["tt"][3] == 0.327 and rows["ss_hot"][3] == 0.296
    for name, lsb_mv in (("tt", 9.375), ("ss_hot", 8.90625)):
        _, _, leak_mv, feedthrough_mv, droop = rows[name]
        assert droop == pytest.approx(2 * (leak_mv + feedthrough_mv) / lsb_mv, rel=0.01), name
