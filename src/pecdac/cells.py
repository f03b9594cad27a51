"""Device tables of the drawn cells, shared by the schematic and the layout."""

import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import models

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


# DESIGN FILE
TOP_KEYS = ("block", "limits")
SECTIONS = ("bootsw", "characterise", "sizing", "array")
BLOCK = "pecdac8"
BOOTSW_KEYS = ("switch_w", "switch_l", "boost_side", "bottom_w", "transfer_w")


def load_design(path):
    """The design file, checked whole: every key known and every value within its bounds."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file {path} is missing")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DesignError(f"design file {path} is not UTF-8 text: byte 0x{data[error.start]:02x} at offset "
                          f"{error.start}") from error
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path}: {error}") from error
    try:
        check_design(design)
    except DesignError as error:
        raise DesignError(f"design file {path}: {error}") from error
    return design


def check_design(design):
    """Every section present, read as its stage reads it. A section that is absent is refused by the stage that
    needs it."""
    unknown = sorted(set(design) - set(TOP_KEYS) - set(SECTIONS))
    if unknown:
        raise DesignError(f"the top level has unknown keys {', '.join(unknown)}")
    if "block" in design and design["block"] != BLOCK:
        raise DesignError(f"block = {design['block']!r} is not {BLOCK!r}, the only block whose cells the tool draws")
    if "limits" in design and (not isinstance(design["limits"], str) or not design["limits"].strip()):
        raise DesignError(f"limits = {design['limits']!r} is not the path of a limits file")
    for name in SECTIONS:
        if name in design and not isinstance(design[name], dict):
            raise DesignError(f"{name} = {design[name]!r} is not a [{name}] section")

    # The readers of the other sections import this module, so they are imported here.
    from . import characterise, placement, sizing

    if "bootsw" in design:
        bootsw(design)
    if "characterise" in design:
        characterise.settings(design)
    if "sizing" in design:
        sizing.settings(design)
        sizing.candidate_sides(design)
    if "array" in design:
        grid = placement.settings(design)
        if "sizing" in design:
            check_tracks(design["sizing"]["bits"], grid["rows"], grid["half_columns"])


def check_tracks(bits, rows, half_columns):
    """The placement of the array's halves, whose columns the generator routes on its track positions."""
    from . import array, placement

    units = rows * half_columns
    if units != 2 ** bits:
        raise DesignError(f"sizing.bits = {bits} needs 2^{bits} units in each half of the array, and "
                          f"array.rows x array.half_columns is {units}")
    try:
        table = placement.place(bits, rows, half_columns)
    except placement.PlacementError as error:
        raise DesignError(f"[array]: {error}") from error
    crowded = array.crowded_columns(table)
    if crowded:
        column, nets = max(crowded.items(), key=lambda item: (item[1], -item[0]))
        raise DesignError(f"a {rows} x {half_columns} half of {bits} bits puts {nets} nets in column {column}, "
                          f"more than the {array.TRACKS - 1} bit track positions under a plate of the array "
                          "generator")


@dataclass(frozen=True)
class Most:
    """The largest value a setting may take, or with open the least value it may not reach, and where that limit
    comes from."""
    value: float
    unit: str
    source: str
    open: bool = False

    def refuses(self, value):
        return value >= self.value if self.open else value > self.value

    def __str__(self):
        unit = f" {self.unit}" if self.unit else ""
        return f"{'not under' if self.open else 'over'} {self.value:.10g}{unit}, {self.source}"


def number(name, section, key, least, most=None, whole=False):
    """One value of a section: a finite number (a whole one with whole) of least or more, within most. A least
    of 0 means positive."""
    if key not in section:
        raise DesignError(f"{name}.{key} is missing from the design file")
    value = section[key]
    garbled = isinstance(value, bool) or not isinstance(value, int if whole else (int, float))
    if garbled or (isinstance(value, float) and not math.isfinite(value)):
        raise DesignError(f"{name}.{key} must be a {'whole' if whole else 'finite'} number, got {value!r}")
    if value < least or (least == 0 and value == 0):
        raise DesignError(f"{name}.{key} = {value} is {'under ' + str(least) if least else 'not positive'}")
    if most is not None and most.refuses(value):
        raise DesignError(f"{name}.{key} = {value} is {most}")
    return value


def section_numbers(design, name, limits, others=(), most=None):
    """The numbers of one design-file section, each (least, whole) in limits and within its bound in most."""
    section = design.get(name)
    if not isinstance(section, dict):
        raise DesignError(f"design file has no [{name}] section")
    most = most or {}
    values = {key: number(name, section, key, least, most.get(key), whole) for key, (least, whole) in limits.items()}
    refuse_unknown(name, section, list(limits) + list(others))
    return values


def refuse_unknown(name, section, known):
    unknown = sorted(set(section) - set(known))
    if unknown:
        raise DesignError(f"[{name}] has unknown keys {', '.join(unknown)}")


# KIT LIMITS
# The layout draws each device with the kit's Magic generator and the schematic simulates it with the kit's
# ngspice models, so a device size is bounded by both. A value past the generator's limit is clamped in the
# layout and not in the netlist; one past the models' bins stops ngspice.
MAGIC_TCL = Path("sky130A", "libs.tech", "magic", "sky130A.tcl")
MODELS_FET = Path("sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")


@functools.lru_cache(maxsize=None)
def _kit_text(path):
    if not path.is_file():
        raise models.ModelError(f"{path}: no such kit file")
    return path.read_text()


def _kit_number(text, pattern, what, path):
    match = re.search(pattern, text)
    if not match:
        raise models.ModelError(f"{path}: no {what}")
    return float(match.group(1))


def generator_most(model, dimension):
    """The largest w or l that the kit's Magic generator draws for model as the layout places it, with nf = 1."""
    return _generator_most(models.kit_root() / MAGIC_TCL, model, dimension)


@functools.lru_cache(maxsize=None)
def _generator_most(path, model, dimension):
    text = _kit_text(path)
    where = f"$PDK_ROOT/{MAGIC_TCL.as_posix()}"
    if model.startswith("cap_"):
        name = f"sky130::{PREFIX}{model}_defaults"
        body = _proc(text, name, path)
        side = min(_kit_number(body, rf"\b{key}\s+([0-9.]+)", f"{key} in {name}", path) for key in ("wmax", "lmax"))
        return Most(side, "um", f"the largest side that sky130::cap_check draws for {model} and clamps a larger one "
                                f"to (wmax and lmax of {name} in {where})")

    # mos_check holds a device and its clearance within a guard ring of twice the 15 um tap distance across. Its
    # code acts only when both sides pass that span, and then never returns (Magic hangs at w = l = 29.5 um), so
    # each side is held to the span here, as the comment in mos_check states.
    body = _proc(text, "sky130::mos_check", path)
    clearance = _kit_number(body, r"set clearance\s+([0-9.]+)", "guard ring clearance in sky130::mos_check", path)
    span = _kit_number(body, r"min\(\$xext, \$yext\)\]\s*>\s*([0-9.]+)", "guard ring span in sky130::mos_check",
                       path)
    return Most(round(span - 2 * clearance, 6), "um",
                f"the {'widest' if dimension == 'w' else 'longest'} one-finger device whose guard ring keeps within "
                f"{span:g} um with {clearance:g} um of clearance each side (sky130::mos_check in {where})")


def generator_least(model, dimension):
    """The least w or l that the kit's Magic generator draws for model."""
    path = models.kit_root() / MAGIC_TCL
    name = f"sky130::{PREFIX}{model}_defaults"
    body = _proc(_kit_text(path), name, path)
    return _kit_number(body, rf"\b{dimension}min\s+([0-9.]+)", f"{dimension}min in {name}", path)


def _proc(text, name, path):
    start = text.find(f"\nproc {name} ")
    if start < 0:
        raise models.ModelError(f"{path}: no proc {name}")
    end = text.find("\nproc ", start + 1)
    return text[start:end if end > 0 else len(text)]


def model_most(names, dimension):
    """The value that w or l must stay under for every model in names: the top of each model's last bin."""
    return _model_most(models.kit_root() / MODELS_FET, tuple(names), dimension)


@functools.lru_cache(maxsize=None)
def _model_most(path, names, dimension):
    text = _kit_text(path)
    tops = []
    for name in names:
        start = re.search(rf"^\.subckt\s+{PREFIX}{name}\s", text, re.M)
        end = start and re.compile(rf"^\.ends\s+{PREFIX}{name}\s", re.M).search(text, start.end())
        if not end:
            raise models.ModelError(f"{path}: no subcircuit {PREFIX}{name}")
        edges = re.findall(rf"\b{dimension}max\s*=\s*([-+0-9.eE]+)", text[start.start():end.start()])
        if not edges:
            raise models.ModelError(f"{path}: {PREFIX}{name} has no {dimension}max")
        tops.append((round(max(float(edge) for edge in edges) * 1e6, 6), name))
    top, name = min(tops)
    return Most(top, "um", f"the top of the last {dimension} bin of {PREFIX}{name}, which ngspice leaves out "
                           f"($PDK_ROOT/{MODELS_FET.as_posix()})", open=True)


def device_most(model, dimension):
    """The tighter of the generator's and the models' limits on one device's w or l."""
    found = [generator_most(model, dimension)]
    if not model.startswith("cap_"):
        found.append(model_most((model,), dimension))
    return min(found, key=lambda most: (most.value, not most.open))


def bootsw(design):
    """The gate-boosted sampling and reset switch, pecdac8_bootsw.

    ENN is the complement of EN, ENI = NOR(ENN, PD) and ENB = NAND(EN, ENI).
    With ENB high the boost capacitor (top Q, bottom P) charges to VDD through
    MCH, P is held at VSS and the gate G is pulled to VSS through the cascode
    MGR. With ENI high MXE ties X to P, so MT passes Q to G, and G drives MBIN,
    which lets P follow IN so that Q and G ride at IN + VDD.
    """
    section = design.get("bootsw")
    if not isinstance(section, dict):
        raise DesignError("design file has no [bootsw] section")
    switch_w = float(number("bootsw", section, "switch_w", 0.42, device_most("nfet_01v8_lvt", "w")))
    switch_l = float(number("bootsw", section, "switch_l", 0.35, device_most("nfet_01v8_lvt", "l")))
    side = float(number("bootsw", section, "boost_side", 2.0, device_most("cap_mim_m3_1", "w")))
    bottom_w = float(number("bootsw", section, "bottom_w", 0.42, device_most("nfet_01v8_lvt", "w")))
    transfer_w = float(number("bootsw", section, "transfer_w", 0.42, device_most("pfet_01v8", "w")))
    refuse_unknown("bootsw", section, BOOTSW_KEYS)

    # A pfet with VDD across it in power-down, or while the switch is off
    # with PD low, is a standard pfet_01v8 at L = 0.18 um. At 0.15 um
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
