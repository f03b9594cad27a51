import math

from ..core import relations
from . import loads

SETTLING = "time-interleaved SAR thesis, 3.2.1"
MISMATCH = "pipeline optimisation thesis, 2-2-3"
NOISE = "pipeline optimisation thesis, 2-2-1"
SWITCHES = "time-interleaved SAR thesis, 4.2"
SCALING = "time-interleaved SAR thesis, 5.1.2"
OWN = "own relation"


class SizingError(ValueError):
    pass


def round_up(width, step):
    """width rounded up to the next multiple of step, without float residue."""
    count = math.ceil(width / step - 1e-9)
    return round(count * step, 6)


def lsb(vdd, bits):
    """One LSB of VTOPP - VTOPN, 2·VDD/2^bits."""
    return 2 * vdd / 2 ** bits


def _corners(tables):
    return tables["units"]["corners"]


def unit_ff(tables, corner, side):
    entry = _corners(tables)[corner]
    sides = entry["side_um"]
    if side not in sides:
        raise SizingError(f"the characterisation has no {side} um unit at {corner}")
    return entry["cap_ff"][sides.index(side)]


def cells_ff(tables, corner):
    """The output capacitance of the two switch cells on each top plate, the sampling and the reset switch."""
    return 2 * tables["bootsw"]["off"][corner]["cout_ff"]


def least_plate_ff(tables, corner, side, values):
    """The least that one top plate holds: every unit of its side and the two switch cells. The array's own
    parasitics and the wiring only add to it and lower noise and droop, so the unit is chosen without them."""
    return 2 ** values["bits"] * unit_ff(tables, corner, side) + cells_ff(tables, corner)


def _worst(items):
    """The (key, value) of the largest value; ties keep the first in the given order."""
    best = None
    for key, value in items:
        if not math.isfinite(value):
            raise SizingError(f"{key}: the figure {value} is not a finite number")
        if best is None or value > best[1]:
            best = (key, value)
    if best is None:
        raise SizingError("nothing to pick a worst from")
    return best


def _vcm_index(vin, vdd):
    for index, level in enumerate(vin):
        if abs(level - vdd / 2) < 1e-6:
            return index
    raise SizingError(f"the characterisation has no input level at VCM = {vdd / 2} V")


def same_corners(tables):
    """Every table must hold the corners of the unit table, no more and no fewer."""
    expected = set(_corners(tables))
    held = {"inverter": tables["inverter"]["corners"], "tg": tables["tg"]["corners"],
            "nvt": tables["nvt"]["corners"], "bootsw on": tables["bootsw"]["on"],
            "bootsw off": tables["bootsw"]["off"]}
    for kind, corners in held.items():
        if set(corners) != expected:
            missing = sorted(expected - set(corners))
            extra = sorted(set(corners) - expected)
            raise SizingError(f"the {kind} table lacks corners {', '.join(missing) or 'none'} and has more "
                              f"{', '.join(extra) or 'none'} than the unit table")


# BUDGETS OF THE UNIT CAPACITOR

def mismatch_dnl_3sigma(tables, side, values):
    """3 sigma of the mid-code step of one side's array, in its own LSB: sqrt(2^bits) units of sigma(dC/C)."""
    a_c = tables["mismatch"]["a_c_pct_um"] / 100
    sigma = relations.mismatch_sigma(a_c, side * side)
    return 3 * math.sqrt(2 ** values["bits"]) * sigma


def noise_lsb(tables, corner, side, values):
    entry = _corners(tables)[corner]
    capacitance = least_plate_ff(tables, corner, side, values) * 1e-15
    return relations.ktc_noise_diff(capacitance, entry["temp"]) / lsb(entry["vdd"], values["bits"])


def reset_leakage(tables, corner):
    """Worst off current (A) of the boosted cell as the reset switch, its input at VCM."""
    off = tables["bootsw"]["off"][corner]
    return max(abs(current) for current in off["current_a"][_vcm_index(off["vin"], _corners(tables)[corner]["vdd"])])


def leakage(tables, corner, reset=None):
    """Worst off current into one top plate (A): the sampling cell over every input, plus the reset switch, the
    boosted cell at VCM unless another reset leakage is given."""
    sampling = max(abs(current) for row in tables["bootsw"]["off"][corner]["current_a"] for current in row)
    return sampling + (reset_leakage(tables, corner) if reset is None else reset)


def droop_lsb(tables, corner, side, values, reset=None):
    """Leakage over the hold and feedthrough of a full-scale input move, both sides adding, in LSB."""
    entry = _corners(tables)[corner]
    capacitance = least_plate_ff(tables, corner, side, values) * 1e-15
    held = relations.droop(leakage(tables, corner, reset), values["hold_ns"] * 1e-9, capacitance)
    fed = relations.feedthrough(entry["vdd"], tables["bootsw"]["off"][corner]["coff_ff"] * 1e-15, capacitance)
    return 2 * (held + fed) / lsb(entry["vdd"], values["bits"]), held, fed


def unit_budgets(tables, side, values):
    """Each budget's worst figure for one unit side: (name, figure, budget, corner, relation, source)."""
    corners = list(_corners(tables))
    noise_corner, noise = _worst((name, noise_lsb(tables, name, side, values)) for name in corners)
    droop_corner, droop = _worst((name, droop_lsb(tables, name, side, values)[0]) for name in corners)
    return [
        ("mismatch", mismatch_dnl_3sigma(tables, side, values), values["mismatch_3sigma_lsb"],
         tables["mismatch"]["corner"], "3·sqrt(2^n)·A_C/S", MISMATCH),
        ("noise", noise, values["noise_lsb"], noise_corner, "sqrt(2kT/C)", NOISE),
        ("droop", droop, values["droop_lsb"], droop_corner, "2·(I_off·t_hold + VDD·Coff)/C", OWN),
    ]


def choose_unit(tables, values, sides):
    """The smallest side whose mismatch, noise and droop each stay within budget."""
    for side in sorted(sides):
        budgets = unit_budgets(tables, side, values)
        if all(figure <= budget for _, figure, budget, *_ in budgets):
            return side, budgets
    raise SizingError(f"no unit side of {sorted(sides)} um meets the mismatch, noise and droop budgets")


# THE EXTRACTED ARRAY
# Magic's extraction gives typical parasitics. At a cap corner the kit moves its MIM capacitance and its
# field-oxide capacitances the same way (sw_fox_cap 1.19 and 0.81 at cap high and low), so every parasitic of the
# array is scaled with the corner's unit over the typical unit (1.216 at cap high, 0.813 at cap low).

def plates(tables, array, side, values):
    """Per corner: the unit, the parasitic scale, the switch cells, the wiring allowance and the larger of the
    two top plates."""
    typical = unit_ff(tables, "tt", side)
    found = {}
    for corner in _corners(tables):
        unit = unit_ff(tables, corner, side)
        scale = unit / typical
        cells = cells_ff(tables, corner)
        extra = cells + values["top_wiring_ff"]
        plate = max(loads.plate_ff(array, name, unit, scale, extra) for name in loads.PLATES.values())
        found[corner] = {"unit_ff": unit, "scale": scale, "cells_ff": cells, "wiring_ff": values["top_wiring_ff"],
                         "extra_ff": extra, "plate_ff": plate}
    return found


def bit_loads(array, plate_table, values):
    """Each bit's load at each corner, the larger of its P and N nets, and its load from units alone."""
    found = {}
    for bit in range(values["bits"] - 1, -1, -1):
        found[bit] = {}
        for corner, entry in plate_table.items():
            load = loads.worst_side(array, bit, values["bits"], entry["unit_ff"], entry["scale"], entry["extra_ff"])
            load["alone_ff"] = loads.units_alone(2 ** bit, values["bits"], entry["unit_ff"], entry["extra_ff"])
            found[bit][corner] = load
    return found


# BOTTOM-PLATE INVERTERS

def inverter_widths(tables, bit_table, values, tau_target):
    """Each bit's pfet and nfet width for one tau at its worst corner, the small bits clamped at the least width."""
    inverter = tables["inverter"]["corners"]
    rows = []
    for bit in range(values["bits"] - 1, -1, -1):
        units = 2 ** bit
        sized = {"bit": bit, "units": units}
        for device, key in (("p", "reff_p_ohm_um"), ("n", "reff_n_ohm_um")):
            corner, needed = _worst(
                (name, inverter[name][key] * bit_table[bit][name]["load_ff"] * 1e-15 / tau_target)
                for name in inverter)
            width = max(round_up(needed, values["width_step"]), values["min_width"])
            load = bit_table[bit][corner]
            alone = max(round_up(inverter[corner][key] * load["alone_ff"] * 1e-15 / tau_target,
                                 values["width_step"]), values["min_width"])
            sized[device] = {"w": width, "needed": needed, "corner": corner, "load_ff": load["load_ff"],
                             "net": load["net"], "alone_ff": load["alone_ff"], "w_alone": alone,
                             "tau_ns": inverter[corner][key] / width * load["load_ff"] * 1e-6,
                             "run": inverter[corner]["run"], "reff_ohm_um": inverter[corner][key],
                             "clamped": width == values["min_width"] and needed < values["min_width"]}
        rows.append(sized)
    return rows


# DRIVERS AND GATING

def driver_stage(load_um, values):
    """An inverter that drives load_um of gate width at the design file's fan-out: its pfet and nfet together are
    load/F wide, split r:1, each rounded up and held at the least width."""
    total = load_um / values["driver_fanout"]
    n = total / (1 + values["driver_ratio"])
    widths = {"p": max(round_up(total - n, values["width_step"]), values["min_width"]),
              "n": max(round_up(n, values["width_step"]), values["min_width"])}
    return {**widths, "load_um": load_um, "needed_um": total}


def driver_widths(inverters, values):
    """The code drivers of each bit. The P side's inverter takes B and gives its complement to the bottom-plate
    inverter, so that the plate goes to VREFP for B = 1. The N side takes the complement of the code, so a smaller
    inverter comes first and the same last stage follows it."""
    found = []
    for row in inverters:
        last = driver_stage(row["p"]["w"] + row["n"]["w"], values)
        first = driver_stage(last["p"] + last["n"], values)
        found.append({"bit": row["bit"], "p_side": [last], "n_side": [first, last]})
    return found


def gating_widths(cell, values):
    """The PD gating of the four boost cells: EN of each pair is SAMPLE or RESET AND NOT PD, a NAND and an
    inverter, and PD reaches the cells through two inverters. Each stage drives the gates that follow it at the
    design file's fan-out; a NAND's nfets are in series, so each is twice the inverter's."""
    en = sum(d.w for d in cell.devices if not d.is_cap and d.g == "en")
    pd = sum(d.w for d in cell.devices if not d.is_cap and d.g == "pd")
    if not en or not pd:
        raise SizingError(f"{cell.name} has no gate on en or on pd to drive")
    enable = driver_stage(2 * en, values)
    nand = driver_stage(enable["p"] + enable["n"], values)
    nand = {**nand, "n": round_up(2 * nand["n"], values["width_step"])}
    pdi = driver_stage(4 * pd, values)
    pdb = driver_stage(pdi["p"] + pdi["n"] + 2 * (nand["p"] + nand["n"]), values)
    return {"en_load_um": en, "pd_load_um": pd, "enable": enable, "nand": nand, "pdi": pdi, "pdb": pdb}


# BOOST SWITCH

def track_width(tables, plate_table, tau_target):
    """The least main-switch width that tracks to 2^-(n+1) with the margin, from the drawn cell's on-resistance."""
    drawn = tables["bootsw"]["drawn"]["ms"]["w"]
    candidates = []
    for corner, on in tables["bootsw"]["on"].items():
        capacitance = plate_table[corner]["plate_ff"] * 1e-15
        for vin, ron in zip(on["vin"], on["ron_ohm"]):
            candidates.append(((corner, vin, ron), ron * drawn * capacitance / tau_target))
    (corner, vin, ron), needed = _worst(candidates)
    return {"needed": needed, "drawn": drawn, "corner": corner, "vin": vin, "ron_ohm": ron,
            "ron_ohm_um": ron * drawn, "run": tables["bootsw"]["on"][corner]["run"],
            "tau_ns": ron * plate_table[corner]["plate_ff"] * 1e-6}


def boost_capacitor(tables, values):
    """The boost capacitor that k_min of the drawn cell asks for, at the worst corner and input."""
    side = tables["bootsw"]["drawn"]["cb"]["w"]
    candidates = []
    for corner, on in tables["bootsw"]["on"].items():
        drawn = unit_ff(tables, corner, side)
        for vin, k in zip(on["vin"], on["k_min"]):
            if not 0 < k < 1:
                raise SizingError(f"{corner} vin {vin}: boost ratio {k} is not between 0 and 1")
            parasitic = drawn * (1 - k) / k
            needed = values["boost_ratio"] / (1 - values["boost_ratio"]) * parasitic
            candidates.append(((corner, vin, k, drawn, parasitic), needed / drawn))
    (corner, vin, k, drawn, parasitic), share = _worst(candidates)
    return {"side": side, "drawn_ff": drawn, "needed_ff": drawn * share, "parasitic_ff": parasitic, "k_min": k,
            "corner": corner, "vin": vin, "run": tables["bootsw"]["on"][corner]["run"],
            "side_needed": side * math.sqrt(share)}


def wake_time(startup_ns, tau_ns, vdd, bits):
    """Start-up plus the time a top plate takes from a rail to within 0.5 LSB of VCM."""
    return startup_ns + tau_ns * math.log((vdd / 2) / (lsb(vdd, bits) / 2))


def reset_study(tables, side, values, plate_table):
    """The boosted lvt cell against an unboosted nfet_03v3_nvt as the top-plate reset switch."""
    drawn = tables["bootsw"]["drawn"]["ms"]["w"]
    window = values["wake_ns"] / values["margin"]
    options = {"bootsw": {}, "nvt": {}}
    needs = {"bootsw": [], "nvt": []}
    for corner, on in tables["bootsw"]["on"].items():
        vdd = _corners(tables)[corner]["vdd"]
        capacitance = plate_table[corner]["plate_ff"] * 1e-15
        spread = math.log((vdd / 2) / (lsb(vdd, values["bits"]) / 2))
        middle = _vcm_index(on["vin"], vdd)
        startup = on["startup_ns"][middle]
        if startup >= window:
            raise SizingError(f"{corner}: boost start-up {startup:.2f} ns leaves no time to reset")
        needs["bootsw"].append(((corner,), on["ron_ohm"][middle] * drawn * capacitance / ((window - startup) * 1e-9
                                                                                          / spread)))
        nvt = tables["nvt"]["corners"][corner]
        needs["nvt"].append(((corner,), nvt["ron_ohm_um"][_vcm_index(nvt["vin"], vdd)] * capacitance
                             / (window * 1e-9 / spread)))

    widths = {"bootsw": drawn, "nvt": max(round_up(_worst(needs["nvt"])[1], values["width_step"]),
                                          values["min_width"])}
    for corner, on in tables["bootsw"]["on"].items():
        vdd = _corners(tables)[corner]["vdd"]
        capacitance = plate_table[corner]["plate_ff"] * 1e-15
        middle = _vcm_index(on["vin"], vdd)
        tau = on["ron_ohm"][middle] * capacitance * 1e9

        # Each option's droop holds the sampling cell's leakage and the feedthrough as well as its own leakage.
        options["bootsw"][corner] = {"wake_ns": wake_time(on["startup_ns"][middle], tau, vdd, values["bits"]),
                                     "droop_lsb": droop_lsb(tables, corner, side, values)[0],
                                     "leak_a": reset_leakage(tables, corner)}
        nvt = tables["nvt"]["corners"][corner]
        ron = nvt["ron_ohm_um"][_vcm_index(nvt["vin"], vdd)] / widths["nvt"]
        far = nvt["off"]["far"]
        leak = max(abs(current) for current in nvt["off"]["current_a_per_um"][_vcm_index(far, vdd)]) * widths["nvt"]
        options["nvt"][corner] = {"wake_ns": wake_time(0.0, ron * capacitance * 1e9, vdd, values["bits"]),
                                  "droop_lsb": droop_lsb(tables, corner, side, values, reset=leak)[0], "leak_a": leak}
    worst_nvt = _worst((corner, figures["droop_lsb"]) for corner, figures in options["nvt"].items())
    keep_nvt = worst_nvt[1] <= values["droop_lsb"]
    needed = _worst(needs["bootsw"])
    return {"widths": widths, "options": options, "needed_bootsw": needed[1], "needed_corner": needed[0][0],
            "nvt_worst_droop": {"corner": worst_nvt[0], "lsb": worst_nvt[1]},
            "choice": "nvt" if keep_nvt else "bootsw",
            "runs": {"bootsw": [on["run"] for on in tables["bootsw"]["on"].values()]
                     + [off["run"] for off in tables["bootsw"]["off"].values()],
                     "nvt": [entry["run"] for entry in tables["nvt"]["corners"].values()]}}


def tg_study(tables, side, values, tau_target, plate_table):
    """The lvt transmission gate as the sampling switch: its width for tracking and the droop at that width."""
    candidates = []
    for corner, entry in tables["tg"]["corners"].items():
        capacitance = plate_table[corner]["plate_ff"] * 1e-15
        for vin, ron in zip(entry["vin"], entry["ron_ohm_um"]):
            candidates.append(((corner, vin, ron), ron * capacitance / tau_target))
    (corner, vin, ron), needed = _worst(candidates)
    width = max(round_up(needed, values["width_step"]), values["min_width"])
    droops = []
    for name, entry in tables["tg"]["corners"].items():
        capacitance = least_plate_ff(tables, name, side, values) * 1e-15
        vdd = _corners(tables)[name]["vdd"]
        per_um = max(abs(current) for row in entry["off"]["current_a_per_um"] for current in row)
        droops.append(((name, per_um), 2 * relations.droop(per_um * width, values["hold_ns"] * 1e-9, capacitance)
                       / lsb(vdd, values["bits"])))
    (droop_corner, per_um), droop = _worst(droops)
    return {"width": width, "corner": corner, "vin": vin, "ron_ohm_um": ron, "droop_lsb": droop,
            "droop_corner": droop_corner, "leak_a_per_um": per_um,
            "runs": [entry["run"] for entry in tables["tg"]["corners"].values()]}


# THE SIZING

def _checked(design, tables):
    values = design.sizing
    if tables["inverter"]["bits"] != values["bits"]:
        raise SizingError(f"the inverter was characterised for {tables['inverter']['bits']} bits, "
                          f"the design has {values['bits']}")
    same_corners(tables)
    return values


def unit_stage(design, tables):
    """The unit capacitor, which needs no array: its side, its budgets and the droop of the chosen switches."""
    values = _checked(design, tables)
    sides = design.unit_sides
    side, budgets = choose_unit(tables, values, sides)
    return {
        "settings": values,
        "unit": {"side": side, "candidates": sorted(sides),
                 "cap_ff": {name: unit_ff(tables, name, side) for name in _corners(tables)},
                 "plate_ff": {name: least_plate_ff(tables, name, side, values) for name in _corners(tables)},
                 "budgets": [{"name": name, "figure": figure, "budget": budget, "corner": corner,
                              "relation": relation, "source": source, "margin": budget / figure}
                             for name, figure, budget, corner, relation, source in budgets],
                 "smaller_sides": [{"side": other, "budgets": [
                     {"name": name, "figure": figure, "budget": budget}
                     for name, figure, budget, *_ in unit_budgets(tables, other, values)]}
                     for other in sorted(sides) if other < side]},
        "droop": {name: dict(zip(("lsb", "leak_v", "feedthrough_v"), droop_lsb(tables, name, side, values)),
                             leak_a=leakage(tables, name), coff_ff=tables["bootsw"]["off"][name]["coff_ff"])
                  for name in _corners(tables)},
    }


def size(design, tables, array):
    """Applies the relations to the characterisation tables and to the extracted array drawn with the chosen
    unit, and returns every chosen value with its trace."""
    found = unit_stage(design, tables)
    values = found["settings"]
    side = found["unit"]["side"]
    if array.get("side") != side:
        raise SizingError(f"{array.get('extracted')} was extracted with {array.get('side')} um units and the "
                          f"sizing chose {side:g} um; draw and extract the array again")
    loads.check_units(array, values["bits"])
    settle_max = relations.settle_tau_max(values["settle_window_ns"] * 1e-9, values["bits"])
    track_max = relations.settle_tau_max(values["sample_ns"] * 1e-9, values["bits"])
    settle_target = settle_max / values["margin"]
    track_target = track_max / values["margin"]

    plate_table = plates(tables, array, side, values)
    bit_table = bit_loads(array, plate_table, values)
    inverters = inverter_widths(tables, bit_table, values, settle_target)
    track = track_width(tables, plate_table, track_target)
    if track["drawn"] < track["needed"]:
        raise SizingError(f"the drawn switch is {track['drawn']} um and tracking needs {track['needed']:.3f} um at "
                          f"{track['corner']}; redraw pecdac8_bootsw with a wider switch and a larger boost capacitor")
    boost = boost_capacitor(tables, values)
    if boost["drawn_ff"] < boost["needed_ff"]:
        raise SizingError(f"the drawn boost capacitor is {boost['drawn_ff']:.0f} fF and k = {values['boost_ratio']} "
                          f"needs {boost['needed_ff']:.0f} fF at {boost['corner']}")
    reset = reset_study(tables, side, values, plate_table)
    if reset["widths"]["bootsw"] < reset["needed_bootsw"]:
        raise SizingError(f"the drawn switch is {reset['widths']['bootsw']} um and the wake needs "
                          f"{reset['needed_bootsw']:.3f} um at {reset['needed_corner']}")
    tg = tg_study(tables, side, values, track_target, plate_table)
    drivers = driver_widths(inverters, values)
    gating = gating_widths(design.cell(), values)
    budgets = [(item["name"], item["figure"], item["budget"], item["corner"], item["relation"], item["source"])
               for item in found["unit"]["budgets"]]

    found.update({
        "bounds": {"settle_tau_max_ns": settle_max * 1e9, "settle_tau_target_ns": settle_target * 1e9,
                   "track_tau_max_ns": track_max * 1e9, "track_tau_target_ns": track_target * 1e9,
                   "settle_f3db_min_mhz": relations.settle_f3db_min(values["settle_window_ns"] * 1e-9,
                                                                   values["bits"]) / 1e6},
        "array": {"extracted": array["extracted"], "cell": array["cell"], "plates": plate_table,
                  "bits": {str(bit): corners for bit, corners in bit_table.items()}},
        "inverters": inverters,
        "track": track,
        "boost": boost,
        "reset": reset,
        "tg": tg,
        "inverter_l": tables["inverter"]["l"],
        "drivers": drivers,
        "gating": gating,
        "rows": rows(values, side, budgets, inverters, track, boost, reset, tg, settle_max, track_max, tables)
        + driver_rows(drivers, gating, values),
    })
    return found


def rows(values, side, budgets, inverters, track, boost, reset, tg, settle_max, track_max, tables):
    """One row a chosen value: the value, the relation, its inputs, the binding corner, the run and the margin."""
    least = min(budgets, key=lambda item: item[2] / item[1])
    droop = next(item for item in budgets if item[0] == "droop")
    found = [{
        "name": "unit side", "value": side, "unit": "um", "how": "smallest candidate within every budget",
        "relation": f"{least[0]}: {least[4]} <= {least[2]} LSB", "source": least[5],
        "inputs": f"A_C {tables['mismatch']['a_c_pct_um']:.3f} %·um", "corner": least[3],
        "run": {"mismatch": tables["mismatch"]["run"], "noise": f"char_units_{least[3]}",
                "droop": f"char_bootsw_off_{least[3]}"}[least[0]],
        "margin": least[2] / least[1]}]

    for row in inverters:
        for device, model in (("p", "pfet_01v8"), ("n", "nfet_01v8")):
            sized = row[device]
            found.append({
                "name": f"bit {row['bit']} {model} width", "value": sized["w"], "unit": "um",
                "how": "least width, clamped" if sized["clamped"] else "relation",
                "relation": "W = R_eff·W · C_load · margin / tau_max", "source": SETTLING,
                "inputs": f"R_eff·W {sized['reff_ohm_um'] / 1e3:.2f} kOhm·um, {row['units']} units, "
                          f"C_load {sized['load_ff']:.0f} fF ({sized['net']}, extracted)",
                "corner": sized["corner"], "run": sized["run"], "margin": settle_max * 1e9 / sized["tau_ns"]})
    found.append({
        "name": "bottom-plate length", "value": tables["inverter"]["l"], "unit": "um", "how": "shortest standard length",
        "relation": "R_eff·W measured at this length", "source": SCALING, "inputs": "", "corner": "",
        "run": "char_inverter_*", "margin": None})
    found.append({
        "name": "sampling switch width", "value": track["drawn"], "unit": "um", "how": "drawn, checked",
        "relation": "W >= Ron·W · C_side · margin / tau_max(85 ns)", "source": SETTLING,
        "inputs": f"Ron {track['ron_ohm']:.0f} Ohm at {track['drawn']} um, VIN {track['vin']} V",
        "corner": track["corner"], "run": track["run"], "margin": track_max * 1e9 / track["tau_ns"]})
    found.append({
        "name": "sampling switch length", "value": tables["bootsw"]["drawn"]["ms"]["l"], "unit": "um",
        "how": "drawn, checked", "relation": "off current within the droop budget", "source": OWN,
        "inputs": "", "corner": droop[3], "run": f"char_bootsw_off_{droop[3]}", "margin": droop[2] / droop[1]})
    found.append({
        "name": "boost capacitor", "value": boost["drawn_ff"], "unit": "fF", "how": "drawn, checked",
        "relation": f"Cb >= k/(1-k)·Cp, k = {values['boost_ratio']}", "source": OWN,
        "inputs": f"k_min {boost['k_min']:.3f}, Cp {boost['parasitic_ff']:.1f} fF", "corner": boost["corner"],
        "run": boost["run"], "margin": boost["drawn_ff"] / boost["needed_ff"]})
    corner = reset["needed_corner"]
    found.append({
        "name": "reset switch width", "value": reset["widths"]["bootsw"], "unit": "um", "how": "drawn, checked",
        "relation": "t_start + Ron·C·ln(VDD/2 / 0.5 LSB) <= wake window / margin", "source": OWN,
        "inputs": "Ron at VCM", "corner": corner, "run": f"char_bootsw_on_{corner}",
        "margin": reset["widths"]["bootsw"] / reset["needed_bootsw"]})
    found.append({
        "name": "sampling switch flavour", "value": "nfet_01v8_lvt, boosted", "unit": "", "how": "study",
        "relation": "TG width for tracking, then its droop", "source": SWITCHES,
        "inputs": f"TG {tg['width']:.0f} um a device droops {tg['droop_lsb']:.3g} LSB", "corner": tg["droop_corner"],
        "run": f"char_tg_{tg['droop_corner']}", "margin": None})
    worst = reset["nvt_worst_droop"]
    found.append({
        "name": "reset switch flavour", "value": "nfet_01v8_lvt, boosted" if reset["choice"] == "bootsw"
        else "nfet_03v3_nvt", "unit": "", "how": "study", "relation": "nvt kept only if its droop holds",
        "source": OWN, "inputs": f"nvt {reset['widths']['nvt']:.2f} um droops {worst['lsb']:.3g} LSB",
        "corner": worst["corner"], "run": f"char_nvt_{worst['corner']}", "margin": None})
    found.append({
        "name": "bottom-plate flavour", "value": "nfet_01v8, pfet_01v8", "unit": "", "how": "plan",
        "relation": "standard threshold for power-down leakage", "source": SCALING,
        "inputs": "", "corner": "tt", "run": "char_inverter_tt", "margin": None})
    return found


def driver_rows(drivers, gating, values):
    """One row a driver and gating device: its width from the gate width that the stage drives."""
    relation = f"W_p + W_n = W_load / F, W_p = r·W_n, F = {values['driver_fanout']:g}, r = {values['driver_ratio']:g}"
    found = []

    def add(name, stage, inputs, series=False):
        for device, model in (("p", "pfet_01v8"), ("n", "nfet_01v8")):
            how = "least width, clamped" if stage[device] == values["min_width"] else "relation"
            if series and device == "n":
                how = "relation, doubled for the series pair"
            found.append({"name": f"{name} {model} width", "value": stage[device], "unit": "um", "how": how,
                          "relation": relation, "source": OWN, "inputs": inputs, "corner": "", "run": "",
                          "margin": None})

    for row in drivers:
        last, first = row["p_side"][0], row["n_side"][0]
        add(f"bit {row['bit']} driver", last, f"bottom-plate inverter gates {last['load_um']:.2f} um")
        add(f"bit {row['bit']} N-side complement", first, f"driver gates {first['load_um']:.2f} um")
    add("EN driver", gating["enable"], f"EN gates of two boost cells, {gating['enable']['load_um']:.2f} um")
    add("EN NAND", gating["nand"], f"EN driver gates {gating['nand']['load_um']:.2f} um", series=True)
    add("PD driver", gating["pdi"], f"PD gates of four boost cells, {gating['pdi']['load_um']:.2f} um")
    add("PD inverter", gating["pdb"], f"PD driver and NAND gates {gating['pdb']['load_um']:.2f} um")
    return found


# SETTLING ON THE EXTRACTED ARRAY

def judge_steps(found, values):
    """Each bit's worst residue of its two edges against the settling budget, with both edges' settling times."""
    edges = {}
    for step in found["steps"]:
        edges.setdefault(step["bit"], {})[step["edge"]] = step
    rows = []
    failures = []
    for bit in sorted(edges, reverse=True):
        edge, residue = _worst((edge, step["residue_lsb"]) for edge, step in edges[bit].items())
        rows.append({"bit": bit, "edge": edge, "residue_lsb": residue,
                     "settle_ns": {name: step["settle_ns"] for name, step in edges[bit].items()},
                     "step_lsb": {name: step["step_lsb"] for name, step in edges[bit].items()}})
        if residue > values["settle_residue_lsb"]:
            failures.append(f"bit {bit}: {residue:.4f} LSB left {found['residue_ns']:g} ns after its {edge} edge at "
                            f"{found['corner']}, over the budget of {values['settle_residue_lsb']:g} LSB")
    return dict(found, rows=rows, budget_lsb=values["settle_residue_lsb"], failures=failures)
