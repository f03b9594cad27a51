import hashlib
import json

import pytest

from pecdac.core import signoff_values
from pecdac.core.signoff_values import ValuesError
from pecdac.pecdac8 import bootsw_report as report
from pecdac.pecdac8.bootsw_report import ReportError
from pecdac.pecdac8.design import CORNERS

HOLD_DEVICES = ("mep", "mop", "mbp", "map", "mxp", "mgu", "mch")


def hold_row(corner, vin, supply, mop):
    """A hold row whose MOP carries mop of supply and whose other devices share half the rest."""
    devices = {device: mop if device == "mop" else (supply - mop) / 2 / (len(HOLD_DEVICES) - 1)
               for device in HOLD_DEVICES}
    return {"corner": corner, "vin": vin, "supply_na": supply, "devices_na": devices}


HOLD = [hold_row(corner, vin, supply * scale, mop * scale)
        for corner, scale in (("tt", 1.0), ("ss_cold", 0.001), ("ss_hot", 20.0), ("ff_hot", 545.0), ("ff_cold", 0.01))
        for vin, supply, mop in ((0.0, 2.86, 2.85), (0.6, 2.87, 2.86), (1.2, 2.865, 2.855))]

RESULT = {
    "tolerance": 0.10,
    "hold": HOLD,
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


# HOLD CURRENT

def hold_rows_of(rows):
    return rows_of(report.bootsw_markdown(dict(RESULT, hold=rows), "cell.spice"), "Hold current")


def test_hold_table_at_every_corner():
    rows = hold_rows_of(HOLD)
    assert [row[0] for row in rows] == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
    assert rows[0] == ["tt", "0.60", "2.87", "0.000833", "2.86", "0.000833", "0.000833", "0.000833", "0.000833",
                       "0.000833", "0.00500"]
    assert rows[3][:5] == ["ff_hot", "0.60", "1564", "0.454", "1559"]
    assert rows[1][2] == "0.00287"


def test_hold_table_heads_every_device():
    text = report.bootsw_markdown(RESULT, "cell.spice")
    assert ("| Corner | VIN (V) | I(VDD) (nA) | MEP (nA) | MOP (nA) | MBP (nA) | MAP (nA) | MXP (nA) | MGU (nA) | "
            "MCH (nA) | Rest (nA) |") in text


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["forward", "reversed"])
def test_hold_table_takes_the_level_that_draws_most(order):
    rows = [hold_row(corner, vin, supply, 1.0) for corner in CORNERS
            for vin, supply in ((0.0, 3.0), (0.6, 3.2), (1.2, 3.5))]
    table = hold_rows_of(rows[order])
    assert {row[1] for row in table} == {"1.20"} and {row[2] for row in table} == {"3.50"}
    assert "the least lies within 14.3% of it" in report.bootsw_markdown(dict(RESULT, hold=rows[order]),
                                                                        "cell.spice")


def test_hold_names_the_device_that_carries_most():
    text = report.bootsw_markdown(RESULT, "cell.spice")
    assert "The device that carries the most is MOP at tt, ss_cold, ss_hot, ff_hot and ff_cold (99.7%)." \
        in text
    rows = [dict(row, devices_na=dict(row["devices_na"], mgu=row["supply_na"] * 0.6, mop=row["supply_na"] * 0.3))
            if row["corner"] in ("ss_hot", "ff_hot") else row for row in HOLD]
    text = report.bootsw_markdown(dict(RESULT, hold=rows), "cell.spice")
    assert "is MOP at tt, ss_cold and ff_cold (99.7%) and MGU at ss_hot and ff_hot (60.0%)." in text
    for shares in ((0.7, 0.9), (0.9, 0.7)):
        rows = [dict(row, devices_na=dict(row["devices_na"], mgu=row["supply_na"] * shares[row["corner"] == "ff_hot"],
                                          mop=row["supply_na"] * 0.05))
                if row["corner"] in ("ss_hot", "ff_hot") else row for row in HOLD]
        text = report.bootsw_markdown(dict(RESULT, hold=rows), "cell.spice")
        assert "and MGU at ss_hot and ff_hot (70.0% to 90.0%)." in text


def test_hold_needs_every_corner():
    with pytest.raises(ReportError, match="no hold current at ss_hot"):
        report.bootsw_markdown(dict(RESULT, hold=[row for row in HOLD if row["corner"] != "ss_hot"]), "cell.spice")
    with pytest.raises(ReportError, match="no hold current"):
        report.bootsw_markdown(dict(RESULT, hold=[]), "cell.spice")


@pytest.mark.parametrize("change", [
    {"supply_na": float("nan")}, {"supply_na": "2.8"}, {"supply_na": None}, {"vin": None}, {"corner": "ss_warm"},
    {"devices_na": {}}, {"devices_na": dict(HOLD[4]["devices_na"], mop=float("inf"))}, {"supply_na": 0.0},
    {"supply_na": True},
], ids=["nan", "text", "none", "no_vin", "corner", "no_devices", "inf_device", "zero", "bool"])
def test_hold_refuses_a_garbled_row(change):
    rows = [dict(row, **change) if index == 4 else row for index, row in enumerate(HOLD)]
    with pytest.raises(ReportError):
        report.bootsw_markdown(dict(RESULT, hold=rows), "cell.spice")


def test_hold_refuses_rows_of_other_devices():
    rows = [dict(row, devices_na={"mop": 1.0}) if row["corner"] == "ff_cold" else row for row in HOLD]
    with pytest.raises(ReportError, match="other devices"):
        report.bootsw_markdown(dict(RESULT, hold=rows), "cell.spice")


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
    found = signoff_values.rows(run, ["cell.gds"], ("bootsw_wake", "bootsw_pdleak"))
    assert found == {"bootsw_wake": {"tt": 1.75, "ss_cold": 3.98}, "bootsw_pdleak": {"tt": 0.0167}}


def test_rows_refuse_another_layout(run, tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"changed layout")
    with pytest.raises(ValuesError, match="another cell.gds"):
        signoff_values.rows(run, ["cell.gds"], ("bootsw_wake",))


def test_rows_refuse_an_unlisted_file(run, tmp_path):
    (tmp_path / "other.sp").write_text("* deck")
    with pytest.raises(ValuesError, match="does not list other.sp"):
        signoff_values.rows(run, ["cell.gds", "other.sp"], ("bootsw_wake",))


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_rows_need_both_files(run, name):
    (run / name).unlink()
    with pytest.raises(ValuesError, match="missing"):
        signoff_values.rows(run, ["cell.gds"], ("bootsw_wake",))


def test_rows_refuse_a_garbled_value(run):
    (run / "spec" / "values.csv").write_text(VALUES.replace("3.98", "fast"))
    with pytest.raises(ValuesError, match="unreadable"):
        signoff_values.rows(run, ["cell.gds"], ("bootsw_wake",))


def test_rows_need_a_value_of_each_row(run):
    with pytest.raises(ValuesError, match="bootsw_turnoff"):
        signoff_values.rows(run, ["cell.gds"], ("bootsw_wake", "bootsw_turnoff"))


# A HOLD ROW'S DEVICE TABLE
# One row of ss_cold, amid good rows, is refused by the report's own error, which names it.

def with_devices(devices):
    changed = dict(HOLD[4], devices_na=devices)
    return changed, [changed if index == 4 else row for index, row in enumerate(HOLD)]


def test_hold_refuses_a_row_with_an_empty_device_table():
    row, rows = with_devices({})
    with pytest.raises(ReportError) as error:
        report.hold_markdown(rows)
    assert str(error.value) == f"unreadable hold row {row}"


def test_hold_refuses_a_row_without_a_device_table():
    row, rows = with_devices(None)
    with pytest.raises(ReportError) as error:
        report.hold_markdown(rows)
    assert str(error.value) == f"unreadable hold row {row}"


def test_hold_refuses_a_row_whose_device_table_is_a_list():
    row, rows = with_devices(list(HOLD[4]["devices_na"].values()))
    with pytest.raises(ReportError) as error:
        report.hold_markdown(rows)
    assert str(error.value) == f"unreadable hold row {row}"


def test_hold_passes_a_row_with_a_full_device_table():
    _, rows = with_devices({device: 0.0001 * (index + 1) for index, device in enumerate(HOLD_DEVICES)})
    table = rows_of("\n".join(report.hold_markdown(rows)), "Hold current")
    assert [row[:4] for row in table if row[0] == "ss_cold"] == [["ss_cold", "0.60", "0.00287", "0.000100"]]
