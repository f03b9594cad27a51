import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("typ", "low", "high")

CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "stretch", "samples", "corners", "about", "reason"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str = ""
    stretch: bool = False
    samples: int | None = None
    corners: tuple[str, ...] = ()


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such limits file")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from error

    kit = data.get("kit")
    if kit != KIT:
        raise SpecError(f"{path}: kit {kit!r} is not {KIT!r}")
    return data


def _tables(path, data, key, label, read):
    tables = data.get(key)
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[{key}]] {label}s")

    found = []
    for index, table in enumerate(tables):
        where = f"{path}: {label} {index + 1}"
        item = read(table, where)
        if any(item.name == other.name for other in found):
            raise SpecError(f"{where}: {label} name {item.name!r} repeats")
        found.append(item)
    return found


def read_corners(path):
    return _tables(path, load(path), "corner", "corner", _corner)


def read_spec(path):
    names = {corner.name for corner in read_corners(path)}
    return _tables(path, load(path), "spec", "spec row", lambda table, where: _spec_row(table, where, names))


def _corner(table, where):
    _known_keys(table, CORNER_KEYS, where)
    name = _text(table, "name", where)
    process = _text(table, "process", where)
    if process not in PROCESSES:
        raise SpecError(f"{where}: unknown process {process!r}")
    vdd = _number(table, "vdd", where)
    if vdd <= 0:
        raise SpecError(f"{where}: vdd {vdd} is not positive")
    temp = _number(table, "temp", where)

    res = table.get("res", "typ")
    cap = table.get("cap", "typ")
    for key, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise SpecError(f"{where}: {key} {level!r} is not one of {', '.join(LEVELS)}")

    # Resistor and capacitor levels move together in this project, although the kit also has mixed sections.
    if res != cap:
        raise SpecError(f"{where}: res {res!r} and cap {cap!r} must be the same level")
    return Corner(name, process, float(vdd), float(temp), res, cap)


def _spec_row(table, where, corner_names):
    _known_keys(table, SPEC_KEYS, where)
    name = _text(table, "name", where)
    figure = _text(table, "figure", where)
    low = _number(table, "min", where) if "min" in table else None
    high = _number(table, "max", where) if "max" in table else None
    if low is None and high is None:
        raise SpecError(f"{where}: row {name!r} has neither min nor max")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: row {name!r} has min {low} above max {high}")
    unit = _text(table, "unit", where) if "unit" in table else ""

    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch {stretch!r} is not true or false")

    samples = table.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise SpecError(f"{where}: samples {samples!r} is not a positive whole number")

    corners = table.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise SpecError(f"{where}: corners {corners!r} is not a list of names")
    unknown = [corner for corner in corners if corner not in corner_names]
    if unknown:
        raise SpecError(f"{where}: unknown corners {', '.join(unknown)}")

    for key in ("about", "reason"):
        if key in table:
            _text(table, key, where)
    return SpecRow(name, figure, low, high, unit, stretch, samples, tuple(corners))


def _known_keys(table, allowed, where):
    if not isinstance(table, dict):
        raise SpecError(f"{where}: not a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise SpecError(f"{where}: unknown keys {', '.join(unknown)}")


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: {key} is missing or not a string")
    return value


def _number(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} {value!r} is not a number")
    if not math.isfinite(value):
        raise SpecError(f"{where}: {key} {value!r} is not finite")
    return float(value)
