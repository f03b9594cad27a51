import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..core import bootsw, bootsw_bench, guard, jsonfile, netlist, relations, runner, spec
from ..core.tolerance import SLACK, deviation, outside
from . import TEMPLATES, array, block, loads, placement, steps, weights
from .design import CORNERS

MSB_CORNER = "ss_cold"
LOAD_CORNER = "tt"
MSB_TOLERANCE = 0.20
LOAD_TOLERANCE = 0.01
LOAD_FREQUENCY = 1e6
RON_TOLERANCE = 0.25
NOISE_TOLERANCE = 0.20
OP_LIMIT = 1e-3

CELL = bootsw.NAME
GATE_NET = "g"

NOISE_POINTS = 20
EDGES = (("rise", "p", "reff_p_ohm_um", "pfet"), ("fall", "n", "reff_n_ohm_um", "nfet"))


class CrosscheckError(RuntimeError):
    """An input or a run that leaves a cross-check undecided."""


# INPUTS

def _field(table, path, what):
    value = table
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise CrosscheckError(f"{what} has no {'.'.join(path)}")
        value = value[key]
    return value


def _series(table, key, what):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, list) or not values:
        raise CrosscheckError(f"{what} has no list {key}")
    return [guard.number(value, f"{what} {key}[{index}]", CrosscheckError) for index, value in enumerate(values)]


def _bits(sizing):
    bits = _field(sizing, ("settings", "bits"), "sizing")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise CrosscheckError(f"sizing settings.bits = {bits!r} is not a positive whole number")
    return bits


def _unit(sizing, corner):
    side = guard.positive(_field(sizing, ("unit", "side"), "sizing"), "sizing unit.side", CrosscheckError)
    cap = guard.positive(_field(sizing, ("unit", "cap_ff", corner), "sizing"), f"sizing unit.cap_ff.{corner}",
                         CrosscheckError)
    return side, cap


def _figure(figures, key, what):
    if key not in figures:
        raise CrosscheckError(f"{what}: the run gave no {key}")
    return guard.number(figures[key], f"{what} {key}", CrosscheckError)


def gate_net(path):
    """Refuses a netlist whose pecdac8_bootsw has no net g, where a bench source on the gate net would drive a
    node of its own and leave the switch at whatever level the operating point gives it."""
    _, _, body, _ = netlist.cell_body(path, CELL, CrosscheckError, "netlist")
    if not any(GATE_NET in [word for word in words[1:] if "=" not in word] for _, words in body):
        raise CrosscheckError(f"{path} has no {CELL} with a net {GATE_NET} for the bench source to hold")


# JUDGING

def worst(rows):
    """The row of largest |deviation|; a row without a figure counts as worst, and ties keep the first."""
    found = None
    for row in rows:
        size = math.inf if row["deviation"] is None else abs(row["deviation"])
        if found is None or size > found[1]:
            found = (row, size)
    if found is None:
        raise CrosscheckError("no rows to pick a worst from")
    return found[0]


def _judged(row, tolerance, label, unit, scale):
    row["deviation"] = deviation(row["measured"], row["predicted"])
    row["failures"] = []
    if outside(row["deviation"], tolerance):
        row["failures"].append(f"{label}: measured {row['measured'] * scale:.4g} {unit} is {row['deviation']:+.1%} "
                               f"from the predicted {row['predicted'] * scale:.4g} {unit}, "
                               f"outside {tolerance:.0%}")
    return row


# MSB BOTTOM-PLATE PATH

def _widths(sizing, bits):
    rows = _field(sizing, ("inverters",), "sizing")
    if not isinstance(rows, list):
        raise CrosscheckError("sizing inverters is not a list")
    widths = {}
    for row in rows:
        bit = _field(row, ("bit",), "sizing inverter row")
        if isinstance(bit, bool) or not isinstance(bit, int) or bit in widths:
            raise CrosscheckError(f"sizing inverter row bit {bit!r} is not a new whole number")
        widths[bit] = {device: guard.positive(_field(row, (device, "w"), f"sizing inverter bit {bit}"),
                                              f"sizing inverter bit {bit} {device}.w", CrosscheckError)
                       for device in ("p", "n")}
    if sorted(widths) != list(range(bits)):
        raise CrosscheckError(f"sizing inverters hold bits {sorted(widths)}, not 0 to {bits - 1}")
    return widths


def _extra(sizing, corner):
    return guard.positive(_field(sizing, ("array", "plates", corner, "extra_ff"), "sizing"),
                          f"sizing array.plates.{corner}.extra_ff", CrosscheckError)


def msb(sizing, inverter, extracted, array_path, corner, root=None, simulate=runner.run):
    """tau of the sized MSB path on one side against a transient of the extracted array with every sized
    inverter, and the settling of VTOPP - VTOPN on both edges against ln(2^(n+1)) target taus."""
    bits = _bits(sizing)
    msb_bit = bits - 1
    unit_ff = _unit(sizing, corner.name)[1]
    length = guard.positive(_field(inverter, ("l",), "inverter table"), "inverter table l", CrosscheckError)
    table = _field(inverter, ("corners", corner.name), "inverter table")
    widths = _widths(sizing, bits)
    extra = _extra(sizing, corner.name)
    target = guard.positive(_field(sizing, ("bounds", "settle_tau_target_ns"), "sizing"),
                            "sizing settle_tau_target_ns", CrosscheckError)
    window = guard.positive(_field(sizing, ("settings", "settle_window_ns"), "sizing"), "sizing settle_window_ns",
                            CrosscheckError)

    # PREDICTED
    # The P-side MSB net as the deck simulates it: the units at the corner's cap level and the extraction's
    # parasitics as drawn.
    net = placement.nets(bits, "p")[0]
    load = loads.bit_load(extracted, net, loads.PLATES["p"], unit_ff, 1.0, extra)
    edges = {}
    for edge, device, key, model in EDGES:
        reff = guard.positive(_field(table, (key,), f"inverter table {corner.name}"), f"inverter {corner.name} {key}",
                              CrosscheckError)
        edges[edge] = {"device": model, "w": widths[msb_bit][device], "reff_ohm_um": reff, "load_ff": load["load_ff"],
                       "predicted": reff / widths[msb_bit][device] * load["load_ff"] * 1e-15}

    # TRANSIENT
    name = f"xcheck_msb_{corner.name}"
    try:
        found = steps.run(array_path, array.CELL, bits, widths, length, extra, corner, [msb_bit], window, name,
                          root=root, simulate=simulate)
    except steps.StepError as error:
        raise CrosscheckError(str(error)) from error

    # MEASURED
    band = corner.vdd / 2 ** (bits + 1)
    limit = math.log(2 ** (bits + 1)) * target
    settle = {}
    for step in found["steps"]:
        edge = step["edge"]
        row = edges[edge]
        seconds = step["side_settle_ns"] * 1e-9
        size = step["side_step_v"]
        row.update(settle_ns=seconds * 1e9, step_v=size)
        settle[edge] = {"settle_ns": step["settle_ns"], "limit_ns": limit, "step_lsb": step["step_lsb"],
                        "failures": []}
        if step["settle_ns"] > limit * (1 + SLACK):
            settle[edge]["failures"].append(
                f"{edge}: VTOPP - VTOPN settles to 0.5 LSB {step['settle_ns']:.3f} ns after the edge, over "
                f"ln(2^{bits + 1}) x {target:.3f} ns = {limit:.3f} ns")
        if size <= band or seconds <= 0:
            row.update(measured=None, deviation=None, failures=[
                f"{edge}: the top plate moved {size * 1e3:.3f} mV in {seconds * 1e9:.3f} ns against a band of "
                f"{band * 1e3:.3f} mV, which gives no tau"])
            continue

        # The final value is read at the end of the window, so a plate still moving in its second half has none.
        if seconds > steps.WINDOW_NS / 2 * 1e-9:
            row.update(measured=None, deviation=None, failures=[
                f"{edge}: the top plate left the band {seconds * 1e9:.3f} ns after the edge, in the second half of "
                f"the {steps.WINDOW_NS} ns window, so its final value is not known"])
            continue
        row["measured"] = seconds / math.log(size / band)
        _judged(row, MSB_TOLERANCE, edge, "ns", 1e9)

    worst_edge = worst([dict(row, edge=edge) for edge, row in edges.items()])["edge"]
    return {"corner": corner.name, "run": name, "bit": msb_bit, "units": 2 ** msb_bit, "unit_ff": unit_ff,
            "net": net, "load": load, "extra_ff": extra, "band_v": band, "inverter_run": table.get("run"),
            "tolerance": MSB_TOLERANCE, "edges": edges, "worst": worst_edge, "settle": settle,
            "target_ns": target,
            "failures": [failure for row in edges.values() for failure in row["failures"]]
            + [f"settle {failure}" for entry in settle.values() for failure in entry["failures"]]}


# LOADS OF THE BIT NETS

def load(sizing, extracted, array_path, corner, root=None, simulate=runner.run):
    """Each bottom net's load by the sizing's relation against an AC run of the extracted array."""
    bits = _bits(sizing)
    unit_ff = _unit(sizing, corner.name)[1]
    extra = _extra(sizing, corner.name)
    nets = []
    for part, plate in loads.PLATES.items():
        nets += [(net, plate) for net in placement.nets(bits, part)]

    name = f"xcheck_load_{corner.name}"
    ports = list(array.ports(bits))
    params = {"netlist": Path(array_path).resolve(), "cell": array.CELL, "ports": ports,
              "held": [port for port in ports if port not in loads.PLATES.values()],
              "nets": [net for net, _ in nets], "top_ff": extra, "frequency": LOAD_FREQUENCY}
    figures = simulate("array_load.sp.j2", params, corner, name, [f"load_{net}" for net, _ in nets], root=root,
                       templates=TEMPLATES)

    rows = []
    for net, plate in nets:
        predicted = loads.bit_load(extracted, net, plate, unit_ff, 1.0, extra)["load_ff"]
        row = {"net": net, "plate": plate, "predicted": predicted,
               "measured": guard.positive(_figure(figures, f"load_{net}", name), f"{name} load_{net}", CrosscheckError)}
        rows.append(_judged(row, LOAD_TOLERANCE, net, "fF", 1))
    worst_row = worst(rows)
    return {"corner": corner.name, "run": name, "unit_ff": unit_ff, "extra_ff": extra, "tolerance": LOAD_TOLERANCE,
            "nets": rows, "worst_net": worst_row["net"],
            "failures": [failure for row in rows for failure in row["failures"]]}


# SAMPLING SWITCH ON-RESISTANCE

def ron(sizing, bootsw_table, corner, path, root=None, simulate=runner.run):
    """Ron of the sized switch at each characterised level against DC operating points of the drawn cell."""
    drawn = guard.positive(_field(bootsw_table, ("drawn", "ms", "w"), "bootsw table"), "bootsw drawn.ms.w",
                           CrosscheckError)
    sized = guard.positive(_field(sizing, ("track", "drawn"), "sizing"), "sizing track.drawn", CrosscheckError)
    table = _field(bootsw_table, ("on", corner.name), "bootsw table")
    what = f"bootsw on.{corner.name}"
    vin = _series(table, "vin", what)
    k_end = _series(table, "k_end", what)
    ron_ohm = _series(table, "ron_ohm", what)
    if not len(vin) == len(k_end) == len(ron_ohm):
        raise CrosscheckError(f"{what}: {len(vin)} levels, {len(k_end)} k_end and {len(ron_ohm)} ron_ohm")
    for index, (k, value) in enumerate(zip(k_end, ron_ohm)):
        if not 0 < k < 1:
            raise CrosscheckError(f"{what} k_end[{index}] = {k} is not between 0 and 1")
        guard.positive(value, f"{what} ron_ohm[{index}]", CrosscheckError)

    # DC SWEEP
    gate_net(path)
    points = [{"vin": level, "k": k, "delta": bootsw_bench.held_output(level, corner.vdd) - level}
              for level, k in zip(vin, k_end)]
    name = f"xcheck_ron_{corner.name}"
    figures = simulate("xcheck_ron.sp.j2", {"netlist": Path(path).resolve(), "points": points}, corner, name,
                       [f"ron{index}" for index in range(len(points))], root=root, templates=TEMPLATES)

    levels = []
    for index, (level, k, value) in enumerate(zip(vin, k_end, ron_ohm)):
        row = {"vin": level, "k_end": k, "table_ohm": value, "predicted": value * drawn / sized,
               "measured": guard.positive(_figure(figures, f"ron{index}", name), f"{name} ron{index}", CrosscheckError)}
        levels.append(_judged(row, RON_TOLERANCE, f"vin {level:.4g} V", "Ohm", 1))
    worst_level = worst(levels)
    return {"corner": corner.name, "run": name, "table_run": table.get("run"), "drawn_um": drawn, "sized_um": sized,
            "tolerance": RON_TOLERANCE, "levels": levels, "worst_vin": worst_level["vin"],
            "failures": [failure for row in levels for failure in row["failures"]]}


# SAMPLED NOISE

def noise(sizing, corner, path, root=None, simulate=runner.run):
    """kT/C of both top plates against integrated .noise of the tracking pair at mid-scale."""
    bits = _bits(sizing)
    side, unit_ff = _unit(sizing, corner.name)
    units = 2 ** bits
    capacitance = units * unit_ff * 1e-15
    predicted = relations.ktc_noise_diff(capacitance, corner.temp)

    gate_net(path)
    name = f"xcheck_noise_{corner.name}"
    params = {"netlist": Path(path).resolve(), "units": units, "unit_side": side, "points": NOISE_POINTS}
    figures = simulate("xcheck_noise.sp.j2", params, corner, name,
                       ["topp_error", "topn_error", "gatep_boost", "gaten_boost", "noise_v"], root=root,
                       templates=TEMPLATES)

    # OPERATING POINT
    # A top plate away from its input means the gate net was not held where the
    # switch is on, and the noise figure means nothing, so it is not taken.
    errors = {plate: _figure(figures, f"{plate}_error", name) for plate in ("topp", "topn")}
    result = {"corner": corner.name, "run": name, "units": units, "unit_ff": unit_ff, "capacitance_f": capacitance,
              "temp": corner.temp, "tolerance": NOISE_TOLERANCE, "op_error_v": errors, "predicted": predicted}
    failures = [f"operating point: {plate} is {error * 1e3:+.3f} mV from its input, beyond {OP_LIMIT * 1e3:g} mV"
                for plate, error in errors.items() if outside(error / OP_LIMIT, 1)]

    # A top plate also follows its input through a gate that merely conducts, so the gate nets are read too.
    boosts = {plate: _figure(figures, f"gate{plate[-1]}_boost", name) for plate in ("topp", "topn")}
    result["gate_boost_v"] = boosts
    failures += [f"operating point: the gate over {plate} is {boost:.4f} V above its input, not VDD "
                 f"{corner.vdd:g} V within {OP_LIMIT * 1e3:g} mV" for plate, boost in boosts.items()
                 if outside((boost - corner.vdd) / OP_LIMIT, 1)]
    if failures:
        result.update(measured=None, deviation=None, failures=failures)
        return result

    result["measured"] = guard.positive(_figure(figures, "noise_v", name), f"{name} noise_v", CrosscheckError)
    return _judged(result, NOISE_TOLERANCE, "noise", "uV", 1e6)


# BIT-NET LOADS OF THE WHOLE BLOCK
# The inverters are sized on the array's own extraction, and the drive cell and the top cell add wiring to each bit
# net. Each binding time constant is scaled by the load that the whole block's extraction adds.

BLOCK_CELL = block.TOP


def net_wiring(extracted, cell, nets):
    """fF of the extracted capacitors from each of nets to any other net inside cell; a net that no statement of
    the cell names fails."""
    path, _, body, _ = netlist.cell_body(extracted, cell, CrosscheckError)
    totals = dict.fromkeys(nets, 0.0)
    named = set()
    for number, words in body:
        named.update(words[1:])
        if not words[0].startswith("c"):
            continue
        first, second, value = netlist.capacitor(words, f"{path}:{number}", CrosscheckError)
        if first != second:
            for node in (first, second):
                if node in totals:
                    totals[node] += value
    missing = [net for net in nets if net not in named]
    if missing:
        raise CrosscheckError(f"{path}: {cell} has no net {', '.join(missing)}")
    return totals


def block_loads(sizing, array_path, block_path):
    """Each bit's time constant at its sized corner with the wiring that the block adds to the larger of its two
    nets, against the settling bound of the sizing."""
    bound = guard.positive(_field(sizing, ("bounds", "settle_tau_max_ns"), "sizing"),
                           "sizing bounds.settle_tau_max_ns", CrosscheckError)
    target = guard.positive(_field(sizing, ("bounds", "settle_tau_target_ns"), "sizing"),
                       "sizing bounds.settle_tau_target_ns", CrosscheckError)
    inverters = _field(sizing, ("inverters",), "sizing")
    bits = sorted(_field(row, ("bit",), "sizing inverter row") for row in inverters)
    nets = [f"{prefix}{bit}" for prefix in placement.PREFIXES.values() for bit in bits]
    alone = net_wiring(array_path, array.CELL, nets)
    whole = net_wiring(block_path, BLOCK_CELL, nets)
    rows, failures = [], []
    for row in inverters:
        bit = row["bit"]
        added = {f"{prefix}{bit}": whole[f"{prefix}{bit}"] - alone[f"{prefix}{bit}"]
                 for prefix in placement.PREFIXES.values()}
        net = max(sorted(added), key=added.get)
        for device in ("p", "n"):
            what = f"sizing inverters bit {bit} {device}"
            sized = _field(row, (device,), "sizing inverter row")
            load = guard.positive(_field(sized, ("load_ff",), what), f"{what} load_ff", CrosscheckError)
            tau = guard.positive(_field(sized, ("tau_ns",), what), f"{what} tau_ns", CrosscheckError)
            scaled = tau * (load + added[net]) / load
            rows.append({"bit": bit, "device": device, "corner": _field(sized, ("corner",), what), "net": net,
                         "load_ff": load, "added_ff": added[net], "tau_ns": tau, "block_tau_ns": scaled})
            if scaled > bound:
                failures.append(f"bit {bit} {device}fet: tau {scaled:.3f} ns with the block's {added[net]:.1f} fF on "
                                f"{net}, over the bound of {bound:.3f} ns")
    worst = max(rows, key=lambda row: (row["block_tau_ns"], -row["bit"], row["device"]))
    return {"array": str(array_path), "block": str(block_path), "bound_ns": bound, "target_ns": target,
            "rows": rows, "worst": {"bit": worst["bit"], "device": worst["device"], "tau_ns": worst["block_tau_ns"]},
            "failures": failures}


# ALL THREE

def check(design, extracted, array_path, sizing_path, char_folder, root, out, simulate=runner.run):
    """The MSB check at ss_cold, the load check at tt, and the Ron and noise checks at every corner; writes the
    report to out."""
    design_path, limits_path = design.path, design.limits
    extracted = Path(extracted)
    if not extracted.is_file():
        raise CrosscheckError(f"extracted netlist {extracted} is missing")
    corners = {corner.name: corner for corner in spec.read_corners(limits_path)}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CrosscheckError(f"{limits_path} has no corner {', '.join(missing)}")
    sizing = jsonfile.read(sizing_path, "sizing", CrosscheckError)
    inverter = jsonfile.read(Path(char_folder) / "inverter.json", "inverter table", CrosscheckError)
    bootsw_table = jsonfile.read(Path(char_folder) / "bootsw.json", "bootsw table", CrosscheckError)
    side = _unit(sizing, LOAD_CORNER)[0]
    try:
        capacitances = weights.capacitances(array_path, array.CELL, side)
        loads.check_units(capacitances, _bits(sizing))
    except (weights.WeightError, loads.LoadError) as error:
        raise CrosscheckError(f"extracted array: {error}") from error

    # STALE INPUTS
    # Tables of another design are refused rather than judged.
    if design.bits != _bits(sizing):
        raise CrosscheckError(f"{design_path} has {design.bits!r} bits and the sizing {_bits(sizing)}")
    switch = bootsw.main_switch(design.cell())
    drawn = _field(bootsw_table, ("drawn", "ms"), "bootsw table")
    if (drawn.get("w"), drawn.get("l")) != (switch.w, switch.l):
        raise CrosscheckError(f"the bootsw table has a {drawn.get('w')}/{drawn.get('l')} um switch and "
                              f"{design_path} draws {switch.w}/{switch.l} um")

    with ThreadPoolExecutor(runner.jobs()) as pool:
        msb_job = pool.submit(msb, sizing, inverter, capacitances, array_path, corners[MSB_CORNER], root, simulate)
        load_job = pool.submit(load, sizing, capacitances, array_path, corners[LOAD_CORNER], root, simulate)
        ron_jobs = {name: pool.submit(ron, sizing, bootsw_table, corners[name], extracted, root, simulate)
                    for name in CORNERS}
        noise_jobs = {name: pool.submit(noise, sizing, corners[name], extracted, root, simulate) for name in CORNERS}
        report = {"inputs": {"design": str(design_path), "limits": str(limits_path), "extracted": str(extracted),
                             "array": str(array_path), "characterised_netlist": bootsw_table.get("netlist"),
                             "sizing": str(sizing_path), "char": str(char_folder)},
                  "msb": msb_job.result(),
                  "load": load_job.result(),
                  "ron": {name: job.result() for name, job in ron_jobs.items()},
                  "noise": {name: job.result() for name, job in noise_jobs.items()}}

    # WORST AND FAILURES
    ron_rows = [dict(row, corner=name) for name, result in report["ron"].items() for row in result["levels"]]
    ron_worst = worst(ron_rows)
    noise_worst = worst(list(report["noise"].values()))
    report["worst"] = {"msb": {"edge": report["msb"]["worst"],
                               "deviation": report["msb"]["edges"][report["msb"]["worst"]]["deviation"]},
                       "load": {"net": report["load"]["worst_net"],
                                "deviation": next(row["deviation"] for row in report["load"]["nets"]
                                                  if row["net"] == report["load"]["worst_net"])},
                       "ron": {"corner": ron_worst["corner"], "vin": ron_worst["vin"],
                               "deviation": ron_worst["deviation"]},
                       "noise": {"corner": noise_worst["corner"], "deviation": noise_worst["deviation"]}}
    failures = [f"msb {MSB_CORNER} {failure}" for failure in report["msb"]["failures"]]
    failures += [f"load {LOAD_CORNER} {failure}" for failure in report["load"]["failures"]]
    for name in CORNERS:
        failures += [f"ron {name} {failure}" for failure in report["ron"][name]["failures"]]
    for name in CORNERS:
        failures += [f"noise {name} {failure}" for failure in report["noise"][name]["failures"]]
    report["failures"] = failures

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report


# LISTED MISSES

PENDING_PREFIX = "crosscheck:"


def failure_keys(report):
    """{key: [failures]} of a report: msb:EDGE, settle:EDGE, load:CORNER, ron:CORNER and noise:CORNER."""
    found = {}
    for edge, row in report["msb"]["edges"].items():
        if row["failures"]:
            found[f"msb:{edge}"] = row["failures"]
    for edge, entry in report["msb"]["settle"].items():
        if entry["failures"]:
            found[f"settle:{edge}"] = entry["failures"]
    if report["load"]["failures"]:
        found[f"load:{report['load']['corner']}"] = report["load"]["failures"]
    if "block" in report and report["block"]["failures"]:
        found["block:loads"] = report["block"]["failures"]
    for kind in ("ron", "noise"):
        for name, result in report[kind].items():
            if result["failures"]:
                found[f"{kind}:{name}"] = result["failures"]
    return found


def listed_misses(pending):
    """{key: reason} of the rows of a pending list that start with crosscheck:."""
    path = Path(pending)
    if not path.is_file():
        raise CrosscheckError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(PENDING_PREFIX):
            continue
        if len(words) < 2:
            raise CrosscheckError(f"{path}:{number}: row {words[0]} gives no reason")
        rows[words[0][len(PENDING_PREFIX):]] = words[1].strip()
    return rows


def judge(report, listed):
    """Failures split into listed misses and unlisted ones, and listed rows under which nothing fails."""
    failing = failure_keys(report)
    return {"listed": {key: failing[key] for key in failing if key in listed},
            "unlisted": {key: failing[key] for key in failing if key not in listed},
            "stale": sorted(key for key in listed if key not in failing)}
