import dataclasses
from collections import Counter
from functools import cache

import pytest

import case_gds
from pecdac.core import layout
from pecdac.pecdac8 import array, placement

# 2 X 2 UM UNIT
# Boxes of the kit generator's cap_mim_m3_1 at w = l = 2, read from its .mag, in internal units about its origin
GEOMETRY = layout.Geometry("sky130_fd_pr__cap_mim_m3_1_A5W7HU", (-386, -240, 94, 240), (-386, -240, 386, 240), {
    "capm": (-346, -200, 54, 200),
    "met3": (-386, -240, 386, 240),
    "top": (-307, -161, 15, 161),
    "bottom_strap": (286, -228, 382, 228),
})
UNIT = array.unit_from_geometry(2.0, GEOMETRY)
VIA3 = (302 + 146, -212, 366 + 146, 212)   # the generator's via3 to the bottom plate, about the capm centre
PITCH_X, PITCH_Y = 1024, 750                # the design file's 5.12 um, and 3.75 um
FRAME = array.frame(UNIT, PITCH_X, PITCH_Y)
MIDDLE = 4                                  # the track position halfway across the plate
VIA_CENTRE = (FRAME.via_y[0] + FRAME.via_y[1]) // 2

SMALL = placement.place(2, 2, 2)
FULL = placement.place(8, 16, 16)
UNITS = (128, 64, 32, 16, 8, 4, 2, 1, 1)
TABLES = {"2x2": SMALL, "4x4": placement.place(4, 4, 4), "16x16": FULL}


@cache
def planned(name):
    return array.plan(TABLES[name], UNIT, PITCH_X, PITCH_Y)


@cache
def positions_of(name):
    return array.track_positions(TABLES[name], FRAME)


def boxes_of(result, layer):
    return [shape.box for shape in result.shapes if shape.layer == layer]


def pin_labels(result):
    return {net: box for net, layer, box in result.labels if layer == "metal2"}


def track_at(x):
    """Column and track position of a track or pin drop centred at x."""
    column, offset = divmod(x - FRAME.tracks[0], PITCH_X)
    position, rest = divmod(offset, array.TRACK_PITCH)
    assert rest == 0 and position < array.TRACKS, x
    return column, position


def pin_place(result, net):
    box = pin_labels(result)[net]
    return track_at((box[0] + box[2]) // 2)


def gaps(table):
    """Each y-gap as (row below, top of that row's plates, bottom of the tabs above)."""
    return [(row, row * PITCH_Y + UNIT.met3[3], (row + 1) * PITCH_Y + FRAME.tab[1])
            for row in range(table.grid.total_rows - 1)]


def with_column(table, column, nets):
    """A copy of the table whose active rows in one column cycle through the given nets."""
    sites = dict(table.sites)
    for row in range(1, table.grid.rows + 1):
        sites[(row, column)] = nets[(row - 1) % len(nets)]
    return dataclasses.replace(table, sites=sites)


def site_of(box):
    return round((box[1] + box[3]) / 2 / PITCH_Y), round((box[0] + box[2]) / 2 / PITCH_X)


def overlap(first, second, strict=False):
    if strict:
        return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def shifted(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


# CONNECTIVITY
# Boxes of one layer join where they touch; a cut joins the boxes of the layers above and below that it overlaps.
# Each site adds the generator's met3 plate, its met4 over the top contact and its bottom-plate strap with the via3.
CUTS = {"via": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")


def conductors(table, result):
    """Every metal and cut box of the plan and its sites, and the plate boxes of each site."""
    boxes = [(shape.layer, shape.box) for shape in result.shapes if shape.layer in METALS or shape.layer in CUTS]
    plates = {}
    for (row, column), net in table.sites.items():
        x, y = column * PITCH_X, row * PITCH_Y
        plates[(row, column)] = (len(boxes), len(boxes) + 1)
        boxes += [("metal3", shifted(UNIT.met3, x, y)), ("metal4", shifted(UNIT.top, x, y)),
                  ("metal4", shifted(UNIT.bottom_strap, x, y)), ("via3", shifted(VIA3, x, y))]
    return boxes, plates


def groups(boxes):
    parent = list(range(len(boxes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def sweep(members, strict, allowed):
        ordered = sorted(members, key=lambda index: boxes[index][1][0])
        for place, first in enumerate(ordered):
            box = boxes[first][1]
            for second in ordered[place + 1:]:
                if boxes[second][1][0] > box[2]:
                    break
                if allowed(first, second) and overlap(box, boxes[second][1], strict):
                    parent[find(first)] = find(second)

    by_layer = {}
    for index, (layer, _) in enumerate(boxes):
        by_layer.setdefault(layer, []).append(index)
    for layer in METALS:
        sweep(by_layer.get(layer, []), False, lambda first, second: True)
    for cut, metals in CUTS.items():
        for metal in metals:
            sweep(by_layer.get(cut, []) + by_layer.get(metal, []), True,
                  lambda first, second: boxes[first][0] != boxes[second][0])
    return [find(index) for index in range(len(boxes))]


def label_groups(result, boxes, group):
    """Groups under each label, by net."""
    nets = {}
    for net, layer, label in result.labels:
        found = {group[index] for index, (other, box) in enumerate(boxes) if other == layer and overlap(box, label)}
        assert len(found) == 1, f"label {net} sits on {len(found)} groups"
        nets.setdefault(net, set()).update(found)
    return nets


@dataclasses.dataclass
class Trace:
    boxes: list
    group: list
    nets: dict              # groups under each net's labels
    sites: dict             # (bottom plate group, top plate group) of each site


@cache
def traced(name):
    table, result = TABLES[name], planned(name)
    boxes, plates = conductors(table, result)
    group = groups(boxes)
    sites = {site: (group[bottom], group[top]) for site, (bottom, top) in plates.items()}
    return Trace(boxes, group, label_groups(result, boxes, group), sites)


def top_net(net):
    if net == placement.VSS:
        return placement.VSS
    return "vtopp" if placement.side_of(net) == "p" else "vtopn"


# GRID

def test_internal_refuses_off_grid_pitch():
    with pytest.raises(array.ArrayError, match="off the 0.005 um grid"):
        array.internal(3.7451, "pitch_y")


def test_internal_takes_grid_pitch():
    assert array.internal(3.745, "pitch_y") == 749


# FRAME

def test_unit_boxes_about_capm_centre():
    assert UNIT.capm == (-200, -200, 200, 200)
    assert UNIT.met3 == (-240, -240, 532, 240)


def test_via_contact_area_under_capm():
    assert FRAME.via_y[1] == UNIT.capm[1] - 20
    assert FRAME.via_y[1] - FRAME.via_y[0] == array.VIA2


def test_tab_bottom_under_via():
    assert FRAME.tab[1] == FRAME.via_y[0] - 5
    assert FRAME.tab[3] == UNIT.met3[1]


def test_tracks_spacing():
    assert len(FRAME.tracks) == 9
    assert {second - first for first, second in zip(FRAME.tracks, FRAME.tracks[1:])} == {80}


def test_tracks_within_plate():
    for x in FRAME.tracks:
        assert UNIT.met3[0] <= x - 33 and x + 33 <= UNIT.met3[2]


def test_vss_track_outermost_left():
    assert FRAME.vss_track == 0
    assert FRAME.tracks[FRAME.vss_track] == min(FRAME.tracks)


@pytest.mark.parametrize("width, fits", [(705, False), (706, True)])
def test_unit_too_narrow_for_tracks(width, fits):
    narrow = dataclasses.replace(UNIT, met3=(UNIT.met3[0], UNIT.met3[1], UNIT.met3[0] + width, UNIT.met3[3]))
    if fits:
        array.frame(narrow, PITCH_X, PITCH_Y)
    else:
        with pytest.raises(array.ArrayError, match="too narrow"):
            array.frame(narrow, PITCH_X, PITCH_Y)


# Two met5 row straps of 320 need 320 between them (met5.2, 1.6 um), so pitch_y may not go under 640.
@pytest.mark.parametrize("pitch_y, fits", [(639, False), (640, True)])
def test_pitch_y_for_row_straps(pitch_y, fits):
    if fits:
        assert array.frame(UNIT, PITCH_X, pitch_y).pitch_y == pitch_y
    else:
        with pytest.raises(array.ArrayError, match="no room between the met5 row straps"):
            array.frame(UNIT, PITCH_X, pitch_y)


@pytest.mark.parametrize("width, fits", [(235, False), (236, True)])
def test_top_contact_too_small_for_via4(width, fits):
    half = width // 2
    small = dataclasses.replace(UNIT, top=(-half, -half, width - half, width - half))
    if fits:
        array.frame(small, PITCH_X, PITCH_Y)
    else:
        with pytest.raises(array.ArrayError, match="too small for a via4"):
            array.frame(small, PITCH_X, PITCH_Y)


# TRACK POSITIONS

def test_track_order_middle_first():
    assert array.track_order(FRAME) == [4, 3, 5, 2, 6, 1, 7, 8]


@pytest.mark.parametrize("name", TABLES)
def test_position_for_each_net_of_each_column(name):
    table = TABLES[name]
    expected = {(column, net) for (_, column), net in table.sites.items() if net != placement.VSS}
    assert set(positions_of(name)) == expected


@pytest.mark.parametrize("name", TABLES)
def test_positions_unique_within_column(name):
    by_column = {}
    for (column, _), position in positions_of(name).items():
        by_column.setdefault(column, []).append(position)
    assert [column for column, found in by_column.items() if len(found) != len(set(found))] == []


@pytest.mark.parametrize("name", TABLES)
def test_no_bit_on_vss_position(name):
    assert FRAME.vss_track not in positions_of(name).values()


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("side", ["p", "n"])
def test_lsb_nets_take_middle_position(name, side):
    for net in TABLES[name].nets(side)[-2:]:
        found = {position for (_, other), position in positions_of(name).items() if other == net}
        assert found == {MIDDLE}, net


@pytest.mark.parametrize("name", TABLES)
def test_fewer_units_never_farther_from_middle(name):
    units = Counter(TABLES[name].sites.values())
    by_column = {}
    for (column, net), position in positions_of(name).items():
        by_column.setdefault(column, []).append((units[net], abs(position - MIDDLE), net))
    wrong = [(column, few[2], many[2]) for column, found in by_column.items() for few in found for many in found
             if few[0] < many[0] and few[1] > many[1]]
    assert wrong == []


@pytest.mark.parametrize("nets", [("bp7", "bp6", "bp5", "bpd"), ("bpd", "bp5", "bp6", "bp7")],
                         ids=["msb_lowest", "lsb_lowest"])
def test_positions_follow_bits_not_rows(nets):
    positions = array.track_positions(with_column(FULL, 1, nets), FRAME)
    assert {net: positions[(1, net)] for net in nets} == {"bpd": 4, "bp5": 3, "bp6": 5, "bp7": 2}


@pytest.mark.parametrize("side, column", [("p", 1), ("n", 33)])
def test_eight_nets_in_column_fit(side, column):
    nets = FULL.nets(side)[:8]
    positions = array.track_positions(with_column(FULL, column, nets), FRAME)
    assert sorted(positions[(column, net)] for net in nets) == list(range(1, 9))


@pytest.mark.parametrize("side, column", [("p", 1), ("n", 33)])
def test_nine_nets_in_column_fail(side, column):
    with pytest.raises(array.ArrayError, match=f"column {column} holds 9 nets, more than its 8 track positions"):
        array.track_positions(with_column(FULL, column, FULL.nets(side)), FRAME)


@pytest.mark.parametrize("nets", [("bp7", "bn3"), ("bn3",), ("bp9",)], ids=["beside_own", "alone", "no_half"])
def test_net_of_other_half_in_column_fails(nets):
    with pytest.raises(array.ArrayError):
        array.plan(with_column(FULL, 1, nets), UNIT, PITCH_X, PITCH_Y)


# PLAN: SITES AND LABELS

@pytest.mark.parametrize("name", TABLES)
def test_one_instance_a_site(name):
    result = planned(name)
    names = [instance[0] for instance in result.instances]
    assert len(names) == len(set(names)) == len(TABLES[name].sites)


def test_full_array_instance_count():
    assert len(planned("16x16").instances) == 630


@pytest.mark.parametrize("name", TABLES)
def test_instance_places_unit_on_site(name):
    for instance_name, x, y in planned(name).instances:
        row, column = (int(index) for index in instance_name[1:].split("_"))
        assert (x - UNIT.fixed[0], y - UNIT.fixed[1]) == (column * PITCH_X, row * PITCH_Y)


@pytest.mark.parametrize("name", TABLES)
def test_one_pin_a_bit_net(name):
    table = TABLES[name]
    pins = Counter(net for net, layer, _ in planned(name).labels if layer == "metal2")
    assert pins == Counter(table.nets("p") + table.nets("n"))


@pytest.mark.parametrize("name", TABLES)
def test_plate_and_vss_labels(name):
    labels = {(net, layer) for net, layer, _ in planned(name).labels}
    assert {("vtopp", "metal5"), ("vtopn", "metal5"), ("vss", "metal1")} <= labels


@pytest.mark.parametrize("name", TABLES)
def test_no_net_labelled_twice(name):
    counts = Counter(net for net, _, _ in planned(name).labels)
    assert set(counts.values()) == {1}


# PLAN: TRACKS

@pytest.mark.parametrize("name", TABLES)
def test_site_via_over_own_track(name):
    table, result, positions = TABLES[name], planned(name), positions_of(name)
    vias = boxes_of(result, "via2")
    tracks = [box for box in boxes_of(result, "metal2") if box[2] - box[0] == array.TRACK_WIDTH]
    for (row, column), net in table.sites.items():
        if net == placement.VSS:
            continue
        tab = shifted(FRAME.tab, column * PITCH_X, row * PITCH_Y)
        found = [via for via in vias if overlap(via, tab, strict=True)]
        assert len(found) == 1, (row, column)
        x = column * PITCH_X + FRAME.tracks[positions[(column, net)]]
        assert (found[0][0] + found[0][2]) // 2 == x, (row, column, net)
        y = (found[0][1] + found[0][3]) // 2
        assert any((track[0] + track[2]) // 2 == x and track[1] <= y <= track[3] for track in tracks), (row, column)


def crossings(name):
    """(gap, x, bridge's upper via1 y) of every bit track across a y-gap."""
    table, positions = TABLES[name], positions_of(name)
    found = []
    for (column, net), position in positions.items():
        top = max(row for row in range(table.grid.total_rows) if table.sites[(row, column)] == net)
        x = column * PITCH_X + FRAME.tracks[position]
        for gap in gaps(table):
            row, _, top_edge = gap
            if row < top:
                own = table.sites[(row + 1, column)] == net
                found.append((gap, x, (row + 1) * PITCH_Y + VIA_CENTRE if own else top_edge + array.BRIDGE_ABOVE))
    return found


@pytest.mark.parametrize("name", TABLES)
def test_tracks_cross_gaps_on_met1(name):
    met1 = boxes_of(planned(name), "metal1")
    wrong = [(gap, x) for gap, x, _ in crossings(name)
             if not any((box[0] + box[2]) // 2 == x and box[1] < gap[1] and gap[2] < box[3] for box in met1)]
    assert wrong == []


@pytest.mark.parametrize("name", TABLES)
def test_bridge_rises_under_own_via2_or_clear_of_pads(name):
    vias = {((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for box in boxes_of(planned(name), "via")}
    assert [(gap, x, y) for gap, x, y in crossings(name) if (x, y) not in vias] == []


def strips(name):
    """Index of each met2 box within a y-gap, by gap row and column."""
    found = {}
    for index, (layer, box) in enumerate(traced(name).boxes):
        for row, bottom_edge, top_edge in gaps(TABLES[name]):
            if layer == "metal2" and bottom_edge < box[1] and box[3] < top_edge:
                found.setdefault((row, site_of(box)[1]), []).append(index)
    return found


def vss_alone(trace, index):
    """Whether a box is on the vss net and on no other labelled net."""
    found = trace.group[index]
    return {found} == trace.nets[placement.VSS] and not any(found in others for net, others in trace.nets.items()
                                                             if net != placement.VSS)


@pytest.mark.parametrize("name", TABLES)
def test_met2_across_gaps_is_vss(name):
    trace = traced(name)
    wrong = [box for index, (layer, box) in enumerate(trace.boxes) if layer == "metal2"
             and any(box[1] <= bottom_edge and top_edge <= box[3] for _, bottom_edge, top_edge in gaps(TABLES[name]))
             and not vss_alone(trace, index)]
    assert wrong == []


@pytest.mark.parametrize("name", TABLES)
def test_strips_touch_no_bit_net(name):
    trace = traced(name)
    assert [key for key, found in strips(name).items() if not all(vss_alone(trace, index) for index in found)] == []


@pytest.mark.parametrize("name", TABLES)
def test_one_strip_a_gap_of_each_active_column(name):
    table, boxes = TABLES[name], traced(name).boxes
    found = strips(name)
    for (_, column), indices in found.items():
        for index in indices:
            box = boxes[index][1]
            assert box[0] == column * PITCH_X + FRAME.tracks[FRAME.vss_track] - array.TRACK_WIDTH // 2, box
            assert box[2] == column * PITCH_X + FRAME.tracks[-1] + array.TRACK_WIDTH // 2, box
    columns = array.half_columns(table.grid, "p") + array.half_columns(table.grid, "n")
    assert {key: len(indices) for key, indices in found.items()} == {(row, column): 1 for row, _, _ in gaps(table)
                                                                     for column in columns}


@pytest.mark.parametrize("name", TABLES)
def test_vss_line_from_bottom_to_top_ring_row(name):
    table, result = TABLES[name], planned(name)
    lines = {box for box in boxes_of(result, "metal2") if box[2] - box[0] == array.TRACK_WIDTH}
    last = table.grid.total_rows - 1
    for column in array.half_columns(table.grid, "p") + array.half_columns(table.grid, "n"):
        left = column * PITCH_X + FRAME.tracks[FRAME.vss_track] - array.TRACK_WIDTH // 2
        assert (left, VIA_CENTRE, left + array.TRACK_WIDTH, last * PITCH_Y + VIA_CENTRE) in lines, column


# PIN DROPS

@pytest.mark.parametrize("name", TABLES)
def test_drops_of_one_column_apart(name):
    result = planned(name)
    places = [pin_place(result, net) for net in pin_labels(result)]
    assert len(places) == len(set(places))


@pytest.mark.parametrize("name", TABLES)
def test_drop_on_own_position_else_free(name):
    result, positions = planned(name), positions_of(name)
    for net in pin_labels(result):
        column, position = pin_place(result, net)
        if (column, net) in positions:
            assert position == positions[(column, net)], net
        else:
            taken = {other for (place, _), other in positions.items() if place == column} | {FRAME.vss_track}
            assert position not in taken, net


def test_free_drop_lowest_on_p_highest_on_n():
    result = planned("2x2")
    assert pin_place(result, "bp0") == (1, 1)
    assert pin_place(result, "bn0") == (5, 8)


@pytest.mark.parametrize("name", TABLES)
def test_n_pin_columns_mirror_p(name):
    table, result = TABLES[name], planned(name)
    last = table.grid.total_columns - 1
    for p_net, n_net in zip(table.nets("p"), table.nets("n")):
        assert pin_place(result, n_net)[0] == last - pin_place(result, p_net)[0], p_net


@pytest.mark.parametrize("name", TABLES)
def test_pin_columns_in_bit_order(name):
    table, result = TABLES[name], planned(name)
    p_columns = [pin_place(result, net)[0] for net in table.nets("p")]
    n_columns = [pin_place(result, net)[0] for net in table.nets("n")]
    assert p_columns == sorted(p_columns)
    assert n_columns == sorted(n_columns, reverse=True)


@pytest.mark.parametrize("name", [
    pytest.param("2x2", marks=pytest.mark.xfail(
        strict=True, reason="plan: on the 2 x 2 half bp1 and bp0 share pin column 1, where bp1's drop keeps its own "
                            "track position 3 and bp0's takes the lowest free one, 1, so bp0's pin stands left of "
                            "bp1's (bn0 right of bn1 likewise); pin_column orders columns, not the drops in one")),
    pytest.param("4x4", marks=pytest.mark.xfail(
        strict=True, reason="plan: on the 4 x 4 half bn1 and bn0 share pin column 7 and keep their own track "
                            "positions 3 and 4, which the N half takes in the P half's order and not mirrored, so "
                            "bn1's pin stands left of bn0's; pin_column orders columns, not the drops in one")),
    "16x16",
])
def test_pin_order_left_to_right(name):
    table, result = TABLES[name], planned(name)
    pins = pin_labels(result)
    order = sorted(pins, key=lambda net: pins[net][0])
    assert [net for net in order if placement.side_of(net) == "p"] == list(table.nets("p"))
    assert [net for net in order if placement.side_of(net) == "n"] == list(reversed(table.nets("n")))


# PLAN: CONNECTIVITY

@pytest.mark.parametrize("name", TABLES)
def test_no_two_labelled_nets_joined(name):
    nets = traced(name).nets
    joined = Counter(group for found in nets.values() for group in found)
    assert [net for net, found in nets.items() if any(joined[group] > 1 for group in found)] == []


@pytest.mark.parametrize("name", TABLES)
def test_bottom_plates_reach_own_pin(name):
    trace, table = traced(name), TABLES[name]
    wrong = [(site, net) for site, net in table.sites.items() if {trace.sites[site][0]} != trace.nets[net]]
    assert wrong == []


@pytest.mark.parametrize("name", TABLES)
def test_top_plates_reach_own_pin(name):
    trace, table = traced(name), TABLES[name]
    wrong = [(site, net) for site, net in table.sites.items() if {trace.sites[site][1]} != trace.nets[top_net(net)]]
    assert wrong == []


def test_four_by_four_pins_apart():
    nets = traced("4x4").nets
    assert nets["bp0"].isdisjoint(nets["bpd"])
    assert nets["bn0"].isdisjoint(nets["bnd"])


def test_tracer_finds_missing_via():
    table, result = TABLES["2x2"], planned("2x2")
    site = next(site for site, net in table.sites.items() if net != placement.VSS)
    tab = shifted(FRAME.tab, site[1] * PITCH_X, site[0] * PITCH_Y)
    cut = dataclasses.replace(result, shapes=[shape for shape in result.shapes
                                              if not (shape.layer == "via2" and overlap(shape.box, tab, strict=True))])
    boxes, plates = conductors(table, cut)
    group = groups(boxes)
    assert {group[plates[site][0]]} != label_groups(cut, boxes, group)[table.sites[site]]


def test_tracer_finds_short():
    table, result = TABLES["2x2"], planned("2x2")
    pins = pin_labels(result)
    left, right = pins["bp1"], pins["bn1"]
    bridge = layout.Shape("metal2", (left[0], left[1], right[2], left[3]))
    joined = dataclasses.replace(result, shapes=result.shapes + [bridge])
    boxes, _ = conductors(table, joined)
    nets = label_groups(joined, boxes, groups(boxes))
    assert nets["bp1"] == nets["bn1"]


def test_tracer_finds_track_left_on_met2_across_gap():
    table, result = TABLES["2x2"], planned("2x2")
    (_, bottom_edge, top_edge), x, _ = crossings("2x2")[0]
    track = layout.Shape("metal2", (x - array.TRACK_WIDTH // 2, bottom_edge - array.BRIDGE_BELOW,
                                    x + array.TRACK_WIDTH // 2, top_edge + array.BRIDGE_ABOVE))
    patched = dataclasses.replace(result, shapes=result.shapes + [track])
    boxes, _ = conductors(table, patched)
    nets = label_groups(patched, boxes, groups(boxes))
    net = next(net for (column, net), position in positions_of("2x2").items()
               if column * PITCH_X + FRAME.tracks[position] == x)
    assert nets[net] == nets[placement.VSS]


def test_tracer_finds_missing_bridge():
    table, result = TABLES["2x2"], planned("2x2")
    (_, bottom_edge, top_edge), x, _ = crossings("2x2")[0]
    kept = [shape for shape in result.shapes if not (shape.layer == "metal1" and (shape.box[0] + shape.box[2]) // 2 == x
                                                       and shape.box[1] < bottom_edge < top_edge < shape.box[3])]
    assert len(kept) == len(result.shapes) - 1
    cut = dataclasses.replace(result, shapes=kept)
    boxes, plates = conductors(table, cut)
    group = groups(boxes)
    nets = label_groups(cut, boxes, group)
    assert any({group[plates[site][0]]} != nets[net] for site, net in table.sites.items())


# PLAN: TOP PLATES

@pytest.mark.parametrize("name", TABLES)
def test_one_via4_a_active_site(name):
    table = TABLES[name]
    found = Counter(site_of(box) for box in boxes_of(planned(name), "via4"))
    assert found == Counter(site for site, net in table.sites.items() if net != placement.VSS)


@pytest.mark.parametrize("name", TABLES)
def test_via4_on_stub_in_x_gap(name):
    stubs = boxes_of(planned(name), "metal4")
    for via in boxes_of(planned(name), "via4"):
        row, column = site_of(via)
        top = shifted(UNIT.top, column * PITCH_X, row * PITCH_Y)
        assert via[2] <= column * PITCH_X + UNIT.capm[0], via
        assert any(stub[0] <= via[0] and via[2] <= stub[2] and stub[1] <= via[1] and via[3] <= stub[3]
                   and overlap(stub, top, strict=True) for stub in stubs), via


@pytest.mark.parametrize("name", TABLES)
def test_same_stub_on_every_site(name):
    table = TABLES[name]
    stubs = {}
    for box in boxes_of(planned(name), "metal4"):
        row, column = site_of(box)
        x, y = column * PITCH_X, row * PITCH_Y
        if box[0] < x + UNIT.capm[0] and overlap(box, shifted(UNIT.top, x, y), strict=True):
            stubs.setdefault((row, column), []).append(shifted(box, -x, -y))
    assert set(stubs) == set(table.sites)
    assert len({tuple(found) for found in stubs.values()}) == 1


@pytest.mark.parametrize("name", TABLES)
def test_met5_halves_clear_of_middle_column(name):
    table, trace = TABLES[name], traced(name)
    middle = table.grid.middle * PITCH_X
    sides = {"p": [], "n": []}
    for (layer, box), found in zip(trace.boxes, trace.group):
        if layer == "metal5":
            side = "p" if {found} == trace.nets["vtopp"] else "n"
            assert side == "p" or {found} == trace.nets["vtopn"], box
            sides[side].append(box)
    assert max(box[2] for box in sides["p"]) < middle + UNIT.met3[0]
    assert min(box[0] for box in sides["n"]) > middle + UNIT.met3[2]


@pytest.mark.parametrize("name", TABLES)
def test_one_row_strap_a_half_on_each_active_row(name):
    table = TABLES[name]
    rows = Counter()
    for box in boxes_of(planned(name), "metal5"):
        row, rest = divmod(box[1] + array.ROW_STRAP // 2, PITCH_Y)
        if rest == 0 and box[3] - box[1] == array.ROW_STRAP:
            rows[row] += 1
    assert rows == Counter({row: 2 for row in range(1, table.grid.rows + 1)})


@pytest.mark.parametrize("name", TABLES)
def test_top_plate_labels_on_spines_at_bottom_edge(name):
    table, result = TABLES[name], planned(name)
    labels = {net: box for net, layer, box in result.labels if layer == "metal5"}
    bottom = min(shape.box[1] for shape in result.shapes)
    for net, column in (("vtopp", 0), ("vtopn", table.grid.total_columns - 1)):
        box = labels[net]
        assert box[1] == bottom, net
        assert (box[0] + box[2]) // 2 == column * PITCH_X, net


# PLAN: GUARD RING

def outside(walls, points):
    """Flood fill over the compressed grid of the walls' edges: which points the outside reaches or a wall covers."""
    xs = sorted({edge for box in walls for edge in (box[0], box[2])})
    ys = sorted({edge for box in walls for edge in (box[1], box[3])})
    xs, ys = [xs[0] - 1] + xs + [xs[-1] + 1], [ys[0] - 1] + ys + [ys[-1] + 1]
    cells = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)}
    walled = {(i, j) for i, j in cells
              if any(box[0] <= xs[i] and xs[i + 1] <= box[2] and box[1] <= ys[j] and ys[j + 1] <= box[3]
                     for box in walls)}
    reached, todo = set(), [(0, 0)]
    while todo:
        cell = todo.pop()
        if cell in reached or cell in walled or cell not in cells:
            continue
        reached.add(cell)
        i, j = cell
        todo += [(i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)]

    def cell_of(x, y):
        i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
        j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
        return i, j

    return [cell_of(*point) in reached | walled for point in points]


@pytest.mark.parametrize("name", TABLES)
def test_guard_ring_closed_around_sites(name):
    table, result = TABLES[name], planned(name)
    walls = boxes_of(result, "psd")
    sites = [(shifted(UNIT.met3, column * PITCH_X, row * PITCH_Y), shifted(FRAME.tab, column * PITCH_X, row * PITCH_Y))
             for row, column in table.sites]
    assert not any(overlap(wall, box) for wall in walls for site in sites for box in site)
    centres = [(column * PITCH_X, row * PITCH_Y) for row, column in table.sites]
    assert not any(outside(walls, centres))


def test_guard_ring_open_side_found():
    walls = boxes_of(planned("2x2"), "psd")
    assert not any(outside(walls, [(0, 0)]))
    assert all(outside(walls[1:], [(0, 0)]))


# SCHEMATIC

def test_schematic_device_count():
    cell = array.schematic(FULL, 2.0, array.CELL)
    assert len(cell.devices) == 630
    assert {(device.model, device.w, device.l) for device in cell.devices} == {("cap_mim_m3_1", 2.0, 2.0)}


def test_schematic_dummies_on_vss():
    cell = array.schematic(FULL, 2.0, array.CELL)
    dummies = [device for device in cell.devices if placement.VSS in (device.d, device.s)]
    assert len(dummies) == len(FULL.grid.dummy_sites())
    assert all(device.d == device.s == placement.VSS for device in dummies)


@pytest.mark.parametrize("side", ["p", "n"])
def test_schematic_units_a_net(side):
    cell = array.schematic(FULL, 2.0, array.CELL)
    counts = Counter(device.s for device in cell.devices)
    assert tuple(counts[net] for net in FULL.nets(side)) == UNITS


def test_schematic_top_plate_first():
    cell = array.schematic(FULL, 2.0, array.CELL)
    assert all(device.d == top_net(device.s) for device in cell.devices)


def test_ports_order():
    assert array.ports(8) == ("vtopp", "vtopn", "bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpd",
                              "bn7", "bn6", "bn5", "bn4", "bn3", "bn2", "bn1", "bn0", "bnd", "vss")


# DRC OUTPUT OF DRAW
# Magic is replaced by a stub that writes a stream of one met2 box and prints the set lines.

def drawn(lines, tmp_path, monkeypatch, stream=True):
    gds = tmp_path / "array.gds"
    magic = case_gds.Magic(array.CELL, {case_gds.MET2: [(0.0, 0.0, 1.0, 1.0)]}, output="\n".join(lines) + "\n")

    def first(script, folder, stage=None):
        return magic(script, folder, stage) if stream else "\n".join(lines) + "\n"

    monkeypatch.setattr(layout, "magic_command", first)
    return array.draw(SMALL, 2.0, 5.12, 3.75, tmp_path / "draw", gds, drc=True, unit=UNIT)


def test_drc_counts_read(tmp_path, monkeypatch):
    lines = ["DRCCOUNT 3", "DRCRULE 2 Metal2 spacing < 0.14um (met2.2)", "DRCRULE 1 Via2 width < 0.2um (via2.1a)"]
    assert drawn(lines, tmp_path, monkeypatch) == (3, {"Metal2 spacing < 0.14um (met2.2)": 2,
                                                       "Via2 width < 0.2um (via2.1a)": 1})


def test_drc_clean_read(tmp_path, monkeypatch):
    assert drawn(["DRCCOUNT 0"], tmp_path, monkeypatch) == (0, {})


def test_drc_without_count_fails(tmp_path, monkeypatch):
    with pytest.raises(array.ArrayError, match="no DRC count"):
        drawn(["DRCRULE 2 Metal2 spacing < 0.14um (met2.2)"], tmp_path, monkeypatch)


def test_drc_garbled_count_fails(tmp_path, monkeypatch):
    with pytest.raises(array.ArrayError, match="no DRC count"):
        drawn(["DRCCOUNT three", "DRCRULE 2 Metal2 spacing < 0.14um (met2.2)"], tmp_path, monkeypatch)


def test_drc_count_without_rules_fails(tmp_path, monkeypatch):
    with pytest.raises(array.ArrayError, match="counted 4 DRC errors and listed 0 rules"):
        drawn(["DRCCOUNT 4"], tmp_path, monkeypatch)


def test_drc_zero_count_with_rules_fails(tmp_path, monkeypatch):
    with pytest.raises(array.ArrayError, match="counted 0 DRC errors and listed 1 rules"):
        drawn(["DRCCOUNT 0", "DRCRULE 2 Metal2 spacing < 0.14um (met2.2)"], tmp_path, monkeypatch)


def test_drc_garbled_rule_line_fails(tmp_path, monkeypatch):
    with pytest.raises(array.ArrayError, match="unreadable DRC line"):
        drawn(["DRCCOUNT 2", "DRCRULE two Metal2 spacing < 0.14um (met2.2)", "DRCRULE 1 Via2 width < 0.2um (via2.1a)"],
              tmp_path, monkeypatch)


def test_draw_without_stream_fails(tmp_path, monkeypatch):
    with pytest.raises(layout.LayoutError, match="Magic wrote no"):
        drawn(["DRCCOUNT 0"], tmp_path, monkeypatch, stream=None)


# TRACK POSITIONS
# Eight nets in a column fill the eight bit track positions; a ninth is one too many.

@pytest.mark.parametrize("nets, crowded", [(8, {}), (9, {3: 9})], ids=["eight", "nine"])
def test_crowded_columns_at_the_track_count(nets, crowded):
    grid = placement.Grid(16, 4)
    sites = dict.fromkeys(((row, column) for row in range(grid.total_rows) for column in range(grid.total_columns)),
                          placement.VSS)
    for row in range(nets):
        sites[(row + 1, 3)] = f"bp{row}"
    table = placement.Placement(8, grid, sites)
    assert array.TRACKS - 1 == 8
    assert array.crowded_columns(table) == crowded
