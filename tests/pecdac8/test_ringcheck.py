import klayout.db as db
import pytest

from pecdac.pecdac8 import ringcheck
from pecdac.pecdac8.placement import Grid
from pecdac.pecdac8.ringcheck import RingCheckError

ROWS, HALF_COLUMNS = 2, 2
PITCH_X, PITCH_Y = 5.0, 3.8
GRID = Grid(ROWS, HALF_COLUMNS)
CELL = "pecdac8_array"
LABEL = (68, 5)

# Guard ring frame: outer box and width, in um
RING = (-4.0, -4.0, 36.0, 17.0)
RING_WIDTH = 0.6
CUT = 0.17


def box(shapes, left, bottom, right, top):
    shapes.insert(db.DBox(left, bottom, right, top))


def square(shapes, x, y, side=0.2):
    box(shapes, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def draw_unit(shapes, x, y, half=1.0, shift=(0.0, 0.0), plate=True):
    """One cap_mim_m3_1 unit, its capm centred at (x, y) plus shift."""
    box(shapes["capm"], x + shift[0] - half, y + shift[1] - half, x + shift[0] + half, y + shift[1] + half)
    if plate:
        box(shapes["met3"], x - 1.2, y - 1.2, x + 1.8, y + 1.2)
    square(shapes["via3"], x, y)
    box(shapes["met4"], x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    square(shapes["via3"], x + 1.5, y)
    box(shapes["met4"], x + 1.3, y - 0.4, x + 1.7, y + 0.4)


def draw_ties(shapes, x, y, top=True, bottom=True):
    """A dummy's plates down to its row's met1 stripe."""
    if bottom:
        square(shapes["via2"], x + 1.5, y + 0.8)
    box(shapes["met2"], x + 1.3, y + 0.6, x + 1.7, y + 1.0)
    square(shapes["via1"], x + 1.5, y + 0.8)

    if top:
        box(shapes["met4"], x - 0.2, y, x + 0.2, y + 1.7)
    box(shapes["met3"], x - 0.3, y + 1.35, x + 0.3, y + 1.75)
    square(shapes["via3"], x, y + 1.55)
    square(shapes["via2"], x, y + 1.55)
    box(shapes["met2"], x - 0.2, y + 1.4, x + 0.2, y + 1.7)
    square(shapes["via1"], x, y + 1.55)


def frame(shapes, outer, width, grow=0.0, gap=None):
    """A closed frame of four boxes; gap (x0, x1) cuts the bottom side."""
    left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    inner = width + 2 * grow
    sides = [(left, top - inner, right, top), (left, bottom, left + inner, top), (right - inner, bottom, right, top)]
    if gap is None:
        sides.append((left, bottom, right, bottom + inner))
    else:
        sides += [(left, bottom, gap[0], bottom + inner), (gap[1], bottom, right, bottom + inner)]
    for side in sides:
        box(shapes, *side)


def frame_cuts(shapes, outer, width, offset):
    middle = width / 2
    left, bottom, right, top = outer[0] + middle, outer[1] + middle, outer[2] - middle, outer[3] - middle
    x = left + offset
    while x < right - 0.5:
        square(shapes, x, bottom, CUT)
        square(shapes, x, top, CUT)
        x += 1.0
    y = bottom + offset
    while y < top - 0.5:
        square(shapes, left, y, CUT)
        square(shapes, right, y, CUT)
        y += 1.0


def draw_ring(shapes, gap=None, implant_gap=None, met1=True):
    frame(shapes["tap"], RING, RING_WIDTH, gap=gap)
    frame(shapes["psdm"], RING, RING_WIDTH, grow=0.13, gap=implant_gap)
    frame_cuts(shapes["licon"], RING, RING_WIDTH, 0.5)
    frame(shapes["li1"], RING, RING_WIDTH)
    frame_cuts(shapes["mcon"], RING, RING_WIDTH, 1.0)
    if met1:
        frame(shapes["met1"], RING, RING_WIDTH)


def draw_patch(shapes):
    """A lone contacted p+ tap outside the array, in place of the ring."""
    box(shapes["tap"], -10.0, -10.0, -9.0, -9.0)
    box(shapes["psdm"], -10.2, -10.2, -8.8, -8.8)
    for name in ("licon", "mcon"):
        square(shapes[name], -9.5, -9.5, CUT)
    for name in ("li1", "met1"):
        box(shapes[name], -10.0, -10.0, -9.0, -9.0)


def draw_strap(shapes, short=False):
    """A met5 top-plate strap over the active units of row 1 in the P half, reaching over dummy (1, 0)."""
    y = PITCH_Y
    box(shapes["met5"], -0.5, y - 0.5, 2 * PITCH_X + 0.5, y + 0.5)
    for column in (1, 2):
        square(shapes["via4"], column * PITCH_X, y, 0.4)
    if short:
        square(shapes["via4"], 0.0, y, 0.4)


def draw(path, empty=(), top_off=(), bottom_off=(), no_plate=(), shift=None, half=None, extra=(), ring="closed",
         ring_met1=True, drop=(), instances=False, doubled=(), strap=None, labels=None, stray_tap=False,
         tied_bottoms=()):
    """The clean synthetic array, or the array with the given faults; writes path and returns it."""
    shift, half = shift or {}, half or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    indexes = {name: layout.layer(*spec) for name, spec in ringcheck.LAYERS.items()}
    shapes = {name: top.shapes(index) for name, index in indexes.items()}

    # UNITS
    if instances:
        unit = layout.create_cell("sky130_fd_pr__cap_mim_m3_1_UNIT")
        draw_unit({name: unit.shapes(index) for name, index in indexes.items()}, 0.0, 0.0)
    for row in range(GRID.total_rows):
        for column in range(GRID.total_columns):
            site = (row, column)
            if site in empty:
                continue
            x, y = column * PITCH_X, row * PITCH_Y
            if instances:
                for _ in range(2 if site in doubled else 1):
                    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            else:
                draw_unit(shapes, x, y, half.get(site, 1.0), shift.get(site, (0.0, 0.0)), site not in no_plate)
            if GRID.is_dummy(row, column):
                draw_ties(shapes, x, y, site not in top_off, site not in bottom_off)
            elif site in tied_bottoms:
                draw_ties(shapes, x, y, top=False)
    for x, y, side in extra:
        square(shapes["capm"], x, y, side)

    # MET1 STRIPES AND GUARD RING
    middle = RING_WIDTH / 2
    reach = middle if ring_met1 else RING_WIDTH + 0.2
    for row in range(GRID.total_rows):
        box(shapes["met1"], RING[0] + reach, row * PITCH_Y + 0.6, RING[2] - reach, row * PITCH_Y + 1.75)
    if ring == "closed":
        draw_ring(shapes, met1=ring_met1)
    elif ring == "gap":
        draw_ring(shapes, gap=(15.0, 16.0), met1=ring_met1)
    elif ring == "implant_gap":
        draw_ring(shapes, implant_gap=(15.0, 16.0), met1=ring_met1)
    else:
        draw_patch(shapes)
    if stray_tap:
        box(shapes["tap"], 40.0, 0.0, 40.5, 0.5)
        box(shapes["psdm"], 39.9, -0.1, 40.6, 0.6)

    # TOP PLATE STRAP AND LABELS
    if strap is not None:
        draw_strap(shapes, short=strap == "short")
    if labels is None:
        labels = [("vss", "met1", RING[0] + middle, RING[1] + middle)]
    for text, name, x, y in labels:
        top.shapes(layout.layer(*ringcheck.LABELS[name])).insert(db.DText(text, db.DTrans(x, y)))

    for name in drop:
        layout.clear_layer(indexes[name])
    layout.write(str(path))
    return path


def check(path):
    return ringcheck.check(path, CELL, ROWS, HALF_COLUMNS, PITCH_X, PITCH_Y)


def texts(report):
    return [str(finding) for finding in report.findings]


# CLEAN ARRAY

def test_clean_array_passes(tmp_path):
    report = check(draw(tmp_path / "array.gds"))
    assert texts(report) == []
    assert report.passed


def test_counts_match_hand_count(tmp_path):
    # 4 x 7 sites: the ring holds 2 * 7 + 2 * 2 = 18, the middle column 2 more; 28 units in all
    report = check(draw(tmp_path / "array.gds"))
    assert (report.dummy_sites, report.units) == (20, 28)


def test_unit_instances_are_flattened(tmp_path):
    assert check(draw(tmp_path / "array.gds", instances=True)).passed


# DUMMY SITES

@pytest.mark.parametrize("instances", [False, True], ids=["flat", "instances"])
def test_empty_site_fails_naming_it(tmp_path, instances):
    report = check(draw(tmp_path / "array.gds", empty=[(0, 3)], instances=instances))
    assert not report.passed
    assert report.sites() == [(0, 3)]
    assert texts(report) == ["site (0, 3): empty dummy site, no capm near (15.000, 0.000) um"]


def test_empty_site_centre_by_hand(tmp_path):
    # site (3, 6) at 6 * 5.0 um, 3 * 3.8 um
    report = check(draw(tmp_path / "array.gds", empty=[(3, 6)]))
    assert texts(report) == ["site (3, 6): empty dummy site, no capm near (30.000, 11.400) um"]


def test_empty_active_site_fails_naming_it(tmp_path):
    report = check(draw(tmp_path / "array.gds", empty=[(1, 1)]))
    assert texts(report) == ["site (1, 1): empty active site, no capm near (5.000, 3.800) um"]


@pytest.mark.parametrize("offset, passes", [((0.009, 0.0), True), ((0.011, 0.0), False), ((0.0, 0.5), False)],
                         ids=["inside", "x_past", "half_micron"])
def test_active_unit_off_centre(tmp_path, offset, passes):
    report = check(draw(tmp_path / "array.gds", shift={(2, 4): offset}))
    assert report.passed is passes
    if not passes:
        assert report.sites() == [(2, 4)]
        assert "from the active site's centre" in texts(report)[0]


def test_two_empty_sites_both_reported(tmp_path):
    report = check(draw(tmp_path / "array.gds", empty=[(0, 0), (2, 3)]))
    assert sorted(report.sites()) == [(0, 0), (2, 3)]


@pytest.mark.parametrize("first, second", [((0, 0), (3, 6)), ((3, 6), (0, 0))], ids=["empty_first", "empty_last"])
def test_unequal_faults_both_reported(tmp_path, first, second):
    report = check(draw(tmp_path / "array.gds", empty=[first], top_off=[second]))
    assert sorted(report.sites()) == sorted([first, second])
    assert any(str(first) in text and "empty" in text for text in texts(report))
    assert any(str(second) in text and "top plate" in text for text in texts(report))


@pytest.mark.parametrize("offset, passes", [((0.009, 0.0), True), ((0.011, 0.0), False), ((0.0, -0.011), False),
                                            ((0.008, 0.008), False)],
                         ids=["x_inside", "x_past", "y_past", "diagonal_past"])
def test_centre_tolerance(tmp_path, offset, passes):
    report = check(draw(tmp_path / "array.gds", shift={(3, 2): offset}))
    assert report.passed is passes
    if not passes:
        assert report.sites() == [(3, 2)]
        assert "from the dummy site's centre" in texts(report)[0]


@pytest.mark.xfail(strict=True, reason="two unit instances stacked on one site merge into one capm once flattened, "
                                       "so the site reads as holding exactly one unit")
def test_stacked_units_at_one_site_fail(tmp_path):
    report = check(draw(tmp_path / "array.gds", instances=True, doubled=[(0, 2)]))
    assert report.sites() == [(0, 2)]


def test_two_capm_at_one_site_fail(tmp_path):
    report = check(draw(tmp_path / "array.gds", extra=[(5.0, 1.6, 1.0)]))
    assert (0, 1) in report.sites()
    assert any(text.startswith("site (0, 1): 2 capm shapes") for text in texts(report))


@pytest.mark.parametrize("site", [(0, 0), (3, 6)], ids=["first", "last"])
def test_capm_of_other_size_fails(tmp_path, site):
    report = check(draw(tmp_path / "array.gds", half={site: 0.9}))
    assert report.sites() == [site]
    assert "capm is 1.800 x 1.800 um, the other units' 2.000 x 2.000 um" in texts(report)[0]


def test_size_tie_has_no_reference():
    units = [ringcheck.Unit(db.Polygon(db.Box(0, 0, side, side)), (0.0, 0.0), (side, side), (0, 0))
             for side in (2000, 1800, 2000, 1800)]
    findings = ringcheck.check_sizes(units, 0.001)
    assert [str(finding) for finding in findings] == [
        "layer capm 89/44: no capm size is held by most units: 2 of 2.000 x 2.000 um, 2 of 1.800 x 1.800 um"]


# PLATES

def test_top_plate_off_net_fails(tmp_path):
    # The capm keeps its via3 cut over a met3 plate on the ring's net; the cut must not join them.
    report = check(draw(tmp_path / "array.gds", top_off=[(2, 0)]))
    assert report.sites() == [(2, 0)]
    assert "top plate (capm) is not on the guard ring's net" in texts(report)[0]


def test_bottom_plate_off_net_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", bottom_off=[(1, 3)]))
    assert report.sites() == [(1, 3)]
    assert "bottom plate (met3) is not on the guard ring's net" in texts(report)[0]


def test_missing_bottom_plate_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", no_plate=[(3, 4)]))
    assert (3, 4) in report.sites()
    assert any("no met3 bottom plate under the capm" in text for text in texts(report))


# GUARD RING

@pytest.mark.parametrize("ring", ["gap", "implant_gap"])
def test_gap_in_ring_fails(tmp_path, ring):
    report = check(draw(tmp_path / "array.gds", ring=ring))
    assert texts(report) == ["layer tap 65/44: the guard ring is not closed: no p+ tap polygon has exactly one hole "
                             "(hole counts [0])"]


@pytest.mark.parametrize("ring", ["gap", "implant_gap"])
def test_gap_in_ring_beside_a_smaller_tap_is_one_finding(tmp_path, ring):
    # The open ring is the larger p+ tap polygon; judging the plates against the stray tap would fail every dummy
    report = check(draw(tmp_path / "array.gds", ring=ring, stray_tap=True))
    assert texts(report) == ["layer tap 65/44: the guard ring is not closed: no p+ tap polygon has exactly one hole "
                             "(hole counts [0])"]


def test_no_ring_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", ring="none"))
    assert not report.passed
    assert "layer tap 65/44: the guard ring is not closed" in texts(report)[0]
    assert len(report.sites()) == 2 * 20


def test_ring_without_met1_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", ring_met1=False))
    assert "layer met1 68/20: the guard ring's p+ tap does not reach met1" in texts(report)


def test_capm_outside_ring_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", extra=[(45.0, 5.0, 2.0)]))
    assert texts(report) == [
        "layer capm 89/44: capm at (45.000, 5.000) um off the site grid: capm is on no site of the array",
        "layer capm 89/44: capm at (45.000, 5.000) um off the site grid: capm is not inside the guard ring's hole"]


def test_no_p_tap_fails(tmp_path):
    path = draw(tmp_path / "array.gds")
    layout = db.Layout()
    layout.read(str(path))
    psdm = layout.find_layer(*ringcheck.LAYERS["psdm"])
    layout.clear_layer(psdm)
    layout.top_cell().shapes(psdm).insert(db.DBox(-20.0, -20.0, -19.0, -19.0))
    layout.write(str(path))
    report = check(path)
    assert texts(report)[0] == "layer tap 65/44: no p+ tap (tap AND psdm) in the cell, so no guard ring"
    assert texts(report)[1] == "plates not judged: there is no guard ring net"


# PORTS AND TOP PLATES

VSS_LABEL = ("vss", "met1", RING[0] + RING_WIDTH / 2, RING[1] + RING_WIDTH / 2)
VTOPP_LABEL = ("vtopp", "met5", 7.5, PITCH_Y)


def test_strap_with_labels_passes(tmp_path):
    report = check(draw(tmp_path / "array.gds", strap="clean", labels=[VSS_LABEL, VTOPP_LABEL]))
    assert texts(report) == []


def test_via4_from_dummy_to_strap_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", strap="short", labels=[VSS_LABEL, VTOPP_LABEL]))
    assert texts(report) == [
        "2 active units with a plate on the guard ring's net: sites (1, 1), (1, 2)",
        "layer met5 72/20: label vtopp on met5 at (7.500, 3.800) um is on the guard ring's net, shorted to vss"]


def test_active_bottom_plate_on_the_ring_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", tied_bottoms=[(2, 4)]))
    assert texts(report) == ["1 active unit with a plate on the guard ring's net: site (2, 4)"]


def test_missing_vss_label_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", strap="clean", labels=[VTOPP_LABEL]))
    assert texts(report) == ["no vss label, so the guard ring's net is tied to no port"]


def test_vss_label_on_another_net_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", strap="clean", labels=[("vss", "met5", 7.5, PITCH_Y)]))
    assert texts(report) == ["layer met5 72/20: label vss on met5 at (7.500, 3.800) um is not on the guard ring's "
                             "net"]


@pytest.mark.parametrize("order", ["ring_first", "ring_last"])
def test_second_vss_label_off_the_ring_fails(tmp_path, order):
    labels = [VSS_LABEL, ("vss", "met5", 7.5, PITCH_Y)]
    report = check(draw(tmp_path / "array.gds", strap="clean",
                        labels=labels if order == "ring_first" else labels[::-1]))
    assert texts(report) == ["layer met5 72/20: label vss on met5 at (7.500, 3.800) um is not on the guard ring's "
                             "net"]


def test_label_on_no_shape_fails(tmp_path):
    report = check(draw(tmp_path / "array.gds", labels=[VSS_LABEL, ("vtopp", "met5", 7.5, PITCH_Y)]))
    assert texts(report) == ["layer met5 72/20: label vtopp on met5 at (7.500, 3.800) um touches no met5 shape"]


# INPUTS

def test_missing_gds_raises(tmp_path):
    with pytest.raises(RingCheckError, match="no GDS at"):
        check(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"garbled " * 20], ids=["empty", "garbled"])
def test_unreadable_gds_raises(tmp_path, content):
    path = tmp_path / "array.gds"
    path.write_bytes(content)
    with pytest.raises(RingCheckError, match="not a readable GDS"):
        check(path)


def test_truncated_gds_raises(tmp_path):
    path = draw(tmp_path / "array.gds")
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    with pytest.raises(RingCheckError, match="not a readable GDS"):
        check(path)


def test_missing_cell_raises(tmp_path):
    path = draw(tmp_path / "array.gds")
    with pytest.raises(RingCheckError, match=f"no cell nocell \\(top cells: {CELL}\\)"):
        ringcheck.check(path, "nocell", ROWS, HALF_COLUMNS, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("name", sorted(set(ringcheck.LAYERS) - set(ringcheck.OPTIONAL)))
def test_missing_layer_raises(tmp_path, name):
    layer, datatype = ringcheck.LAYERS[name]
    with pytest.raises(RingCheckError, match=f"has no shapes on {name} {layer}/{datatype}$"):
        check(draw(tmp_path / "array.gds", drop=[name]))


@pytest.mark.parametrize("arguments", [(0, 2, 5.0, 3.8), (2, 2.5, 5.0, 3.8), (2, 2, 0.0, 3.8), (2, 2, 5.0, -3.8)],
                         ids=["no_rows", "half_column", "zero_pitch", "negative_pitch"])
def test_bad_grid_raises(tmp_path, arguments):
    with pytest.raises(RingCheckError, match="must be"):
        ringcheck.check(draw(tmp_path / "array.gds"), CELL, *arguments)


# RUN

def test_run_passes_with_one_line(tmp_path, capsys):
    assert ringcheck.run(draw(tmp_path / "array.gds"), CELL, ROWS, HALF_COLUMNS, PITCH_X, PITCH_Y) == 0
    assert capsys.readouterr().out.splitlines() == [
        "ring check PASS: pecdac8_array, 28 units each on its own site, 20 dummy sites with both plates on the vss "
        "guard ring's net, inside a closed p+ tap ring"]


def test_run_fails_with_findings(tmp_path, capsys):
    path = draw(tmp_path / "array.gds", empty=[(0, 0)], bottom_off=[(3, 3)])
    assert ringcheck.run(path, CELL, ROWS, HALF_COLUMNS, PITCH_X, PITCH_Y) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "ring check FAIL: pecdac8_array, 2 findings"
    assert [line.split(":")[0] for line in lines[:-1]] == ["FAIL site (0, 0)", "FAIL site (3, 3)"]
