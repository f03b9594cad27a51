"""Device tables of the drawn cells, shared by the schematic and the layout."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    d: str = ""
    g: str = ""
    s: str = ""
    b: str = ""

    @property
    def is_cap(self):
        return self.model.startswith("cap_")

    @property
    def is_pfet(self):
        return self.model.startswith("pfet")

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    order: tuple = ()    # net order of the wiring channels, from the first track out


class DesignError(ValueError):
    """A design file that cannot be read or holds an unusable value."""


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file {path} is missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path}: {error}") from error


def number(section, key, least):
    if key not in section:
        raise DesignError(f"bootsw.{key} is missing from the design file")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"bootsw.{key} must be a finite number, got {value!r}")
    if value < least:
        raise DesignError(f"bootsw.{key} = {value} is under {least}")
    return float(value)


def section_numbers(design, name, limits, others=()):
    """The numbers of one design-file section, each (least, whole) in limits; a least of 0 means positive."""
    section = design.get(name)
    if not isinstance(section, dict):
        raise DesignError(f"design file has no [{name}] section")
    values = {}
    for key, (least, whole) in limits.items():
        if key not in section:
            raise DesignError(f"{name}.{key} is missing from the design file")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
            raise DesignError(f"{name}.{key} must be a {'whole ' if whole else ''}number, got {value!r}")
        if not math.isfinite(value) or value < least or (least == 0 and value == 0):
            raise DesignError(f"{name}.{key} = {value} is {'under ' + str(least) if least else 'not positive'}")
        values[key] = value
    unknown = sorted(set(section) - set(limits) - set(others))
    if unknown:
        raise DesignError(f"{name} has unknown keys {', '.join(unknown)}")
    return values


def bootsw(design):
    """The gate-boosted sampling and reset switch, pecdac8_bootsw.

    ENN is the complement of EN, ENI = NOR(ENN, PD) and ENB = NAND(EN, ENI).
    With ENB high the boost capacitor (top Q, bottom P) charges to VDD through
    MCH, P is held at VSS and the gate G is pulled to VSS through the cascode
    MGR. With ENI high MXE ties X to P, so MT passes Q to G, and G drives MBIN,
    which lets P follow IN so that Q and G ride at IN + VDD.
    """
    if "bootsw" not in design:
        raise DesignError("design file has no [bootsw] section")
    section = design["bootsw"]
    switch_w = number(section, "switch_w", 0.42)
    switch_l = number(section, "switch_l", 0.35)
    side = number(section, "boost_side", 2.0)
    bottom_w = number(section, "bottom_w", 0.42)
    transfer_w = number(section, "transfer_w", 0.42)

    # A pfet with VDD across it in power-down, or while the switch is off
    # between conversions, is a standard pfet_01v8 at L = 0.18 um. At 0.15 um
    # it leaks 76 pA/um at tt, and an lvt pfet at 0.35 um leaks 2.4 nA/um.
    # An lvt MOP drew 1.56 uA a cell from VDD at ff_hot with EN and PD low.
    # pfets that only conduct or sit at Vds = 0 in both states use the
    # stronger short or lvt devices.
    devices = (
        # EN INVERTER AND NOR
        Device("men", "nfet_01v8", 0.5, 0.15, "enn", "en", "vss", "vss"),
        Device("mon", "nfet_01v8", 1.0, 0.15, "eni", "enn", "vss", "vss"),
        Device("mdn", "nfet_01v8", 1.0, 0.15, "eni", "pd", "vss", "vss"),
        Device("mep", "pfet_01v8", 4.0, 0.18, "enn", "en", "vdd", "vdd"),
        Device("mop", "pfet_01v8", 6.0, 0.18, "mid", "enn", "vdd", "vdd"),
        Device("mdp", "pfet_01v8", 6.0, 0.18, "eni", "pd", "mid", "vdd"),
        # NAND AND HELPER PFETS
        Device("mbp", "pfet_01v8", 2.0, 0.15, "enb", "eni", "vdd", "vdd"),
        Device("map", "pfet_01v8_lvt", 3.0, 0.35, "enb", "en", "vdd", "vdd"),
        Device("mxp", "pfet_01v8", 1.0, 0.15, "x", "eni", "vdd", "vdd"),
        Device("mgu", "pfet_01v8", 5.0, 0.18, "y", "enb", "vdd", "vdd"),
        # NAND AND HELPER NFETS
        Device("man", "nfet_01v8", 2.0, 0.15, "enb", "eni", "nm", "vss"),
        Device("mbn", "nfet_01v8", 2.0, 0.15, "nm", "en", "vss", "vss"),
        Device("mgd", "nfet_01v8", 2.0, 0.15, "y", "enb", "vss", "vss"),
        Device("mb0", "nfet_01v8", 4.0, 0.15, "p", "enb", "vss", "vss"),
        Device("mxe", "nfet_01v8_lvt", 1.0, 0.15, "x", "eni", "p", "vss"),
        # GATE NODE
        Device("mxg", "nfet_01v8_lvt", 0.42, 1.0, "x", "g", "p", "vss"),
        Device("mbin", "nfet_01v8_lvt", bottom_w, switch_l, "p", "g", "in", "vss"),
        Device("ms", "nfet_01v8_lvt", switch_w, switch_l, "out", "g", "in", "vss"),
        Device("mgr", "nfet_01v8", 3.0, 0.35, "g", "vdd", "y", "vss"),
        Device("mt", "pfet_01v8", transfer_w, 0.18, "g", "x", "q", "q"),
        Device("mch", "pfet_01v8", 0.84, 0.35, "q", "g", "vdd", "q"),
        # BOOST CAPACITOR
        Device("cb", "cap_mim_m3_1", side, side, d="q", s="p"),
    )

    # The gate and the boost capacitor's top plate keep away from other nets,
    # because every femtofarad they share lowers the boost ratio. Names
    # starting with '-' hold an empty track.
    order = ("enb", "eni", "enn", "y", "x", "mid", "nm", "en", "pd", "out", "vss", "in", "vdd", "p", "-q", "q",
             "-g", "g")
    return Cell("pecdac8_bootsw", ("in", "out", "en", "pd", "vdd", "vss"), devices, order)
