import json
from pathlib import Path


def _not_a_number(word):
    raise ValueError(f"{word} is not a number")


def read(path, what, error=ValueError):
    """A JSON table written by an earlier stage; a missing file, a garbled one, NaN or anything but a table raises
    error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        table = json.loads(path.read_text(), parse_constant=_not_a_number)
    except (ValueError, UnicodeDecodeError) as problem:
        raise error(f"{what} {path}: {problem}") from problem
    if not isinstance(table, dict):
        raise error(f"{what} {path} does not hold a table")
    return table
