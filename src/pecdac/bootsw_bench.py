import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, models, runner, spec
from . import netlist as netlists
from . import fresh as fresh_inputs

RON_TOLERANCE = 0.10
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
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


def transient(netlist, corner, name, vin, root):
    """The enabled cell with its output held next to its input: k least, k at the end and the on-resistance."""
    hold = held_output(vin, corner.vdd)
    params = {"netlist": Path(netlist).resolve(), "vin": vin, "window": WINDOW_NS, "hold": hold,
              "hold_delta": hold - vin}
    return runner.run("bootsw_tran.sp.j2", params, corner, name, ["k_min", "k_end", "ron"], root=root)


# HOLD CURRENT

def hold_devices(cell):
    """The pfets with a channel end on VDD: every path of the hold current but the wells' own junctions."""
    return [d for d in cell.devices if d.is_pfet and "vdd" in (d.d, d.s)]


def netlist_devices(path, name):
    """(instance, nets, model, {parameter: value}) of each device line of subcircuit name in a SPICE netlist."""
    found = inside = False
    devices = []
    for _, words in netlists.statements(path, BenchError):
        if not words:
            continue
        key = words[0]
        line = " ".join(words)
        if key == ".subckt" and len(words) > 1 and words[1] == name:
            found = inside = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            at = [index for index, word in enumerate(words) if word.startswith(cells.PREFIX)]
            if len(at) != 1:
                raise BenchError(f"{path}: no single kit model in the device line {line!r}")
            parameters = {}
            for word in words[at[0] + 1:]:
                parameter, equals, value = word.partition("=")
                if not equals or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", value):
                    raise BenchError(f"{path}: unreadable parameter {word!r} in {line!r}")
                parameters[parameter] = float(value)
            devices.append((words[0], tuple(words[1:at[0]]), words[at[0]][len(cells.PREFIX):], parameters))
    if not found:
        raise BenchError(f"{path} has no subcircuit {name}")
    return devices


def _same_size(value, wanted):
    return value is not None and math.isclose(value, wanted, rel_tol=1e-6)


def hold_probes(netlist, cell):
    """{device: ngspice path of its kit model instance} for each hold device, found by model, size and nets.

    The path names the instance inside the kit's subcircuit, M followed by the
    subcircuit's own name, as the kit's combined library writes it.
    """
    lines = netlist_devices(netlist, cell.name)
    probes = {}
    for device in hold_devices(cell):
        matches = [instance for instance, nets, model, size in lines
                   if model == device.model and len(nets) == 4 and nets[1] == device.g and nets[3] == device.b
                   and {nets[0], nets[2]} == {device.d, device.s}
                   and _same_size(size.get("w"), device.w) and _same_size(size.get("l"), device.l)]
        if len(matches) != 1:
            raise BenchError(f"{netlist}: {len(matches)} devices match {device.name.upper()} ({device.model} "
                             f"{device.w:g}/{device.l:g} from {device.s} to {device.d}); the hold bench needs one")
        probes[device.name] = f"{matches[0].lower()}.m{cells.PREFIX}{device.model}"
    return probes


def hold(netlist, corner, name, probes, root):
    """The cell with EN and PD low at each input level: its VDD current and each probed device's, in nA."""
    levels = input_levels(corner.vdd)
    params = {"netlist": Path(netlist).resolve(), "levels": levels, "probes": sorted(probes.items())}
    expect = [f"{figure}_{index}" for index in range(len(levels)) for figure in ["supply"] + sorted(probes)]
    return runner.run("bootsw_hold.sp.j2", params, corner, name, expect, root=root)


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


def main_switch(design):
    return next(d for d in cells.bootsw(design).devices if d.name == "ms")


def ron_dc(device, corner, name, points, root, library=None):
    """DC on-resistance of the schematic's main switch alone at each (vin, k).

    library names another model file, whose section of the corner's process
    is loaded in place of the combined library.
    """
    params = {"model": device.model, "w": device.w, "l": device.l, "library": library and str(library),
              "section": corner.process,
              "points": [{"vin": vin, "k": k, "delta": held_output(vin, corner.vdd) - vin} for vin, k in points]}
    figures = runner.run("ron_dc.sp.j2", params, corner, name, [f"r{i}" for i in range(len(points))], root=root)
    return [figures[f"r{i}"] for i in range(len(points))]


def check(design_path, limits_path, extracted, layout, root="build", out="build/bootsw/report.json",
          run_transient=transient, run_dc=ron_dc, run_hold=hold):
    """The on-resistance cross-check and the hold current of the extracted cell at every corner and input level."""
    design = cells.load_design(design_path)
    corners = {c.name: c for c in spec.read_corners(limits_path)}
    missing = [n for n in CORNERS if n not in corners]
    if missing:
        raise BenchError(f"{limits_path} has no corner {', '.join(missing)}")
    fresh(extracted, (layout, design_path))
    device = main_switch(design)
    cell = cells.bootsw(design)
    probes = hold_probes(extracted, cell)

    # EXTRACTED CELL
    with ThreadPoolExecutor(runner.jobs()) as pool:
        hold_jobs = {name: pool.submit(run_hold, extracted, corners[name], f"bootsw_{name}_hold", probes, root)
                     for name in CORNERS}
        jobs = {(name, vin): pool.submit(run_transient, extracted, corners[name], f"bootsw_{name}_ron_{vin:.2f}", vin,
                                         root)
                for name in CORNERS for vin in input_levels(corners[name].vdd)}
        measured = {key: job.result() for key, job in jobs.items()}

        # SCHEMATIC SWITCH AT THE EXTRACTED K
        boosts = {key: boost_figures(figures) for key, figures in measured.items()}
        dc_jobs = {name: pool.submit(run_dc, device, corners[name], f"ron_dc_{name}",
                                     [(vin, boosts[(name, vin)][1]) for vin in input_levels(corners[name].vdd)], root)
                   for name in CORNERS}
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
    for name in CORNERS:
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
            rows = hold_rows(held[name], input_levels(corners[name].vdd), [d.name for d in hold_devices(cell)])
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from error
        report["hold"] += [dict(row, corner=name) for row in rows]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report
