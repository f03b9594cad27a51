"""Transient benches of pecdac8_bootsw: boost ratio, device voltages and on-resistance."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, runner, spec

PORTS = {"in": "in", "out": "out", "en": "en", "pd": "pd", "vdd": "vdd", "vss": "vss"}
CHANNEL = (("d", "g"), ("d", "s"), ("g", "s"))
BODY = (("g", "b"), ("d", "b"), ("s", "b"))
RON_TOLERANCE = 0.25
OFF_GATE = 0.1
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
# The other cases step the output to a far rail with the gate boosted; the
# block's code timing keeps them out of operation, so they are reported only.
JUDGED = ("sample_vdd_from_vcm", "sample_0_from_vcm")
WINDOW_NS = 85
LOAD = "2.9p"
DELTA = 1e-3
WORKERS = 4


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fet:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str


def read_fets(text):
    """The MOS devices of a flat subcircuit, with the bench's names for their nets."""
    subcircuits = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        raise BenchError(f"expected one flat .subckt, found {len(subcircuits)}")
    fets = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        models = [w for w in words if w.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise BenchError(f"cannot read the device line {line!r}")
        if "fet" not in models[0]:
            continue
        nets = words[1:words.index(models[0])]
        if len(nets) != 4:
            raise BenchError(f"a MOS device needs four nets: {line!r}")
        d, g, s, b = (PORTS.get(n, f"xdut.{n}") for n in nets)
        fets.append(Fet(words[0].lower(), models[0][len("sky130_fd_pr__"):], d, g, s, b))
    if not fets:
        raise BenchError("no MOS device found in the netlist")
    return fets


def schematic_names(extracted, schematic):
    """Extracted device name to schematic name, where model, gate, body and channel nets match one device."""
    def key(fet):
        return fet.model, fet.g, fet.b, frozenset((fet.d, fet.s))

    found = {}
    for fet in extracted:
        matches = [other.name for other in schematic if key(other) == key(fet)]
        found[fet.name] = matches[0] if len(matches) == 1 else fet.name
    return found


def _rename(figure, names):
    device, _, pair = figure.rpartition("_")
    return f"{names.get(device, device)} {pair}"


def pairs(fets):
    """(figure, node a, node b, kind) for every terminal pair that is not one node."""
    found = []
    for fet in fets:
        for kind, group in (("channel", CHANNEL), ("body", BODY)):
            for a, b in group:
                node_a, node_b = getattr(fet, a), getattr(fet, b)
                if node_a != node_b:
                    found.append((f"{fet.name}_{a}{b}", node_a, node_b, kind))
    return found


def worst_voltage(figures, pair_list, kind):
    """(volts, figure) of the largest |V| across any pair of one kind."""
    worst = None
    for name, _, _, pair_kind in pair_list:
        if pair_kind != kind:
            continue
        for end in ("hi", "lo"):
            key = f"{name}_{end}"
            if not isinstance(figures.get(key), float) or not math.isfinite(figures[key]):
                raise BenchError(f"figure {key} is missing or not a number")
            value = abs(figures[key])
            if worst is None or value > worst[0]:
                worst = (value, name)
    if worst is None:
        raise BenchError(f"no {kind} pair to judge")
    return worst


def _numbers(values, what):
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise BenchError(f"{what} must be numbers: {values}")


def ron_failures(ron_extracted, ron_schematic, ron_full_boost, ron_min_boost, tolerance=RON_TOLERANCE):
    """Reasons why the on-resistance check fails; empty when it passes."""
    values = (ron_extracted, ron_schematic, ron_full_boost, ron_min_boost)
    _numbers(values, "on-resistances")
    if any(v <= 0 for v in values):
        raise BenchError(f"on-resistances must be positive: {values}")
    failures = []
    spread = abs(ron_extracted / ron_schematic - 1)
    if spread > tolerance:
        failures.append(f"extracted and schematic differ by {spread:.0%}")
    for label, value in (("extracted", ron_extracted), ("schematic", ron_schematic)):
        if not ron_full_boost <= value <= ron_min_boost:
            failures.append(f"{label} {value:.1f} Ohm outside {ron_full_boost:.1f} to {ron_min_boost:.1f} Ohm")
    return failures


def boost_failures(k, least):
    _numbers((k, least), "boost ratios")
    return [] if k >= least else [f"boost ratio {k:.4f} under {least}"]


def off_failures(gate_peak, out_end, vdd):
    """With PD high and EN high, the gate stays low and a top plate at 0 V sees under 0.5 LSB of the input at VDD."""
    _numbers((gate_peak, out_end, vdd), "power-down figures")
    failures = []
    if gate_peak > OFF_GATE:
        failures.append(f"PD high leaves the gate at {gate_peak:.3f} V")
    if abs(out_end) > vdd / 512:
        failures.append(f"PD high lets the output reach {out_end * 1e3:.2f} mV")
    return failures


def stress_failures(rows, limit):
    """The operating cases over every corner: the largest drain, gate and source voltage stays at the limit."""
    failures = []
    for row in rows:
        if row["case"] in JUDGED and row["channel_v"] > limit:
            failures.append(f"{row['corner']} {row['case']}: {row['channel_at']} sees {row['channel_v']:.3f} V")
    return failures


def _delta(vin, vdd):
    return -DELTA if vin > vdd / 2 else DELTA


def transient(netlist, fets, corner, name, vin, root, out_start=None, hold=None, power_down=False):
    pair_list = pairs(fets)
    params = {"netlist": Path(netlist).resolve(), "vin": vin, "window": WINDOW_NS, "cload": LOAD,
              "out_start": out_start if out_start is not None else 0, "hold": hold,
              "hold_delta": (hold - vin) if hold is not None else 0, "power_down": power_down,
              "pairs": [(n, a, b) for n, a, b, _ in pair_list]}
    expect = ["k_min", "k_end", "gate_peak"] + (["ron"] if hold is not None else ["out_end"])
    return runner.run("bootsw_tran.sp.j2", params, corner, name, expect, root=root), pair_list


def main_switch(design):
    return next(d for d in cells.bootsw(design).devices if d.name == "ms")


def ron_dc(device, corner, name, points, root):
    params = {"model": device.model, "w": device.w, "l": device.l, "delta": points[0]["delta"], "points": points}
    figures = runner.run("ron_dc.sp.j2", params, corner, name, [f"r{i}" for i in range(len(points))], root=root)
    return [figures[f"r{i}"] for i in range(len(points))]


def check(design_path, limits_path, extracted, schematic="netlist/pecdac8_bootsw.spice", root="build",
          out="build/bootsw/report.json"):
    """Runs the boost, stress and on-resistance benches; returns the report and its failures."""
    design = cells.load_design(design_path)
    least = cells.number(design.get("bootsw", {}), "min_boost_ratio", 0.0)
    limit = next((row.max for row in spec.read_spec(limits_path) if row.name == "device_stress"), None)
    if limit is None:
        raise BenchError(f"{limits_path} has no device_stress row")
    corners = {c.name: c for c in spec.read_corners(limits_path)}
    missing = [n for n in CORNERS if n not in corners]
    if missing:
        raise BenchError(f"limits file has no corner {missing}")
    if not Path(extracted).is_file():
        raise BenchError(f"extracted netlist {extracted} is missing; run signoff extract first")
    if not Path(schematic).is_file():
        raise BenchError(f"schematic netlist {schematic} is missing; run pecdac netlist first")
    fets = read_fets(Path(extracted).read_text())
    schematic_fets = read_fets(Path(schematic).read_text())
    names = schematic_names(fets, schematic_fets)
    device = main_switch(design)
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner_name in CORNERS:
            corner = corners[corner_name]
            vdd = corner.vdd
            for label, vin, start in (("sample_vdd_from_vcm", vdd, vdd / 2), ("sample_0_from_vcm", 0.0, vdd / 2),
                                      ("sample_vdd_from_0", vdd, 0.0), ("reset_from_below_ground", vdd / 2, -vdd / 2)):
                jobs[("stress", corner_name, label)] = pool.submit(
                    transient, extracted, fets, corner, f"bootsw_{corner_name}_{label}", vin, root, out_start=start)
            jobs[("off", corner_name, "pd_overrides_en")] = pool.submit(
                transient, extracted, fets, corner, f"bootsw_{corner_name}_pd", vdd, root, out_start=0.0,
                power_down=True)
            if corner_name == "ff_cold":
                continue
            for vin in (0.0, vdd / 2, vdd):
                hold = vin + _delta(vin, vdd)
                jobs[("ron", corner_name, vin)] = pool.submit(
                    transient, extracted, fets, corner, f"bootsw_{corner_name}_ron_{vin:.2f}", vin, root, hold=hold)
                jobs[("schematic", corner_name, vin)] = pool.submit(
                    transient, schematic, schematic_fets, corner, f"bootsw_{corner_name}_sch_{vin:.2f}", vin, root,
                    hold=hold)
        results = {key: job.result() for key, job in jobs.items()}

        dc_jobs = {}
        for (kind, corner_name, vin), (figures, _) in results.items():
            if kind != "ron":
                continue
            corner = corners[corner_name]
            k_schematic = results[("schematic", corner_name, vin)][0]["k_end"]
            points = [{"vin": vin, "k": k, "delta": _delta(vin, corner.vdd)} for k in (1.0, least, k_schematic)]
            dc_jobs[(corner_name, vin)] = pool.submit(ron_dc, device, corner, f"ron_dc_{corner_name}_{vin:.2f}", points, root)
        dc = {key: job.result() for key, job in dc_jobs.items()}

    report = {"boost": [], "stress": [], "off": [], "ron": [], "failures": []}
    for (kind, corner_name, label), (figures, pair_list) in results.items():
        if kind == "stress":
            channel = worst_voltage(figures, pair_list, "channel")
            body = worst_voltage(figures, pair_list, "body")
            row = {"corner": corner_name, "case": label, "k_min": figures["k_min"], "out_end": figures["out_end"],
                   "channel_v": channel[0], "channel_at": _rename(channel[1], names), "body_v": body[0],
                   "body_at": _rename(body[1], names)}
            report["stress"].append(row)
            if label == "sample_vdd_from_vcm":
                report["boost"].append({"corner": corner_name, "k_min": figures["k_min"], "k_end": figures["k_end"]})
                report["failures"] += [f"{corner_name}: {f}" for f in boost_failures(figures["k_min"], least)]
        elif kind == "off":
            row = {"corner": corner_name, "gate_peak": figures["gate_peak"], "out_end": figures["out_end"]}
            report["off"].append(row)
            report["failures"] += [f"{corner_name}: {f}" for f in off_failures(figures["gate_peak"], figures["out_end"],
                                                                             corners[corner_name].vdd)]
        elif kind == "ron":
            full, low, ron_schematic = dc[(corner_name, label)]
            row = {"corner": corner_name, "vin": label, "k": figures["k_end"],
                   "k_schematic": results[("schematic", corner_name, label)][0]["k_end"],
                   "ron_extracted": figures["ron"], "ron_schematic": ron_schematic, "ron_full_boost": full,
                   "ron_min_boost": low}
            row["failures"] = ron_failures(figures["ron"], ron_schematic, full, low)
            report["ron"].append(row)
            report["failures"] += [f"{corner_name} vin {label:.2f}: {f}" for f in row["failures"]]
    report["stress_limit"] = limit
    report["failures"] += stress_failures(report["stress"], limit)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report
