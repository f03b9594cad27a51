from pathlib import Path

from ..core import guard, jsonfile, netlist, runner
from ..core import fresh as fresh_inputs
from ..core.bootsw import NAME as BOOTSW
from ..core.kit import PREFIX
from ..core.markdown import failure_section, table
from . import TEMPLATES, block, weights
from .sizing import lsb

TEMPLATE = "conversion.sp.j2"
CORNER = "tt"
PLATES = {"p": "vtopp", "n": "vtopn"}
READINGS = ("settle", "end")
QUANTITIES = ("difference", "vtopp", "vtopn")
NAMES = {"difference": "VTOPP - VTOPN", "vtopp": "VTOPP", "vtopn": "VTOPN"}
JUDGED = "extracted"
BOOTSW_OUTPUT = "out"
CELLS_ON_PLATE = 2

# Stimulus times in ns. The bit periods begin 2 ns after SAMPLE has fallen, and the first trial holds the mid
# code that was sampled, so the first bottom-plate step comes one bit period later.
EDGE_NS = 0.5
PD_NS = 20
WAKE_NS = 15
GAP_NS = 1
SAMPLE_NS = 85
HOLD_NS = 2
BIT_NS = 50
SETTLE_NS = 20
STEP_NS = 0.02
MAX_STEP_NS = 0.1

LIMIT_LSB = 1.0
INPUT_LSB = 0.5
MARGIN_LSB = 0.25

# The bit capacitances of the weights file against the same nets' units and parasitics in the block's netlist;
# a weights file of another array differs by far more.
SAME_ARRAY = 0.01


class ConversionError(ValueError):
    """An input, run or figure that leaves the conversion check undecided."""


def input_value(text):
    """The differential input in LSB as given on the command line."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise ConversionError(f"input {text!r} is not a number of LSB") from error
    return guard.number(value, "input", ConversionError)


def mid_code(bits):
    return 2 ** (bits - 1)


def code_bits(code, bits):
    return {bit: (code >> bit) & 1 for bit in range(bits)}


# IDEAL DAC

def binary(bits):
    """The plain binary array: 2^k units a bit and 2^bits on each top plate, no parasitic."""
    side = {"caps": {bit: float(2 ** bit) for bit in range(bits)}, "total": float(2 ** bits)}
    return {"p": dict(side), "n": dict(side)}


def plate_values(code, bits, vdd, vinp, vinn, model):
    """Both top plates after the code has replaced the sampled mid code, with VREFP at VDD and VREFN at 0 V: each
    bit's capacitance over its plate's total times its bottom plate's change. The N side takes the complement, so
    its changes have the other sign."""
    levels = code_bits(code, bits)
    mid = code_bits(mid_code(bits), bits)
    values = {}
    for side, start, sign in (("p", vinp, 1), ("n", vinn, -1)):
        caps = model[side]["caps"]
        moved = sum(caps[bit] * (levels[bit] - mid[bit]) for bit in range(bits))
        values[side] = start + sign * vdd * moved / model[side]["total"]
    return values["p"], values["n"]


def residue_lsb(code, bits, vdd, input_v, model):
    vtopp, vtopn = plate_values(code, bits, vdd, vdd / 2 + input_v / 2, vdd / 2 - input_v / 2, model)
    return (vtopp - vtopn) / lsb(vdd, bits)


def sar(bits, vdd, input_v, model):
    """The ideal SAR from the mid code down: a trial bit stays set when VTOPP - VTOPN is below zero with it."""
    trials = []
    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | 1 << bit
        residue = residue_lsb(trial, bits, vdd, input_v, model)
        keep = residue < 0
        trials.append({"bit": bit, "code": trial, "residue_lsb": residue, "keep": keep})
        if keep:
            code = trial
    return trials, code


def decisions(bits, vdd, input_lsb, models, margin=MARGIN_LSB):
    """The trial codes of the ideal SAR, which must be the same under every model and clear of each decision
    level by margin."""
    input_lsb = guard.number(input_lsb, "input", ConversionError)
    if abs(input_lsb) >= mid_code(bits):
        raise ConversionError(f"an input of {input_lsb:+g} LSB lies outside the full scale of +-{mid_code(bits)} LSB")
    input_v = input_lsb * lsb(vdd, bits)
    found = {name: sar(bits, vdd, input_v, model) for name, model in models.items()}
    codes = {name: [trial["code"] for trial in trials] for name, (trials, _) in found.items()}
    if len({tuple(value) for value in codes.values()}) != 1:
        raise ConversionError(f"an input of {input_lsb:+g} LSB gives other trial codes under each ideal: {codes}")
    for name, (trials, _) in found.items():
        close = min(trials, key=lambda trial: abs(trial["residue_lsb"]))
        if abs(close["residue_lsb"]) < margin:
            raise ConversionError(f"an input of {input_lsb:+g} LSB lies {close['residue_lsb']:+.3f} LSB from the "
                                  f"decision of bit {close['bit']} under the {name} ideal, inside {margin:g} LSB")
    return found


# EXTRACTED CAPACITANCES

def cell_lines(path, cell):
    """The ports of the cell's .subckt line and its statements."""
    _, ports, body, _ = netlist.cell_body(path, cell, ConversionError)
    return ports, body


def ports(path, cell, bits):
    """The cell's ports in the order of its .subckt line, which must hold exactly the block's ports."""
    found, _ = cell_lines(path, cell)
    wanted = block.top_ports(bits)
    if sorted(found) != sorted(wanted) or len(set(found)) != len(found):
        raise ConversionError(f"{path}: {cell} has ports {' '.join(found)}, not {' '.join(wanted)}")
    return found


def net_capacitances(path, cell, nets, side_um, unit_ff):
    """Per named net: every capacitance in fF from it to each other net, the units at unit_ff. A line that is
    neither a kit device nor a capacitor stops the count, since it could carry capacitance unseen."""
    _, body = cell_lines(path, cell)
    found = {net: {} for net in nets}
    for number, words in body:
        where = f"{path}:{number}"
        touches = any(word in found for word in words[1:3])
        if words[0].startswith("x") and len(words) > 3 and words[3] == weights.UNIT_MODEL and touches:
            top, bottom = weights.mim_ends(words, where, side_um)
            pairs = [(top, bottom, unit_ff)]
        elif words[0].startswith("x") and any(word.startswith(PREFIX) for word in words):
            continue
        elif words[0].startswith("c") and len(words) == 4:
            pairs = [netlist.capacitor(words, where, ConversionError)]
        else:
            raise ConversionError(f"{where}: unparsed line {' '.join(words)}")
        for first, second, value in pairs:
            for net, other in ((first, second), (second, first)):
                if net in found and other != net:
                    found[net][other] = found[net].get(other, 0.0) + value
    for net, others in found.items():
        if not others:
            raise ConversionError(f"{path}: {cell} holds no capacitance on {net}")
    return found


def switch_devices_ff(path, cells_ff, side_um, unit_ff):
    """The device part of the switch cells on one top plate: their characterised output capacitance less the
    wiring on the cell's output in its own extraction, which the block's netlist holds again."""
    wiring = sum(net_capacitances(path, BOOTSW, [BOOTSW_OUTPUT], side_um, unit_ff)[BOOTSW_OUTPUT].values())
    devices = cells_ff - CELLS_ON_PLATE * wiring
    if devices < 0:
        raise ConversionError(f"{path}: the wiring on {BOOTSW_OUTPUT} of {CELLS_ON_PLATE} cells, "
                              f"{CELLS_ON_PLATE * wiring:.4g} fF, is more than their output capacitance "
                              f"{cells_ff:.4g} fF")
    return devices, wiring


def bit_capacitances(path, bits):
    """{side: {bit: fF}} of the weights file, with its unit and unit side."""
    table = jsonfile.read(path, "weights", ConversionError)
    try:
        caps = {}
        for side in PLATES:
            rows = {row["net"]: row["c_ff"] for row in table["sides"][side]["rows"]}
            caps[side] = {bit: guard.positive(rows[f"b{side}{bit}"], f"{path} b{side}{bit} c_ff", ConversionError)
                          for bit in range(bits)}
        unit_ff = guard.positive(table["unit_ff"], f"{path} unit_ff", ConversionError)
        side_um = guard.positive(table["side"], f"{path} side", ConversionError)
        if table["bits"] != bits:
            raise ConversionError(f"{path} holds {table['bits']} bits, not {bits}")
    except (KeyError, TypeError) as error:
        raise ConversionError(f"{path} is not as pecdac weights writes it ({type(error).__name__} {error})") from error
    return caps, unit_ff, side_um


def plate_allowances(path, corner):
    """The switch cells' capacitance on each top plate and the sizing's plate total at the corner."""
    table = jsonfile.read(path, "sizing", ConversionError)
    try:
        entry = table["array"]["plates"][corner]
        return (guard.positive(entry["cells_ff"], f"{path} array.plates.{corner}.cells_ff", ConversionError),
                guard.positive(entry["plate_ff"], f"{path} array.plates.{corner}.plate_ff", ConversionError))
    except (KeyError, TypeError) as error:
        raise ConversionError(f"{path} is not as pecdac size writes it ({type(error).__name__} {error})") from error


def extracted_model(caps, plates, devices_ff, bits):
    """The array as extracted: the weights file's bit capacitances, and on each plate everything the block's
    netlist holds plus the switch cells' device capacitance, which a netlist of kit devices does not show."""
    model = {}
    for side, plate in PLATES.items():
        total = sum(plates[plate].values()) + devices_ff
        for bit in range(bits):
            net = f"b{side}{bit}"
            held = plates[plate].get(net, 0.0)
            if abs(held - caps[side][bit]) > SAME_ARRAY * caps[side][bit]:
                raise ConversionError(f"{net} holds {held:.4g} fF on {plate} in the block but {caps[side][bit]:.4g} "
                                      f"fF in the weights, more than {SAME_ARRAY:.0%} apart")
        model[side] = {"caps": dict(caps[side]), "total": total}
    return model


# STIMULUS

def _pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def _level(value):
    return "{vdd}" if value else "0"


def schedule(trials, bits):
    """The times of the controls and of each bit period, and the PWL of every control and code input."""
    wake = PD_NS + EDGE_NS
    reset_fall = wake + WAKE_NS
    sample_rise = reset_fall + EDGE_NS + GAP_NS
    sample_fall = sample_rise + EDGE_NS + SAMPLE_NS
    first = sample_fall + EDGE_NS + HOLD_NS
    periods = []
    for index, trial in enumerate(trials, start=1):
        start = first + (index - 1) * BIT_NS
        periods.append({"index": index, "bit": trial["bit"], "code": trial["code"], "start": start,
                        "settle": start + SETTLE_NS, "end": start + BIT_NS})

    code = []
    held = code_bits(mid_code(bits), bits)
    for bit in range(bits - 1, -1, -1):
        points = [(0, _level(held[bit]))]
        level = held[bit]
        for period in periods:
            wanted = code_bits(period["code"], bits)[bit]
            if wanted != level:
                points += [(period["start"], _level(level)), (period["start"] + EDGE_NS, _level(wanted))]
                level = wanted
        code.append({"port": f"b{bit}", "pwl": _pwl(points)})
    controls = {
        "pd": _pwl([(0, "{vdd}"), (PD_NS, "{vdd}"), (wake, "0")]),
        "reset": _pwl([(0, "{vdd}"), (reset_fall, "{vdd}"), (reset_fall + EDGE_NS, "0")]),
        "sample": _pwl([(0, "0"), (sample_rise, "0"), (sample_rise + EDGE_NS, "{vdd}"), (sample_fall, "{vdd}"),
                        (sample_fall + EDGE_NS, "0")]),
    }
    return {"periods": periods, "code": code, "controls": controls, "stop": periods[-1]["end"]}


# JUDGEMENT

def trial_rows(periods, figures, bits, vdd, input_v, models, run):
    """One row a trial: both plates simulated and under each ideal at both readings, and the errors in LSB."""
    one = lsb(vdd, bits)
    vinp, vinn = vdd / 2 + input_v / 2, vdd / 2 - input_v / 2
    rows = []
    for period in periods:
        ideal = {name: plate_values(period["code"], bits, vdd, vinp, vinn, model) for name, model in models.items()}
        readings = {}
        for reading in READINGS:
            simulated = {}
            for plate in PLATES.values():
                key = f"{plate}_{reading}{period['index']}"
                if key not in figures:
                    raise ConversionError(f"{run}: the run printed no {key}")
                simulated[plate] = guard.number(figures[key], f"{run} {key}", ConversionError)
            simulated["difference"] = simulated["vtopp"] - simulated["vtopn"]
            found = {"simulated": simulated}
            for name, (vtopp, vtopn) in ideal.items():
                values = {"vtopp": vtopp, "vtopn": vtopn, "difference": vtopp - vtopn}
                found[name] = dict(values, errors={quantity: (simulated[quantity] - values[quantity]) / one
                                                   for quantity in QUANTITIES})
            readings[reading] = found
        rows.append({"trial": period["index"], "bit": period["bit"], "code": period["code"],
                     "start_ns": period["start"], "settle_ns": period["settle"], "end_ns": period["end"],
                     "readings": readings})
    return rows


def judge(rows, judged, limit=LIMIT_LSB):
    """Each trial's largest error against the judged ideal, of VTOPP - VTOPN and of each plate at both readings,
    then the worst trial and the failures. Ties keep the settling reading, the difference and the earlier trial."""
    worst = None
    failures = []
    for row in rows:
        error = None
        for reading in READINGS:
            errors = row["readings"][reading][judged]["errors"]
            for quantity in QUANTITIES:
                value = guard.number(errors.get(quantity), f"trial {row['trial']} {reading} {quantity} error",
                                     ConversionError)
                if error is None or abs(value) > abs(error["lsb"]):
                    error = {"lsb": value, "reading": reading, "quantity": quantity}
        row["error"] = error
        if abs(error["lsb"]) >= limit:
            failures.append(f"trial {row['trial']} (code {row['code']}): {NAMES[error['quantity']]} is "
                            f"{error['lsb']:+.3f} LSB from the {judged} ideal at the {error['reading']} reading, "
                            f"not within {limit:g} LSB")
        if worst is None or abs(error["lsb"]) > abs(worst["error"]["lsb"]):
            worst = row
    if worst is None:
        raise ConversionError("no trial to judge")
    return worst, failures


# CHECK

def fresh(extracted, layout, sizing, bootsw):
    fresh_inputs.require_all([(extracted, [layout], "run signoff extract again"),
                              (layout, [sizing], "run pecdac block again"),
                              (sizing, [bootsw], "run pecdac characterise, unit and size again")])


def check(extracted, layout, sizing_path, weights_path, bootsw, corners, bits, root="build", input_lsb=INPUT_LSB,
          simulate=None):
    """One conversion of the extracted block at tt, judged against the extracted ideal."""
    simulate = simulate or runner.run
    fresh(extracted, layout, sizing_path, bootsw)
    if CORNER not in corners:
        raise ConversionError(f"the limits file has no corner {CORNER}")
    corner = corners[CORNER]
    cell = block.TOP

    # IDEALS
    order = ports(extracted, cell, bits)
    caps, unit_ff, side_um = bit_capacitances(weights_path, bits)
    cells_ff, sizing_plate_ff = plate_allowances(sizing_path, CORNER)
    devices_ff, wiring_ff = switch_devices_ff(bootsw, cells_ff, side_um, unit_ff)
    plates = net_capacitances(extracted, cell, list(PLATES.values()), side_um, unit_ff)
    models = {"extracted": extracted_model(caps, plates, devices_ff, bits), "binary": binary(bits)}
    found = decisions(bits, corner.vdd, input_lsb, models)
    trials, result_code = found["binary"]

    # RUN
    input_v = input_lsb * lsb(corner.vdd, bits)
    timing = schedule(trials, bits)
    name = f"conversion_{corner.name}"
    params = {"netlist": Path(extracted).resolve(), "cell": cell, "ports": order, "input_lsb": input_lsb,
              "vin": input_v, "edge": EDGE_NS, "pd": timing["controls"]["pd"], "reset": timing["controls"]["reset"],
              "sample": timing["controls"]["sample"], "code": timing["code"], "trials": timing["periods"],
              "step": STEP_NS, "max_step": MAX_STEP_NS, "stop": timing["stop"]}
    expect = [f"{plate}_{reading}{period['index']}" for period in timing["periods"] for reading in READINGS
              for plate in PLATES.values()]
    figures = simulate(TEMPLATE, params, corner, name, expect, root=root, templates=TEMPLATES)

    rows = trial_rows(timing["periods"], figures, bits, corner.vdd, input_v, models, name)
    worst, failures = judge(rows, JUDGED)
    plate_table = {}
    for side, plate in PLATES.items():
        model = models["extracted"][side]
        plate_table[side] = {"total_ff": model["total"], "netlist_ff": sum(plates[plate].values()),
                             "devices_ff": devices_ff, "bits_ff": sum(model["caps"].values()),
                             "attenuation": sum(model["caps"].values()) / model["total"]}
    return {"corner": corner.name, "vdd": corner.vdd, "bits": bits, "lsb_v": lsb(corner.vdd, bits), "run": name,
            "folder": (runner.build_root(root) / "runs" / name).as_posix(), "extracted": Path(extracted).as_posix(),
            "weights": Path(weights_path).as_posix(), "sizing": Path(sizing_path).as_posix(),
            "bootsw": Path(bootsw).as_posix(), "input_lsb": input_lsb, "input_v": input_v,
            "result_code": result_code, "judged": JUDGED, "limit_lsb": LIMIT_LSB, "stop_ns": timing["stop"],
            "plates": plate_table, "cells_ff": cells_ff, "cell_wiring_ff": wiring_ff,
            "sizing_plate_ff": sizing_plate_ff,
            "margins": {name: min(abs(trial["residue_lsb"]) for trial in value[0]) for name, value in found.items()},
            "rows": rows, "worst": worst["trial"], "failures": failures}


# REPORT

def _volts(value):
    return f"{value:.5f}"


def markdown(result):
    lines = [
        "<!-- generated by `pecdac check-conversion`; do not edit -->",
        "",
        "# pecdac8 conversion",
        "",
        f"One conversion of the extracted pecdac8 ({result['extracted']}) at {result['corner']}, VDD "
        f"{result['vdd']:g} V, in run {result['run']} ({result['folder']}). The input is {result['input_lsb']:+g} LSB "
        f"({result['input_v'] * 1e3:+.4f} mV) differential about VCM, and one LSB is {result['lsb_v'] * 1e3:.4f} mV. "
        f"PD is high from the start and falls with RESET high, RESET stays high {WAKE_NS} ns more, SAMPLE is high "
        f"{SAMPLE_NS} ns, and the bit periods of {BIT_NS} ns begin {HOLD_NS} ns after SAMPLE has fallen. The "
        f"codes come from an ideal SAR on the input, which keeps a trial bit when VTOPP - VTOPN is below zero with "
        f"it and ends at code {result['result_code']}. The first trial holds the sampled mid code. The closest "
        f"decision lies {result['margins']['extracted']:.3f} LSB from its level under the extracted ideal and "
        f"{result['margins']['binary']:.3f} LSB under the binary ideal.",
        "",
        f"Each plate is read at the end of the {SETTLE_NS} ns settling window (settle) and at the end of the bit "
        "period (end). The extracted ideal moves each plate from its input by VREF times the bit capacitances of "
        f"the weights file ({result['weights']}) over the plate's total. The total is every capacitance on the "
        "plate in the block's netlist and the device part of its two switch cells, which is their output "
        f"capacitance in the sizing ({result['sizing']}, {result['cells_ff']:.2f} fF) less the wiring on each "
        f"cell's output in {result['bootsw']} ({result['cell_wiring_ff']:.2f} fF a cell). The binary ideal uses "
        "2^k units a bit over 256 and no parasitic. The check fails when VTOPP - VTOPN or either plate lies "
        f"{result['limit_lsb']:g} LSB or more from the {result['judged']} ideal at either reading. The binary "
        "ideal is shown beside it and is not judged.",
        "",
        table(("Plate", "Total (fF)", "Netlist (fF)", "Switch devices (fF)", "Bit capacitances (fF)", "Attenuation"),
              [(plate.upper(), f"{entry['total_ff']:.2f}", f"{entry['netlist_ff']:.2f}", f"{entry['devices_ff']:.2f}",
                f"{entry['bits_ff']:.2f}", f"{entry['attenuation']:.4f}")
               for plate, entry in ((plate, result["plates"][side]) for side, plate in PLATES.items())]),
        "",
        f"The sizing's plate total at {result['corner']}, {result['sizing_plate_ff']:.2f} fF, holds a wiring "
        "allowance in place of the block's own wiring and is not used here.",
        "",
        "## Trials",
        "",
        "Voltages in V and errors in LSB. Ext is the extracted ideal and bin the binary ideal.",
        "",
    ]
    rows = []
    for row in result["rows"]:
        for reading in READINGS:
            found = row["readings"][reading]
            ext, plain = found["extracted"], found["binary"]
            rows.append((row["trial"], f"{row['code']} ({row['code']:0{result['bits']}b})", reading,
                         *(_volts(found[ideal][quantity]) for quantity in ("vtopp", "vtopn", "difference")
                           for ideal in ("simulated", "extracted", "binary")),
                         f"{ext['errors']['difference']:+.3f}", f"{plain['errors']['difference']:+.3f}",
                         f"{ext['errors']['vtopp']:+.3f}", f"{ext['errors']['vtopn']:+.3f}"))
    lines += [table(("Trial", "Code", "Read", "VTOPP", "VTOPP ext", "VTOPP bin", "VTOPN", "VTOPN ext", "VTOPN bin",
                     "VTOPP - VTOPN", "Ext", "Bin", "Error ext", "Error bin", "VTOPP error ext", "VTOPN error ext"),
                    rows)]
    worst = next(row for row in result["rows"] if row["trial"] == result["worst"])
    error = worst["error"]
    lines += [
        "",
        f"The worst trial is {worst['trial']} (code {worst['code']}), where {NAMES[error['quantity']]} lies "
        f"{error['lsb']:+.3f} LSB from the {result['judged']} ideal at the {error['reading']} reading.",
        "",
    ]
    lines += failure_section(result["failures"])
    return "\n".join(lines)
