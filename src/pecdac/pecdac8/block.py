from dataclasses import dataclass
from pathlib import Path

from ..core import cells, jsonfile, netlist, render
from ..core.bootsw import NAME as BOOTSW
from . import TEMPLATES, array

TOP = "pecdac8"
CTRL = "pecdac8_ctrl"
DRIVE = "pecdac8_drive"


class BlockError(ValueError):
    pass


def top_ports(bits):
    """The block's ports in the order of the architecture's port table, with B from the top bit down."""
    return ("vdd", "vss", "vrefp", "vrefn", "vcm", "vinp", "vinn", "vtopp", "vtopn", "sample", "reset", "pd") \
        + tuple(f"b{bit}" for bit in range(bits - 1, -1, -1))


def top_pins(bits):
    """Each port of the block with the class and use that Magic gives its LEF pin, in Magic's words: the supplies
    bidirectional (LEF INOUT), VTOPP and VTOPN outputs and every other port an input, as in the port table of
    doc/pecdac8.md; vdd power, vss ground, the reference, input and top-plate nets analog and the control and code
    inputs signal."""
    kinds = {"vdd": ("bidirectional", "power"), "vss": ("bidirectional", "ground"),
             "vtopp": ("output", "analog"), "vtopn": ("output", "analog"),
             **{net: ("input", "analog") for net in ("vrefp", "vrefn", "vcm", "vinp", "vinn")}}
    return {port: kinds.get(port, ("input", "signal")) for port in top_ports(bits)}


def read_sizing(path):
    """The widths of build/sizing.json that the block's cells are drawn with, each checked to be a positive
    number."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizing {path} is missing; run pecdac size")
    table = jsonfile.read(path, "sizing", BlockError)
    try:
        inverters = {row["bit"]: row for row in table["inverters"]}
        drivers = {row["bit"]: row for row in table["drivers"]}
        bits = table["settings"]["bits"]
        if sorted(inverters) != list(range(bits)) or sorted(drivers) != list(range(bits)):
            raise BlockError(f"{path} does not size every one of {bits} bits")
        short = [bit for bit, row in drivers.items() if len(row["p_side"]) != 1 or len(row["n_side"]) != 2]
        if short:
            raise BlockError(f"{path}: a driver row of bit {short[0]} lacks a stage")
        gating = table["gating"]
        length = table["inverter_l"]
        stages = [(f"bit {bit} inverter", {"p": row["p"]["w"], "n": row["n"]["w"]}) for bit, row in inverters.items()]
        stages += [(f"bit {bit} driver {side} {index}", stage) for bit, row in drivers.items()
                   for side in ("p_side", "n_side") for index, stage in enumerate(row[side])]
        stages += [(f"gating {name}", gating[name]) for name in GATING]
        bad = [name for name, stage in stages
               if not all(isinstance(stage[d], (int, float)) and not isinstance(stage[d], bool) and stage[d] > 0
                          for d in "pn")]
    except (KeyError, TypeError, AttributeError) as error:
        raise BlockError(f"{path} is not as pecdac size writes it ({type(error).__name__} {error})") from error
    if bad:
        raise BlockError(f"{path}: no positive width for {', '.join(bad)}")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
        raise BlockError(f"{path}: inverter_l = {length!r} is no positive length")
    return {"inverters": inverters, "drivers": drivers, "gating": gating, "bits": bits, "length": length,
            "path": path}


GATING = ("pdb", "pdi", "nand", "enable")


def _inverter(name, stage, length, a, y, p_source="vdd", n_source="vss"):
    """Every driver, gate and bottom-plate inverter is drawn at the length at which the bottom-plate inverter was
    characterised."""
    return (cells.Device(f"{name}p", "pfet_01v8", stage["p"], length, y, a, p_source, "vdd"),
            cells.Device(f"{name}n", "nfet_01v8", stage["n"], length, y, a, n_source, "vss"))


def ctrl(sizing):
    """pecdac8_ctrl: SEN = SAMPLE AND NOT PD, REN = RESET AND NOT PD, PDI = PD through two inverters. With PD high
    both enables are low and every boost cell sees PD, so all four are off whatever SAMPLE and RESET do."""
    g, length = sizing["gating"], sizing["length"]
    devices = _inverter("mpb", g["pdb"], length, "pd", "pdb") + _inverter("mpi", g["pdi"], length, "pdb", "pdi")
    for name, source, nand_out, out in (("s", "sample", "snb", "sen"), ("r", "reset", "rnb", "ren")):
        devices += (
            cells.Device(f"m{name}ap", "pfet_01v8", g["nand"]["p"], length, nand_out, source, "vdd", "vdd"),
            cells.Device(f"m{name}bp", "pfet_01v8", g["nand"]["p"], length, nand_out, "pdb", "vdd", "vdd"),
            cells.Device(f"m{name}an", "nfet_01v8", g["nand"]["n"], length, nand_out, source, f"{name}m", "vss"),
            cells.Device(f"m{name}bn", "nfet_01v8", g["nand"]["n"], length, f"{name}m", "pdb", "vss", "vss"),
        ) + _inverter(f"m{name}e", g["enable"], length, nand_out, out)
    # The generic row puts each device's pfets and nfets in the order given; the generator groups wells.
    devices = tuple(sorted(devices, key=lambda d: not d.is_pfet))
    order = ("pdb", "snb", "rnb", "sm", "rm", "sample", "reset", "pd", "sen", "ren", "pdi", "vss", "vdd")
    return cells.Cell(CTRL, ("sample", "reset", "pd", "sen", "ren", "pdi", "vdd", "vss"), devices, order)


@dataclass(frozen=True)
class Slice:
    """One inverter of the drive cell: its row, the bit net it serves and its two devices."""
    row: int
    side: str
    bit: int
    pfet: cells.Device
    nfet: cells.Device

    @property
    def input(self):
        return self.pfet.g

    @property
    def output(self):
        return self.pfet.d


def drive_slices(sizing):
    """Row 0 holds the bottom-plate inverters between VREFP and VREFN, row 1 the driver of each, row 2 the N side's
    complement. The P side's plate follows B; the N side's follows its complement."""
    found, length = [], sizing["length"]
    for bit in range(sizing["bits"] - 1, -1, -1):
        inverter, driver = sizing["inverters"][bit], sizing["drivers"][bit]
        main = {"p": inverter["p"]["w"], "n": inverter["n"]["w"]}
        p = _inverter(f"mbp{bit}", main, length, f"gp{bit}", f"bp{bit}", "vrefp", "vrefn")
        n = _inverter(f"mbn{bit}", main, length, f"gn{bit}", f"bn{bit}", "vrefp", "vrefn")
        found += [Slice(0, "p", bit, *p), Slice(0, "n", bit, *n)]
        found.append(Slice(1, "p", bit, *_inverter(f"mdp{bit}", driver["p_side"][0], length, f"b{bit}", f"gp{bit}")))
        found.append(Slice(1, "n", bit, *_inverter(f"mdn{bit}", driver["n_side"][1], length, f"cn{bit}", f"gn{bit}")))
        found.append(Slice(2, "n", bit, *_inverter(f"mcn{bit}", driver["n_side"][0], length, f"b{bit}", f"cn{bit}")))
    return found


def drive_ports(bits):
    codes = [f"b{bit}" for bit in range(bits - 1, -1, -1)]
    plates = [f"{side}{bit}" for side in ("bp", "bn") for bit in range(bits - 1, -1, -1)]
    return tuple(codes + plates + ["vrefp", "vrefn", "vdd", "vss"])


def drive(sizing):
    slices = drive_slices(sizing)
    devices = tuple(device for s in slices for device in (s.pfet, s.nfet))
    return cells.Cell(DRIVE, drive_ports(sizing["bits"]), devices)


def top_netlist(bits, source):
    """The top cell's subcircuit: each dummy LSB unit's bottom plate on VREFN."""
    array_nets = ["vrefn" if net in ("bpd", "bnd") else net for net in array.ports(bits)]
    instances = [
        ("xarray", array_nets, array.CELL),
        ("xsp", ["vinp", "vtopp", "sen", "pdi", "vdd", "vss"], BOOTSW),
        ("xrp", ["vcm", "vtopp", "ren", "pdi", "vdd", "vss"], BOOTSW),
        ("xsn", ["vinn", "vtopn", "sen", "pdi", "vdd", "vss"], BOOTSW),
        ("xrn", ["vcm", "vtopn", "ren", "pdi", "vdd", "vss"], BOOTSW),
        ("xctrl", ["sample", "reset", "pd", "sen", "ren", "pdi", "vdd", "vss"], CTRL),
        ("xdrive", list(drive_ports(bits)), DRIVE),
    ]
    return render.render(TEMPLATES, "top.spice.j2", top=TOP, ports=top_ports(bits), instances=instances, source=source)


def write_netlist(sizing, folder, source):
    """build/netlist/pecdac8.spice: the gating and drive cells and the top cell; the array and the boost cell come
    from their own netlists."""
    parts = [netlist.cell_text(cell, source, "pecdac block")
             for cell in (ctrl(sizing), drive(sizing))]
    path = Path(folder) / f"{TOP}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(parts) + top_netlist(sizing["bits"], source))
    return path
