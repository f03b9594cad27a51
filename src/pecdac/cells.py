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


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file {path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def number(section, key, least):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"bootsw.{key} must be a finite number, got {value!r}")
    if value < least:
        raise ValueError(f"bootsw.{key} = {value} is under {least}")
    return float(value)


def bootsw(design):
    """The gate-boosted sampling and reset switch, pecdac8_bootsw.

    Control: EN and not PD gives ENI, its complement ENB. With ENB high the boost
    capacitor (top Q, bottom P) charges to VDD and the gate G is pulled to VSS
    through the cascode MGR. With ENI high P
    follows IN through MBIN, Q follows P + VDD, and MT passes Q to G. X, the
    gate of MT, sits at VDD when off and at P when on, so no pfet sees more than
    VDD across its oxide. MCH, gated by G, recharges Q only while G is low.
    """
    if "bootsw" not in design:
        raise ValueError("design file has no [bootsw] section")
    section = design["bootsw"]
    switch_w = number(section, "switch_w", 0.42)
    switch_l = number(section, "switch_l", 0.35)
    side = number(section, "boost_side", 2.0)
    bottom_w = number(section, "bottom_w", 0.42)
    transfer_w = number(section, "transfer_w", 0.42)
    helper_l = number(section, "helper_l", 0.15)
    devices = (
        # CONTROL AND HELPER PFETS
        Device("mi1p", "pfet_01v8", 0.84, 0.15, "enn", "en", "vdd", "vdd"),
        Device("mo1p", "pfet_01v8", 1.68, 0.15, "mid", "enn", "vdd", "vdd"),
        Device("mo2p", "pfet_01v8", 1.68, 0.15, "eni", "pd", "mid", "vdd"),
        Device("mi2p", "pfet_01v8", 1.68, 0.15, "enb", "eni", "vdd", "vdd"),
        Device("mxp", "pfet_01v8", 0.42, helper_l, "x", "eni", "vdd", "vdd"),
        Device("mgu", "pfet_01v8", 0.84, helper_l, "y", "enb", "vdd", "vdd"),
        # CONTROL AND HELPER NFETS
        Device("mi1n", "nfet_01v8", 0.42, 0.15, "enn", "en", "vss", "vss"),
        Device("mo1n", "nfet_01v8", 0.42, 0.15, "eni", "enn", "vss", "vss"),
        Device("mo2n", "nfet_01v8", 0.42, 0.15, "eni", "pd", "vss", "vss"),
        Device("mi2n", "nfet_01v8", 0.84, 0.15, "enb", "eni", "vss", "vss"),
        Device("mgd", "nfet_01v8", 0.42, helper_l, "y", "enb", "vss", "vss"),
        Device("mb0", "nfet_01v8", 0.84, helper_l, "p", "enb", "vss", "vss"),
        Device("mxe", "nfet_01v8_lvt", 0.42, helper_l, "x", "eni", "p", "vss"),
        # GATE NODE
        Device("mxg", "nfet_01v8_lvt", 0.42, helper_l, "x", "g", "p", "vss"),
        Device("mbin", "nfet_01v8_lvt", bottom_w, switch_l, "p", "g", "in", "vss"),
        Device("ms", "nfet_01v8_lvt", switch_w, switch_l, "out", "g", "in", "vss"),
        Device("mgr", "nfet_01v8", 1.68, helper_l, "g", "vdd", "y", "vss"),
        Device("mt", "pfet_01v8_lvt", transfer_w, helper_l, "g", "x", "q", "q"),
        Device("mch", "pfet_01v8", 0.84, helper_l, "q", "g", "vdd", "q"),
        # BOOST CAPACITOR
        Device("cb", "cap_mim_m3_1", side, side, d="q", s="p"),
    )

    # The gate and the boost capacitor's top plate keep away from other nets,
    # because every femtofarad they share lowers the boost ratio. Names
    # starting with '-' hold an empty track.
    order = ("out", "vss", "in", "p", "q", "-q", "g", "-g", "x", "eni", "vdd", "y", "mid", "enb", "enn", "en", "pd")
    return Cell("pecdac8_bootsw", ("in", "out", "en", "pd", "vdd", "vss"), devices, order)
