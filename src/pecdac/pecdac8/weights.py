import json
import math
import re
from pathlib import Path

from ..core import guard, jsonfile, netlist, runner, spec, tolerance
from ..core.markdown import failure_section, table
from . import TEMPLATES, array, placement

CORNER = "tt"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TOPS = ("vtopp", "vtopn")
GROUND = "vss"
SIDES = (("p", "vtopp", "vtopn"), ("n", "vtopn", "vtopp"))
LSB_NET = "bp0"
FREQUENCY = 1e6
TEMPLATE = "array_weights.sp.j2"

# Each net's ngspice figure against the hand estimate from the unit and the fringe of one unit, and against the
# netlist's own sum of its units and direct parasitic. 1 % holds the real array's edge units, whose fringe is
# not exactly one unit's, and is far inside the factor of 2 that the comparison is there to catch.
HAND_TOLERANCE = 0.01

BIT_NET = re.compile(r"^b([pn])(\d+|d)$")


class WeightError(ValueError):
    """An input, netlist or run that leaves the bit weights undecided."""


# NAMES

def array_ports(bits):
    """The port order of the array cell: top plates, P bottom nets MSB first and the dummy, the same of N, vss."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise WeightError(f"bits = {bits!r} is not a positive whole number")
    return list(array.ports(bits))


def bottom_nets(ports):
    return [port for port in ports if port not in TOPS and port != GROUND]


def figure_name(net, plate):
    return f"c_{net}_{plate}"


def run_name(cell, corner):
    return f"weights_{cell}_{corner.name}"


# INPUTS

def unit_capacitance(units_json, side, corner=CORNER):
    """The characterised unit at a corner: corners.CORNER.cap_ff at the index of side_um == side."""
    table = jsonfile.read(units_json, "unit table", WeightError)
    entry = table.get("corners", {}).get(corner) if isinstance(table.get("corners"), dict) else None
    if not isinstance(entry, dict):
        raise WeightError(f"unit table {units_json} has no corner {corner}")
    sides = entry.get("side_um")
    caps = entry.get("cap_ff")
    if not isinstance(sides, list) or not isinstance(caps, list) or len(sides) != len(caps):
        raise WeightError(f"unit table {units_json}: corner {corner} needs side_um and cap_ff of one length")
    found = [index for index, value in enumerate(sides) if value == side]
    if len(found) != 1:
        raise WeightError(f"unit table {units_json}: corner {corner} has {len(found)} entries of side {side:g} um")
    return guard.positive(caps[found[0]], f"unit table {units_json} corners.{corner}.cap_ff[{found[0]}]", WeightError)


# NETLIST TEXT

def subckt_ports(extracted, cell):
    return netlist.cell_body(extracted, cell, WeightError)[1]


def check_ports(extracted, cell, ports):
    found = subckt_ports(extracted, cell)
    wanted = [port.lower() for port in ports]
    if found != wanted:
        raise WeightError(f"{extracted}: {cell} has ports {' '.join(found)}, not {' '.join(wanted)}")
    for name in TOPS + (GROUND,):
        if name not in found:
            raise WeightError(f"{extracted}: {cell} has no port {name}")
    return found


def mim_ends(words, where, side):
    """(top, bottom) of a unit capacitor instance; any other size or parameter is refused."""
    if len(words) < 4 or words[3] != UNIT_MODEL:
        raise WeightError(f"{where}: unparsed line {' '.join(words)}")
    sizes = {}
    for word in words[4:]:
        key, equals, text = word.partition("=")
        if not equals or key not in ("w", "l") or key in sizes:
            raise WeightError(f"{where}: unparsed parameter {word} of {words[0]}")
        sizes[key] = netlist.spice_value(text, where, WeightError)
    if sizes != {"w": side, "l": side}:
        raise WeightError(f"{where}: {words[0]} is not a {side:g} x {side:g} um unit")
    return words[1], words[2]


def capacitances(extracted, cell, side):
    """The cell as numbers: the units joining each bottom net to each top plate, the parasitic in fF between
    every pair of nets, the units with both plates on vss and the units that join anything else."""
    path, ports, body, statements = netlist.cell_body(extracted, cell, WeightError)

    # EVERY LINE
    # A line of any other kind, inside or outside the cell, stops the count: a device that is not read could
    # carry capacitance that ngspice sees and the count does not.
    for number, words in statements:
        if not words or words[0].startswith("*") or words[0] in (".subckt", ".ends"):
            continue
        if words[0].startswith("x"):
            mim_ends(words, f"{path}:{number}", side)
        elif words[0].startswith("c") and len(words) == 4:
            netlist.spice_value(words[3], f"{path}:{number}", WeightError)
        else:
            raise WeightError(f"{path}:{number}: unparsed line {' '.join(words)}")

    # UNITS AND PARASITICS OF THE CELL
    nets = bottom_nets(ports)
    units = {net: {plate: 0 for plate in TOPS} for net in nets}
    pairs = {}
    dummies = 0
    stray = []
    names = set()
    for number, words in body:
        where = f"{path}:{number}"
        if words[0] in names:
            raise WeightError(f"{where}: instance {words[0]} repeats")
        names.add(words[0])
        if words[0].startswith("x"):
            top, bottom = mim_ends(words, where, side)
            if top in TOPS and bottom in units:
                units[bottom][top] += 1
            elif top == bottom == GROUND:
                dummies += 1
            else:
                stray.append(f"{words[0]} {top} {bottom}")
        else:
            first, second, value = netlist.capacitor(words, where, WeightError)
            if first != second:
                key = pair_key(first, second)
                pairs[key] = pairs.get(key, 0.0) + value
    return {"extracted": str(path), "cell": cell, "side": side, "ports": ports, "units": units,
            "parasitic_ff": pairs, "dummies": dummies, "stray": stray}


def pair_key(first, second):
    """The key of the parasitic between two nets, the same in either order."""
    return " ".join(sorted((first, second)))


def parasitic(table, first, second):
    return table["parasitic_ff"].get(pair_key(first, second), 0.0)


def hand_count(extracted, cell, unit_ff, side):
    """Per bottom net and top plate: the units, their MIM capacitance at unit_ff and the direct parasitic."""
    unit_ff = guard.positive(unit_ff, "unit_ff", WeightError)
    table = capacitances(extracted, cell, side)
    path = table["extracted"]
    nets = bottom_nets(table["ports"])
    if LSB_NET not in nets:
        raise WeightError(f"{path}: {cell} has no net {LSB_NET} to take the fringe of one unit from")
    fringe = parasitic(table, LSB_NET, "vtopp")
    if fringe <= 0:
        raise WeightError(f"{path}: {cell} has no parasitic from {LSB_NET} to vtopp, so no fringe of one unit")
    counted = {}
    for net in nets:
        units = table["units"][net]
        direct = {plate: parasitic(table, net, plate) for plate in TOPS}
        counted[net] = {"units": units,
                        "mim_ff": {plate: units[plate] * unit_ff for plate in TOPS},
                        "parasitic_ff": direct,
                        "total_ff": {plate: units[plate] * unit_ff + direct[plate] for plate in TOPS}}
    return {"extracted": path, "cell": cell, "unit_ff": unit_ff, "fringe_ff": fringe, "nets": counted,
            "dummies": table["dummies"], "stray": table["stray"]}


# NGSPICE

def measure(extracted, cell, ports, corner, root, simulate=runner.run):
    """{net: {plate: fF}}: the AC capacitance from each bottom net to each top plate, every port held by a source."""
    ports = check_ports(extracted, cell, ports)
    nets = bottom_nets(ports)
    if not nets:
        raise WeightError(f"{extracted}: {cell} has no bottom nets")
    name = run_name(cell, corner)
    params = {"netlist": Path(extracted).resolve(), "cell": cell, "ports": ports, "nets": nets, "tops": TOPS,
              "frequency": FREQUENCY}
    figures = simulate(TEMPLATE, params, corner, name, [], root=root, templates=TEMPLATES)

    measured = {}
    for net in nets:
        measured[net] = {}
        for plate in TOPS:
            key = figure_name(net, plate)
            if key not in figures:
                raise WeightError(f"{name}: the run printed no {key}")
            measured[net][plate] = guard.number(figures[key], f"{name} {key}", WeightError)
    return measured


# WEIGHTS

def _side_nets(side, bits):
    """(net, ideal units) of one side: the bits MSB first, then the dummy LSB."""
    return list(zip(placement.nets(bits, side), [2 ** bit for bit in reversed(range(bits))] + [1]))


def largest(rows):
    """The row of largest |deviation|; ties keep the first in the fixed order of sides and bits."""
    found = None
    for row in rows:
        size = abs(guard.number(row["deviation"], f"{row['net']} deviation", WeightError))
        if found is None or size > found[1]:
            found = (row, size)
    if found is None:
        raise WeightError("no weights to pick the largest deviation from")
    return found[0]


def weights(measured, counts, bits):
    """Each side's bit weights in its own average unit, against the ideal and against the hand count."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise WeightError(f"bits = {bits!r} is not a positive whole number")
    unit_ff = guard.positive(counts.get("unit_ff"), "unit_ff", WeightError)
    fringe_ff = guard.number(counts.get("fringe_ff"), "fringe_ff", WeightError)
    counted = counts.get("nets", {})
    failures = [f"unit {entry} joins neither a top plate to a bit net nor vss to vss"
                for entry in counts.get("stray", [])]

    sides = {}
    for side, plate, other in SIDES:
        nets = _side_nets(side, bits)

        # FIGURES
        values = {}
        for net, _ in nets:
            if net not in measured:
                raise WeightError(f"the measurement has no net {net}")
            if net not in counted:
                raise WeightError(f"the hand count has no net {net}")
            values[net] = {top: guard.number(measured[net].get(top), f"{net} to {top}", WeightError) for top in TOPS}
            if values[net][plate] <= 0:
                raise WeightError(f"{net} to {plate} = {values[net][plate]} fF is not a capacitance")
        unit = sum(values[net][plate] for net, _ in nets) / 2 ** bits

        # ROWS
        rows = []
        for net, ideal in nets:
            capacitance = values[net][plate]
            units = counted[net]["units"][plate]
            summed = counted[net]["total_ff"][plate]
            hand = ideal * (unit_ff + fringe_ff)
            row = {"net": net, "ideal": ideal, "units": units, "c_ff": capacitance, "weight": capacitance / unit,
                   "deviation": capacitance / unit - ideal, "hand_ff": hand,
                   "hand_difference": tolerance.deviation(capacitance, hand), "netlist_ff": summed,
                   "netlist_difference": tolerance.deviation(capacitance, summed) if summed > 0 else None,
                   "coupling_ff": values[net][other], "coupling_plate": other}
            if units != ideal:
                failures.append(f"{net} has {units} units on {plate}, not {ideal}")
            if tolerance.outside(row["hand_difference"], HAND_TOLERANCE):
                failures.append(f"{net}: ngspice {capacitance:.4g} fF is {row['hand_difference']:+.2%} from the hand "
                                f"count {hand:.4g} fF, outside {HAND_TOLERANCE:.0%}")
            if row["netlist_difference"] is None:
                failures.append(f"{net} has neither a unit nor a parasitic on {plate} in the netlist")
            elif tolerance.outside(row["netlist_difference"], HAND_TOLERANCE):
                failures.append(f"{net}: ngspice {capacitance:.4g} fF is {row['netlist_difference']:+.2%} from its "
                                f"units and parasitic in the netlist, {summed:.4g} fF, outside {HAND_TOLERANCE:.0%}")
            rows.append(row)
        sides[side] = {"plate": plate, "unit_ff": unit, "rows": rows}

    # LARGEST
    worst = largest([dict(row, side=side) for side in sides for row in sides[side]["rows"]])
    coupling = max((dict(row, side=side) for side in sides for row in sides[side]["rows"]),
                   key=lambda row: abs(row["coupling_ff"]))
    netlist = max((dict(row, side=side) for side in sides for row in sides[side]["rows"]),
                  key=lambda row: math.inf if row["netlist_difference"] is None else abs(row["netlist_difference"]))
    return {"bits": bits, "unit_ff": unit_ff, "fringe_ff": fringe_ff, "tolerance": HAND_TOLERANCE, "sides": sides,
            "largest": {"net": worst["net"], "side": worst["side"], "deviation": worst["deviation"]},
            "largest_coupling": {"net": coupling["net"], "plate": coupling["coupling_plate"],
                                 "coupling_ff": coupling["coupling_ff"]},
            "largest_netlist_difference": {"net": netlist["net"], "difference": netlist["netlist_difference"]},
            "failures": failures}


# REPORT

def _percent(value):
    return "none in the netlist" if value is None else f"{100 * value:+.3f} %"


def markdown(result, source):
    lines = [
        f"Generated by `pecdac weights` from `{source}`; do not edit, edit src/pecdac/pecdac8/weights.py.",
        "",
        f"# Bit weights of {result['cell']}",
        "",
        f"ngspice run {result['run']} at {result['corner']}, run folder `{Path(result['deck']).parent.as_posix()}`, "
        f"deck `{result['deck']}`: each bottom net in turn "
        f"driven with 1 V AC at {FREQUENCY / 1e6:g} MHz, every other port held at 0 V, and the current of each top "
        "plate's source read as a capacitance. A side's average unit u is the sum of its bits' and its dummy LSB's "
        f"capacitance over 2^{result['bits']}. The hand count is 2^k x (unit + fringe of one unit): the unit is "
        f"{result['unit_ff']:.4g} fF, the characterised {result['side']:g} um unit at {CORNER} (`{result['units']}`), "
        f"and the fringe of one unit {result['fringe_ff']:.4g} fF, the parasitic from {LSB_NET} to vtopp in the "
        f"netlist. Limit on the difference {result['tolerance']:.0%}.",
        "",
    ]
    for side, plate, other in SIDES:
        block = result["sides"][side]
        lines += [
            f"## {plate}",
            "",
            f"u = {block['unit_ff']:.4f} fF.",
            "",
            table(("Net", "Units", "ngspice C (fF)", "In units of u", "Deviation (units)", "Hand count (fF)",
                   "Difference (%)", f"To {other} (fF)"),
                  [(row["net"], row["units"], f"{row['c_ff']:.3f}", f"{row['weight']:.4f}", f"{row['deviation']:+.4f}",
                    f"{row['hand_ff']:.3f}", f"{100 * row['hand_difference']:+.2f}", f"{row['coupling_ff']:.3g}")
                   for row in block["rows"]]),
            "",
        ]

    largest_row = result["largest"]
    netlist = result["largest_netlist_difference"]
    coupling = result["largest_coupling"]
    lines += [
        f"Largest deviation: {largest_row['deviation']:+.4f} units, {largest_row['net']}.",
        "",
        f"Largest difference of an ngspice C from the netlist's own sum of the net's units and its direct parasitic "
        f"to the plate: {_percent(netlist['difference'])}, {netlist['net']}. Largest coupling of a bottom net to "
        f"the other side's plate: {coupling['coupling_ff']:.3g} fF, {coupling['net']} to {coupling['plate']}.",
        "",
    ]
    if result["failures"]:
        lines += failure_section(result["failures"])
    else:
        lines += ["Every unit count is 2^k and every figure lies within the limit of the hand count.", ""]
    return "\n".join(lines)


# ALL OF IT

def run(extracted, cell, bits, side, units_json, limits, out_json, doc, root, simulate=runner.run):
    """Hand count, ngspice run and weights at tt; writes the JSON and the page, then fails on any failure."""
    corners = {corner.name: corner for corner in spec.read_corners(limits)}
    if CORNER not in corners:
        raise WeightError(f"{limits} has no corner {CORNER}")
    corner = corners[CORNER]
    unit_ff = unit_capacitance(units_json, side)
    counts = hand_count(extracted, cell, unit_ff, side)
    measured = measure(extracted, cell, array_ports(bits), corner, root, simulate)
    result = weights(measured, counts, bits)

    name = run_name(cell, corner)
    result.update(cell=cell, side=side, corner=corner.name, run=name,
                  deck=(runner.build_root(root) / "runs" / name / "deck.sp").as_posix(), extracted=str(extracted),
                  units=str(units_json), limits=str(limits), measured=measured, counts=counts)

    out_json = Path(out_json)
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(result, indent=2) + "\n")
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(markdown(result, extracted))
    if result["failures"]:
        raise WeightError(f"{cell}: " + "; ".join(result["failures"]))
    return result
