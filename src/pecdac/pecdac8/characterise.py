from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..core import bootsw_bench, jsonfile, runner, spec, sweeps
from .design import CORNERS

# The generator minimum 2 x 2 um unit at each cap level of the kit. A corner whose unit is not within 1 % of its
# level's value has not loaded the level's files.
UNIT_SIDE = 2.0
UNIT_FF = {"low": 7.52, "typ": 9.24, "high": 11.24}
UNIT_TOLERANCE = 0.01
KINDS = ("units", "mismatch", "tg", "nvt", "inverter", "bootsw")
PREFIX = "char_"


class CharacteriseError(RuntimeError):
    pass


def switch_devices(kind, values):
    """The per-micron reference of a candidate top-plate switch: (model, w, l, on gate, off gate, body)."""
    if kind == "tg":
        length = values["gate_l"]
        return [
            {"model": "nfet_01v8_lvt", "w": 1.0, "l": length, "on_gate": "vdd", "off_gate": "0", "body": "0"},
            {"model": "pfet_01v8_lvt", "w": 1.0, "l": length, "on_gate": "0", "off_gate": "vdd", "body": "vdd"},
        ]
    if kind == "nvt":
        return [{"model": "nfet_03v3_nvt", "w": 1.0, "l": values["nvt_l"], "on_gate": "vdd", "off_gate": "0",
                 "body": "0"}]
    raise ValueError(f"unknown switch {kind!r}")


def unit_failures(corner, measured):
    """Why a corner's 2 um unit is not the value of its cap level; empty when it is."""
    expected = UNIT_FF[corner.cap]
    if abs(measured - expected) > UNIT_TOLERANCE * expected * (1 + 1e-9):
        return [f"{corner.name}: the {UNIT_SIDE:g} um unit is {measured:.3f} fF, not {expected} fF of cap {corner.cap}"]
    return []


# ALL OF IT

def characterise(design, extracted, layout, out="build/char", root="build"):
    """Every candidate at every corner of the design's limits file; writes one JSON file a kind under out."""
    values = design.characterise
    values["bits"] = design.bits
    corners = {corner.name: corner for corner in spec.read_corners(design.limits)}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CharacteriseError(f"{design.limits} has no corner {', '.join(missing)}")
    bootsw_bench.fresh(extracted, (layout, design.path))
    cell = design.cell()
    sides = unit_sides(design.unit_sides, cell)
    count = values["levels"]

    with ThreadPoolExecutor(runner.jobs()) as pool:
        units = {name: pool.submit(sweeps.run_units, corners[name], sides, PREFIX, root) for name in CORNERS}
        switches = {(kind, name): pool.submit(sweeps.run_switch, kind, switch_devices(kind, values), corners[name],
                                              count, PREFIX, root)
                    for kind in ("tg", "nvt") for name in CORNERS}
        on = {name: pool.submit(bootsw_bench.run_on, extracted, corners[name], count, PREFIX, root)
              for name in CORNERS}
        off = {name: pool.submit(bootsw_bench.run_off, extracted, corners[name], count, PREFIX, root)
               for name in CORNERS}
        mismatch = pool.submit(sweeps.run_mismatch, corners["tt"], values["mismatch_samples"], UNIT_SIDE,
                               values["mismatch_seed"], PREFIX, root)
        units = {name: job.result() for name, job in units.items()}

        failures = []
        for name in CORNERS:
            failures += unit_failures(corners[name], units[name]["cap_ff"][sides.index(UNIT_SIDE)])
        if failures:
            raise CharacteriseError("; ".join(failures))
        inverter = {name: pool.submit(sweeps.run_inverter, corners[name], values["inverter_units"], UNIT_SIDE,
                                      units[name]["cap_ff"][sides.index(UNIT_SIDE)], values["inverter_wp"],
                                      values["inverter_wn"], values["inverter_l"], values["bits"], PREFIX, root)
                    for name in CORNERS}

        tables = {
            "units": {"corners": units},
            "mismatch": mismatch.result(),
            "tg": {"devices": switch_devices("tg", values),
                   "corners": {name: switches[("tg", name)].result() for name in CORNERS}},
            "nvt": {"devices": switch_devices("nvt", values),
                    "corners": {name: switches[("nvt", name)].result() for name in CORNERS}},
            "inverter": {"wp": values["inverter_wp"], "wn": values["inverter_wn"], "l": values["inverter_l"],
                         "units": values["inverter_units"], "bits": values["bits"],
                         "corners": {name: job.result() for name, job in inverter.items()}},
            "bootsw": {"netlist": Path(extracted).as_posix(),
                       "drawn": {device.name: {"model": device.model, "w": device.w, "l": device.l}
                                 for device in cell.devices},
                       "on": {name: job.result() for name, job in on.items()},
                       "off": {name: job.result() for name, job in off.items()}},
        }
    for name in CORNERS:
        tables["units"]["corners"][name]["vdd"] = corners[name].vdd
        tables["units"]["corners"][name]["temp"] = corners[name].temp
        tables["units"]["corners"][name]["cap"] = corners[name].cap
    return sweeps.write(tables, out)


def unit_sides(candidates, cell):
    """The unit sides the sizing may choose from, the 2 um reference and the boost capacitor's side."""
    boost = next(device.w for device in cell.devices if device.name == "cb")
    return sorted(set(candidates) | {UNIT_SIDE, boost})


def load(folder):
    """The characterisation tables that characterise() wrote, by kind."""
    folder = Path(folder)
    tables = {}
    for kind in KINDS:
        path = folder / f"{kind}.json"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run pecdac characterise first")
        tables[kind] = jsonfile.read(path, f"{kind} table", CharacteriseError)
    return tables
