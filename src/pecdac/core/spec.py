import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("typ", "low", "high")

# Every key that signoff accepts in a corner of kind analog ('signoff help settings'). This module reads only the
# [[corner]] tables; the [[spec]] rows and the rest of a limits file are signoff's to judge.
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "lib", "params"}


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
    params: tuple[tuple[str, float | str], ...] = ()   # signoff's more .params, (name, value) by name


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


def read_corners(path):
    """The [[corner]] tables of a limits file, in file order."""
    data = load(path)
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[corner]] corners")

    found = []
    for index, table in enumerate(tables):
        where = f"{path}: corner {index + 1}"
        corner = _corner(table, where)
        if any(corner.name == other.name for other in found):
            raise SpecError(f"{where}: corner name {corner.name!r} repeats")
        found.append(corner)
    return found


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

    # hbt and lib are accepted for signoff and not used here; params are kept for the benches.
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where}: params {params!r} is not a table")
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise SpecError(f"{where}: params.{key} {value!r} is not a number or a string")
    return Corner(name, process, float(vdd), float(temp), res, cap, tuple(sorted(params.items())))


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
