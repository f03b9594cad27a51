import math
from dataclasses import dataclass
from pathlib import Path

from ..core import bootsw, kit
from ..core import design as reader
from ..core.design import DesignError, number, refuse_unknown, section_numbers
from . import array, placement, steps

BLOCK = "pecdac8"
TOP_KEYS = ("block", "limits")
SECTIONS = ("bootsw", "characterise", "sizing", "array")

# The corners that every stage takes from the limits file, in the order of its tables
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")

# BOOST CELL
# Each size's least value and the device whose generator and models bound it
BOOTSW = {
    "switch_w": (0.42, "nfet_01v8_lvt", "w"),
    "switch_l": (0.35, "nfet_01v8_lvt", "l"),
    "boost_side": (2.0, "cap_mim_m3_1", "w"),
    "bottom_w": (0.42, "nfet_01v8_lvt", "w"),
    "transfer_w": (0.42, "pfet_01v8", "w"),
}

# CHARACTERISATION
CHARACTERISE = {
    "levels": (3, True),
    "gate_l": (0.35, False),
    "nvt_l": (0.5, False),
    "inverter_l": (0.15, False),
    "inverter_wp": (0.42, False),
    "inverter_wn": (0.42, False),
    "inverter_units": (1, True),
    "mismatch_samples": (2, True),
    "mismatch_seed": (1, True),
}

# ngspice reads the seed into a C int and skips a larger one with a warning, so the run draws from another seed.
SEED_MOST = kit.Most(2 ** 31 - 1, "", "the largest seed that ngspice takes from .option seed, a C int")

# The reference devices of each length and width setting, which the sweeps simulate with the kit's models
DEVICES = {"gate_l": (("nfet_01v8_lvt", "pfet_01v8_lvt"), "l"), "nvt_l": (("nfet_03v3_nvt",), "l"),
           "inverter_l": (("nfet_01v8", "pfet_01v8"), "l"), "inverter_wp": (("pfet_01v8",), "w"),
           "inverter_wn": (("nfet_01v8",), "w")}

# SIZING
SIZING = {
    "bits": (1, True),
    "settle_window_ns": (0, False),
    "sample_ns": (0, False),
    "wake_ns": (0, False),
    "hold_ns": (0, False),
    "margin": (1.4, False),
    "top_wiring_ff": (0, False),
    "settle_residue_lsb": (0, False),
    "boost_ratio": (0.9, False),
    "min_width": (0.42, False),
    "width_step": (0.005, False),
    "mismatch_3sigma_lsb": (0, False),
    "noise_lsb": (0, False),
    "droop_lsb": (0, False),
    "driver_fanout": (1, False),
    "driver_ratio": (0, False),
}

# The residue of each step is read settle_window_ns after the middle of its edge, inside the step transient's window.
BITS_MOST = 12
SETTLE_WINDOW_MOST = kit.Most(steps.WINDOW_NS - steps.EDGE_NS / 2, "ns",
                              f"the last time after an edge's middle within the {steps.WINDOW_NS} ns window of "
                              "each step in the step transient (steps.WINDOW_NS)")

# ARRAY
ARRAY = {
    "rows": (1, True),
    "half_columns": (1, True),
    "pitch_x": (0, False),
    "pitch_y": (0, False),
}

# A GDS stream holds coordinates up to 2^31 - 1 database units, and Magic writes sky130 in units of 1 nm.
GDS_MOST_UM = (2 ** 31 - 1) / 1000


@dataclass(frozen=True)
class Design:
    """The design file as its stages read it: the path as given, the limits file it names and each section that
    it holds, checked."""
    path: Path
    limits_path: str | None
    sections: dict

    def section(self, name):
        if name not in self.sections:
            raise DesignError(f"design file {self.path} has no [{name}] section")
        return self.sections[name]

    @property
    def limits(self):
        if not self.limits_path:
            raise DesignError(f"{self.path} names no limits file")
        return self.limits_path

    @property
    def bootsw(self):
        """The boost cell's sizes, a bootsw.Sizes."""
        return self.section("bootsw")

    @property
    def characterise(self):
        return dict(self.section("characterise"))

    @property
    def sizing(self):
        return dict(self.section("sizing")[0])

    @property
    def unit_sides(self):
        return list(self.section("sizing")[1])

    @property
    def bits(self):
        return self.sizing["bits"]

    @property
    def array(self):
        return dict(self.section("array"))

    def cell(self):
        """pecdac8_bootsw drawn at the design file's sizes."""
        return bootsw.cell(self.bootsw)

    def placement(self):
        values = self.array
        return placement.place(self.bits, values["rows"], values["half_columns"])


def load(path):
    """The design file, checked whole: every key known and every value within its bounds."""
    return reader.read(path, parse)


def parse(tables, path):
    """The design from the tables of a design file. Every section present is read as its stage reads it; a section
    that is absent is refused by the stage that needs it."""
    unknown = sorted(set(tables) - set(TOP_KEYS) - set(SECTIONS))
    if unknown:
        raise DesignError(f"the top level has unknown keys {', '.join(unknown)}")
    if "block" in tables and tables["block"] != BLOCK:
        raise DesignError(f"block = {tables['block']!r} is not {BLOCK!r}, the only block whose cells the tool draws")
    limits = tables.get("limits")
    if "limits" in tables and (not isinstance(limits, str) or not limits.strip()):
        raise DesignError(f"limits = {limits!r} is not the path of a limits file")
    for name in SECTIONS:
        if name in tables and not isinstance(tables[name], dict):
            raise DesignError(f"{name} = {tables[name]!r} is not a [{name}] section")

    sections = {}
    if "bootsw" in tables:
        sections["bootsw"] = bootsw_sizes(tables["bootsw"])
    if "characterise" in tables:
        sections["characterise"] = characterise_settings(tables)
    if "sizing" in tables:
        sections["sizing"] = (sizing_settings(tables), candidate_sides(tables["sizing"]))
    if "array" in tables:
        sections["array"] = array_settings(tables)
        if "sizing" in tables:
            values = sections["array"]
            check_tracks(sections["sizing"][0]["bits"], values["rows"], values["half_columns"])
    return Design(Path(path), limits, sections)


# SECTIONS

def bootsw_sizes(section):
    values = {key: float(number("bootsw", section, key, least, kit.device_most(model, dimension)))
              for key, (least, model, dimension) in BOOTSW.items()}
    refuse_unknown("bootsw", section, BOOTSW)
    return bootsw.Sizes(**values)


def characterise_settings(tables):
    """The reference devices and sweep sizes, each checked against its least value and the kit's model bins or
    ngspice's seed range."""
    most = {key: kit.model_most(names, dimension) for key, (names, dimension) in DEVICES.items()}
    most["mismatch_seed"] = SEED_MOST
    values = section_numbers(tables, "characterise", CHARACTERISE, most=most)
    if values["levels"] % 2 == 0:
        raise DesignError(f"characterise.levels = {values['levels']} is even, so no level lies at VCM")
    return values


def bits_most():
    """The most bits that the tool places. Every read of the design file places both halves to hold each column's
    nets to the array generator's track positions, and the placement's search grows with the square of a half's
    units."""
    return kit.Most(BITS_MOST, "", f"the most bits whose halves ({2 ** BITS_MOST} units each) the tool places when "
                                   "it reads the design file")


def sizing_settings(tables):
    # The step transient simulates every bottom-plate inverter with the kit's models.
    most = {"bits": bits_most(), "settle_window_ns": SETTLE_WINDOW_MOST,
            "min_width": kit.model_most(("nfet_01v8", "pfet_01v8"), "w")}
    values = section_numbers(tables, "sizing", SIZING, others=("unit_sides",), most=most)
    if values["boost_ratio"] >= 1:
        raise DesignError(f"sizing.boost_ratio = {values['boost_ratio']} must lie under 1")
    return values


def candidate_sides(section):
    """The unit sides the sizing may choose from, each a number of 2 um or more that the kit's generator draws."""
    candidates = section.get("unit_sides")
    if not isinstance(candidates, list) or not candidates:
        raise DesignError(f"sizing.unit_sides must be a list of unit sides in um, got {candidates!r}")
    for side in candidates:
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) or side < 2:
            raise DesignError(f"sizing.unit_sides holds {side!r}, which is not a side of 2 um or more")
    most = kit.device_most("cap_mim_m3_1", "w")
    for side in candidates:
        if most.refuses(side):
            raise DesignError(f"sizing.unit_sides holds {side}, which is {most}")
    return [float(side) for side in candidates]


def array_settings(tables):
    values = section_numbers(tables, "array", ARRAY)

    # The last site's centre lies one pitch inside the count of columns or rows times the pitch, and at the measured
    # pitch or more the unit's outline and the ring fit in that last pitch.
    for axis, count, held in (("pitch_x", 2 * values["half_columns"] + 3, "columns (2 x array.half_columns + 3)"),
                              ("pitch_y", values["rows"] + 2, "rows (array.rows + 2)")):
        most = GDS_MOST_UM / count
        if values[axis] > most:
            raise DesignError(
                f"array.{axis} = {values[axis]} is over {most:.10g} um, the largest pitch at which the {count} "
                f"{held} of the array stay within {GDS_MOST_UM} um, the largest coordinate of a GDS stream in "
                "the 1 nm unit that Magic writes")
    return values


def check_tracks(bits, rows, half_columns):
    """The placement of the array's halves, whose columns the generator routes on its track positions."""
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
