from pathlib import Path

import klayout.db as db
import pytest

from pecdac.core import fresh
from pecdac.pecdac8 import design, ringcheck
from pecdac.pecdac8.placement import site_centre

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "pecdac8.toml"
DRAWN = ROOT / "build" / "layout" / "pecdac8_array.gds"
CELL = "pecdac8_array"
SETTINGS = design.load(DESIGN).array
PITCH = (SETTINGS["pitch_x"], SETTINGS["pitch_y"])
ACTIVE = (8, 8)
DUMMY = (5, 0)


# EDITED COPIES OF THE DRAWN ARRAY

@pytest.fixture(scope="module")
def drawn():
    try:
        fresh.require(DRAWN, [DESIGN], "run make build before make test")
    except fresh.StaleInput as error:
        pytest.fail(str(error))
    return DRAWN


def edited(drawn, path, edit):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.cell(CELL)
    top.flatten(-1, True)
    edit(layout, top)
    layout.write(str(path))
    return path


def check(path):
    return ringcheck.check(path, CELL, SETTINGS["rows"], SETTINGS["half_columns"], *PITCH)


def layer(layout, name):
    return layout.layer(*ringcheck.LAYERS[name])


def site_box(layout, site, half=1.2):
    x, y = site_centre(*site, *PITCH)
    return db.DBox(x - half, y - half, x + half, y + half).to_itype(layout.dbu)


def shapes_inside(top, index, area):
    return [shape for shape in top.shapes(index).each() if shape.bbox().inside(area)]


def texts(report):
    return [str(finding) for finding in report.findings]


# CLEAN

def test_drawn_array_passes(drawn):
    report = check(drawn)
    assert texts(report) == []
    assert report.units == SETTINGS["rows"] * SETTINGS["half_columns"] * 2 + report.dummy_sites


# SHORT THROUGH VIA4

def test_via4_from_dummy_to_top_plate_strap_fails(drawn, tmp_path):
    def edit(layout, top):
        x, y = site_centre(*DUMMY, *PITCH)
        top.shapes(layer(layout, "via4")).insert(db.DBox(x - 0.4, y - 0.4, x + 0.4, y + 0.4))

    report = check(edited(drawn, tmp_path / "via4.gds", edit))
    assert not report.passed
    found = texts(report)
    assert any(text.startswith("layer met5 72/20: label vtopp on met5") and "shorted to vss" in text
               for text in found), found
    assert any("active units with a plate on the guard ring's net" in text for text in found), found


# VSS LABEL

def test_vss_label_removed_fails(drawn, tmp_path):
    def edit(layout, top):
        top.shapes(layout.layer(*ringcheck.LABELS["met1"])).clear()

    report = check(edited(drawn, tmp_path / "no_vss.gds", edit))
    assert texts(report) == ["no vss label, so the guard ring's net is tied to no port"]


def test_vss_label_on_bit_net_fails(drawn, tmp_path):
    def edit(layout, top):
        labels = top.shapes(layout.layer(*ringcheck.LABELS["met2"]))
        bit = next(shape for shape in labels.each() if shape.is_text() and shape.text_string == "bp7")
        place = bit.text_trans
        top.shapes(layout.layer(*ringcheck.LABELS["met1"])).clear()
        labels.insert(db.Text("vss", place))

    found = texts(check(edited(drawn, tmp_path / "vss_on_bp7.gds", edit)))
    assert len(found) == 1, found
    assert found[0].startswith("layer met2 69/20: label vss on met2") and found[0].endswith("not on the guard ring's net")


# ACTIVE UNITS

def test_active_unit_removed_fails(drawn, tmp_path):
    def edit(layout, top):
        area = site_box(layout, ACTIVE)
        for name in ("capm", "via3"):
            index = layer(layout, name)
            for shape in shapes_inside(top, index, area):
                top.shapes(index).erase(shape)

    x, y = site_centre(*ACTIVE, *PITCH)
    found = texts(check(edited(drawn, tmp_path / "no_unit.gds", edit)))
    assert found == [f"site (8, 8): empty active site, no capm near ({x:.3f}, {y:.3f}) um"]


def test_active_unit_shifted_fails(drawn, tmp_path):
    def edit(layout, top):
        area = site_box(layout, ACTIVE)
        move = db.Trans(db.Vector(round(0.5 / layout.dbu), 0))
        for name in ("capm", "via3"):
            index = layer(layout, name)
            for shape in shapes_inside(top, index, area):
                shape.transform(move)

    found = texts(check(edited(drawn, tmp_path / "shifted.gds", edit)))
    assert len(found) == 1, found
    assert found[0].startswith("site (8, 8): capm at") and "0.500 um from the active site's centre" in found[0]
