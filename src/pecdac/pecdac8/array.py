from dataclasses import dataclass
from pathlib import Path

from ..core import cells, layout, render
from . import TEMPLATES, placement

CELL = "pecdac8_array"
PITCH_CELL = "pecdac8_pitch"

# Rule-driven dimensions, in Magic internal units (0.005 um)
VIA1 = 52
VIA2 = 56
MET1_OVER_VIA1 = 6      # via.5a, along the line
VIA1_PAD = 64           # met2 over via1, along the track
BRIDGE_BELOW = 40       # a bridge's lower via1, under the plate below its y-gap
BRIDGE_ABOVE = 130      # its upper via1, under the plate above, clear of that row's via2 pads
STRIP_GAP = 28          # met2.2
CAPM_TO_VIA2 = 20       # capm.8, from the via2 contact area
MET3_OVER_VIA2 = 5      # met3.4
MET2_OVER_VIA2 = 9      # via2.4a, along the track
TRACK_WIDTH = 40
TRACK_PITCH = 80
TRACKS = 9              # the bit nets of a side and vss; one track position each under the plate
VIA4 = 236
MET5_OVER_VIA4 = 24     # met5.3
ROW_STRAP = 320         # met5 over each active row, at its least width (met5.1)
DUMMY_TIE = 80          # met4 from a dummy's top contact to its bottom-plate strap
VSS_LINE = 60           # met1 from a dummy's pad to the guard ring
RING_GAP = 100
RING = 120              # p+ tap and met1 width of the guard ring
CONTACT = 34            # licon and mcon strips of the ring
LI = 80
BUS_GAP = 160
BUS = 120               # met3 bus of one bit net below the ring
BUS_PITCH = 200
PIN = 56


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """The generator's cap_mim_m3_1 unit, every box relative to the centre of its capm."""
    side: float
    cell: str
    fixed: tuple            # FIXED_BBOX, which Magic's box places
    capm: tuple
    met3: tuple
    top: tuple              # met4 over the top contact
    bottom_strap: tuple     # met4 tied to the bottom plate by the generator's via3


def unit_from_geometry(side, geo):
    capm = geo.metal["capm"]
    centre_x, centre_y = (capm[0] + capm[2]) // 2, (capm[1] + capm[3]) // 2
    if (capm[0] + capm[2]) % 2 or (capm[1] + capm[3]) % 2:
        raise ArrayError(f"{geo.cell}: the capm centre is off the internal grid")

    def relative(box):
        return box[0] - centre_x, box[1] - centre_y, box[2] - centre_x, box[3] - centre_y

    return Unit(side, geo.cell, relative(geo.fixed), relative(capm),
                relative(geo.metal["met3"]), relative(geo.metal["top"]), relative(geo.metal["bottom_strap"]))


def probe_unit(side, folder):
    device = cells.Device("unit", "cap_mim_m3_1", side, side, "top", "", "bottom")
    cell = cells.Cell("probe", (), (device,))
    return unit_from_geometry(side, layout.probe(cell, folder)["unit"])


@dataclass(frozen=True)
class Frame:
    """Positions that every site shares, relative to its capm centre."""
    pitch_x: int
    pitch_y: int
    via_y: tuple            # via2 contact area of the tab
    tab: tuple              # met3 added under the plate
    tracks: tuple           # x of each track position
    vss_track: int          # an outer position: the dummies' pads and the vss line of the y-gap shields


def frame(unit, pitch_x, pitch_y):
    via_top = unit.capm[1] - CAPM_TO_VIA2
    via_y = (via_top - VIA2, via_top)
    tab = (unit.met3[0], via_y[0] - MET3_OVER_VIA2, unit.met3[2], unit.met3[1])

    middle = (unit.met3[0] + unit.met3[2]) // 2
    tracks = tuple(middle + TRACK_PITCH * (k - TRACKS // 2) for k in range(TRACKS))
    reach = VIA2 // 2 + MET3_OVER_VIA2
    if tracks[0] - reach < unit.met3[0] or tracks[-1] + reach > unit.met3[2]:
        raise ArrayError(f"a {unit.side} um unit is too narrow for {TRACKS} track positions")

    vss_track = 0
    if min(unit.top[2] - unit.top[0], unit.top[3] - unit.top[1]) < VIA4:
        raise ArrayError(f"the top contact of a {unit.side} um unit is too small for a via4")
    if pitch_y < 2 * ROW_STRAP:
        raise ArrayError(f"a pitch_y of {pitch_y * layout.UNIT:g} um leaves no room between the met5 row straps")
    return Frame(pitch_x, pitch_y, via_y, tab, tracks, vss_track)


def track_order(frame):
    """Bit track positions, nearest the middle of the plate first, where the top-plate stubs in the x-gaps on
    either side couple least to a track."""
    middle = (frame.tracks[0] + frame.tracks[-1]) / 2
    free = [k for k in range(TRACKS) if k != frame.vss_track]
    return sorted(free, key=lambda k: (abs(frame.tracks[k] - middle), k))


def crowded_columns(table):
    """Active columns that hold more nets than a plate has free track positions, as {column: nets}."""
    free = TRACKS - 1
    crowded = {}
    for side in placement.PREFIXES:
        for column in half_columns(table.grid, side):
            present = {table.sites[(row, column)] for row in range(table.grid.total_rows)} - {placement.VSS}
            if len(present) > free:
                crowded[column] = len(present)
    return crowded


def track_positions(table, frame):
    """Track position of each net in each active column, {(column, net): position}. The nets with the fewest
    units, whose tracks are longest for each unit, take the middle positions."""
    order = track_order(frame)
    positions = {}
    for side in placement.PREFIXES:
        rank = {net: index for index, net in enumerate(reversed(table.nets(side)))}
        for column in half_columns(table.grid, side):
            present = {table.sites[(row, column)] for row in range(table.grid.total_rows)} - {placement.VSS}
            strangers = sorted(present - set(rank))
            if strangers:
                raise ArrayError(f"column {column} of the {side} half holds {', '.join(strangers)}")
            present = sorted(present, key=rank.get)
            if len(present) > len(order):
                raise ArrayError(f"column {column} holds {len(present)} nets, more than its {len(order)} track "
                                 "positions")
            for net, k in zip(present, order):
                positions[(column, net)] = k
    return positions


@dataclass
class Plan:
    instances: list         # (name, x, y) of each site's box
    shapes: list            # layout.Shape
    labels: list            # (net, layer, box)


def plan(table, unit, pitch_x, pitch_y):
    grid = table.grid
    fr = frame(unit, pitch_x, pitch_y)
    positions = track_positions(table, fr)
    shapes, labels, instances = [], [], []

    def add(layer, x0, y0, x1, y1):
        shapes.append(layout.Shape(layer, (x0, y0, x1, y1)))

    def centre(row, column):
        return column * pitch_x, row * pitch_y

    def via1(x, y):
        add("metal2", x - VIA1 // 2, y - VIA1_PAD // 2, x + VIA1 // 2, y + VIA1_PAD // 2)
        add("via", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)

    def gaps():
        """Each y-gap between two rows of plates, from the plate top below to the tab bottom above."""
        return [(row, row * pitch_y + unit.met3[3], (row + 1) * pitch_y + fr.tab[1])
                for row in range(grid.total_rows - 1)]

    def track(x, low, high, column, net):
        """A bit track on met2 under the plates, which dives to a met1 bridge under each y-gap it crosses. The
        bridge rises under the via2 of a unit of its own net above the gap, else clear of that row's pads."""
        start = low
        for row, bottom_edge, top_edge in gaps():
            if not low < bottom_edge < top_edge < high:
                continue
            below = bottom_edge - BRIDGE_BELOW
            if table.sites[(row + 1, column)] == net:
                above = (row + 1) * pitch_y + via_centre
            else:
                above = top_edge + BRIDGE_ABOVE
            add("metal2", x - TRACK_WIDTH // 2, start, x + TRACK_WIDTH // 2, below)
            add("metal1", x - VIA1 // 2, below - VIA1 // 2 - MET1_OVER_VIA1, x + VIA1 // 2,
                above + VIA1 // 2 + MET1_OVER_VIA1)
            via1(x, below)
            via1(x, above)
            start = above
        add("metal2", x - TRACK_WIDTH // 2, start, x + TRACK_WIDTH // 2, high)

    def via2(x, y):
        add("metal2", x - VIA2 // 2, y - VIA2 // 2 - MET2_OVER_VIA2, x + VIA2 // 2, y + VIA2 // 2 + MET2_OVER_VIA2)
        add("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    via_centre = (fr.via_y[0] + fr.via_y[1]) // 2
    last_row, last_column = grid.total_rows - 1, grid.total_columns - 1
    ring = (-RING_GAP + fr.tab[0], -RING_GAP + fr.tab[1],
            last_column * pitch_x + unit.met3[2] + RING_GAP, last_row * pitch_y + unit.met3[3] + RING_GAP)

    # SITES
    for (row, column), net in table.sites.items():
        x, y = centre(row, column)
        instances.append((f"c{row}_{column}", x + unit.fixed[0], y + unit.fixed[1]))
        add("metal3", x + fr.tab[0], y + fr.tab[1], x + fr.tab[2], y + fr.tab[3])
        if net == placement.VSS:
            track_x = x + fr.tracks[fr.vss_track]
            via2(track_x, y + via_centre)
            add("via", track_x - VIA1 // 2, y + via_centre - VIA1 // 2, track_x + VIA1 // 2,
                y + via_centre + VIA1 // 2)
            add("metal4", x + unit.top[2] - DUMMY_TIE // 4, y - DUMMY_TIE // 2,
                x + unit.bottom_strap[0] + DUMMY_TIE // 4, y + DUMMY_TIE // 2)
        else:
            via2(x + fr.tracks[positions[(column, net)]], y + via_centre)

    # DUMMY TIES TO THE RING
    for column in range(grid.total_columns):
        x = column * pitch_x + fr.tracks[fr.vss_track]
        if column in (0, grid.middle, last_column):
            add("metal1", x - VSS_LINE // 2, ring[1] - RING // 2, x + VSS_LINE // 2, ring[3] + RING // 2)
        else:
            add("metal1", x - VSS_LINE // 2, ring[1] - RING // 2, x + VSS_LINE // 2,
                via_centre + VIA1 // 2 + MET1_OVER_VIA1)
            top = last_row * pitch_y + via_centre
            add("metal1", x - VSS_LINE // 2, top - VIA1 // 2 - MET1_OVER_VIA1, x + VSS_LINE // 2, ring[3] + RING // 2)

    # GUARD RING
    outer = (ring[0] - RING, ring[1] - RING, ring[2] + RING, ring[3] + RING)
    sides = ((outer[0], outer[1], ring[0], outer[3]), (ring[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], ring[1]), (outer[0], ring[3], outer[2], outer[3]))
    for x0, y0, x1, y1 in sides:
        add("psd", x0, y0, x1, y1)
        add("metal1", x0, y0, x1, y1)
        inset_x = (x1 - x0 - LI) // 2 if x1 - x0 == RING else 0
        inset_y = (y1 - y0 - LI) // 2 if y1 - y0 == RING else 0
        add("li", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y)
        inset_x = (x1 - x0 - CONTACT) // 2 if x1 - x0 == RING else RING
        inset_y = (y1 - y0 - CONTACT) // 2 if y1 - y0 == RING else RING
        add("psc", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y)
        add("mcon", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y)
    labels.append((placement.VSS, "metal1", (outer[0], outer[1], outer[0] + RING, outer[1] + RING)))

    # BIT BUSES AND TRACKS
    bus_y = {}
    for side in placement.PREFIXES:
        for index, net in enumerate(table.nets(side)):
            bus_y[net] = outer[1] - BUS_GAP - BUS // 2 - index * BUS_PITCH
    bottom = min(bus_y.values()) - BUS // 2 - BUS_GAP
    for side in placement.PREFIXES:
        columns = half_columns(grid, side)
        names = table.nets(side)
        span = (columns[0] * pitch_x + fr.tracks[0] - VIA2, columns[-1] * pitch_x + fr.tracks[-1] + VIA2)
        drops = {}
        for index, net in enumerate(names):
            y = bus_y[net]
            add("metal3", span[0], y - BUS // 2, span[1], y + BUS // 2)
            for column in columns:
                rows = [row for row in range(grid.total_rows) if table.sites[(row, column)] == net]
                if not rows:
                    continue
                x = column * pitch_x + fr.tracks[positions[(column, net)]]
                track(x, y, max(rows) * pitch_y + via_centre, column, net)
                via2(x, y)

            # PIN DROP
            # Below its bus a net's drop takes its own track position in the column, or a position that no
            # track or other drop of the column uses.
            column = pin_column(columns, index, len(names), side)
            if (column, net) in positions:
                k = positions[(column, net)]
            else:
                used = {k for (other, _), k in positions.items() if other == column} | drops.get(column, set())
                free = [k for k in range(TRACKS) if k not in used and k != fr.vss_track]
                if not free:
                    raise ArrayError(f"column {column} has no free track position for the pin of {net}")
                k = free[0] if side == "p" else free[-1]
            drops.setdefault(column, set()).add(k)
            x = column * pitch_x + fr.tracks[k]
            via2(x, y)
            add("metal2", x - TRACK_WIDTH // 2, bottom, x + TRACK_WIDTH // 2, y)
            labels.append((net, "metal2", (x - TRACK_WIDTH // 2, bottom, x + TRACK_WIDTH // 2, bottom + PIN)))

    # Y-GAP SHIELDS
    # The fringe of the top plates reaches a track in each y-gap, so a bit with long tracks for each unit gained
    # weight. A vss met2 strip covers every y-gap of every active column above the met1 bridges, and a vss track
    # on the outer position joins the strips to the ring's pads.
    for side in placement.PREFIXES:
        for column in half_columns(grid, side):
            x = column * pitch_x
            left, right = x + fr.tracks[fr.vss_track] - TRACK_WIDTH // 2, x + fr.tracks[-1] + TRACK_WIDTH // 2
            for _, bottom_edge, top_edge in gaps():
                pads_above = top_edge - fr.tab[1] + via_centre - VIA2 // 2 - MET2_OVER_VIA2
                add("metal2", left, bottom_edge - BRIDGE_BELOW + VIA1_PAD // 2 + STRIP_GAP, right,
                    pads_above - STRIP_GAP)
            add("metal2", left, via_centre, left + TRACK_WIDTH, last_row * pitch_y + via_centre)

    # TOP PLATES
    # Each unit's top contact reaches left on met4 to a via4 in the x-gap, where no track runs, and each active
    # row joins its via4s on met5, over the plates. A met4 strap down each column instead crossed the y-gaps
    # above the tracks and coupled every bit to the top plate by the length of its tracks. Dummies get the same
    # met4 stub without the via4, so every active unit sees the same neighbours.
    stub = (unit.capm[0] - VIA4, -VIA4 // 2, unit.top[0] + VIA4 // 4, VIA4 // 2)
    for (row, column), net in table.sites.items():
        x, y = centre(row, column)
        add("metal4", x + stub[0], y + stub[1], x + stub[2], y + stub[3])
        if net != placement.VSS:
            add("via4", x + stub[0], y + stub[1], x + stub[0] + VIA4, y + stub[3])
    for side, name in (("p", "vtopp"), ("n", "vtopn")):
        columns = half_columns(grid, side)
        spine = 0 if side == "p" else last_column
        x0, x1 = sorted((spine * pitch_x, columns[-1 if side == "p" else 0] * pitch_x))
        for row in range(1, grid.rows + 1):
            y = row * pitch_y
            add("metal5", x0 + min(stub[0] - MET5_OVER_VIA4, -ROW_STRAP // 2), y - ROW_STRAP // 2, x1 + ROW_STRAP // 2,
                y + ROW_STRAP // 2)
        x = spine * pitch_x
        add("metal5", x - ROW_STRAP // 2, bottom, x + ROW_STRAP // 2, grid.rows * pitch_y + ROW_STRAP // 2)
        labels.append((name, "metal5", (x - ROW_STRAP // 2, bottom, x + ROW_STRAP // 2, bottom + ROW_STRAP)))

    return Plan(instances, shapes, labels)


def half_columns(grid, side):
    first = 1 if side == "p" else grid.middle + 1
    return list(range(first, first + grid.half_columns))


def pin_column(columns, index, count, side):
    """Column of a net's pin drop: the P side's nets spread from left to right in bit order, the N side mirrored.
    A half with fewer columns than nets puts several drops in one column."""
    if count == 1:
        step = 0
    else:
        step = round(index * (len(columns) - 1) / (count - 1))
    return columns[step] if side == "p" else columns[-1 - step]


def ports(bits):
    names = ["vtopp", "vtopn"]
    for side in placement.PREFIXES:
        names += placement.nets(bits, side)
    return tuple(names + [placement.VSS])


def schematic(table, side, name):
    """One cap_mim_m3_1 for every site, top plate first; dummies have both plates on vss."""
    devices = []
    for (row, column), net in table.sites.items():
        if net == placement.VSS:
            top = placement.VSS
        else:
            top = "vtopp" if placement.side_of(net) == "p" else "vtopn"
        devices.append(cells.Device(f"c{row}_{column}", "cap_mim_m3_1", side, side, top, "", net))
    return cells.Cell(name, ports(table.bits), tuple(devices))


CONTACTS = ("psc", "mcon", "via", "via2", "via4")


def internal(um, name):
    value = round(um / layout.UNIT)
    if abs(value * layout.UNIT - um) > 1e-9:
        raise ArrayError(f"{name} = {um} um is off the {layout.UNIT} um grid")
    return value


def draw(table, side, pitch_x, pitch_y, folder, gds, name=CELL, drc=False, unit=None):
    """Draws one array cell with Magic; with drc, returns Magic's full-rule error count and the count of each rule."""
    folder, gds = Path(folder), Path(gds)
    layout.clear_gds(gds)
    unit = unit or probe_unit(side, folder / "probe")
    layout_plan = plan(table, unit, internal(pitch_x, "pitch_x"), internal(pitch_y, "pitch_y"))
    first, *others = layout_plan.instances
    script = render.render(TEMPLATES, "array.tcl.j2", cell=name, side=side, first=first, others=others,
                              shapes=layout_plan.shapes, contacts=CONTACTS, labels=layout_plan.labels,
                              gds=str(gds.resolve()), drc=drc)
    out = layout.write_gds(script, folder / "draw", gds, name)
    if not drc:
        return None
    return layout.drc_counts(out, folder / "draw", ArrayError)
