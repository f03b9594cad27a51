import re
import struct
from pathlib import Path

import pytest

import case_gds
from pecdac.core import layout
from pecdac.core.cells import Cell, Device
from pecdac.core.layout import LayoutError

FIXTURES = Path(__file__).parents[1] / "fixtures"
NFET_MAG = FIXTURES / "sky130_fd_pr__nfet_01v8_lvt_866QAY.mag"
PFET_MAG = FIXTURES / "sky130_fd_pr__pfet_01v8_lvt_4YWG9C.mag"
CAP_MAG = FIXTURES / "sky130_fd_pr__cap_mim_m3_1_TBMLCR.mag"

MS = Device("ms", "nfet_01v8_lvt", 2.0, 0.35, "out", "g", "in", "vss")
MT = Device("mt", "pfet_01v8_lvt", 1.0, 0.35, "g", "x", "q", "q")
CB = Device("cb", "cap_mim_m3_1", 16.0, 16.0, d="q", s="p")
ORDER = ("out", "vss", "in", "p", "q", "-q", "g", "-g", "x")
PORTS = ("in", "out", "vss")


def rewrite_metal1(text, change):
    """The .mag text with its metal1 rect lines passed through change."""
    head, _, rest = text.partition("<< metal1 >>\n")
    rects, _, tail = rest.partition("<< properties >>\n")
    lines = change(rects.splitlines())
    return head + "<< metal1 >>\n" + "".join(line + "\n" for line in lines) + "<< properties >>\n" + tail


# MERGE

def test_merge_touching_and_apart():
    assert sorted(layout._merge([(0, 0, 10, 10), (10, 0, 20, 5), (30, 0, 40, 10)])) == [(0, 0, 20, 10),
                                                                                          (30, 0, 40, 10)]


def test_merge_bridge_in_any_order():
    left, right, bridge = (0, 0, 10, 10), (20, 0, 30, 10), (5, 8, 25, 12)
    assert layout._merge([left, right, bridge]) == [(0, 0, 30, 12)]
    assert layout._merge([bridge, left, right]) == [(0, 0, 30, 12)]


# READ_MAG

def test_read_mag_layers_and_bbox():
    layers, fixed = layout.read_mag(NFET_MAG)
    assert fixed == (-178, -326, 178, 326)
    assert layers["polycont"] == [(-19, 207, 19, 241)]
    assert len(layers["metal1"]) == 16


def test_read_mag_needs_fixed_bbox(tmp_path):
    mag = tmp_path / "no_bbox.mag"
    mag.write_text("".join(line + "\n" for line in NFET_MAG.read_text().splitlines()
                           if not line.startswith("string FIXED_BBOX")))
    with pytest.raises(LayoutError, match="FIXED_BBOX"):
        layout.read_mag(mag)


# GEOMETRY

NFET_METAL = {"b": (-201, -321, -155, 321), "g": (-31, 201, 31, 247), "s": (-87, -231, -41, 169),
              "d": (41, -231, 87, 169)}


def test_fet_geometry():
    geo = layout.geometry(MS, NFET_MAG)
    assert geo.cell == NFET_MAG.stem
    assert geo.fixed == (-178, -326, 178, 326)
    assert geo.extent == (-231, -379, 231, 379)
    assert geo.metal == NFET_METAL


@pytest.mark.parametrize("change", [lambda lines: lines[::-1], lambda lines: sorted(lines)],
                         ids=["reversed", "sorted"])
def test_fet_geometry_any_rect_order(tmp_path, change):
    mag = tmp_path / "reordered.mag"
    mag.write_text(rewrite_metal1(NFET_MAG.read_text(), change))
    assert layout.geometry(MS, mag).metal == NFET_METAL


@pytest.mark.parametrize("change, count", [
    (lambda lines: [line for line in lines if not re.match(r"rect -?\d+ (201|207|241) ", line)], 3),
    (lambda lines: lines + ["rect 300 0 340 40"], 5),
])
def test_fet_geometry_needs_four_parts(tmp_path, change, count):
    mag = tmp_path / "parts.mag"
    mag.write_text(rewrite_metal1(NFET_MAG.read_text(), change))
    with pytest.raises(LayoutError, match=f"found {count}"):
        layout.geometry(MS, mag)


def test_cap_geometry():
    geo = layout.geometry(CB, CAP_MAG)
    assert geo.metal == {"top": (-1707, -1561, 1415, 1561), "bottom_strap": (1686, -1628, 1782, 1628),
                         "met3": (-1786, -1640, 1786, 1640), "capm": (-1746, -1600, 1454, 1600)}


# SPACED

def test_spaced_keeps_following_blank_tracks():
    assert layout._spaced(["g", "out", "q"], ORDER) == ["out", "q", "-q", "g", "-g"]
    assert layout._spaced(["x", "out"], ORDER) == ["out", "x"]


# PLAN

@pytest.fixture(scope="module")
def geos():
    return {"ms": layout.geometry(MS, NFET_MAG), "mt": layout.geometry(MT, PFET_MAG),
            "cb": layout.geometry(CB, CAP_MAG)}


def small_cell(order=ORDER, ports=PORTS):
    return Cell("pair", ports, (MS, MT, CB), order)


def test_plan_small_cell(geos):
    origins, shapes, labels = layout.plan(small_cell(), geos)
    assert set(origins) == {"ms", "mt", "cb"}
    assert sorted(name for name, _ in labels) == ["in", "out", "vss"]
    assert len({box[0] for _, box in labels}) == 1
    assert sum(shape.layer == "via1" for shape in shapes) == 8

    # first bottom track is the first net in channel order
    out_box = next(box for name, box in labels if name == "out")
    assert (out_box[1] + out_box[3]) // 2 == -layout.CHANNEL_GAP


def test_plan_net_missing_from_order(geos):
    with pytest.raises(LayoutError, match="'x'"):
        layout.plan(small_cell(order=tuple(n for n in ORDER if n != "x")), geos)


def test_plan_cap_net_missing_from_order(geos):
    with pytest.raises(LayoutError, match="'p'"):
        layout.plan(small_cell(order=tuple(n for n in ORDER if n != "p")), geos)


def test_plan_port_without_wire(geos):
    with pytest.raises(LayoutError, match="en"):
        layout.plan(small_cell(order=ORDER + ("en",), ports=PORTS + ("en",)), geos)


# FIXED_DATES

def record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def dated(kind, year):
    return record(kind, struct.pack(">12H", year, 12, 19, 23, 4, 13, year, 12, 19, 23, 4, 21))


def stream(year):
    return (record(0x0002, b"\x02\x58") + dated(0x0102, year) + record(0x0206, b"lib\x00") + dated(0x0502, year)
            + record(0x0606, b"cell") + record(0x0700) + record(0x0400))


def test_fixed_dates_equal_across_builds():
    first, second = layout.fixed_dates(stream(2026)), layout.fixed_dates(stream(2027))
    assert first == second
    assert first.count(layout.EPOCH) == 2
    assert len(first) == len(stream(2026))


def test_fixed_dates_keep_other_records():
    fixed = layout.fixed_dates(stream(2026))
    assert fixed.replace(layout.EPOCH, b"") == stream(2026).replace(dated(0x0102, 2026)[4:], b"").replace(
        dated(0x0502, 2026)[4:], b"")


def test_fixed_dates_keep_bytes_after_the_end():
    assert layout.fixed_dates(stream(2026) + bytes(6)).endswith(record(0x0400) + bytes(6))


@pytest.mark.parametrize("cut", [stream(2026)[:-2], stream(2026)[:-4], stream(2026)[:3]])
def test_fixed_dates_refuse_a_cut_stream(cut):
    with pytest.raises(LayoutError):
        layout.fixed_dates(cut)


def test_fixed_dates_refuse_a_short_date():
    with pytest.raises(LayoutError, match="date record"):
        layout.fixed_dates(record(0x0102, bytes(12)) + record(0x0400))


# COLUMNS

def test_columns_sit_at_the_middle_of_their_drops():
    assert layout._columns({"a": [0, 1000]}) == {"a": 500}


def test_columns_keep_apart_and_off_their_own_drops():
    drops = {"a": [0, 1000], "b": [200, 800], "c": [500]}
    placed = layout._columns(drops)
    xs = sorted(placed.values())
    assert all(later - earlier >= layout.COLUMN_PITCH for earlier, later in zip(xs, xs[1:]))
    for net, x in placed.items():
        assert all(abs(x - drop) >= layout.COLUMN_PITCH // 2 + layout.VIA_PAD // 2 for drop in drops[net])


def test_columns_do_not_follow_the_order_of_the_nets():
    drops = {"a": [0, 1000], "b": [200, 800], "c": [400, 600]}
    assert layout._columns(drops) == layout._columns(dict(reversed(list(drops.items()))))


def test_write_gds_stamps_the_stream(tmp_path, monkeypatch):
    gds = tmp_path / "cell.gds"
    monkeypatch.setattr(layout, "magic_command", case_gds.Magic("cell", {case_gds.MET2: [(0, 0, 1, 1)]}, output="out"))
    assert layout.write_gds(f"gds write {gds}\n", tmp_path / "draw", gds, "cell") == "out"
    data = gds.read_bytes()
    assert data == layout.fixed_dates(data)
    assert data.count(layout.EPOCH) == 2


def test_write_gds_without_stream_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "magic_command", lambda script, folder, stage=None: "")
    with pytest.raises(layout.LayoutError, match="Magic wrote no"):
        layout.write_gds("", tmp_path / "draw", tmp_path / "cell.gds", "cell")
