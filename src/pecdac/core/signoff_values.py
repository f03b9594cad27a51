import csv
import hashlib
from pathlib import Path

from . import jsonfile


class ValuesError(RuntimeError):
    pass


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def rows(folder, current, names):
    """{row: {corner: value}} from a signoff run, refused where the run judged other files than the current ones."""
    folder = Path(folder)
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise ValuesError(f"{path} is missing; run signoff first")
    inputs = jsonfile.read(report_path, "signoff report", ValuesError).get("inputs", {})
    for path in current:
        if str(path) not in inputs:
            raise ValuesError(f"{report_path} does not list {path}")
        if inputs[str(path)] != _digest(path):
            raise ValuesError(f"{report_path} judged another {path} than the current one")

    found = {row: {} for row in names}
    with values_path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in found:
                try:
                    found[record["row"]][record["where"]] = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise ValuesError(f"{values_path}: unreadable record {record}") from error
    empty = [row for row, values in found.items() if not values]
    if empty:
        raise ValuesError(f"{values_path} holds no value of {', '.join(empty)}")
    return found
