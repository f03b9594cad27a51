import copy
from pathlib import Path

import pytest

from pecdac import cells, characterise, crosscheck, sizing, sizing_report

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sized():
    tables = characterise.load(CASES / "char")
    result = sizing.size(cells.load_design(CASES / "sizing_design.toml"), tables)
    return result, tables


# SIZING REPORT

def test_every_row_is_in_the_table(sized):
    result, tables = sized
    text = sizing_report.markdown(result, tables, "design.toml", "char")
    table = text.split("## Chosen values", 1)[1].split("##", 1)[0]
    for row in result["rows"]:
        assert f"| {row['name']} | " in table
    assert len([line for line in table.splitlines() if line.startswith("| ")]) == len(result["rows"]) + 1


def test_every_row_names_relation_run_and_source(sized):
    result, _ = sized
    for row in result["rows"]:
        assert row["relation"] and row["run"] and row["source"], row["name"]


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
    return {"msb": {"edges": {edge: {"failures": ["late"] if edge in msb else []} for edge in ("rise", "fall")}},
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
