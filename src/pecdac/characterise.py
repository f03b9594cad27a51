import json
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bootsw_bench, cells, runner, sizing, spec

CORNERS = bootsw_bench.CORNERS

# The generator minimum 2 x 2 um unit at each cap level of the kit. A corner whose unit is not within 1 % of its
# level's value has not loaded the level's files.
UNIT_SIDE = 2.0
UNIT_FF = {"low": 7.52, "typ": 9.24, "high": 11.24}
UNIT_TOLERANCE = 0.01

SETTINGS = {
    "levels": (3, True),
    "gate_l": (0.35, False),
    "nvt_l": (0.5, False),
    "inverter_l": (0.15, False),
    "inverter_wp": (0.42, False),
    "inverter_wn": (0.42, False),
    "inverter_units": (1, True),
    "mismatch_samples": (2, True),
    "mismatch_seed": (1, True),
}

# ngspice reads the seed into a C int and skips a larger one with a warning, so the run draws from another seed.
SEED_MOST = cells.Most(2 ** 31 - 1, "", "the largest seed that ngspice takes from .option seed, a C int")

# The reference devices of each length and width setting, which the sweeps simulate with the kit's models
DEVICES = {"gate_l": (("nfet_01v8_lvt", "pfet_01v8_lvt"), "l"), "nvt_l": (("nfet_03v3_nvt",), "l"),
           "inverter_l": (("nfet_01v8", "pfet_01v8"), "l"), "inverter_wp": (("pfet_01v8",), "w"),
           "inverter_wn": (("nfet_01v8",), "w")}


class CharacteriseError(RuntimeError):
    pass


def settings(design):
    """The [characterise] section: reference devices and sweep sizes, each checked against its least value and
    the kit's model bins or ngspice's seed range."""
    most = {key: cells.model_most(names, dimension) for key, (names, dimension) in DEVICES.items()}
    most["mismatch_seed"] = SEED_MOST
    values = cells.section_numbers(design, "characterise", SETTINGS, most=most)
    if values["levels"] % 2 == 0:
        raise cells.DesignError(f"characterise.levels = {values['levels']} is even, so no level lies at VCM")
    return values


def levels(vdd, count):
    """count evenly spaced levels from 0 V to vdd, both ends included."""
    return [round(vdd * index / (count - 1), 6) for index in range(count)]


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


def _deck(root, name):
    return (runner.build_root(root) / "runs" / name / "deck.sp").as_posix()


def _series(figures, prefix, count, name):
    keys = [f"{prefix}{index}" for index in range(count)]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise CharacteriseError(f"{name}: the run printed no {', '.join(missing)}")
    return [figures[key] for key in keys]


# CANDIDATE SWITCHES

def run_switch(kind, corner, values, root):
    name = f"char_{kind}_{corner.name}"
    inputs = levels(corner.vdd, values["levels"])
    far = [0.0, round(corner.vdd / 2, 6), corner.vdd]
    params = {"label": f"{kind} switch, 1 um", "devices": switch_devices(kind, values), "inputs": inputs,
              "tops": inputs, "far_levels": far}
    figures = runner.run("char_switch.sp.j2", params, corner, name, ["coff_ff"], root=root)
    off = [_series(figures, f"ioff{index}_", len(inputs), name) for index in range(len(far))]
    return {"run": name, "deck": _deck(root, name), "vin": inputs, "ron_ohm_um": _series(figures, "ron", len(inputs), name),
            "off": {"far": far, "top": inputs, "current_a_per_um": off}, "coff_ff_per_um": figures["coff_ff"]}


# BOTTOM-PLATE INVERTER

def run_inverter(corner, values, unit_ff, root):
    """Large-signal settling of the reference inverter into unit capacitors, as an effective resistance.

    R_eff is the single-pole resistance that settles the same full VREF step to
    2^-(bits+1) in the same time: t/(ln(2^(bits+1))·C).
    """
    name = f"char_inverter_{corner.name}"
    bits = values["bits"]
    params = {"units": values["inverter_units"], "unit_side": UNIT_SIDE, "wp": values["inverter_wp"],
              "wn": values["inverter_wn"], "l": values["inverter_l"], "bits": bits, "half": 60}
    figures = runner.run("char_inverter.sp.j2", params, corner, name,
                         ["rise_ns", "fall_ns", "rdc_p", "rdc_n", "ioff_p", "ioff_n"], root=root)
    load = values["inverter_units"] * unit_ff * 1e-15
    scale = (bits + 1) * math.log(2) * load
    for key in ("rise_ns", "fall_ns"):
        if figures[key] <= 0:
            raise CharacteriseError(f"{name}: {key} = {figures[key]} is not a settling time")
    return {"run": name, "deck": _deck(root, name), "load_ff": load * 1e15, "rise_ns": figures["rise_ns"],
            "fall_ns": figures["fall_ns"],
            "reff_p_ohm_um": figures["rise_ns"] * 1e-9 / scale * values["inverter_wp"],
            "reff_n_ohm_um": figures["fall_ns"] * 1e-9 / scale * values["inverter_wn"],
            "rdc_p_ohm_um": figures["rdc_p"] * values["inverter_wp"],
            "rdc_n_ohm_um": figures["rdc_n"] * values["inverter_wn"],
            "ioff_p_a_per_um": figures["ioff_p"] / values["inverter_wp"],
            "ioff_n_a_per_um": figures["ioff_n"] / values["inverter_wn"]}


# UNIT CAPACITOR

def run_units(corner, sides, root):
    name = f"char_units_{corner.name}"
    figures = runner.run("cap_units.sp.j2", {"sides": sides}, corner, name, ["cap0"], root=root)
    values = _series(figures, "cap", len(sides), name)
    return {"run": name, "deck": _deck(root, name), "side_um": list(sides), "cap_ff": values}


def unit_failures(corner, measured):
    """Why a corner's 2 um unit is not the value of its cap level; empty when it is."""
    expected = UNIT_FF[corner.cap]
    if abs(measured - expected) > UNIT_TOLERANCE * expected * (1 + 1e-9):
        return [f"{corner.name}: the {UNIT_SIDE:g} um unit is {measured:.3f} fF, not {expected} fF of cap {corner.cap}"]
    return []


def run_mismatch(corner, values, root):
    name = f"char_mismatch_{corner.name}"
    count = values["mismatch_samples"]
    params = {"samples": count, "side": UNIT_SIDE}
    figures = runner.run("cap_mismatch.sp.j2", params, corner, name, ["cap0"], mismatch=True,
                         seed=values["mismatch_seed"], root=root)
    found = mismatch_figures(_series(figures, "cap", count, name), UNIT_SIDE, name, _deck(root, name),
                             values["mismatch_seed"])
    found["corner"] = corner.name
    found["section"] = f"{corner.process}_mm"
    return found


def mismatch_figures(samples, side, name="", deck="", seed=None):
    """sigma(dC/C) of the samples and A_C = sigma·S in %·um; a zero or missing spread is an error."""
    if len(samples) < 2:
        raise CharacteriseError(f"{name}: {len(samples)} mismatch samples give no spread")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in samples):
        raise CharacteriseError(f"{name}: a mismatch sample is not a positive capacitance")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples) / mean
    if sigma <= 0:
        raise CharacteriseError(f"{name}: the mismatch samples have no spread; the section draws no mismatch")
    return {"run": name, "deck": deck, "seed": seed, "samples": len(samples), "side_um": side, "mean_ff": mean,
            "sigma_rel": sigma, "a_c_pct_um": 100 * sigma * side}


# DRAWN SWITCH

def run_bootsw_on(netlist, corner, values, root):
    name = f"char_bootsw_on_{corner.name}"
    inputs = levels(corner.vdd, values["levels"])
    points = [{"vin": vin, "hold": bootsw_bench.held_output(vin, corner.vdd)} for vin in inputs]
    params = {"netlist": Path(netlist).resolve(), "points": points, "window": bootsw_bench.WINDOW_NS}
    figures = runner.run("char_bootsw_on.sp.j2", params, corner, name, ["ron0"], root=root)
    count = len(inputs)
    k_min = _series(figures, "k_min", count, name)
    k_end = _series(figures, "k_end", count, name)
    for low, end in zip(k_min, k_end):
        bootsw_bench.boost_figures({"k_min": low, "k_end": end})
    return {"run": name, "deck": _deck(root, name), "vin": inputs, "k_min": k_min, "k_end": k_end,
            "ron_ohm": _series(figures, "ron", count, name), "startup_ns": _series(figures, "startup_ns", count, name)}


def run_bootsw_off(netlist, corner, values, root):
    name = f"char_bootsw_off_{corner.name}"
    outputs = levels(corner.vdd, values["levels"])
    inputs = [0.0, round(corner.vdd / 2, 6), corner.vdd]
    params = {"netlist": Path(netlist).resolve(), "inputs": inputs, "outputs": outputs}
    figures = runner.run("char_bootsw_off.sp.j2", params, corner, name, ["coff_ff", "cout_ff"], root=root)
    current = [_series(figures, f"ioff{index}_", len(outputs), name) for index in range(len(inputs))]
    return {"run": name, "deck": _deck(root, name), "vin": inputs, "vout": outputs, "current_a": current,
            "coff_ff": figures["coff_ff"], "cout_ff": figures["cout_ff"]}


# ALL OF IT

def characterise(design_path, limits_path, extracted, layout, out="build/char", root="build"):
    """Every candidate at every corner of the limits file; writes one JSON file a kind under out."""
    design = cells.load_design(design_path)
    values = settings(design)
    values["bits"] = sizing.settings(design)["bits"]
    corners = {corner.name: corner for corner in spec.read_corners(limits_path)}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CharacteriseError(f"{limits_path} has no corner {', '.join(missing)}")
    bootsw_bench.fresh(extracted, (layout, design_path))
    cell = cells.bootsw(design)
    sides = unit_sides(design, cell)

    with ThreadPoolExecutor(runner.jobs()) as pool:
        units = {name: pool.submit(run_units, corners[name], sides, root) for name in CORNERS}
        switches = {(kind, name): pool.submit(run_switch, kind, corners[name], values, root)
                    for kind in ("tg", "nvt") for name in CORNERS}
        on = {name: pool.submit(run_bootsw_on, extracted, corners[name], values, root) for name in CORNERS}
        off = {name: pool.submit(run_bootsw_off, extracted, corners[name], values, root) for name in CORNERS}
        mismatch = pool.submit(run_mismatch, corners["tt"], values, root)
        units = {name: job.result() for name, job in units.items()}

        failures = []
        for name in CORNERS:
            failures += unit_failures(corners[name], units[name]["cap_ff"][sides.index(UNIT_SIDE)])
        if failures:
            raise CharacteriseError("; ".join(failures))
        inverter = {name: pool.submit(run_inverter, corners[name], values,
                                      units[name]["cap_ff"][sides.index(UNIT_SIDE)], root)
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

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for kind, table in tables.items():
        path = out / f"{kind}.json"
        path.write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")
        written.append(path)
    return written


def unit_sides(design, cell):
    """The unit sides the sizing may choose from, the 2 um reference and the boost capacitor's side."""
    boost = next(device.w for device in cell.devices if device.name == "cb")
    return sorted(set(sizing.candidate_sides(design)) | {UNIT_SIDE, boost})


def _not_a_number(word):
    raise ValueError(f"{word} is not a number")


def load(folder):
    """The characterisation tables that characterise() wrote, by kind."""
    folder = Path(folder)
    tables = {}
    for kind in ("units", "mismatch", "tg", "nvt", "inverter", "bootsw"):
        path = folder / f"{kind}.json"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run pecdac characterise first")
        try:
            tables[kind] = json.loads(path.read_text(), parse_constant=_not_a_number)
        except ValueError as error:
            raise CharacteriseError(f"{path}: {error}") from error
    return tables
