import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bootsw, models, netlist, render, runner, sweeps
from . import fresh as fresh_inputs
from .kit import PREFIX

TEMPLATES = render.FOLDER
RON_TOLERANCE = 0.10
PLAIN_LIBRARY = Path("sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
PLAIN_CORNER = "ss_hot"
WINDOW_NS = 85
DELTA = 1e-3
HOLD_SUM_TOLERANCE = 0.01


class BenchError(RuntimeError):
    pass


def _numbers(values, what):
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise BenchError(f"{what} must be numbers: {values}")


def ron_failures(ron_extracted, ron_schematic, tolerance=RON_TOLERANCE):
    """Reasons why the extracted on-resistance disagrees with the schematic's at the same k; empty when it agrees."""
    _numbers((ron_extracted, ron_schematic), "on-resistances")
    if ron_extracted <= 0 or ron_schematic <= 0:
        raise BenchError(f"on-resistances must be positive: {ron_extracted}, {ron_schematic}")
    spread = ron_extracted / ron_schematic - 1
    if abs(ron_extracted - ron_schematic) > tolerance * ron_schematic:
        return [f"extracted {ron_extracted:.0f} Ohm is {spread:+.1%} from the schematic's {ron_schematic:.0f} Ohm"]
    return []


def boost_figures(figures):
    """k least and k at the end of the window, which must not lie below the least."""
    for key in ("k_min", "k_end"):
        if key not in figures:
            raise BenchError(f"the transient gave no {key}")
    k_min, k_end = figures["k_min"], figures["k_end"]
    _numbers((k_min, k_end), "boost ratios")
    if k_min > k_end:
        raise BenchError(f"k least {k_min:.4f} lies above k at the end of the window {k_end:.4f}")
    return k_min, k_end


def fresh(extracted, sources):
    """Refuses an extracted netlist that is missing or older than any of its sources."""
    for source in map(Path, sources):
        if not source.is_file():
            raise fresh_inputs.StaleInput(f"{source} is missing; run pecdac build first")
    fresh_inputs.require(extracted, sources, "run signoff extract again")


def input_levels(vdd):
    return (0.0, vdd / 2, vdd)


def held_output(vin, vdd):
    """The output source sits 1 mV from the input, towards mid-rail."""
    return vin - DELTA if vin > vdd / 2 else vin + DELTA


def transient(netlist_path, corner, name, vin, root):
    """The enabled cell with its output held next to its input: k least, k at the end and the on-resistance."""
    hold = held_output(vin, corner.vdd)
    params = {"netlist": Path(netlist_path).resolve(), "vin": vin, "window": WINDOW_NS, "hold": hold,
              "hold_delta": hold - vin}
    return runner.run("bootsw_tran.sp.j2", params, corner, name, ["k_min", "k_end", "ron"], root=root,
                      templates=TEMPLATES)


# HOLD CURRENT

def _same_size(value, wanted):
    return value is not None and math.isclose(value, wanted, rel_tol=1e-6)


def hold_probes(path, cell):
    """{device: ngspice path of its kit model instance} for each hold device, found by model, size and nets.

    The path names the instance inside the kit's subcircuit, M followed by the
    subcircuit's own name, as the kit's combined library writes it.
    """
    lines = netlist.devices(path, cell.name, BenchError)
    probes = {}
    for device in bootsw.hold_devices(cell):
        matches = [instance for instance, nets, model, size in lines
                   if model == device.model and len(nets) == 4 and nets[1] == device.g and nets[3] == device.b
                   and {nets[0], nets[2]} == {device.d, device.s}
                   and _same_size(size.get("w"), device.w) and _same_size(size.get("l"), device.l)]
        if len(matches) != 1:
            raise BenchError(f"{path}: {len(matches)} devices match {device.name.upper()} ({device.model} "
                             f"{device.w:g}/{device.l:g} from {device.s} to {device.d}); the hold bench needs one")
        probes[device.name] = f"{matches[0].lower()}.m{PREFIX}{device.model}"
    return probes


def hold(netlist_path, corner, name, probes, root):
    """The cell with EN and PD low at each input level: its VDD current and each probed device's, in nA."""
    levels = input_levels(corner.vdd)
    params = {"netlist": Path(netlist_path).resolve(), "levels": levels, "probes": sorted(probes.items())}
    expect = [f"{figure}_{index}" for index in range(len(levels)) for figure in ["supply"] + sorted(probes)]
    return runner.run("bootsw_hold.sp.j2", params, corner, name, expect, root=root, templates=TEMPLATES)


def hold_rows(figures, levels, devices):
    """One row for each input level: the VDD current and each device's drain current, in nA."""
    rows = []
    for index, vin in enumerate(levels):
        keys = [f"supply_{index}"] + [f"{device}_{index}" for device in devices]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise BenchError(f"vin {vin:.2f}: the hold bench gave no {', '.join(missing)}")
        _numbers([figures[key] for key in keys], f"hold currents at vin {vin:.2f}")
        supply = figures[f"supply_{index}"]
        parts = {device: figures[f"{device}_{index}"] for device in devices}
        if supply <= 0:
            raise BenchError(f"vin {vin:.2f}: the cell draws {supply:.4g} nA from VDD, which is not positive")
        if any(value < 0 for value in parts.values()):
            raise BenchError(f"vin {vin:.2f}: a negative drain current magnitude in {parts}")
        if sum(parts.values()) > supply * (1 + HOLD_SUM_TOLERANCE):
            raise BenchError(f"vin {vin:.2f}: the devices carry {sum(parts.values()):.4g} nA, more than the "
                             f"{supply:.4g} nA drawn from VDD")
        rows.append({"vin": vin, "supply_na": supply, "devices_na": parts})
    return rows


def ron_dc(device, corner, name, points, root, library=None):
    """DC on-resistance of the schematic's main switch alone at each (vin, k).

    library names another model file, whose section of the corner's process
    is loaded in place of the combined library.
    """
    params = {"model": device.model, "w": device.w, "l": device.l, "library": library and str(library),
              "section": corner.process,
              "points": [{"vin": vin, "k": k, "delta": held_output(vin, corner.vdd) - vin} for vin, k in points]}
    figures = runner.run("ron_dc.sp.j2", params, corner, name, [f"r{i}" for i in range(len(points))], root=root,
                         templates=TEMPLATES)
    return [figures[f"r{i}"] for i in range(len(points))]


def check(cell, design_path, corners, extracted, layout, root="build", out="build/bootsw/report.json",
          run_transient=transient, run_dc=ron_dc, run_hold=hold):
    """The on-resistance cross-check and the hold current of the extracted cell at each of corners, in their
    order, and every input level."""
    names = [corner.name for corner in corners]
    corners = {corner.name: corner for corner in corners}
    if PLAIN_CORNER not in corners:
        raise BenchError(f"the corners {', '.join(names)} hold no {PLAIN_CORNER}, at which the plain library is "
                         "compared")
    fresh(extracted, (layout, design_path))
    device = bootsw.main_switch(cell)
    probes = hold_probes(extracted, cell)

    # EXTRACTED CELL
    with ThreadPoolExecutor(runner.jobs()) as pool:
        hold_jobs = {name: pool.submit(run_hold, extracted, corners[name], f"bootsw_{name}_hold", probes, root)
                     for name in names}
        jobs = {(name, vin): pool.submit(run_transient, extracted, corners[name], f"bootsw_{name}_ron_{vin:.2f}", vin,
                                         root)
                for name in names for vin in input_levels(corners[name].vdd)}
        measured = {key: job.result() for key, job in jobs.items()}

        # SCHEMATIC SWITCH AT THE EXTRACTED K
        boosts = {key: boost_figures(figures) for key, figures in measured.items()}
        dc_jobs = {name: pool.submit(run_dc, device, corners[name], f"ron_dc_{name}",
                                     [(vin, boosts[(name, vin)][1]) for vin in input_levels(corners[name].vdd)], root)
                   for name in names}
        solved = {name: job.result() for name, job in dc_jobs.items()}

        # THE KIT'S PLAIN LIBRARY
        plain = models.kit_root() / PLAIN_LIBRARY
        if not plain.is_file():
            raise BenchError(f"no model library at {plain}")
        levels = input_levels(corners[PLAIN_CORNER].vdd)
        other = run_dc(device, corners[PLAIN_CORNER], f"ron_dc_{PLAIN_CORNER}_plain",
                       [(vin, boosts[(PLAIN_CORNER, vin)][1]) for vin in levels], root, library=plain)
        if len(other) != len(levels):
            raise BenchError(f"{PLAIN_CORNER} with {plain}: {len(other)} DC solutions for {len(levels)} input levels")

        held = {name: job.result() for name, job in hold_jobs.items()}

    report = {"tolerance": RON_TOLERANCE, "ron": [], "failures": [], "plain_library": str(PLAIN_LIBRARY),
              "hold": [],
              "plain": [{"corner": PLAIN_CORNER, "vin": vin, "combined": combined, "plain": value}
                        for vin, combined, value in zip(levels, solved[PLAIN_CORNER], other)]}
    for name in names:
        levels = input_levels(corners[name].vdd)
        if len(solved[name]) != len(levels):
            raise BenchError(f"{name}: {len(solved[name])} DC solutions for {len(levels)} input levels")
        for vin, ron_schematic in zip(levels, solved[name]):
            if "ron" not in measured[(name, vin)]:
                raise BenchError(f"{name} vin {vin:.2f}: the transient gave no ron")
            k_min, k_end = boosts[(name, vin)]
            ron_extracted = measured[(name, vin)]["ron"]
            failures = ron_failures(ron_extracted, ron_schematic)
            report["ron"].append({"corner": name, "vin": vin, "k_min": k_min, "k_end": k_end,
                                  "ron_extracted": ron_extracted, "ron_schematic": ron_schematic,
                                  "failures": failures})
            report["failures"] += [f"{name} vin {vin:.2f}: {failure}" for failure in failures]
        try:
            rows = hold_rows(held[name], input_levels(corners[name].vdd), [d.name for d in bootsw.hold_devices(cell)])
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from error
        report["hold"] += [dict(row, corner=name) for row in rows]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report


# CHARACTERISATION

def run_on(netlist_path, corner, count, prefix, root):
    """The enabled cell at count input levels: k least, k at the end of the window, the on-resistance and the time
    the gate takes to start up."""
    name = f"{prefix}bootsw_on_{corner.name}"
    inputs = sweeps.levels(corner.vdd, count)
    points = [{"vin": vin, "hold": held_output(vin, corner.vdd)} for vin in inputs]
    params = {"netlist": Path(netlist_path).resolve(), "points": points, "window": WINDOW_NS}
    figures = runner.run("char_bootsw_on.sp.j2", params, corner, name, ["ron0"], root=root, templates=TEMPLATES)
    k_min = sweeps.series(figures, "k_min", count, name)
    k_end = sweeps.series(figures, "k_end", count, name)
    for low, end in zip(k_min, k_end):
        boost_figures({"k_min": low, "k_end": end})
    return {"run": name, "deck": sweeps.deck_path(root, name), "vin": inputs, "k_min": k_min, "k_end": k_end,
            "ron_ohm": sweeps.series(figures, "ron", count, name),
            "startup_ns": sweeps.series(figures, "startup_ns", count, name)}


def run_off(netlist_path, corner, count, prefix, root):
    """The disabled cell from inputs at 0 V, VDD/2 and VDD into count output levels: its off current, and its off
    and output capacitances."""
    name = f"{prefix}bootsw_off_{corner.name}"
    outputs = sweeps.levels(corner.vdd, count)
    inputs = [0.0, round(corner.vdd / 2, 6), corner.vdd]
    params = {"netlist": Path(netlist_path).resolve(), "inputs": inputs, "outputs": outputs}
    figures = runner.run("char_bootsw_off.sp.j2", params, corner, name, ["coff_ff", "cout_ff"], root=root,
                         templates=TEMPLATES)
    current = [sweeps.series(figures, f"ioff{index}_", len(outputs), name) for index in range(len(inputs))]
    return {"run": name, "deck": sweeps.deck_path(root, name), "vin": inputs, "vout": outputs, "current_a": current,
            "coff_ff": figures["coff_ff"], "cout_ff": figures["cout_ff"]}
