"""Schematic netlists rendered from the device tables."""

from pathlib import Path

from . import cells, templates


def write_cell(cell, folder, source, command="pecdac netlist"):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(templates.render("cell.spice.j2", cell=cell, source=source, command=command))
    return path


def write_all(design_path, folder="netlist"):
    design = cells.load_design(design_path)
    return [write_cell(cells.bootsw(design), folder, Path(design_path).as_posix())]
