import csv
import hashlib
import json
import math
from pathlib import Path

CELL_ROWS = ("bootsw_boost", "bootsw_pdleak", "bootsw_turnoff", "bootsw_wake", "bootsw_stress", "acquire")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")


class ReportError(RuntimeError):
    pass


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def signoff_rows(folder, current, rows=CELL_ROWS):
    """{row: {corner: value}} from a signoff run, refused where the run judged other files than the current ones."""
    folder = Path(folder)
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise ReportError(f"{path} is missing; run signoff first")
    inputs = json.loads(report_path.read_text()).get("inputs", {})
    for path in current:
        if str(path) not in inputs:
            raise ReportError(f"{report_path} does not list {path}")
        if inputs[str(path)] != _digest(path):
            raise ReportError(f"{report_path} judged another {path} than the current one")

    found = {row: {} for row in rows}
    with values_path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in found:
                try:
                    found[record["row"]][record["where"]] = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise ReportError(f"{values_path}: unreadable record {record}") from error
    empty = [row for row, values in found.items() if not values]
    if empty:
        raise ReportError(f"{values_path} holds no value of {', '.join(empty)}")
    return found


def _nanoamperes(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:#.3g}"


def _listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _percent(share):
    return f"{share:.1%}"


def hold_markdown(rows):
    """The hold-current section: at each corner the input level that draws the most, split by device."""
    if not rows:
        raise ReportError("the bootsw report holds no hold current")
    for row in rows:
        values = [row.get("vin"), row.get("supply_na")] + list((row.get("devices_na") or {None: None}).values())
        if row.get("corner") not in CORNERS or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                       and math.isfinite(v) for v in values):
            raise ReportError(f"unreadable hold row {row}")
        if row["supply_na"] <= 0:
            raise ReportError(f"hold row {row} draws no current from VDD")

    # WORST INPUT LEVEL OF EACH CORNER
    devices = list(rows[0]["devices_na"])
    worst, spread = [], 0.0
    for corner in CORNERS:
        levels = [row for row in rows if row["corner"] == corner]
        if not levels:
            raise ReportError(f"the bootsw report holds no hold current at {corner}")
        if any(list(row["devices_na"]) != devices for row in levels):
            raise ReportError(f"the hold rows at {corner} name other devices than {', '.join(devices)}")
        most = max(levels, key=lambda row: row["supply_na"])
        least = min(row["supply_na"] for row in levels)
        worst.append(most)
        spread = max(spread, 1 - least / most["supply_na"])

    # DEVICE THAT CARRIES THE MOST
    carriers = {}
    for row in worst:
        name = max(devices, key=lambda device: row["devices_na"][device])
        carriers.setdefault(name, []).append((row["corner"], row["devices_na"][name] / row["supply_na"]))
    words = []
    for name, shares in carriers.items():
        least, most = _percent(min(share for _, share in shares)), _percent(max(share for _, share in shares))
        span = least if least == most else f"{least} to {most}"
        words.append(f"{name.upper()} at {_listed([corner for corner, _ in shares])} ({span})")

    return [
        "## Hold current",
        "",
        "The current that one cell draws from VDD with the switch off (EN low) and PD low, as through each "
        "conversion: a DC operating point of the extracted cell with its output at VDD/2 and its input at 0, VDD/2 "
        "and VDD. The table gives the input level that draws the most, and the least lies within "
        f"{spread:.1%} of it at every corner. Beside the total stands the drain current of each pfet with a channel "
        "end on VDD, through which all of it flows but what the wells' junctions take (Rest).",
        "",
        _table(["Corner", "VIN (V)", "I(VDD) (nA)"] + [f"{device.upper()} (nA)" for device in devices]
               + ["Rest (nA)"],
               [[row["corner"], f"{row['vin']:.2f}", _nanoamperes(row["supply_na"])]
                + [_nanoamperes(row["devices_na"][device]) for device in devices]
                + [_nanoamperes(row["supply_na"] - sum(row["devices_na"].values()))] for row in worst]),
        "",
        "The device that carries the most is " + _listed(words) + ". A pfet that is on carries the leakage of "
        "the off devices that it feeds.",
        "",
    ]


def bootsw_markdown(result, extracted, judged=None):
    ron = sorted(result["ron"], key=lambda r: (CORNERS.index(r["corner"]), r["vin"]))
    parts = [
        "# pecdac8_bootsw on its extracted netlist",
        "",
        f"Generated by `pecdac check-bootsw` from `{extracted}` (written by `signoff extract`); do not edit. Every "
        "simulation loads the kit's libs.tech/combined library, the model set that signoff simulates with, at the "
        "corners of signoff/pecdac8.limits.toml.",
        "",
    ]
    if judged is not None:
        names = [row for row in CELL_ROWS if row in judged]
        parts += [
            "## Rows judged by signoff",
            "",
            "The cell's rows of signoff/pecdac8.toml, as the signoff run in build/signoff/pecdac8 measured them on "
            "this layout. A dash marks a corner that the row leaves out.",
            "",
            _table(["Row"] + list(CORNERS),
                   [[row] + [f"{judged[row][c]:.4g}" if c in judged[row] else "-" for c in CORNERS] for row in names]),
            "",
        ]
    parts += [
        "## On-resistance",
        "",
        "Extracted: the enabled cell in an 85 ns transient with its output held 1 mV from its input, read at the end "
        "of the window. k is (V(G) - V(IN))/VDD, least from 10 ns after EN rises and at the end of the window. "
        "Schematic: a DC operating point of the main switch alone with its gate at VIN + k*VDD, k the extracted "
        f"cell's k at the end of the window. The check fails where the two differ by more than "
        f"{result['tolerance']:.0%}.",
        "",
        _table(["Corner", "VIN (V)", "k least", "k at end", "Extracted (Ohm)", "Schematic (Ohm)", "Difference",
                "Result"],
               [(r["corner"], f"{r['vin']:.2f}", f"{r['k_min']:.3f}", f"{r['k_end']:.3f}",
                 f"{r['ron_extracted']:.0f}", f"{r['ron_schematic']:.0f}",
                 f"{r['ron_extracted'] / r['ron_schematic'] - 1:+.1%}", "; ".join(r["failures"]) or "pass")
                for r in ron]),
        "",
    ]
    parts += hold_markdown(result["hold"])
    spread = [row["plain"] / row["combined"] - 1 for row in result["plain"]]
    parts += [
        "## Model set",
        "",
        f"The same DC solution at {result['plain'][0]['corner']}, with the kit's plain {result['plain_library']} "
        f"and its {result['plain'][0]['corner'].split('_')[0]} section in place of the combined library, gives "
        f"{min(spread):+.0%} to {max(spread):+.0%} on-resistance over the three input levels.",
        "",
    ]
    if result["failures"]:
        parts += ["## Failures", ""] + [f"- {failure}" for failure in result["failures"]] + [""]
    return "\n".join(parts)
