import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..core import boundary
from .placement import Grid, site_centre

LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "via4": (71, 44),
    "met5": (72, 20),
}
OPTIONAL = ("via4", "met5")        # an array may end its wiring at met4

# Text labels, each on the label purpose of its conductor
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
VSS = "vss"
CENTRE_TOLERANCE = 0.01     # um
ROUNDING = 1e-9             # um

# A via3 cut over capm is the top plate's contact and joins capm to met4 only; any other via3 cut joins met3 to
# met4. capm and met3 are never joined directly.
STACK = (
    ("ptap", "licon"),
    ("ntap", "licon"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via1"),
    ("via1", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3_met3"),
    ("via3_met3", "met4"),
    ("capm", "via3_capm"),
    ("via3_capm", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
)


class RingCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    text: str
    site: tuple = None
    layer: str = None

    def __str__(self):
        if self.site is not None:
            return f"site ({self.site[0]}, {self.site[1]}): {self.text}"
        if self.layer is not None:
            layer, datatype = LAYERS.get(self.layer, ("?", "?"))
            return f"layer {self.layer} {layer}/{datatype}: {self.text}"
        return self.text


@dataclass
class Report:
    cell: str
    dummy_sites: int
    units: int = 0
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def sites(self):
        return [finding.site for finding in self.findings if finding.site is not None]

    def verdict(self):
        if self.passed:
            return (f"ring check PASS: {self.cell}, {self.units} units each on its own site, {self.dummy_sites} dummy "
                    f"sites with both plates on the vss guard ring's net, inside a closed p+ tap ring")
        return f"ring check FAIL: {self.cell}, {len(self.findings)} finding{'s' if len(self.findings) != 1 else ''}"


@dataclass
class Unit:
    polygon: db.Polygon
    centre: tuple
    size: tuple
    site: tuple


# INPUT

@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    point: db.Point

    def where(self, dbu):
        return f"label {self.text} on {self.layer} at ({self.point.x * dbu:.3f}, {self.point.y * dbu:.3f}) um"


def read_layers(gds, cell_name):
    """Flat regions of every layer of the stack in the cell, its subcells flattened in, and its text labels."""
    path = Path(gds)
    layout, cell = boundary.load(path, cell_name, RingCheckError)

    # FLAT COPIES
    # Each region is filled by insert, which copies the shapes. A region made on the iterator itself reads the
    # layout lazily and comes back empty once the layout is freed on return.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))
    missing = [f"{name} {layer}/{datatype}" for name, (layer, datatype) in LAYERS.items()
               if regions[name].is_empty() and name not in OPTIONAL]
    if missing:
        raise RingCheckError(f"{path}: cell {cell_name} has no shapes on {', '.join(missing)}")

    # LABELS
    labels = []
    for name, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                labels.append(Label(text.string, name, db.Point(text.x, text.y)))
            shapes.next()
    return layout.dbu, regions, labels


def grid_of(rows, half_columns, pitch_x, pitch_y):
    for name, value in (("rows", rows), ("half_columns", half_columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RingCheckError(f"{name} must be a whole number of at least 1, not {value!r}")
    for name, value in (("pitch_x", pitch_x), ("pitch_y", pitch_y)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
            raise RingCheckError(f"{name} must be a positive length in um, not {value!r}")
    return Grid(rows, half_columns)


# UNITS AND SITES

def nearest_site(grid, centre, pitch_x, pitch_y):
    row, column = round(centre[1] / pitch_y), round(centre[0] / pitch_x)
    if 0 <= row < grid.total_rows and 0 <= column < grid.total_columns:
        return row, column
    return None


def units_of(capm, dbu, grid, pitch_x, pitch_y):
    units = []
    for polygon in capm.merged().each():
        box = polygon.bbox()
        centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
        units.append(Unit(polygon, centre, (box.width(), box.height()),
                          nearest_site(grid, centre, pitch_x, pitch_y)))
    return units


def where(unit):
    return f"capm at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f}) um"


def check_sites(grid, units, pitch_x, pitch_y):
    """Every site of the grid, active or dummy, holds exactly one capm centred on it."""
    held = {(row, column): [] for row in range(grid.total_rows) for column in range(grid.total_columns)}
    for unit in units:
        if unit.site in held:
            held[unit.site].append(unit)

    findings = []
    for site, found in held.items():
        kind = "dummy" if grid.is_dummy(*site) else "active"
        expected = site_centre(*site, pitch_x, pitch_y)
        if not found:
            findings.append(Finding(f"empty {kind} site, no capm near ({expected[0]:.3f}, {expected[1]:.3f}) um",
                                    site=site))
        elif len(found) > 1:
            findings.append(Finding(f"{len(found)} capm shapes at one {kind} site: "
                                    + "; ".join(where(unit) for unit in found), site=site))
        else:
            offset = math.dist(found[0].centre, expected)
            if offset > CENTRE_TOLERANCE + ROUNDING:
                findings.append(Finding(f"{where(found[0])} is {offset:.3f} um from the {kind} site's centre "
                                        f"({expected[0]:.3f}, {expected[1]:.3f}) um, more than "
                                        f"{CENTRE_TOLERANCE} um", site=site))
    dummies = {site: found for site, found in held.items() if grid.is_dummy(*site)}
    return dummies, findings


def check_sizes(units, dbu):
    """Every capm a rectangle of the size most of them have."""
    findings = []
    for unit in units:
        if not unit.polygon.is_box():
            findings.append(unit_finding(unit, "capm is not a rectangle"))
    counts = Counter(unit.size for unit in units).most_common()
    if len(counts) < 2:
        return findings

    def um(size):
        return f"{size[0] * dbu:.3f} x {size[1] * dbu:.3f} um"

    if counts[0][1] == counts[1][1]:
        sizes = ", ".join(f"{count} of {um(size)}" for size, count in counts)
        return findings + [Finding(f"no capm size is held by most units: {sizes}", layer="capm")]
    reference = counts[0][0]
    for unit in units:
        if unit.size != reference:
            findings.append(unit_finding(unit, f"capm is {um(unit.size)}, the other units' {um(reference)}"))
    return findings


def unit_finding(unit, text):
    if unit.site is None:
        return Finding(f"{where(unit)} off the site grid: {text}", layer="capm")
    return Finding(f"{where(unit)}: {text}", site=unit.site)


# GUARD RING

def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def find_ring(ptap, capm, units):
    """The p+ tap polygon whose net the plates must share: the closed loop around the most capm, else the largest."""
    polygons = list(ptap.merged().each())
    if not polygons:
        return None, [Finding("no p+ tap (tap AND psdm) in the cell, so no guard ring", layer="tap")]

    looped = [polygon for polygon in polygons if polygon.holes() == 1]
    if not looped:
        holes = sorted({polygon.holes() for polygon in polygons})
        largest = max(polygons, key=lambda polygon: polygon.bbox().area())
        return largest, [Finding(f"the guard ring is not closed: no p+ tap polygon has exactly one hole "
                                 f"(hole counts {holes})", layer="tap")]

    def enclosed(polygon):
        return capm.inside(hole_of(polygon)).count()

    ring = max(looped, key=lambda polygon: (enclosed(polygon), polygon.bbox().area()))
    outside = capm.merged().not_inside(hole_of(ring))
    findings = []
    for unit in units:
        if not db.Region(unit.polygon).interacting(outside).is_empty():
            findings.append(unit_finding(unit, "capm is not inside the guard ring's hole"))
    return ring, findings


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# NETS

def connectivity(cell_name, dbu, regions):
    layers = dict(regions)
    layers["ptap"] = regions["tap"] & regions["psdm"]
    layers["ntap"] = regions["tap"] - regions["psdm"]
    layers["via3_capm"] = regions["via3"] & regions["capm"]
    layers["via3_met3"] = regions["via3"] - regions["capm"]
    del layers["tap"], layers["psdm"], layers["via3"]

    l2n = db.LayoutToNetlist(cell_name, dbu)
    for name, region in layers.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def check_plates(held, layers, l2n, net):
    on_ring = {name: l2n.shapes_of_net(net, layers[name], True) for name in ("capm", "met3")}
    findings = []
    for site, found in held.items():
        for unit in found:
            top = db.Region(unit.polygon)
            if not (top - on_ring["capm"]).is_empty():
                findings.append(Finding(f"{where(unit)}: top plate (capm) is not on the guard ring's net",
                                        site=site))
            bottom = layers["met3"].overlapping(top)
            if bottom.is_empty():
                findings.append(Finding(f"{where(unit)}: no met3 bottom plate under the capm", site=site))
            elif not (bottom - on_ring["met3"]).is_empty():
                findings.append(Finding(f"{where(unit)}: bottom plate (met3) is not on the guard ring's net",
                                        site=site))
    return findings


def check_labels(labels, layers, l2n, net, dbu):
    """The ring's net is the vss port's, and no other port's."""
    findings = []
    ports = [label for label in labels if label.text == VSS]
    if not ports:
        findings.append(Finding(f"no {VSS} label, so the guard ring's net is tied to no port"))
    for label in labels:
        found = l2n.probe_net(layers[label.layer], label.point)
        if found is None:
            findings.append(Finding(f"{label.where(dbu)} touches no {label.layer} shape", layer=label.layer))
        elif label.text == VSS and found.cluster_id != net.cluster_id:
            findings.append(Finding(f"{label.where(dbu)} is not on the guard ring's net", layer=label.layer))
        elif label.text != VSS and found.cluster_id == net.cluster_id:
            findings.append(Finding(f"{label.where(dbu)} is on the guard ring's net, shorted to {VSS}",
                                    layer=label.layer))
    return findings


def check_active(units, grid, layers, l2n, net):
    """No active unit's plate on the ring's net."""
    on_ring = {name: l2n.shapes_of_net(net, layers[name], True) for name in ("capm", "met3")}
    shorted = []
    for unit in units:
        if unit.site is None or grid.is_dummy(*unit.site):
            continue
        top = db.Region(unit.polygon)
        if not (top & on_ring["capm"]).is_empty() or not (layers["met3"].overlapping(top) & on_ring["met3"]).is_empty():
            shorted.append(unit.site)
    if not shorted:
        return []
    listed = ", ".join(f"({row}, {column})" for row, column in sorted(shorted)[:8])
    more = f" and {len(shorted) - 8} more" if len(shorted) > 8 else ""
    return [Finding(f"{len(shorted)} active unit{'s' if len(shorted) != 1 else ''} with a plate on the guard "
                    f"ring's net: site{'s' if len(shorted) != 1 else ''} {listed}{more}")]


def off_grid(units):
    return [unit_finding(unit, "capm is on no site of the array") for unit in units if unit.site is None]


# CHECK

def check(gds, cell, rows, half_columns, pitch_x, pitch_y):
    grid = grid_of(rows, half_columns, pitch_x, pitch_y)
    dbu, regions, labels = read_layers(gds, cell)
    units = units_of(regions["capm"], dbu, grid, pitch_x, pitch_y)
    report = Report(cell, len(grid.dummy_sites()), len(units))

    # SITES
    held, findings = check_sites(grid, units, pitch_x, pitch_y)
    report.findings += findings
    report.findings += off_grid(units)
    report.findings += check_sizes(units, dbu)

    # GUARD RING
    l2n, layers = connectivity(cell, dbu, regions)
    tap, findings = find_ring(layers["ptap"], regions["capm"], units)
    report.findings += findings
    if tap is None:
        report.findings.append(Finding("plates not judged: there is no guard ring net"))
        return report
    net = l2n.probe_net(layers["ptap"], inner_point(tap))
    if net is None:
        raise RingCheckError(f"{gds}: no net found on the guard ring's p+ tap in {cell}")
    if l2n.shapes_of_net(net, layers["met1"], True).is_empty():
        report.findings.append(Finding("the guard ring's p+ tap does not reach met1", layer="met1"))

    # PLATES AND PORTS
    report.findings += check_plates(held, layers, l2n, net)
    report.findings += check_active(units, grid, layers, l2n, net)
    report.findings += check_labels(labels, layers, l2n, net, dbu)
    return report


def run(gds, cell, rows, half_columns, pitch_x, pitch_y):
    report = check(gds, cell, rows, half_columns, pitch_x, pitch_y)
    for finding in report.findings:
        print(f"FAIL {finding}")
    print(report.verdict())
    return 0 if report.passed else 1
