import pytest

import case_gds
from case_gds import BOUNDARY, MET1, MET2, MET2_LABEL, PSDM
from pecdac.core import boundary, layout, render
from pecdac.core.boundary import BoundaryError

CELL = "cell"
EDGE = (0.0, 0.0, 10.0, 5.0)            # the boundary, in um
INSIDE = {MET1: [(0.0, 0.0, 10.0, 1.0)], MET2: [(2.0, 1.0, 8.0, 5.0)]}
PAST = 0.005                            # one step of the grid

# A box that reaches PAST beyond each edge of EDGE
BEYOND = {
    "left": (-PAST, 2.0, 1.0, 3.0),
    "bottom": (2.0, -PAST, 3.0, 1.0),
    "right": (9.0, 2.0, 10.0 + PAST, 3.0),
    "top": (2.0, 4.0, 3.0, 5.0 + PAST),
}


def drawn(tmp_path, shapes=INSIDE, boundary_box=EDGE, **options):
    return case_gds.write(tmp_path / "cell.gds", CELL, shapes, boundary_box, **options)


def checked(tmp_path, **options):
    return boundary.check(drawn(tmp_path, **options), CELL)


def with_shape(layer, box):
    return {**INSIDE, layer: INSIDE.get(layer, []) + [box]}


# INSIDE

def test_shapes_up_to_every_edge_pass(tmp_path):
    result = checked(tmp_path, shapes=with_shape(MET2, (0.0, 2.0, 10.0, 5.0)))
    assert result.passed
    assert result.verdict() == ("boundary check PASS: cell, every shape on 2 layers inside its boundary (0.000, 0.000) "
                                "to (10.000, 5.000) um")


def test_subcell_inside_passes(tmp_path):
    subcell = ({PSDM: [(0.0, 0.0, 2.0, 2.0)]}, (0.0, 0.0, 2.0, 2.0), (8.0, 3.0))
    assert checked(tmp_path, subcell=subcell).passed


def test_label_inside_passes(tmp_path):
    assert checked(tmp_path, labels=[(MET2_LABEL, "vss", 10.0, 5.0)]).passed


# PAST AN EDGE

@pytest.mark.parametrize("edge", BEYOND)
def test_shape_past_an_edge_fails(tmp_path, edge):
    result = checked(tmp_path, shapes=with_shape(MET2, BEYOND[edge]))
    assert not result.passed
    assert [(overhang.layer, overhang.edge, overhang.amount) for overhang in result.overhangs] == [(MET2, edge, 5)]
    assert result.verdict() == (f"boundary check FAIL: cell, met2 69/20 sticks out 0.005 um past the {edge} edge of "
                                "its boundary (0.000, 0.000) to (10.000, 5.000) um")


@pytest.mark.parametrize("edge", BEYOND)
def test_subcell_shape_past_an_edge_fails(tmp_path, edge):
    box = BEYOND[edge]
    subcell = ({PSDM: [(box[0] - 1.0, box[1] - 1.0, box[2] - 1.0, box[3] - 1.0)]}, None, (1.0, 1.0))
    result = checked(tmp_path, subcell=subcell)
    assert [(overhang.layer, overhang.edge, overhang.amount) for overhang in result.overhangs] == [(PSDM, edge, 5)]
    assert "psdm 94/20 sticks out 0.005 um" in result.verdict()


def test_subcell_boundary_past_the_edge_fails(tmp_path):
    subcell = ({PSDM: [(0.2, 0.2, 0.8, 0.8)]}, (0.0, 0.0, 1.0, 1.0), (9.0 + PAST, 2.0))
    result = checked(tmp_path, subcell=subcell)
    assert [(overhang.layer, overhang.edge) for overhang in result.overhangs] == [(BOUNDARY, "right")]
    assert "prBoundary 235/4 sticks out 0.005 um past the right edge" in result.verdict()


@pytest.mark.parametrize("edge", ["left", "top"])
def test_label_past_an_edge_fails(tmp_path, edge):
    x, y = (-PAST, 2.0) if edge == "left" else (2.0, 5.0 + PAST)
    result = checked(tmp_path, labels=[(MET2_LABEL, "vss", x, y)])
    assert [(overhang.layer, overhang.edge) for overhang in result.overhangs] == [(MET2_LABEL, edge)]


@pytest.mark.parametrize("first, second", [((MET1, 0.01), (MET2, 0.02)), ((MET1, 0.02), (MET2, 0.01))],
                         ids=["met2_larger", "met1_larger"])
def test_largest_overhang_named(tmp_path, first, second):
    (layer_a, amount_a), (layer_b, amount_b) = first, second
    shapes = {layer_a: [(-amount_a, 0.0, 1.0, 1.0)], layer_b: [(2.0, -amount_b, 3.0, 1.0)]}
    result = checked(tmp_path, shapes=shapes)
    larger, amount = max(first, second, key=lambda pair: pair[1])
    assert result.overhangs[0].layer == larger
    assert f"{boundary.layer_name(larger)} sticks out {amount:.3f} um" in result.verdict()
    assert result.verdict().endswith(", and 1 more layer sticks out")


def test_one_layer_past_two_edges_names_the_larger(tmp_path):
    result = checked(tmp_path, shapes={MET2: [(-0.01, -0.02, 1.0, 1.0)]})
    assert [overhang.edge for overhang in result.overhangs] == ["bottom", "left"]
    assert "0.020 um past the bottom edge" in result.verdict() and "more" not in result.verdict()


# BOUNDARY ITSELF

def test_no_boundary_fails(tmp_path):
    result = checked(tmp_path, boundary_box=None)
    assert not result.passed
    assert result.verdict() == "boundary check FAIL: cell has no boundary of its own on prBoundary 235/4"


def test_subcell_boundary_only_fails(tmp_path):
    subcell = ({PSDM: [(0.0, 0.0, 1.0, 1.0)]}, (0.0, 0.0, 1.0, 1.0), (1.0, 1.0))
    result = checked(tmp_path, boundary_box=None, subcell=subcell)
    assert not result.passed
    assert "has no boundary of its own on prBoundary 235/4 (only its subcells have one)" in result.verdict()


def test_two_boundaries_fail(tmp_path):
    second = [(0.0, 0.0), (0.0, 6.0), (11.0, 6.0), (11.0, 0.0)]
    result = checked(tmp_path, boundaries=[second])
    assert not result.passed and "has 2 boundary shapes of its own" in result.verdict()


def test_boundary_not_a_rectangle_fails(tmp_path):
    outline = [(0.0, 0.0), (0.0, 5.0), (5.0, 5.0), (5.0, 6.0), (10.0, 6.0), (10.0, 0.0)]
    result = checked(tmp_path, boundary_box=None, boundaries=[outline])
    assert not result.passed and "that is no rectangle" in result.verdict()


def test_boundary_without_shapes_fails(tmp_path):
    result = checked(tmp_path, shapes={})
    assert not result.passed and "has no shapes inside its boundary" in result.verdict()


# INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(BoundaryError, match="no GDS at"):
        boundary.check(tmp_path / "absent.gds", CELL)


@pytest.mark.parametrize("content", [b"not a stream\n", b"", None], ids=["text", "empty", "cut"])
def test_garbled_gds_fails(tmp_path, content):
    gds = drawn(tmp_path)
    gds.write_bytes(gds.read_bytes()[:200] if content is None else content)
    with pytest.raises(BoundaryError, match="is not a readable GDS"):
        boundary.check(gds, CELL)


def test_other_cell_fails(tmp_path):
    with pytest.raises(BoundaryError, match=r"has no cell other \(top cells: cell\)"):
        boundary.check(drawn(tmp_path), "other")


# EXTENT AND SAME SHAPES

def test_extent_leaves_out_the_own_boundary(tmp_path):
    subcell = ({PSDM: [(0.0, 0.0, 1.0, 1.0)]}, (-0.5, 0.0, 1.0, 1.0), (-1.0, 6.0))
    gds = drawn(tmp_path, boundary_box=(-5.0, -5.0, 20.0, 20.0), subcell=subcell)
    assert boundary.extent(gds, CELL) == (-1.5, 0.0, 10.0, 7.0)


def test_extent_of_an_empty_cell_fails(tmp_path):
    with pytest.raises(BoundaryError, match="has no shapes"):
        boundary.extent(drawn(tmp_path, shapes={}, boundary_box=None), CELL)


def test_same_shapes_leave_out_the_own_boundary(tmp_path):
    first = case_gds.write(tmp_path / "first.gds", CELL, INSIDE, labels=[(MET2_LABEL, "vss", 1.0, 1.0)])
    second = case_gds.write(tmp_path / "second.gds", CELL, INSIDE, EDGE, labels=[(MET2_LABEL, "vss", 1.0, 1.0)])
    assert boundary.same_shapes(first, second, CELL) == []


def test_same_shapes_find_a_moved_shape_and_a_renamed_label(tmp_path):
    first = case_gds.write(tmp_path / "first.gds", CELL, INSIDE, labels=[(MET2_LABEL, "vss", 1.0, 1.0)])
    moved = {**INSIDE, MET1: [(0.0, 0.0, 10.0, 1.005)]}
    second = case_gds.write(tmp_path / "second.gds", CELL, moved, EDGE, labels=[(MET2_LABEL, "vdd", 1.0, 1.0)])
    assert boundary.same_shapes(first, second, CELL) == [MET1, MET2_LABEL]
    assert boundary.same_shapes(second, first, CELL) == [MET1, MET2_LABEL]


def test_same_shapes_find_a_changed_subcell_boundary(tmp_path):
    first = case_gds.write(tmp_path / "first.gds", CELL, INSIDE, subcell=({}, (0.0, 0.0, 1.0, 1.0), (1.0, 1.0)))
    second = case_gds.write(tmp_path / "second.gds", CELL, INSIDE, subcell=({}, (0.0, 0.0, 1.0, 1.5), (1.0, 1.0)))
    assert boundary.same_shapes(first, second, CELL) == [BOUNDARY]


# WRITE_GDS
# Magic is replaced by case_gds.Magic, which writes the drawn stream and then the one with the boundary asked for.

DRAWN = {MET2: [(-1.055, -8.7, 10.0, 1.0)], PSDM: [(0.0, 0.0, 72.2425, 21.4)]}


def written(tmp_path, monkeypatch, **options):
    magic = case_gds.Magic(CELL, DRAWN, **options)
    monkeypatch.setattr(layout, "magic_command", magic)
    gds = tmp_path / "cell.gds"
    layout.write_gds(f"gds write {gds}\n", tmp_path / "draw", gds, CELL)
    return gds, magic


def test_write_gds_draws_the_boundary_around_every_shape(tmp_path, monkeypatch):
    gds, magic = written(tmp_path, monkeypatch, subcell=({}, (0.0, 0.0, 1.0, 1.0), (72.0, 21.0)))
    assert magic.stages == [None, "boundary"]
    result = boundary.check(gds, CELL)
    assert result.passed
    assert "(-1.055, -8.700) to (73.000, 22.000) um" in result.verdict()


def test_write_gds_rounds_the_boundary_outward(tmp_path, monkeypatch):
    gds, _ = written(tmp_path, monkeypatch)
    assert "(-1.055, -8.700) to (72.245, 21.400) um" in boundary.check(gds, CELL).verdict()


def test_outward_keeps_grid_values():
    assert layout.outward((-1.055, -8.7, 72.24, 21.4)) == (-211, -1740, 14448, 4280)
    assert layout.outward((-1.0551, -8.6999, 72.2401, 21.3999)) == (-212, -1740, 14449, 4280)


def test_write_gds_refuses_a_changed_shape(tmp_path, monkeypatch):

    def change(shapes, boundary_box):
        return {**shapes, MET2: [(-1.055, -8.7, 10.0, 1.005)]}, boundary_box

    with pytest.raises(layout.LayoutError, match="differs from the drawn one on met2 69/20"):
        written(tmp_path, monkeypatch, change=change)
    assert not (tmp_path / "cell.gds").exists()


def test_write_gds_refuses_another_boundary(tmp_path, monkeypatch):

    def change(shapes, boundary_box):
        return shapes, (boundary_box[0], boundary_box[1], boundary_box[2] * 2, boundary_box[3] * 2)

    with pytest.raises(layout.LayoutError, match=r"has the boundary \[\(-1.055, -8.7, 144.49, 42.8\)\], not"):
        written(tmp_path, monkeypatch, change=change)
    assert not (tmp_path / "cell.gds").exists()


def test_write_gds_without_second_stream_fails(tmp_path, monkeypatch):
    magic = case_gds.Magic(CELL, DRAWN)

    def first_only(script, folder, stage=None):
        return magic(script, folder, stage) if stage is None else ""

    monkeypatch.setattr(layout, "magic_command", first_only)
    gds = tmp_path / "cell.gds"
    with pytest.raises(layout.LayoutError, match="with the boundary of cell"):
        layout.write_gds(f"gds write {gds}\n", tmp_path / "draw", gds, CELL)


def test_boundary_stage_script():
    script = render.render(render.FOLDER, "boundary.tcl.j2", cell=CELL, box=(-211, -1740, 14448, 4280),
                           gds="/x/cell.gds")
    assert 'units internal\nproperty FIXED_BBOX "-211 -1740 14448 4280"\n' in script
    assert script.index("load cell") < script.index("property") < script.index("gds write /x/cell.gds")


# A BOUNDARY SHAPE THAT IS NO RECTANGLE
# An L-shaped outline on 235/4: beside a rectangle it is a second boundary shape, alone it is a boundary that is no
# rectangle.

L_OUTLINE = [(0.0, 0.0), (0.0, 5.0), (5.0, 5.0), (5.0, 6.0), (10.0, 6.0), (10.0, 0.0)]


def test_rectangle_and_outline_fail_as_two_boundary_shapes(tmp_path):
    result = checked(tmp_path, boundaries=[L_OUTLINE])
    assert result.verdict() == ("boundary check FAIL: cell has 2 boundary shapes of its own on prBoundary 235/4, "
                                "not one")


def test_outline_alone_fails_as_no_rectangle(tmp_path):
    result = checked(tmp_path, boundary_box=None, boundaries=[L_OUTLINE])
    assert result.verdict() == "boundary check FAIL: cell has a boundary on prBoundary 235/4 that is no rectangle"


def test_two_outlines_fail_as_two_boundary_shapes(tmp_path):
    other = [(0.0, 0.0), (0.0, 6.0), (5.0, 6.0), (5.0, 5.0), (10.0, 5.0), (10.0, 0.0)]
    result = checked(tmp_path, boundary_box=None, boundaries=[L_OUTLINE, other])
    assert result.verdict() == ("boundary check FAIL: cell has 2 boundary shapes of its own on prBoundary 235/4, "
                                "not one")


# A LABEL ON THE BOUNDARY LAYER
# A cell's own text on 235/4 is no boundary shape, but it must lie inside the boundary as any other label.

def test_label_on_the_boundary_layer_past_an_edge_fails(tmp_path):
    result = checked(tmp_path, labels=[(BOUNDARY, "edge", 10.0 + PAST, 2.0)])
    found = [(overhang.layer, overhang.edge, overhang.amount) for overhang in result.overhangs]
    assert found == [(BOUNDARY, "right", 5)]
    assert "prBoundary 235/4 sticks out 0.005 um past the right edge" in result.verdict()


def test_write_gds_refuses_a_boundary_beside_one_that_is_no_rectangle(tmp_path, monkeypatch):
    asked = r"has the boundary \[\(-1.055, -8.7, 72.245, 21.4\), 'no rectangle'\]"
    with pytest.raises(layout.LayoutError, match=asked):
        written(tmp_path, monkeypatch, boundaries=[L_OUTLINE])
    assert not (tmp_path / "cell.gds").exists()
