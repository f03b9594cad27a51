import json
import math
import statistics
from pathlib import Path

from . import render, runner

TEMPLATES = render.FOLDER


class SweepError(RuntimeError):
    pass


def levels(vdd, count):
    """count evenly spaced levels from 0 V to vdd, both ends included."""
    return [round(vdd * index / (count - 1), 6) for index in range(count)]


def deck_path(root, name):
    return (runner.build_root(root) / "runs" / name / "deck.sp").as_posix()


def series(figures, prefix, count, name):
    keys = [f"{prefix}{index}" for index in range(count)]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise SweepError(f"{name}: the run printed no {', '.join(missing)}")
    return [figures[key] for key in keys]


# SWITCHES

def run_switch(kind, devices, corner, count, prefix, root):
    """On-resistance against count input levels from 0 V to VDD, off current from 0 V, VDD/2 and VDD into each of
    those levels, and off capacitance of one switch made of devices, each a per-micron reference (model, w, l, on
    gate, off gate, body)."""
    name = f"{prefix}{kind}_{corner.name}"
    inputs = levels(corner.vdd, count)
    far = [0.0, round(corner.vdd / 2, 6), corner.vdd]
    params = {"label": f"{kind} switch, 1 um", "devices": devices, "inputs": inputs, "tops": inputs, "far_levels": far}
    figures = runner.run("char_switch.sp.j2", params, corner, name, ["coff_ff"], root=root, templates=TEMPLATES)
    off = [series(figures, f"ioff{index}_", len(inputs), name) for index in range(len(far))]
    return {"run": name, "deck": deck_path(root, name), "vin": inputs,
            "ron_ohm_um": series(figures, "ron", len(inputs), name),
            "off": {"far": far, "top": inputs, "current_a_per_um": off}, "coff_ff_per_um": figures["coff_ff"]}


# INVERTER

def run_inverter(corner, units, unit_side, unit_ff, wp, wn, length, bits, prefix, root):
    """Large-signal settling of an inverter into units of unit_side, as an effective resistance.

    R_eff is the single-pole resistance that settles the same full VREF step to
    2^-(bits+1) in the same time: t/(ln(2^(bits+1))·C).
    """
    name = f"{prefix}inverter_{corner.name}"
    params = {"units": units, "unit_side": unit_side, "wp": wp, "wn": wn, "l": length, "bits": bits, "half": 60}
    figures = runner.run("char_inverter.sp.j2", params, corner, name,
                         ["rise_ns", "fall_ns", "rdc_p", "rdc_n", "ioff_p", "ioff_n"], root=root, templates=TEMPLATES)
    load = units * unit_ff * 1e-15
    scale = (bits + 1) * math.log(2) * load
    for key in ("rise_ns", "fall_ns"):
        if figures[key] <= 0:
            raise SweepError(f"{name}: {key} = {figures[key]} is not a settling time")
    return {"run": name, "deck": deck_path(root, name), "load_ff": load * 1e15, "rise_ns": figures["rise_ns"],
            "fall_ns": figures["fall_ns"],
            "reff_p_ohm_um": figures["rise_ns"] * 1e-9 / scale * wp,
            "reff_n_ohm_um": figures["fall_ns"] * 1e-9 / scale * wn,
            "rdc_p_ohm_um": figures["rdc_p"] * wp,
            "rdc_n_ohm_um": figures["rdc_n"] * wn,
            "ioff_p_a_per_um": figures["ioff_p"] / wp,
            "ioff_n_a_per_um": figures["ioff_n"] / wn}


# MIM CAPACITORS

def run_units(corner, sides, prefix, root):
    name = f"{prefix}units_{corner.name}"
    figures = runner.run("cap_units.sp.j2", {"sides": sides}, corner, name, ["cap0"], root=root, templates=TEMPLATES)
    values = series(figures, "cap", len(sides), name)
    return {"run": name, "deck": deck_path(root, name), "side_um": list(sides), "cap_ff": values}


def run_mismatch(corner, samples, side, seed, prefix, root):
    name = f"{prefix}mismatch_{corner.name}"
    params = {"samples": samples, "side": side}
    figures = runner.run("cap_mismatch.sp.j2", params, corner, name, ["cap0"], mismatch=True, seed=seed, root=root,
                         templates=TEMPLATES)
    found = mismatch_figures(series(figures, "cap", samples, name), side, name, deck_path(root, name), seed)
    found["corner"] = corner.name
    found["section"] = f"{corner.process}_mm"
    return found


def mismatch_figures(samples, side, name="", deck="", seed=None):
    """sigma(dC/C) of the samples and A_C = sigma·S in %·um; a zero or missing spread is an error."""
    if len(samples) < 2:
        raise SweepError(f"{name}: {len(samples)} mismatch samples give no spread")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in samples):
        raise SweepError(f"{name}: a mismatch sample is not a positive capacitance")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples) / mean
    if sigma <= 0:
        raise SweepError(f"{name}: the mismatch samples have no spread; the section draws no mismatch")
    return {"run": name, "deck": deck, "seed": seed, "samples": len(samples), "side_um": side, "mean_ff": mean,
            "sigma_rel": sigma, "a_c_pct_um": 100 * sigma * side}


# TABLES

def write(tables, out):
    """One JSON file a kind of table under out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for kind, table in tables.items():
        path = out / f"{kind}.json"
        path.write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")
        written.append(path)
    return written

