import json
import tomllib
from pathlib import Path

from ..core import jsonfile, netlist, runner
from ..core.tolerance import outside
from . import array, steps

GENERATOR = "pecdac rc-study"
LIMIT = 0.02
CELL_KEYS = ("name", "layout", "schematic", "ports")


class StudyError(ValueError):
    """An input that leaves the study of the array's wiring resistance undecided."""


def config(signoff_path, out, cell=array.CELL):
    """A signoff configuration with the one cell of signoff_path, extracted with parasitics = "rc"."""
    signoff_path = Path(signoff_path)
    if not signoff_path.is_file():
        raise StudyError(f"signoff configuration {signoff_path} is missing")
    try:
        data = tomllib.loads(signoff_path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{signoff_path}: {error}") from error
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or "include" not in data:
        raise StudyError(f"{signoff_path} has no include and one [[cell]] {cell}")
    lines = [f"# Written by {GENERATOR} from {signoff_path.as_posix()}; the cell {cell} with parasitics = \"rc\"",
             f"include = {json.dumps(data['include'])}", f"name = {json.dumps(signoff_path.stem)}", "", "[[cell]]"]
    lines += [f"{key} = {json.dumps(entries[0][key])}" for key in CELL_KEYS if key in entries[0]]
    lines.append('parasitics = "rc"')
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def resistors(path):
    return sum(1 for _, words in netlist.statements(path, StudyError, "extracted netlist")
               if words and words[0].startswith("r"))


def study(sizing, length, c_netlist, rc_netlist, corner, root=None, simulate=runner.run):
    """The MSB steps on the extraction with and without wiring resistance, and the change of each settling time."""
    if resistors(rc_netlist) == 0:
        raise StudyError(f"{rc_netlist} holds no resistor, so it is no rc extraction")
    bits = sizing["settings"]["bits"]
    widths = {row["bit"]: {"p": row["p"]["w"], "n": row["n"]["w"]} for row in sizing["inverters"]}
    extra = sizing["array"]["plates"][corner.name]["extra_ff"]
    window = sizing["settings"]["settle_window_ns"]
    found = {}
    for kind, netlist in (("c", c_netlist), ("rc", rc_netlist)):
        found[kind] = steps.run(netlist, array.CELL, bits, widths, length, extra, corner, [bits - 1], window,
                                f"rc_study_{kind}_{corner.name}", root=root, simulate=simulate)
    edges = {}
    for plain, resistive in zip(found["c"]["steps"], found["rc"]["steps"]):
        change = resistive["settle_ns"] / plain["settle_ns"] - 1
        edges[plain["edge"]] = {"c_ns": plain["settle_ns"], "rc_ns": resistive["settle_ns"], "change": change}
    largest = max(abs(entry["change"]) for entry in edges.values())
    return {"generator": GENERATOR, "corner": corner.name, "bit": bits - 1,
            "widths": {str(bit): pair for bit, pair in sorted(widths.items())}, "extra_ff": extra,
            "netlists": {"c": Path(c_netlist).as_posix(), "rc": Path(rc_netlist).as_posix()},
            "resistors": resistors(rc_netlist), "runs": {kind: entry["run"] for kind, entry in found.items()},
            "edges": edges, "largest_change": largest, "limit": LIMIT,
            "parasitics": "rc" if outside(largest, LIMIT) else "c"}


def read(path):
    """The committed record of the study, or None where none was written."""
    path = Path(path)
    if not path.is_file():
        return None
    record = jsonfile.read(path, "rc study record", StudyError)
    if record.get("generator") != GENERATOR:
        raise StudyError(f"{path} is not a record written by {GENERATOR}")
    return record
