import hashlib
import json

import pytest

from pecdac import report
from pecdac.report import ReportError

RESULT = {
    "tolerance": 0.10,
    "ron": [
        {"corner": "ss_hot", "vin": 1.14, "k_min": 0.911, "k_end": 0.933, "ron_extracted": 2800.0,
         "ron_schematic": 2750.0, "failures": []},
        {"corner": "tt", "vin": 0.0, "k_min": 0.951, "k_end": 0.962, "ron_extracted": 1400.0,
         "ron_schematic": 1200.0, "failures": ["extracted 1400 Ohm is +16.7% from the schematic's 1200 Ohm"]},
    ],
    "failures": ["tt vin 0.00: extracted 1400 Ohm is +16.7% from the schematic's 1200 Ohm"],
    "plain_library": "sky130A/libs.tech/ngspice/sky130.lib.spice",
    "plain": [{"corner": "ss_hot", "vin": 0.0, "combined": 1000.0, "plain": 1105.0},
              {"corner": "ss_hot", "vin": 1.14, "combined": 1000.0, "plain": 1148.0}],
}


def rows_of(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner") and not line.startswith("| Row")]


# BOOTSW_MARKDOWN

def test_columns_hold_their_figures():
    rows = rows_of(report.bootsw_markdown(RESULT, "cell.spice"), "On-resistance")
    assert rows[0] == ["tt", "0.00", "0.951", "0.962", "1400", "1200", "+16.7%",
                       "extracted 1400 Ohm is +16.7% from the schematic's 1200 Ohm"]
    assert rows[1] == ["ss_hot", "1.14", "0.911", "0.933", "2800", "2750", "+1.8%", "pass"]


def test_failures_listed():
    text = report.bootsw_markdown(RESULT, "cell.spice")
    assert "## Failures\n\n- tt vin 0.00: extracted 1400 Ohm" in text
    assert "## Failures" not in report.bootsw_markdown(dict(RESULT, failures=[]), "cell.spice")


def test_model_spread_from_least_to_greatest():
    text = report.bootsw_markdown(RESULT, "cell.spice")
    assert "gives +10% to +15% on-resistance" in text
    plain = list(reversed(RESULT["plain"]))
    assert "gives +10% to +15% on-resistance" in report.bootsw_markdown(dict(RESULT, plain=plain), "cell.spice")


def test_judged_rows_by_corner():
    judged = {"bootsw_wake": {"ss_cold": 3.98, "tt": 1.75}, "bootsw_pdleak": {"tt": 0.0167}}
    rows = rows_of(report.bootsw_markdown(RESULT, "cell.spice", judged), "Rows judged by signoff")
    assert rows == [["bootsw_pdleak", "0.0167", "-", "-", "-", "-"], ["bootsw_wake", "1.75", "3.98", "-", "-", "-"]]
    assert "Rows judged by signoff" not in report.bootsw_markdown(RESULT, "cell.spice")


# SIGNOFF_ROWS

VALUES = ("row,where,value,unit,netlist\n"
          "bootsw_wake,tt,1.75,ns,layout\nbootsw_wake,ss_cold,3.98,ns,layout\n"
          "bootsw_pdleak,tt,0.0167,nA,layout\nacquire,tt,0.03,LSB,layout\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cell.gds").write_bytes(b"layout")
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    digest = hashlib.sha256(b"layout").hexdigest()
    (folder / "report.json").write_text(json.dumps({"inputs": {"cell.gds": digest}}))
    (folder / "spec" / "values.csv").write_text(VALUES)
    return folder


def test_rows_read(run):
    found = report.signoff_rows(run, ["cell.gds"], rows=("bootsw_wake", "bootsw_pdleak"))
    assert found == {"bootsw_wake": {"tt": 1.75, "ss_cold": 3.98}, "bootsw_pdleak": {"tt": 0.0167}}


def test_rows_refuse_another_layout(run, tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"changed layout")
    with pytest.raises(ReportError, match="another cell.gds"):
        report.signoff_rows(run, ["cell.gds"], rows=("bootsw_wake",))


def test_rows_refuse_an_unlisted_file(run, tmp_path):
    (tmp_path / "other.sp").write_text("* deck")
    with pytest.raises(ReportError, match="does not list other.sp"):
        report.signoff_rows(run, ["cell.gds", "other.sp"], rows=("bootsw_wake",))


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_rows_need_both_files(run, name):
    (run / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        report.signoff_rows(run, ["cell.gds"], rows=("bootsw_wake",))


def test_rows_refuse_a_garbled_value(run):
    (run / "spec" / "values.csv").write_text(VALUES.replace("3.98", "fast"))
    with pytest.raises(ReportError, match="unreadable"):
        report.signoff_rows(run, ["cell.gds"], rows=("bootsw_wake",))


def test_rows_need_a_value_of_each_row(run):
    with pytest.raises(ReportError, match="bootsw_turnoff"):
        report.signoff_rows(run, ["cell.gds"], rows=("bootsw_wake", "bootsw_turnoff"))
