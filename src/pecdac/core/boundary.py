from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)
EDGES = ("left", "bottom", "right", "top")

# sky130 names of the layers that the drawn cells use, for the messages
NAMES = {
    (64, 18): "dnwell", (64, 20): "nwell", (64, 5): "nwell.label", (64, 16): "nwell.pin",
    (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon1",
    (67, 20): "li1", (67, 44): "mcon", (67, 5): "li1.label", (67, 16): "li1.pin",
    (68, 20): "met1", (68, 44): "via", (68, 5): "met1.label", (68, 16): "met1.pin",
    (69, 20): "met2", (69, 44): "via2", (69, 5): "met2.label", (69, 16): "met2.pin",
    (70, 20): "met3", (70, 44): "via3", (70, 5): "met3.label", (70, 16): "met3.pin",
    (71, 20): "met4", (71, 44): "via4", (71, 5): "met4.label", (71, 16): "met4.pin",
    (72, 20): "met5", (72, 5): "met5.label", (72, 16): "met5.pin",
    (75, 20): "hvi", (78, 44): "hvtp", (89, 44): "capm", (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc",
    (97, 44): "cap2m", (125, 44): "lvtn", BOUNDARY: "prBoundary",
}


class BoundaryError(ValueError):
    pass


def layer_name(layer):
    name = NAMES.get(layer)
    return f"{name} {layer[0]}/{layer[1]}" if name else f"{layer[0]}/{layer[1]}"


@dataclass
class Drawn:
    """A cell as its GDS holds it: the boxes of its own boundary shapes and the extent of each layer, its subcells
    flattened in, in database units."""
    dbu: float
    boundaries: list
    extents: dict
    odd: int = 0            # own boundary shapes that are no rectangle


def load(gds, cell_name, error=BoundaryError):
    """The layout of a GDS and its cell of that name; a missing or unreadable stream or cell raises error."""
    path = Path(gds)
    if not path.is_file():
        raise error(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} is not a readable GDS: {' '.join(str(problem).split())}") from problem
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise error(f"{path} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def read(gds, cell_name):
    layout, cell = load(gds, cell_name)
    drawn = Drawn(layout.dbu, [], {})
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if layer != BOUNDARY:
            extent = cell.bbox(index)
        else:
            # OWN BOUNDARY AND THE SUBCELLS' ONES
            extent = db.Box()
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    extent += shape.bbox()
                elif shape.polygon.is_box():
                    drawn.boundaries.append(shape.bbox())
                else:
                    drawn.odd += 1
            shapes = cell.begin_shapes_rec(index)
            shapes.min_depth = 1
            while not shapes.at_end():
                extent += shapes.shape().bbox().transformed(shapes.trans())
                shapes.next()
        if not extent.empty():
            drawn.extents[layer] = extent
    return drawn


def extent(gds, cell_name):
    """The box around every shape of the cell but its own boundary, in um: left, bottom, right, top."""
    drawn = read(gds, cell_name)
    if not drawn.extents:
        raise BoundaryError(f"{gds}: {cell_name} has no shapes")
    box = db.Box()
    for each in drawn.extents.values():
        box += each
    return tuple(round(value * drawn.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


@dataclass(frozen=True)
class Overhang:
    layer: tuple
    edge: str
    amount: int             # database units


@dataclass
class Result:
    cell: str
    dbu: float
    boundary: db.Box = None
    overhangs: list = field(default_factory=list)
    problem: str = None
    layers: int = 0

    @property
    def passed(self):
        return self.problem is None and not self.overhangs

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def verdict(self):
        if self.problem:
            return f"boundary check FAIL: {self.cell} {self.problem}"
        box = self.boundary
        where = f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"
        if self.passed:
            return f"boundary check PASS: {self.cell}, every shape on {self.layers} layers inside its boundary {where}"
        worst = self.overhangs[0]
        more = len({overhang.layer for overhang in self.overhangs} - {worst.layer})
        line = (f"boundary check FAIL: {self.cell}, {layer_name(worst.layer)} sticks out {self.um(worst.amount)} um "
                f"past the {worst.edge} edge of its boundary {where}")
        if more:
            line += f", and {more} more layer{'s' if more != 1 else ''} stick{'' if more != 1 else 's'} out"
        return line


def overhangs(boundary, extents):
    """Each layer's overhang past each edge of the boundary, largest first."""
    found = []
    for layer, box in extents.items():
        amounts = (boundary.left - box.left, boundary.bottom - box.bottom, box.right - boundary.right,
                   box.top - boundary.top)
        found += [Overhang(layer, edge, amount) for edge, amount in zip(EDGES, amounts) if amount > 0]
    return sorted(found, key=lambda overhang: (-overhang.amount, overhang.layer, EDGES.index(overhang.edge)))


def check(gds, cell_name):
    """The cell's own boundary on 235/4 against every shape of every layer, its subcells flattened in."""
    drawn = read(gds, cell_name)
    result = Result(cell_name, drawn.dbu, layers=len(drawn.extents))
    count = len(drawn.boundaries) + drawn.odd
    if count == 0:
        subcells = " (only its subcells have one)" if BOUNDARY in drawn.extents else ""
        result.problem = f"has no boundary of its own on {layer_name(BOUNDARY)}{subcells}"
    elif count > 1:
        result.problem = f"has {count} boundary shapes of its own on {layer_name(BOUNDARY)}, not one"
    elif drawn.odd:
        result.problem = f"has a boundary on {layer_name(BOUNDARY)} that is no rectangle"
    elif not set(drawn.extents) - {BOUNDARY}:
        result.problem = "has no shapes inside its boundary"
    if result.problem:
        return result
    result.boundary = drawn.boundaries[0]
    result.overhangs = overhangs(result.boundary, drawn.extents)
    return result


def same_shapes(first, second, cell_name):
    """Layers on which two streams of the cell differ, their own boundaries left out: the shapes, flattened, and the
    labels."""
    regions, labels = [], []
    for gds in (first, second):
        layout, cell = load(gds, cell_name)
        regions.append({})
        labels.append({})
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer = (info.layer, info.datatype)

            # FLAT COPIES
            # insert copies the shapes; a region made on the iterator itself reads the layout lazily.
            shapes = cell.begin_shapes_rec(index)
            if layer == BOUNDARY:
                shapes.min_depth = 1
            regions[-1][layer] = db.Region()
            regions[-1][layer].insert(shapes)
            texts = cell.begin_shapes_rec(index)
            texts.shape_flags = db.Shapes.STexts
            found = []
            while not texts.at_end():
                text = texts.shape().text.transformed(texts.trans())
                found.append((text.string, text.x, text.y))
                texts.next()
            labels[-1][layer] = sorted(found)

    differ = []
    for layer in sorted(set(regions[0]) | set(regions[1])):
        one, other = regions[0].get(layer, db.Region()), regions[1].get(layer, db.Region())
        if not (one ^ other).is_empty() or labels[0].get(layer, []) != labels[1].get(layer, []):
            differ.append(layer)
    return differ
