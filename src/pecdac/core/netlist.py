import math
import re
from pathlib import Path

from . import render
from .kit import PREFIX

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
PLAIN = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?")


# SCHEMATIC NETLISTS

def write_cell(cell, folder, source, command="pecdac netlist"):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text(cell, source, command))
    return path


def cell_text(cell, source, command):
    return render.render(render.FOLDER, "cell.spice.j2", cell=cell, source=source, command=command)


# READING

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


def cell_body(path, cell, error, what="extracted netlist"):
    """The subckt ports and the statements inside the cell, with every statement of the file; a netlist without
    the cell, with the cell twice, with a subckt inside it or without its .ends fails."""
    path = Path(path)
    found = statements(path, error, what)
    cell = cell.lower()
    ports = None
    body = []
    inside = False
    for number, words in found:
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if inside:
                raise error(f"{path}:{number}: a subckt inside {cell}")
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise error(f"{path}:{number}: {cell} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                inside = True
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            body.append((number, words))
    if ports is None:
        raise error(f"{path} has no subckt {cell}")
    if inside:
        raise error(f"{path}: {cell} has no .ends")
    return path, ports, body, found


def spice_value(text, what, error):
    match = VALUE.match(text)
    if not match:
        raise error(f"{what}: {text!r} is not a SPICE value")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise error(f"{what}: {text!r} is not a finite value")
    return value


def capacitor(words, where, error):
    """(first net, second net, fF) of a capacitor statement; any other form is refused."""
    if len(words) != 4:
        raise error(f"{where}: unparsed capacitor {' '.join(words)}")
    return words[1], words[2], spice_value(words[3], where, error) * 1e15


def devices(path, cell, error):
    """(instance, nets, model, {parameter: value}) of each kit device of the cell, the model without the kit's
    prefix."""
    path, _, body, _ = cell_body(path, cell, error, "netlist")
    found = []
    for _, words in body:
        if not words[0].startswith("x"):
            continue
        line = " ".join(words)
        at = [index for index, word in enumerate(words) if word.startswith(PREFIX)]
        if len(at) != 1:
            raise error(f"{path}: no single kit model in the device line {line!r}")
        # Sizes are plain numbers in um, the kit's scale; a value with a unit suffix would be read a million times
        # too small, so it is refused.
        parameters = {}
        for word in words[at[0] + 1:]:
            parameter, equals, value = word.partition("=")
            if not equals or not PLAIN.fullmatch(value):
                raise error(f"{path}: unreadable parameter {word!r} in {line!r}")
            parameters[parameter] = float(value)
        found.append((words[0], tuple(words[1:at[0]]), words[at[0]][len(PREFIX):], parameters))
    return found
