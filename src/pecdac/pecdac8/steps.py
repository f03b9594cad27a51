from pathlib import Path

from ..core import guard, runner
from . import TEMPLATES, array, placement

TEMPLATE = "array_steps.sp.j2"
START_NS = 5
WINDOW_NS = 40
EDGE_NS = 0.1
FIGURES = ("settle", "residue", "step", "psettle", "pstep")


class StepError(ValueError):
    """Widths, steps or figures that leave the step transient undecided."""


def sequence(bits, chosen):
    """Each chosen bit stepped away from mid code and back, MSB first. At mid code only the MSB is set, so it
    falls first and the others rise first."""
    chosen = list(chosen)
    for bit in chosen:
        if isinstance(bit, bool) or not isinstance(bit, int) or not 0 <= bit < bits:
            raise StepError(f"bit {bit!r} is not one of 0 to {bits - 1}")
    steps = []
    start = START_NS
    for bit in sorted(set(chosen), reverse=True):
        edges = ("fall", "rise") if bit == bits - 1 else ("rise", "fall")
        for edge in edges:
            steps.append({"bit": bit, "edge": edge, "start": start, "middle": round(start + EDGE_NS / 2, 6),
                          "end": start + WINDOW_NS})
            start += WINDOW_NS
    return steps


def gates(bits, steps, vdd):
    """The PWL of every inverter input: P inputs carry the complement of their bit, N inputs the bit. The names
    start with "in" because ngspice takes a node named gnd for ground."""
    waves = []
    for bit in range(bits - 1, -1, -1):
        code = int(bit == bits - 1)
        changes = [(step["start"], int(step["edge"] == "rise")) for step in steps if step["bit"] == bit]
        for side in ("p", "n"):
            def level(value):
                return (vdd if not value else 0) if side == "p" else (vdd if value else 0)
            points = [(0, level(code))]
            held = code
            for start, value in changes:
                points += [(start, level(held)), (round(start + EDGE_NS, 6), level(value))]
                held = value
            waves.append({"name": f"in{side}{bit}", "pwl": " ".join(f"{time:g}n {volts:g}" for time, volts in points)})
    waves += [{"name": f"in{side}d", "pwl": f"0 {vdd:g}"} for side in ("p", "n")]
    return waves


def inverters(widths, bits):
    """One inverter a bottom net, both sides; the dummy LSB's takes bit 0's widths."""
    if sorted(widths) != list(range(bits)):
        raise StepError(f"the widths hold bits {sorted(widths)}, not 0 to {bits - 1}")
    rows = []
    for side in ("p", "n"):
        for net in placement.nets(bits, side):
            tail = net[2:]
            bit = 0 if tail == "d" else int(tail)
            pair = widths[bit]
            rows.append({"net": net, "gate": f"in{side}{tail}",
                         "wp": guard.number(pair["p"], f"bit {bit} p width", StepError),
                         "wn": guard.number(pair["n"], f"bit {bit} n width", StepError)})
    return rows


def run(extracted, cell, bits, widths, length, top_ff, corner, chosen, residue_ns, name, root=None,
        simulate=runner.run):
    """The step transient on the extracted array; one result a step, in the order of sequence()."""
    steps = sequence(bits, chosen)
    params = {"netlist": Path(extracted).resolve(), "cell": cell, "ports": list(array.ports(bits)),
              "gates": gates(bits, steps, corner.vdd), "inverters": inverters(widths, bits),
              "l": guard.number(length, "inverter length", StepError),
              "top_ff": guard.number(top_ff, "top-plate extra", StepError), "steps": steps, "stop": steps[-1]["end"],
              "edge": EDGE_NS, "residue_ns": guard.number(residue_ns, "residue time", StepError), "bits": bits}
    if residue_ns >= WINDOW_NS:
        raise StepError(f"the residue is read {residue_ns} ns after the edge, past the {WINDOW_NS} ns window")
    figures = simulate(TEMPLATE, params, corner, name, [f"{figure}{index}" for index in range(len(steps))
                                                        for figure in FIGURES], root=root, templates=TEMPLATES)
    results = []
    for index, step in enumerate(steps):
        found = {}
        for figure in FIGURES:
            key = f"{figure}{index}"
            if key not in figures:
                raise StepError(f"{name}: the run printed no {key}")
            found[figure] = guard.number(figures[key], f"{name} {key}", StepError)
        results.append({"bit": step["bit"], "edge": step["edge"], "settle_ns": max(found["settle"], 0.0),
                        "residue_lsb": found["residue"], "step_lsb": found["step"],
                        "side_settle_ns": found["psettle"], "side_step_v": found["pstep"]})
    return {"run": name, "corner": corner.name, "window_ns": WINDOW_NS, "residue_ns": residue_ns, "top_ff": top_ff,
            "steps": results}
