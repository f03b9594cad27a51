from ..core import guard
from . import placement, weights

PLATES = {"p": "vtopp", "n": "vtopn"}


class LoadError(ValueError):
    """An extracted array that cannot give the loads it is asked for."""


def check_units(table, bits):
    """Refuses an array whose bottom nets do not hold 2^k units on their own plate and none on the other."""
    for side, plate in PLATES.items():
        other = PLATES["n" if side == "p" else "p"]
        ideals = [2 ** bit for bit in reversed(range(bits))] + [1]
        for net, ideal in zip(placement.nets(bits, side), ideals):
            if net not in table["units"]:
                raise LoadError(f"{table['extracted']}: {table['cell']} has no bottom net {net}")
            held = table["units"][net]
            if held[plate] != ideal or held[other] != 0:
                raise LoadError(f"{table['extracted']}: {net} has {held[plate]} units on {plate} and {held[other]} on "
                                f"{other}, not {ideal} and 0")


def plate_ff(table, plate, unit_ff, scale, extra_ff):
    """Everything on one top plate: the units of every bottom net at unit_ff, the plate's parasitics to every
    other net times scale, and extra_ff for what the array does not hold."""
    unit_ff = guard.not_negative(unit_ff, "unit_ff", LoadError)
    scale = guard.not_negative(scale, "parasitic scale", LoadError)
    units = sum(held[plate] for held in table["units"].values()) * unit_ff
    parasitic = sum(weights.parasitic(table, plate, other) for other in table["ports"] if other != plate)
    return units + parasitic * scale + guard.not_negative(extra_ff, "extra_ff", LoadError)


def bit_load(table, net, plate, unit_ff, scale, extra_ff):
    """What the inverter of one bottom net drives. Its units and their fringe reach the floating plate, whose
    rest goes to nets that the other inverters and the supplies hold, so they are in series with that rest.
    The net's parasitics to vss and to every other net load it directly."""
    if net not in table["units"]:
        raise LoadError(f"{table['extracted']}: {table['cell']} has no bottom net {net}")
    scale = guard.not_negative(scale, "parasitic scale", LoadError)
    unit_ff = guard.not_negative(unit_ff, "unit_ff", LoadError)
    own = table["units"][net][plate] * unit_ff + weights.parasitic(table, net, plate) * scale
    rest = plate_ff(table, plate, unit_ff, scale, extra_ff) - own
    series = own * rest / (own + rest) if own > 0 else 0.0
    to_ground = weights.parasitic(table, net, weights.GROUND) * scale
    to_nets = sum(weights.parasitic(table, net, other) for other in table["ports"]
                  if other not in (net, plate, weights.GROUND)) * scale
    return {"net": net, "plate": plate, "units": table["units"][net][plate], "own_ff": own, "rest_ff": rest,
            "series_ff": series, "vss_ff": to_ground, "nets_ff": to_nets, "load_ff": series + to_ground + to_nets}


def worst_side(table, bit, bits, unit_ff, scale, extra_ff):
    """The larger load of bit's P and N nets; a tie keeps the P side."""
    found = None
    for side, plate in PLATES.items():
        net = placement.nets(bits, side)[bits - 1 - bit]
        load = bit_load(table, net, plate, unit_ff, scale, extra_ff)
        if found is None or load["load_ff"] > found["load_ff"]:
            found = load
    return found


def units_alone(units, bits, unit_ff, extra_ff):
    """The load of a bit counted from units alone: its units in series with the rest of its side and extra_ff."""
    own = units * unit_ff
    rest = (2 ** bits - units) * unit_ff + extra_ff
    return own * rest / (own + rest)
