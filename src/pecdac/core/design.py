import math
import tomllib
from pathlib import Path


class DesignError(ValueError):
    """A design file that cannot be read or holds an unusable value."""


def read(path, check):
    """The tables of a design file, handed to check, a block's reader of its sections, which returns the typed
    design; every error names the file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file {path} is missing")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DesignError(f"design file {path} is not UTF-8 text: byte 0x{data[error.start]:02x} at offset "
                          f"{error.start}") from error
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path}: {error}") from error
    try:
        return check(tables, path)
    except DesignError as error:
        raise DesignError(f"design file {path}: {error}") from error


def number(name, section, key, least, most=None, whole=False):
    """One value of a section: a finite number (a whole one with whole) of least or more, within most. A least
    of 0 means positive."""
    if key not in section:
        raise DesignError(f"{name}.{key} is missing from the design file")
    value = section[key]
    garbled = isinstance(value, bool) or not isinstance(value, int if whole else (int, float))
    if garbled or (isinstance(value, float) and not math.isfinite(value)):
        raise DesignError(f"{name}.{key} must be a {'whole' if whole else 'finite'} number, got {value!r}")
    if value < least or (least == 0 and value == 0):
        raise DesignError(f"{name}.{key} = {value} is {'under ' + str(least) if least else 'not positive'}")
    if most is not None and most.refuses(value):
        raise DesignError(f"{name}.{key} = {value} is {most}")
    return value


def section_numbers(design, name, limits, others=(), most=None):
    """The numbers of one design-file section, each (least, whole) in limits and within its bound in most."""
    section = design.get(name)
    if not isinstance(section, dict):
        raise DesignError(f"design file has no [{name}] section")
    most = most or {}
    values = {key: number(name, section, key, least, most.get(key), whole) for key, (least, whole) in limits.items()}
    refuse_unknown(name, section, list(limits) + list(others))
    return values


def refuse_unknown(name, section, known):
    unknown = sorted(set(section) - set(known))
    if unknown:
        raise DesignError(f"[{name}] has unknown keys {', '.join(unknown)}")
