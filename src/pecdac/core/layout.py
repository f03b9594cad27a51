import math
import re
import shutil
import struct
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import boundary, models, render

UNIT = 0.005  # um per Magic internal unit (magscale 1 2)

# Rule-driven dimensions, in internal units
TRACK_PITCH = 100
TRACK_WIDTH = 64
CHANNEL_GAP = 200
VIA1 = 52
VIA2 = 56
VIA3 = 64
VIA_PAD = 64
COLUMN_WIDTH = 80
COLUMN_PITCH = 160
WELL_GAP = 300          # nwells on different nets (nwell.2a, 1.27 um)
WELL_TO_NFET = 100
CAP_GAP = 400
STRAP = 120


class LayoutError(RuntimeError):
    pass


@dataclass
class Shape:
    layer: str
    box: tuple


@dataclass
class Geometry:
    """A generated device's own geometry, from its .mag file, about its origin."""
    cell: str
    fixed: tuple
    extent: tuple
    metal: dict = field(default_factory=dict)


def magic_command(script, folder, stage=None):
    """Runs Magic in batch on one Tcl script in its own folder; fails on any error line. A named stage runs in the
    folder of an earlier run, among the cells that it saved there."""
    startup = models.kit_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not startup.is_file():
        raise LayoutError(f"no Magic start-up file at {startup}")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    if stage is None:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    elif not folder.is_dir():
        raise LayoutError(f"no folder {folder} for the {stage} stage")
    name, log = ("run.tcl", "magic.txt") if stage is None else (f"{stage}.tcl", f"{stage}.txt")
    (folder / name).write_text(script)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(startup), name],
                                cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic did not finish within {error.timeout:g} s in {folder}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.match(r"\s*(Error|error while|can't|couldn't|invalid command)", line)]
    if result.returncode != 0 or bad:
        raise LayoutError(f"Magic failed in {folder}: {bad[:5] or result.returncode}")
    return result.stdout


def generator_parameters(device):
    if device.is_cap:
        return {"w": device.w, "l": device.l}
    return {"w": device.w, "l": device.l, "nf": 1, "guard": 1, "full_metal": 1,
            "topc": 1, "botc": 0, "viagl": 100}


def _merge(rects):
    """Connected groups of touching rectangles."""
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(_touch(rect, other) for other in g)]
        merged = [rect] + [r for g in joined for r in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return [_bound(g) for g in groups]


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _bound(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def read_mag(path):
    layers, fixed, layer = {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("string FIXED_BBOX"):
            fixed = tuple(int(v) for v in line.split()[2:6])
    if fixed is None:
        raise LayoutError(f"{path} has no FIXED_BBOX")
    return layers, fixed


def geometry(device, mag):
    layers, fixed = read_mag(mag)
    outline = [r for name, rects in layers.items() if name not in ("checkpaint", "properties") for r in rects]
    geo = Geometry(Path(mag).stem, fixed, _bound(outline))
    if device.is_cap:
        plates = _merge(layers.get("metal4", []))
        if len(plates) != 2:
            raise LayoutError(f"{mag}: expected two met4 plates, found {len(plates)}")
        plates.sort(key=lambda r: r[0])
        geo.metal = {"top": plates[0], "bottom_strap": plates[1], "met3": _bound(layers["metal3"]),
                     "capm": _bound(layers["mimcap"])}
        return geo
    parts = _merge(layers.get("metal1", []))
    if len(parts) != 4:
        raise LayoutError(f"{mag}: expected four met1 parts (guard, gate, two diffusions), found {len(parts)}")
    guard = min(parts, key=lambda r: r[0])
    gate = min((r for r in parts if r != guard), key=lambda r: abs(r[0] + r[2]))
    rest = sorted((r for r in parts if r not in (guard, gate)), key=lambda r: r[0])
    geo.metal = {"b": guard, "g": gate, "s": rest[0], "d": rest[1]}
    return geo


def probe(cell, folder, parameters=generator_parameters):
    """Generates every device once, with the generator parameters that parameters gives it, and reads back its
    geometry."""
    script = render.render(render.FOLDER, "probe.tcl.j2", devices=[(d, parameters(d)) for d in cell.devices])
    out = magic_command(script, folder)
    names = dict(re.findall(r"^CELLDEF (\S+) (\S+)$", out, re.M))
    missing = [d.name for d in cell.devices if d.name not in names]
    if missing:
        raise LayoutError(f"Magic made no cell for {missing}")
    return {d.name: geometry(d, folder / f"{names[d.name]}.mag") for d in cell.devices}


def _group(device):
    if device.is_cap:
        return "cap"
    return f"p_{device.b}" if device.is_pfet else "n"


def place(cell, geos):
    """Device origins: the row left to right in table order, extents bottom-aligned at y = 0."""
    order = [d for d in cell.devices if not d.is_cap]
    origins, x, previous = {}, 0, None
    for device in order:
        ext = geos[device.name].extent
        if previous is not None and _group(previous) != _group(device):
            x += WELL_GAP if previous.is_pfet and device.is_pfet else WELL_TO_NFET
        origins[device.name] = (x - ext[0], -ext[1])
        x += ext[2] - ext[0]
        previous = device
    return order, origins, x


def plan(cell, geos):
    """Every shape of the cell besides the device instances, in internal units."""
    row, origins, row_right = place(cell, geos)
    shapes, labels = [], []
    terminals = {"bottom": {}, "top": {}}
    for device in row:
        ox, oy = origins[device.name]
        for pin in "dsb":
            box = geos[device.name].metal[pin]
            terminals["bottom"].setdefault(getattr(device, pin), []).append((box[0] + ox, box[1] + oy, box[2] + ox))
        box = geos[device.name].metal["g"]
        terminals["top"].setdefault(device.g, []).append((box[0] + ox, box[3] + oy, box[2] + ox))

    top_edge = max(_shift(geos[d.name].extent, origins[d.name])[3] for d in row)
    caps = [d for d in cell.devices if d.is_cap]
    if len(caps) > 1:
        raise LayoutError(f"{cell.name} has {len(caps)} capacitors; the row takes one boost capacitor at most")
    cap_nets = [n for d in caps for n in (d.d, d.s)]
    unranked = [n for side in terminals.values() for n in side if n not in cell.order]
    unranked += [n for n in cap_nets if n not in cell.order]
    if unranked:
        raise LayoutError(f"nets missing from the channel order of {cell.name}: {sorted(set(unranked))}")
    bottom_nets = _spaced(set(terminals["bottom"]) | set(cap_nets), cell.order)
    top_nets = _spaced(set(terminals["top"]), cell.order)
    track_y = {("bottom", n): -CHANNEL_GAP - i * TRACK_PITCH for i, n in enumerate(bottom_nets)}
    track_y.update({("top", n): top_edge + CHANNEL_GAP + i * TRACK_PITCH for i, n in enumerate(top_nets)})
    track_y = {key: y for key, y in track_y.items() if not key[1].startswith("-")}
    links = [n for n in top_nets if n in bottom_nets and not n.startswith("-")]
    column_x = _columns({n: [(x0 + x1) // 2 for side in terminals.values() for x0, _, x1 in side.get(n, [])]
                         for n in links})
    spans = {key: [] for key in track_y}

    # TERMINAL DROPS
    for side, nets in terminals.items():
        for net, drops in nets.items():
            y = track_y[(side, net)]
            for x0, y0, x1 in drops:
                xc = (x0 + x1) // 2
                if side == "bottom":
                    shapes.append(Shape("metal1", (x0, y - VIA_PAD // 2, x1, y0 + 10)))
                else:
                    shapes.append(Shape("metal1", (x0, y0 - 6, x1, y + VIA_PAD // 2)))
                shapes.append(Shape("metal1", (min(x0, xc - VIA1 // 2), y - VIA_PAD // 2, max(x1, xc + VIA1 // 2), y + VIA_PAD // 2)))
                shapes.append(Shape("via1", (xc - VIA1 // 2, y - VIA1 // 2, xc + VIA1 // 2, y + VIA1 // 2)))
                spans[(side, net)] += [xc - VIA_PAD, xc + VIA_PAD]

    # LINK COLUMNS
    for net, x in column_x.items():
        y0, y1 = track_y[("bottom", net)], track_y[("top", net)]
        shapes.append(Shape("metal3", (x - COLUMN_WIDTH // 2, y0 - COLUMN_WIDTH // 2, x + COLUMN_WIDTH // 2, y1 + COLUMN_WIDTH // 2)))
        for side, y in (("bottom", y0), ("top", y1)):
            shapes.append(Shape("via2", (x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)))
            spans[(side, net)] += [x - COLUMN_WIDTH, x + COLUMN_WIDTH]

    # BOOST CAPACITOR
    for cap in caps:
        cap_geo = geos[cap.name]
        link_right = max([row_right] + list(column_x.values())) + COLUMN_WIDTH
        cap_origin = (link_right + CAP_GAP - cap_geo.metal["met3"][0], CHANNEL_GAP - cap_geo.metal["met3"][1])
        origins[cap.name] = cap_origin
        top_plate = _shift(cap_geo.metal["top"], cap_origin)
        plate = _shift(cap_geo.metal["met3"], cap_origin)
        y = track_y[("bottom", cap.d)]
        x = top_plate[0] + STRAP
        shapes.append(Shape("metal4", (x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, top_plate[1] + STRAP)))
        shapes.append(Shape("metal3", (x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, y + STRAP // 2)))
        shapes.append(Shape("via3", (x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)))
        shapes.append(Shape("via2", (x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)))
        spans[("bottom", cap.d)] += [x - STRAP, x + STRAP]
        y = track_y[("bottom", cap.s)]
        x = plate[2] - STRAP
        shapes.append(Shape("metal3", (x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, plate[1] + 10)))
        shapes.append(Shape("via2", (x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)))
        spans[("bottom", cap.s)] += [x - STRAP, x + STRAP]

    # TRACKS AND PORTS
    left = min(min(v) for v in spans.values() if v) - 2 * TRACK_PITCH
    for (side, net), xs in spans.items():
        y = track_y[(side, net)]
        x0 = left if net in cell.ports else min(xs)
        shapes.append(Shape("metal2", (x0, y - TRACK_WIDTH // 2, max(xs), y + TRACK_WIDTH // 2)))
        if net in cell.ports and all(label[0] != net for label in labels):
            labels.append((net, (x0, y - TRACK_WIDTH // 2, x0 + TRACK_WIDTH, y + TRACK_WIDTH // 2)))
    absent = [p for p in cell.ports if all(label[0] != p for label in labels)]
    if absent:
        raise LayoutError(f"ports with no wire: {absent}")
    return origins, shapes, labels


def _columns(drops):
    """x of each link column: the free place nearest the middle of its net's drops.

    The columns cross the device row on met3, so each one stays within its net's
    own span and the tracks it joins stay short.
    """
    placed = {}
    for net in sorted(drops, key=lambda n: (max(drops[n]) - min(drops[n]), n)):
        xs = drops[net]
        middle = (min(xs) + max(xs)) // 2
        step = 0
        while True:
            for x in (middle + step, middle - step):
                if all(abs(x - other) >= COLUMN_PITCH for other in placed.values()) and \
                        all(abs(x - drop) >= COLUMN_PITCH // 2 + VIA_PAD // 2 for drop in xs):
                    placed[net] = x
                    break
            if net in placed:
                break
            step += 10
    return placed


def _spaced(nets, order):
    """Nets in channel order, with the empty tracks that follow a net kept."""
    present = set(nets)
    return [n for n in order if n in present or (n.startswith("-") and n[1:] in present)]


def _shift(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


# GDS records whose data are two dates: library and structure begins
DATED = (0x0102, 0x0502)
EPOCH = struct.pack(">6H", 70, 1, 1, 0, 0, 0) * 2


def fixed_dates(data):
    """The GDS stream with every creation and modification date set to 1 Jan 1970, so that a rebuild of an
    unchanged layout gives the same bytes."""
    out, index = bytearray(), 0
    while index < len(data):
        if index + 4 > len(data):
            raise LayoutError(f"GDS stream cut off at byte {index}")
        size, kind = struct.unpack(">HH", data[index:index + 4])
        if size < 4 or index + size > len(data):
            raise LayoutError(f"GDS record of {size} bytes at byte {index} does not fit the stream")
        record = data[index:index + size]
        if kind in DATED:
            if size != 4 + len(EPOCH):
                raise LayoutError(f"GDS date record of {size} bytes at byte {index}")
            record = record[:4] + EPOCH
        out += record
        index += size
        if kind == 0x0400:
            return bytes(out) + data[index:]
    raise LayoutError("GDS stream has no ENDLIB record")


def drc_counts(out, folder, error=LayoutError):
    """Magic's full-rule error count and the count of each rule, from a drawing run that printed DRCCOUNT and a
    DRCRULE line for each rule; error names a missing count, an unreadable rule line or the two disagreeing."""
    counts = re.findall(r"^DRCCOUNT (\d+)$", out, re.M)
    if len(counts) != 1:
        raise error(f"Magic printed no DRC count in {folder}")
    rules = {}
    for line in out.splitlines():
        if line.startswith("DRCRULE"):
            match = re.match(r"^DRCRULE (\d+) (\S.*)$", line)
            if not match:
                raise error(f"unreadable DRC line in {folder}: {line!r}")
            rules[match.group(2).strip()] = int(match.group(1))
    if bool(int(counts[0])) != bool(rules):
        raise error(f"Magic counted {counts[0]} DRC errors and listed {len(rules)} rules in {folder}")
    return int(counts[0]), rules


def clear_gds(gds):
    """Removes an old GDS, so that a failed run never leaves one behind."""
    Path(gds).unlink(missing_ok=True)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)


def outward(box):
    """A box in um on the internal grid, each edge moved outward to the nearest grid line."""
    left, bottom, right, top = (round(value / UNIT, 6) for value in box)
    return math.floor(left), math.floor(bottom), math.ceil(right), math.ceil(top)


def write_gds(script, folder, gds, cell):
    """Runs a drawing script that saves cell and its subcells and writes gds, then gives the cell a FIXED_BBOX
    around every shape of that stream, writes it again and stamps it with fixed dates; returns the drawing
    script's output.

    The implants that Magic grows as it writes a stream reach past the cell's paint, so the boundary is measured on
    the first stream. The second one must hold the same shapes and the boundary asked for, else it is removed.
    """
    folder, gds = Path(folder), Path(gds)
    out = magic_command(script, folder)
    if not gds.is_file():
        raise LayoutError(f"Magic wrote no {gds}")
    drawn = folder / f"{cell}.drawn.gds"
    gds.replace(drawn)
    box = outward(boundary.extent(drawn, cell))
    magic_command(render.render(render.FOLDER, "boundary.tcl.j2", cell=cell, box=box, gds=str(gds.resolve())), folder,
                  "boundary")
    if not gds.is_file():
        raise LayoutError(f"Magic wrote no {gds} with the boundary of {cell}")
    try:
        differ = boundary.same_shapes(drawn, gds, cell)
        if differ:
            raise LayoutError(f"{gds}: the stream with the boundary of {cell} differs from the drawn one on "
                              f"{', '.join(boundary.layer_name(layer) for layer in differ)}")
        stamped = boundary.read(gds, cell)
        asked = tuple(round(value * UNIT, 6) for value in box)
        found = [tuple(round(value * stamped.dbu, 6) for value in (own.left, own.bottom, own.right, own.top))
                 for own in stamped.boundaries] + ["no rectangle"] * stamped.odd
        if found != [asked]:
            raise LayoutError(f"{gds}: {cell} has the boundary {found or 'none'}, not {asked} um")
    except (LayoutError, boundary.BoundaryError):
        gds.unlink(missing_ok=True)
        raise
    gds.write_bytes(fixed_dates(gds.read_bytes()))
    return out


def draw(cell, folder, gds):
    """Probe, plan and draw one cell; writes its .mag and GDS."""
    folder = Path(folder)
    clear_gds(gds)
    geos = probe(cell, folder / "probe")
    origins, shapes, labels = plan(cell, geos)
    placements = []
    for device in cell.devices:
        geo = geos[device.name]
        ox, oy = origins[device.name]
        placements.append((device, generator_parameters(device), ox + geo.fixed[0], oy + geo.fixed[1]))
    script = render.render(render.FOLDER, "layout.tcl.j2", cell=cell, placements=placements, shapes=shapes,
                           labels=labels, gds=str(Path(gds).resolve()))
    write_gds(script, folder / "draw", gds, cell.name)
    return Path(gds)
