import functools
import re
from dataclasses import dataclass
from pathlib import Path

from . import models

PREFIX = "sky130_fd_pr__"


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
