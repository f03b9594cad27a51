import re
from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)
MET1 = (68, 20)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
PSDM = (94, 20)
UNIT = 0.005            # um per Magic internal unit


def write(path, cell, shapes=None, boundary=None, labels=(), subcell=None, boundaries=()):
    """A stream of one top cell, in um: shapes {layer: [(left, bottom, right, top)]}, its own boundary box, more
    polygons of its own on the boundary layer, labels [(layer, text, x, y)], and a subcell (shapes, boundary,
    (dx, dy)) placed once."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def put(target, boxes, own):
        for layer, each in boxes.items():
            for box in each:
                target.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        if own:
            target.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*own))

    put(top, shapes or {}, boundary)
    for points in boundaries:
        top.shapes(layout.layer(*BOUNDARY)).insert(db.DPolygon([db.DPoint(*point) for point in points]))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))
    if subcell:
        inner, inner_boundary, (dx, dy) = subcell
        child = layout.create_cell("unit")
        put(child, inner, inner_boundary)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return Path(path)


class Magic:
    """Stands in for layout.magic_command. The drawing writes the cell's stream to the path of its script's
    'gds write'; the boundary stage writes it again with the FIXED_BBOX of its script, through change(shapes,
    boundary) when given, and with the outlines of boundaries beside it."""

    def __init__(self, cell, shapes, subcell=None, output="", change=None, boundaries=()):
        self.cell, self.shapes, self.subcell, self.output, self.change = cell, shapes, subcell, output, change
        self.boundaries = boundaries
        self.stages = []

    def __call__(self, script, folder, stage=None):
        self.stages.append(stage)
        Path(folder).mkdir(parents=True, exist_ok=True)
        gds = re.search(r"^gds write (\S+)$", script, re.M).group(1)
        if stage is None:
            write(gds, self.cell, self.shapes, subcell=self.subcell)
            return self.output
        fixed = re.search(r'^property FIXED_BBOX "(-?\d+) (-?\d+) (-?\d+) (-?\d+)"$', script, re.M)
        boundary = tuple(round(int(value) * UNIT, 6) for value in fixed.groups())
        shapes = self.shapes
        if self.change:
            shapes, boundary = self.change(shapes, boundary)
        write(gds, self.cell, shapes, boundary, subcell=self.subcell, boundaries=self.boundaries)
        return ""
