from dataclasses import dataclass, field
from pathlib import Path

from ..core import boundary, layout
from ..core import render as templates
from . import TEMPLATES, array, block

UNIT = layout.UNIT

# Rule-driven dimensions, in internal units (0.005 um)
VIAS = {1: (layout.VIA1, "metal1", "metal2", "via"), 2: (layout.VIA2, "metal2", "metal3", "via2"),
        3: (layout.VIA3, "metal3", "metal4", "via3")}
PAD = {1: 6, 2: 10, 3: 12}   # metal beyond Magic's via of each kind on every side: the largest enclosure rule
HALF = {kind: size // 2 + PAD[kind] for kind, (size, *_) in VIAS.items()}
VIA_STEP = 120          # from a gate jog's via1 to the via2 onto its input column
RAIL = 64               # met2 rail of VDD or VSS
REF_RAIL = 160          # met2 rail of VREFP or VREFN, 0.8 um
RAIL_GAP = 60           # met2 between rails, 0.3 um
COLUMN = 80             # met3 column, 0.4 um
TAP_RING = 120          # tap ring width, 0.6 um
LI = array.LI
CONTACT = array.CONTACT
WELL_OVER_TAP = 40      # nwell beyond the n-tap ring
RING_GAP = 100          # from a device's extent to a ring
JOG = 60                # gate jog beyond a device's extent
JOG_WIDTH = 52
GATE_X = -300           # input column from the slice's centre, 1.5 um
OUT_X = 160             # output column from the slice's centre, 0.8 um
ROW_GAP = 160           # between one row's lowest shape and the next row's n-well
BUS = 80                # met4 code line, 0.4 um
BUS_PITCH = 200
BUS_GAP = 200
STRAP = 120             # met3 straps of VDD and VSS at the cell's ends
STRAP_PITCH = 260


@dataclass
class Paint:
    shapes: list = field(default_factory=list)      # layout.Shape
    labels: list = field(default_factory=list)      # (net, layer, box)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append(layout.Shape(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def via(self, kind, x, y):
        """A via of kind 1, 2 or 3 centred at (x, y) with a pad of both metals."""
        size, below, above, cut = VIAS[kind]
        half = HALF[kind]
        self.add(below, x - half, y - half, x + half, y + half)
        self.add(above, x - half, y - half, x + half, y + half)
        self.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def ring(self, box, diff, contact):
        """A tap ring of width TAP_RING around box (the ring's inner edge), with li all round and met1 on its left
        and right sides only, so that met1 may cross the top and bottom sides."""
        x0, y0, x1, y1 = box
        outer = (x0 - TAP_RING, y0 - TAP_RING, x1 + TAP_RING, y1 + TAP_RING)
        sides = {"left": (outer[0], outer[1], x0, outer[3]), "right": (x1, outer[1], outer[2], outer[3]),
                 "bottom": (outer[0], outer[1], outer[2], y0), "top": (outer[0], y1, outer[2], outer[3])}
        for name, (a, b, c, d) in sides.items():
            self.add(diff, a, b, c, d)
            vertical = name in ("left", "right")
            inset_x = (c - a - LI) // 2 if vertical else 0
            inset_y = 0 if vertical else (d - b - LI) // 2
            self.add("li", a + inset_x, b + inset_y, c - inset_x, d - inset_y)
            inset_x = (c - a - CONTACT) // 2 if vertical else TAP_RING
            inset_y = TAP_RING if vertical else (d - b - CONTACT) // 2
            self.add(contact, a + inset_x, b + inset_y, c - inset_x, d - inset_y)
            if vertical:
                self.add("mcon", a + inset_x, b + inset_y, c - inset_x, d - inset_y)
                self.add("metal1", a, b, c, d)
        return outer


# DEVICE GENERATION
def pfet_parameters(device):
    """Gate contact on top, away from the channel below the pfets."""
    return layout.generator_parameters(device)


def nfet_parameters(device):
    """Gate contact at the bottom, away from the channel above the nfets."""
    return {**layout.generator_parameters(device), "topc": 0, "botc": 1}


def slice_parameters(device):
    return pfet_parameters(device) if device.is_pfet else nfet_parameters(device)


@dataclass
class DrivePlan:
    placements: list        # (device, parameters, x, y) of each generator cell's box
    paint: Paint
    outputs: dict           # net: (x, y) of the top end of each output and tie column
    rails: dict             # net: [(y, width)] of each met2 rail
    straps: dict            # net: [x] of each met3 strap
    buses: dict             # net: (y, x0, x1) of each code line
    top: int
    bottom: int
    left: int
    right: int


def _shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


ROW_RAILS = {0: ("vdd", "vrefp", "out", "vrefn", "vss")}
DRIVER_RAILS = ("vdd", "out", "vss")


def slice_centres(slices, pin_x):
    """x of each slice: row 0's outputs on the array's pins, each lower row's outputs on the inputs above."""
    centre = {}
    for s in sorted(slices, key=lambda s: s.row):
        if s.row == 0:
            centre[s] = pin_x[s.output] - OUT_X
        else:
            above = [o for o in slices if o.row == s.row - 1 and o.input == s.output]
            if len(above) != 1:
                raise layout.LayoutError(f"{s.output} drives {len(above)} inverters in the row above")
            centre[s] = centre[above[0]] + GATE_X - OUT_X
    return centre


def plan_drive(slices, geos, pin_x, ties, codes, outside=None):
    """pecdac8_drive holds one slice for every inverter: its pfet above its nfet, both drawn by the kit's generator
    in their own tap rings. The pfets of a row sit in one n-well inside an n-tap ring on VDD; below them a channel
    of met2 rails takes the sources and bodies, and the two drains meet there on met1. The output rises on met3 to
    the top of the row, and the input comes up on met3 from below to both gates. A p+ ring on VSS closes round all
    rows, and the code lines run on met4 below it.

    Places every slice and draws its wiring. pin_x gives the x of the array pin that each row-0 output meets,
    ties the x of each column that joins a dummy unit's pin to VREFN, codes the code nets from the top bit down.
    The straps at the ends keep outside (left, right), the array's boundary, with a cell gap."""
    paint = Paint()
    placements = []
    centre = slice_centres(slices, pin_x)
    lowest = {}
    for s in slices:
        lowest[s.side] = max(lowest.get(s.side, 0), s.row)

    rail_y, columns, spans = {}, [], []
    top = 0
    for row in sorted({s.row for s in slices}):
        members = [s for s in slices if s.row == row]
        xs = [centre[s] for s in members]

        # PFETS IN THEIR N-WELL RING
        height = max(geos[s.pfet.name].extent[3] - geos[s.pfet.name].extent[1] for s in members)
        jog_top = height + JOG + JOG_WIDTH + HALF[1]
        ring_inner = (min(xs) + GATE_X - HALF[2] - RING_GAP, -RING_GAP,
                      max(xs) + OUT_X + HALF[2] + RING_GAP, jog_top + RING_GAP)
        dy = top - (ring_inner[3] + TAP_RING + WELL_OVER_TAP)
        ring = _shift(ring_inner, 0, dy)
        ring_outer = paint.ring(ring, "nsd", "nsc")
        well = (ring_outer[0] - WELL_OVER_TAP, ring_outer[1] - WELL_OVER_TAP, ring_outer[2] + WELL_OVER_TAP,
                ring_outer[3] + WELL_OVER_TAP)
        paint.add("nwell", *well)
        spans += [well[0], well[2]]

        # CHANNEL
        y = well[1] - RAIL_GAP
        track = {}
        for name in ROW_RAILS.get(row, DRIVER_RAILS):
            width = {"vrefp": REF_RAIL, "vrefn": REF_RAIL, "out": 2 * HALF[2]}.get(name, RAIL)
            track[name] = y - width // 2
            if name != "out":
                rail_y.setdefault(name, []).append((track[name], width))
            y -= width + RAIL_GAP
        n_top = y - RAIL_GAP
        for x0, x1 in ((ring_outer[0], ring[0]), (ring[2], ring_outer[2])):
            paint.add("metal1", x0, track["vdd"] - HALF[1], x1, ring_outer[1])
            paint.via(1, (x0 + x1) // 2, track["vdd"])

        bottom = n_top
        for s in members:
            x = centre[s]
            pg, ng = geos[s.pfet.name], geos[s.nfet.name]
            p_origin = (x, ring[1] + RING_GAP - pg.extent[1])
            n_origin = (x, n_top - ng.extent[3])
            placements.append((s.pfet, pfet_parameters(s.pfet), p_origin[0] + pg.fixed[0], p_origin[1] + pg.fixed[1]))
            placements.append((s.nfet, nfet_parameters(s.nfet), n_origin[0] + ng.fixed[0], n_origin[1] + ng.fixed[1]))

            # DROPS: bodies and sources to their rails, the drains to each other and up to the output column
            for pin, net in (("b", s.pfet.b), ("s", s.pfet.s)):
                box = _shift(pg.metal[pin], *p_origin)
                paint.add("metal1", box[0], track[net] - HALF[1], box[2], box[1] + 10)
                paint.via(1, (box[0] + box[2]) // 2, track[net])
            for pin, net in (("b", s.nfet.b), ("s", s.nfet.s)):
                box = _shift(ng.metal[pin], *n_origin)
                paint.add("metal1", box[0], box[3] - 10, box[2], track[net] + HALF[1])
                paint.via(1, (box[0] + box[2]) // 2, track[net])
            pdrain, ndrain = _shift(pg.metal["d"], *p_origin), _shift(ng.metal["d"], *n_origin)
            paint.add("metal1", pdrain[0], ndrain[3] - 10, pdrain[2], pdrain[1] + 10)
            out_x, drain_x = x + OUT_X, (pdrain[0] + pdrain[2]) // 2
            paint.via(1, drain_x, track["out"])
            paint.add("metal2", drain_x, track["out"] - HALF[2], out_x, track["out"] + HALF[2])
            paint.via(2, out_x, track["out"])
            columns.append(("out", s, out_x, track["out"], top))

            # GATES: each gate contact jogs on met1 to the input column beside the slice
            gate_x = x + GATE_X
            pgate = _shift(pg.metal["g"], *p_origin)
            jy = p_origin[1] + pg.extent[3] + JOG + JOG_WIDTH // 2
            paint.add("metal1", pgate[0], pgate[1], pgate[2], jy + JOG_WIDTH // 2)
            paint.add("metal1", gate_x, jy - JOG_WIDTH // 2, pgate[2], jy + JOG_WIDTH // 2)
            paint.via(1, gate_x, jy)
            paint.add("metal2", gate_x - HALF[2], jy - VIA_STEP, gate_x + HALF[2], jy)
            paint.via(2, gate_x, jy - VIA_STEP)
            ngate = _shift(ng.metal["g"], *n_origin)
            ny = n_origin[1] + ng.extent[1] - JOG - JOG_WIDTH // 2
            paint.add("metal1", ngate[0], ny - JOG_WIDTH // 2, ngate[2], ngate[3])
            paint.add("metal1", gate_x, ny - JOG_WIDTH // 2, ngate[2], ny + JOG_WIDTH // 2)
            paint.via(1, gate_x, ny)
            paint.add("metal2", gate_x - HALF[2], ny - VIA_STEP, gate_x + HALF[2], ny)
            paint.via(2, gate_x, ny - VIA_STEP)
            columns.append(("in", s, gate_x, jy - VIA_STEP + HALF[2], None))
            bottom = min(bottom, ny - VIA_STEP - HALF[2])
        spans += [min(xs) + GATE_X - layout.VIA2, max(xs) + OUT_X + layout.VIA2]
        top = bottom - ROW_GAP
        columns = [(kind, s, x, y, top if kind == "in" and s.row == row and s.row != lowest[s.side] else end)
                   for kind, s, x, y, end in columns]

    # P+ RING ROUND ALL ROWS
    ring = (min(spans) - RING_GAP, top + ROW_GAP - RING_GAP, max(spans) + RING_GAP, RING_GAP)
    ring_outer = paint.ring(ring, "psd", "psc")
    cell_top = ring_outer[3] + RING_GAP
    for y, width in rail_y["vss"]:
        for x in ((ring_outer[0] + ring[0]) // 2, (ring[2] + ring_outer[2]) // 2):
            paint.via(1, x, y)

    # CODE LINES
    buses = {}
    y = ring_outer[1] - BUS_GAP - BUS // 2
    for net in codes:
        xs = [x for kind, s, x, _, _ in columns if kind == "in" and s.input == net]
        buses[net] = (y, min(xs) - 2 * COLUMN, max(xs) + 2 * COLUMN)
        y -= BUS_PITCH
    cell_bottom = y + BUS_PITCH - BUS // 2

    # COLUMNS
    outputs = {}
    for kind, s, x, y, end in columns:
        if kind == "out":
            end = cell_top if s.row == 0 else end
            paint.add("metal3", x - COLUMN // 2, y, x + COLUMN // 2, end)
            if s.row == 0:
                outputs[s.output] = (x, end)
        elif end is not None:
            paint.add("metal3", x - COLUMN // 2, end, x + COLUMN // 2, y)
        else:
            line = buses[s.input][0]
            paint.add("metal3", x - COLUMN // 2, line, x + COLUMN // 2, y)
            paint.via(3, x, line)
    for net, (y, x0, x1) in buses.items():
        paint.add("metal4", x0, y - BUS // 2, x1, y + BUS // 2)
        paint.labels.append((net, "metal4", (x0, y - BUS // 2, x0 + BUS, y + BUS // 2)))

    # DUMMY TIES TO VREFN
    (vrefn_y, _), = rail_y["vrefn"]
    for net, x in ties.items():
        paint.add("metal3", x - COLUMN // 2, vrefn_y, x + COLUMN // 2, cell_top)
        paint.via(2, x, vrefn_y)
        outputs[net] = (x, cell_top)

    # STRAPS AND RAILS
    left = ring_outer[0] - RING_GAP - 2 * STRAP_PITCH
    right = ring_outer[2] + RING_GAP + 2 * STRAP_PITCH
    if outside:
        reach = 3 * STRAP_PITCH // 2 + STRAP // 2 + 150
        left, right = min(left, outside[0] - reach), max(right, outside[1] + reach)
    straps = {"vss": [left + STRAP_PITCH // 2, right - STRAP_PITCH // 2],
              "vdd": [left + 3 * STRAP_PITCH // 2, right - 3 * STRAP_PITCH // 2]}
    for net, y_list in rail_y.items():
        for y, width in y_list:
            paint.add("metal2", left, y - width // 2, right, y + width // 2)
            for x in straps.get(net, []):
                paint.via(2, x, y)
        if net in ("vrefp", "vrefn"):
            y, width = y_list[0]
            paint.labels.append((net, "metal2", (left, y - width // 2, left + width, y + width // 2)))
    lowest_rail = min(y for y_list in rail_y.values() for y, _ in y_list)
    for net, xs in straps.items():
        for x in xs:
            paint.add("metal3", x - STRAP // 2, lowest_rail - STRAP, x + STRAP // 2, cell_top)
        paint.labels.append((net, "metal3", (xs[0] - STRAP // 2, cell_top - STRAP, xs[0] + STRAP // 2, cell_top)))
    for net, (x, y) in outputs.items():
        if net not in ties:
            paint.labels.append((net, "metal3", (x - COLUMN // 2, y - COLUMN, x + COLUMN // 2, y)))
    return DrivePlan(placements, paint, outputs, rail_y, straps, buses, cell_top, cell_bottom, left, right)


CONTACTS = ("nsc", "psc", "mcon", "via", "via2", "via3", "via4")


def render(cell, gds, placements=(), instances=(), shapes=(), labels=(), reads=(), drc=False):
    return templates.render(TEMPLATES, "block.tcl.j2", cell=cell, gds=str(gds), placements=placements,
                            instances=instances, shapes=shapes, labels=labels, reads=[str(r) for r in reads],
                            contacts=CONTACTS, drc=drc)


# READING THE DRAWN CELLS
LABEL_LAYERS = {(68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4", (72, 5): "metal5"}


def gds_cell(gds, cell):
    """Each port label of a drawn cell as {net: (layer, x, y)}, its boundary and its met5 boxes, in internal units."""
    lay, top = boundary.load(gds, cell, layout.LayoutError)
    scale = lay.dbu / UNIT
    pins, met5 = {}, []
    for index in lay.layer_indexes():
        info = lay.get_info(index)
        key = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text() and key in LABEL_LAYERS:
                pins.setdefault(shape.text.string, (LABEL_LAYERS[key], int(round(shape.text.x * scale)),
                                                    int(round(shape.text.y * scale))))
            elif key == (72, 20) and shape.is_box():
                b = shape.box
                met5.append(tuple(int(round(v * scale)) for v in (b.left, b.bottom, b.right, b.top)))
    drawn = boundary.read(gds, cell)
    if len(drawn.boundaries) != 1 or drawn.odd:
        raise layout.LayoutError(f"{gds}: {cell} has {len(drawn.boundaries)} rectangular boundaries and {drawn.odd} "
                                 "that are no rectangle, not one rectangle")
    own = drawn.boundaries[0]
    box = tuple(int(round(v * drawn.dbu / UNIT)) for v in (own.left, own.bottom, own.right, own.top))
    return pins, box, met5


# TOP CELL
CELL_GAP = 300          # between the boundaries of two cells, 1.5 um
LINE = 80               # met3 line in the wiring gap, 0.4 um
LINE_PITCH = 160
PIN_TRACK = 64          # the boost cell's and the gating cell's met2 tracks
SUPPLY = 160            # met4 supply lines above the array, 0.8 um
VIA4 = array.VIA4
VIA4_PAD = {4: 40, 5: 42}   # met4 and met5 beyond Magic's via4; met5 at its least width (met5.1)
TOP_LINES = ("vtopp", "vinp", "vcm", "vss", "vdd", "sen", "ren", "pdi", "vinn", "vtopn")
# Boost cells: (instance, side, in, out, en) from the top row down
BOOST = (("xsp", "p", "vinp", "vtopp", "sen"), ("xsn", "n", "vinn", "vtopn", "sen"),
         ("xrp", "p", "vcm", "vtopp", "ren"), ("xrn", "n", "vcm", "vtopn", "ren"))


def plan_top(arr, boost, ctrl, drive_plan):
    """Places the array, the drive cell under it, the four boost cells above it in two rows with a wiring gap
    between the P and N cells, and the gating cell above them; returns instances, shapes and labels."""
    paint = Paint()
    instances = []
    a_pins, a_box, a_met5 = arr
    b_pins, b_box, _ = boost
    c_pins, c_box, _ = ctrl

    # DRIVE UNDER THE ARRAY: row-0 outputs meet the array's pins through a via2 below its edge
    via_y = a_box[1] - 2 * HALF[2] - 40
    drive_dy = via_y - HALF[2] - CELL_GAP - drive_plan.top
    instances.append(("xdrive", "pecdac8_drive", 0, drive_dy, ""))
    for net, (x, y) in drive_plan.outputs.items():
        layer, px, py = a_pins[net]
        if layer != "metal2" or px != x:
            raise layout.LayoutError(f"the array's pin {net} is on {layer} at x = {px * UNIT:g} um, and the drive "
                                     f"cell's column at {x * UNIT:g} um")
        paint.add("metal2", px - 20, via_y, px + 20, py)
        paint.via(2, px, via_y)
        paint.add("metal3", x - COLUMN // 2, y + drive_dy, x + COLUMN // 2, via_y)

    # WIRING GAP ABOVE THE ARRAY, between the P straps' right end and the N straps' left end
    straps = sorted((b for b in a_met5 if b[2] - b[0] > 10 * (b[3] - b[1])), key=lambda b: (-b[3], b[0]))
    top_y = straps[0][3]
    p_strap, n_strap = sorted((b for b in straps if b[3] == top_y), key=lambda b: b[0])[:2]
    reach = VIA4 // 2 + VIA4_PAD[5]
    line_x = {}
    first, last = p_strap[2] - reach, n_strap[0] + reach
    pitch = max(LINE_PITCH, -(-(last - first) // (len(TOP_LINES) - 1) // 2) * 2)
    for index, net in enumerate(TOP_LINES):
        line_x[net] = first + index * pitch
    if line_x["vtopn"] < last:
        raise layout.LayoutError("the wiring gap above the array does not reach both top-plate straps")
    gap = (line_x["vtopp"] - LINE // 2 - CELL_GAP // 2, line_x["vtopn"] + LINE // 2 + CELL_GAP // 2)

    # SUPPLY LINES ABOVE THE ARRAY
    supply_y = {"vss": a_box[3] + CELL_GAP // 2 + SUPPLY // 2}
    supply_y["vdd"] = supply_y["vss"] + SUPPLY + LINE_PITCH
    stack_y = supply_y["vdd"] + SUPPLY // 2 + LINE_PITCH + VIA4 // 2 + VIA4_PAD[4]
    rows_bottom = stack_y + VIA4 // 2 + VIA4_PAD[4] + CELL_GAP // 2

    # BOOST CELLS: P cells mirrored, their pins on the gap's left edge; N cells with their pins on its right edge
    height = b_box[3] - b_box[1]
    pin_end = {}
    for index, (name, side, net_in, net_out, net_en) in enumerate(BOOST):
        row = 1 - index // 2
        oy = rows_bottom + row * (height + CELL_GAP) - b_box[1]
        if side == "p":
            ox = gap[0] + b_box[0]
            instances.append((name, "pecdac8_bootsw", ox, oy, "h"))
        else:
            ox = gap[1] - b_box[0]
            instances.append((name, "pecdac8_bootsw", ox, oy, ""))
        nets = {"in": net_in, "out": net_out, "en": net_en, "pd": "pdi", "vdd": "vdd", "vss": "vss"}
        for pin, net in nets.items():
            _, _, py = b_pins[pin]
            y = py + oy
            x = line_x[net]
            start = gap[0] if side == "p" else gap[1]
            paint.add("metal2", start, y - PIN_TRACK // 2, x, y + PIN_TRACK // 2)
            paint.via(2, x, y)
            pin_end.setdefault(net, []).append(y)
    rows_top = rows_bottom + 2 * height + CELL_GAP

    # GATING CELL ABOVE THE N CELLS, its pins to the left
    c_oy = rows_top + CELL_GAP - c_box[1]
    c_ox = gap[1] - c_box[0]
    instances.append(("xctrl", "pecdac8_ctrl", c_ox, c_oy, ""))
    block_top = c_oy + c_box[3] + CELL_GAP // 2
    free_above = {"sample": "vtopp", "reset": "vss", "pd": "vdd"}
    for pin in ("sen", "ren", "pdi", "vdd", "vss", "sample", "reset", "pd"):
        _, _, py = c_pins[pin]
        y = py + c_oy
        x = line_x[free_above.get(pin, pin)]
        paint.add("metal2", x, y - PIN_TRACK // 2, gap[1], y + PIN_TRACK // 2)
        paint.via(2, x, y)
        if pin in free_above:
            paint.add("metal3", x - LINE // 2, y, x + LINE // 2, block_top)
            paint.labels.append((pin, "metal3", (x - LINE // 2, block_top - LINE, x + LINE // 2, block_top)))
        else:
            pin_end.setdefault(pin, []).append(y)

    # LINES OF THE GAP
    for net in TOP_LINES:
        x = line_x[net]
        ends = pin_end[net]
        low = {"vss": supply_y["vss"], "vdd": supply_y["vdd"], "vtopp": stack_y, "vtopn": stack_y}.get(net, min(ends))
        high = block_top if net in ("vinp", "vinn", "vcm") else max(ends)
        paint.add("metal3", x - LINE // 2, low - HALF[2], x + LINE // 2, high + HALF[2])
        if net in ("vinp", "vinn", "vcm"):
            paint.labels.append((net, "metal3", (x - LINE // 2, block_top - LINE, x + LINE // 2, block_top)))

    # TOP PLATES: met3 to met5 at the line's foot, met5 down onto the top row's strap
    for net, strap in (("vtopp", p_strap), ("vtopn", n_strap)):
        x = line_x[net]
        paint.via(3, x, stack_y)
        half = VIA4 // 2
        paint.add("metal4", x - half - VIA4_PAD[4], stack_y - half - VIA4_PAD[4], x + half + VIA4_PAD[4],
                  stack_y + half + VIA4_PAD[4])
        paint.add("via4", x - half, stack_y - half, x + half, stack_y + half)
        paint.add("metal5", x - half - VIA4_PAD[5], strap[1], x + half + VIA4_PAD[5], stack_y + half + VIA4_PAD[5])
        paint.labels.append((net, "metal5", (x - half, stack_y - half, x + half, stack_y + half)))

    # SUPPLIES: the drive cell's end straps rise beside the array to the supply lines
    left_x = min(drive_plan.straps["vss"] + drive_plan.straps["vdd"])
    right_x = max(drive_plan.straps["vss"] + drive_plan.straps["vdd"])
    for net, y in supply_y.items():
        paint.add("metal4", left_x - SUPPLY, y - SUPPLY // 2, right_x + SUPPLY, y + SUPPLY // 2)
        paint.via(3, line_x[net], y)
        for x in drive_plan.straps[net]:
            paint.add("metal3", x - STRAP // 2, drive_plan.top + drive_dy - STRAP, x + STRAP // 2, y + HALF[3])
            paint.via(3, x, y)
        paint.labels.append((net, "metal4", (left_x - SUPPLY, y - SUPPLY // 2, left_x, y + SUPPLY // 2)))
    for x in drive_plan.straps["vdd"] + drive_plan.straps["vss"]:
        if not (x + STRAP // 2 + CELL_GAP // 2 <= a_box[0] or x - STRAP // 2 - CELL_GAP // 2 >= a_box[2]):
            raise layout.LayoutError(f"the drive cell's strap at {x * UNIT:g} um runs into the array")

    # THE ARRAY'S GUARD RING ON VSS: met2 from the left VSS strap to its met1
    layer, rx, ry = a_pins["vss"]
    vss_x = min(drive_plan.straps["vss"])
    paint.via(2, vss_x, ry)
    paint.add("metal2", vss_x, ry - PIN_TRACK // 2, rx, ry + PIN_TRACK // 2)
    paint.via(1, rx, ry)

    # PORTS ON THE DRIVE CELL'S RAILS AND CODE LINES
    for net in ("vrefp", "vrefn"):
        (y, width), = drive_plan.rails[net]
        x = drive_plan.left
        paint.add("metal2", x, y + drive_dy - width // 2, x + width, y + drive_dy + width // 2)
        paint.labels.append((net, "metal2", (x, y + drive_dy - width // 2, x + width, y + drive_dy + width // 2)))
    for net, (y, x0, _) in drive_plan.buses.items():
        box = (x0, y + drive_dy - BUS // 2, x0 + BUS, y + drive_dy + BUS // 2)
        paint.add("metal4", *box)
        paint.labels.append((net, "metal4", box))
    instances.insert(0, ("xarray", "pecdac8_array", 0, 0, ""))
    return instances, paint


def draw_drive(sizing, array_gds, folder, gds, drc=False):
    """Probes the slices' devices, plans pecdac8_drive under the array's pins and draws it; returns its plan and,
    with drc, Magic's full-rule counts."""
    folder = Path(folder)
    layout.clear_gds(gds)
    slices = block.drive_slices(sizing)
    cell = block.drive(sizing)
    geos = layout.probe(cell, folder / "probe", slice_parameters)
    pins, box, _ = gds_cell(array_gds, array.CELL)
    pin_x = {net: x for net, (layer, x, y) in pins.items() if layer == "metal2"}
    missing = [s.output for s in slices if s.row == 0 and s.output not in pin_x]
    if missing or "bpd" not in pin_x or "bnd" not in pin_x:
        raise layout.LayoutError(f"{array_gds} has no met2 pin for {missing or ['bpd', 'bnd']}")
    codes = [f"b{bit}" for bit in range(sizing["bits"] - 1, -1, -1)]
    plan = plan_drive(slices, geos, pin_x, {"bpd": pin_x["bpd"], "bnd": pin_x["bnd"]}, codes, (box[0], box[2]))
    script = render(block.DRIVE, Path(gds).resolve(), plan.placements, (), plan.paint.shapes, plan.paint.labels,
                    drc=drc)
    out = layout.write_gds(script, folder / "draw", gds, block.DRIVE)
    return plan, (layout.drc_counts(out, folder / "draw") if drc else None)


def draw_top(drive_plan, gds_files, folder, gds, drc=False):
    """Draws pecdac8 from the drawn cells' streams; gds_files maps each cell to its GDS."""
    arr = gds_cell(gds_files["pecdac8_array"], "pecdac8_array")
    boost = gds_cell(gds_files["pecdac8_bootsw"], "pecdac8_bootsw")
    ctrl = gds_cell(gds_files["pecdac8_ctrl"], "pecdac8_ctrl")
    instances, paint = plan_top(arr, boost, ctrl, drive_plan)
    layout.clear_gds(gds)
    script = render(block.TOP, Path(gds).resolve(), (), instances, paint.shapes, paint.labels,
                    reads=[Path(p).resolve() for p in gds_files.values()], drc=drc)
    out = layout.write_gds(script, Path(folder) / "draw", gds, block.TOP)
    return layout.drc_counts(out, Path(folder) / "draw") if drc else None


def write_lef(folder, cell, lef, pins):
    """The cell's LEF abstract, by Magic from the cell as its boundary stage saved it: the boundary as its size, each
    labelled port a pin with the class and use that pins maps it to, and every other shape hidden under
    obstructions. Magic reads each port's class and use back before it writes; a port it does not find, or one that
    reads back otherwise, fails."""
    lef = Path(lef).resolve()
    lef.unlink(missing_ok=True)
    lines = [f"load {cell}", "box values 0 0 0 0"]
    for port, (kind, use) in pins.items():
        lines += [f"port {port} class {kind}", f"port {port} use {use}",
                  f'puts "PORTKIND {port} [port {port} class] [port {port} use]"']
    lines += [f"lef write {lef} -hide", "quit -noprompt", ""]
    output = layout.magic_command("\n".join(lines), Path(folder), "lef")
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["PORTKIND"]:
            if len(words) != 4:
                raise layout.LayoutError(f"Magic found no class and use in {line!r}")
            found[words[1]] = (words[2], words[3])
    wrong = [port for port in pins if found.get(port) != tuple(pins[port])]
    if wrong:
        raise layout.LayoutError(f"Magic gave {wrong[0]} of {cell} the class and use {found.get(wrong[0])}, "
                                 f"not {tuple(pins[wrong[0]])}")
    if not lef.is_file():
        raise layout.LayoutError(f"Magic wrote no {lef}")
    return lef
