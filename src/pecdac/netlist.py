"""Schematic netlists rendered from the device tables."""

from pathlib import Path

from . import cells, templates


def write_cell(cell, folder, source, command="pecdac netlist"):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(templates.render("cell.spice.j2", cell=cell, source=source, command=command))
    return path


def statements(path, error, what="netlist"):
    """(line number, lower-case words) of each statement of a SPICE netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    found = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+"):
            if not found:
                raise error(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1].extend(text[1:].lower().split())
        else:
            found.append((number, text.lower().split()))
    return found


def write_all(design_path, folder="netlist"):
    design = cells.load_design(design_path)
    return [write_cell(cells.bootsw(design), folder, Path(design_path).as_posix())]
