from pecdac.core import runner
from pecdac.pecdac8 import TEMPLATES, placement, steps, weights

TOPS = {"p": ("vtopp", "vtopn"), "n": ("vtopn", "vtopp")}


def ports(bits):
    return ["vtopp", "vtopn", *placement.nets(bits, "p"), *placement.nets(bits, "n"), "vss"]


def ideal_units(bits):
    counts = {}
    for side, (plate, other) in TOPS.items():
        for net, ideal in zip(placement.nets(bits, side), [2 ** bit for bit in range(bits - 1, -1, -1)] + [1]):
            counts[net] = {plate: ideal, other: 0}
    return counts


def table(parasitics, bits=8, side=2.0, units=None):
    """An extracted array in the form of weights.capacitances: ideal units unless given, and the parasitics in fF
    given as {"net net": value}."""
    return {"extracted": "case array", "cell": "pecdac8_array", "side": side, "ports": ports(bits),
            "units": ideal_units(bits) | (units or {}),
            "parasitic_ff": {weights.pair_key(*pair.split()): value for pair, value in parasitics.items()},
            "dummies": 0, "stray": []}


def netlist(path, parasitics, bits=8, side=2.0):
    """The same array written as Magic writes an extraction, with 2^k units on each net."""
    lines = [f".subckt pecdac8_array {' '.join(ports(bits))}"]
    count = 0
    for net, held in ideal_units(bits).items():
        for plate, units in held.items():
            for _ in range(units):
                lines.append(f"X{count} {plate} {net} sky130_fd_pr__cap_mim_m3_1 l={side:g} w={side:g}")
                count += 1
    for index, (pair, value) in enumerate(parasitics.items()):
        lines.append(f"C{index} {pair} {value:g}f")
    lines.append(".ends pecdac8_array")
    path.write_text("* case array in the form of an extraction\n" + "\n".join(lines) + "\n")
    return path


def single_pole(folder):
    """A stand-in for runner.run that runs a copy of the step deck in which each plate follows its MSB input
    through 1 kOhm into 2 pF, a tau of 2 ns, in place of the inverters and the array."""
    text = (TEMPLATES / steps.TEMPLATE).read_text()
    head, _, rest = text.partition("* INVERTERS")
    _, _, tail = rest.partition(".tran")
    patched = folder / "single_pole.sp.j2"
    patched.write_text(f"{head}* PATH\nrpathp inp7 vtopp 1k\ncpathp vtopp 0 2p\nrpathn inn7 vtopn 1k\n"
                       f"cpathn vtopn 0 2p\n\n.tran{tail}")

    def simulate(template, params, corner, name, expect, root=None, *, templates):
        return runner.run(patched, params, corner, name, expect, root=root, templates=folder)

    return simulate
