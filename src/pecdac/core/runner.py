import json
import math
import os
import re
import shutil
import subprocess
from collections.abc import Mapping
from pathlib import Path

from .render import environment
from .models import model_lines

TIMEOUT = 1800
RESERVED = {"models", "temp", "vdd", "corner", "seed"}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

RUN_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")
SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.I | re.M)
FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:nan|inf|(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?))(?![\w.])",
    re.I,
)
ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|timestep too small|simulation\(s\) aborted|unable to open"
    r"|could not find a valid modelname|no such command|\bmeas(?:ure)?\b.*\bfailed\b",
    re.I,
)


class SettingError(ValueError):
    """An environment variable of pecdac that holds an unusable value."""


class SimulationError(RuntimeError):
    def __init__(self, message, folder=None):
        super().__init__(message if folder is None else f"{folder}: {message}")
        self.folder = folder


def jobs():
    """How many ngspice runs to start at once: the cores this process may use, lowered by PECDAC_JOBS."""
    if hasattr(os, "sched_getaffinity"):
        cores = len(os.sched_getaffinity(0))
    else:
        cores = os.cpu_count() or 1
    text = os.environ.get("PECDAC_JOBS")
    if text is None:
        return cores
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise SettingError(f"PECDAC_JOBS={text!r} is not a positive whole number")
    return min(cores, int(text))


def build_root(root=None):
    if root is not None:
        return Path(root)
    return Path(os.environ.get("PECDAC_BUILD", "build"))


def run(template, params, corner, name, expect, mismatch=False, seed=None, root=None, timeout=TIMEOUT, *,
        templates=None):
    """Renders template, a name in the folder templates or a path of its own, runs it in build/runs/name and
    returns its figures."""
    if not isinstance(params, Mapping):
        raise ValueError(f"params {params!r} is not a mapping")
    clash = RESERVED & set(params)
    if clash:
        raise ValueError(f"params may not set {', '.join(sorted(clash))}")
    if not isinstance(name, str) or not RUN_NAME.match(name):
        raise ValueError(f"run name {name!r} is not a plain folder name")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"seed {seed!r} is not a positive whole number")
    if mismatch and seed is None:
        raise ValueError("a mismatch run needs a fixed seed")
    expect = [expect] if isinstance(expect, str) else list(expect)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # RUN FOLDER
    folder = build_root(root) / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # DECK
    text = render(template, params, corner, mismatch, seed, templates)
    deck = folder / "deck.sp"
    deck.write_text(text)

    # SIMULATION
    # ngspice 45 reads one start-up file besides its own spinit: ./.spiceinit, or only when there is none,
    # $HOME/.spiceinit. The .spiceinit written above into the run folder, its working folder, is what keeps a
    # user's ~/.spiceinit out; HOME needs no change.
    output = folder / "run.txt"
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        partial = error.output or ""
        output.write_text(partial if isinstance(partial, str) else partial.decode(errors="replace"))
        raise SimulationError(f"ngspice did not finish within {timeout} s", folder) from error
    output.write_text(completed.stdout)

    figures = check(completed.stdout, completed.returncode, expect, folder)
    result = {"corner": corner.name, "deck": str(deck.resolve()), "figures": figures}
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    return figures


def render(template, params, corner, mismatch=False, seed=None, templates=None):
    if isinstance(template, os.PathLike) or os.sep in template or "/" in template:
        path = Path(template)
    elif templates is None:
        raise ValueError(f"template {template} is a bare name and no templates folder is given")
    else:
        path = Path(templates) / template
    if not path.is_file():
        raise FileNotFoundError(f"template {template} not found")

    jinja = environment(path.parent.resolve())
    values = dict(params)
    values.update(
        models="\n".join(model_lines(corner, mismatch) + [f".param {name}={value}" for name, value in corner.params]),
        temp=corner.temp,
        vdd=corner.vdd,
        corner=corner.name,
        seed=seed,
    )
    text = jinja.get_template(path.name).render(values)

    # A template that leaves out the seed still gets one, after its title line.
    if seed is not None and not SEED_OPTION.search(text):
        title, _, rest = text.partition("\n")
        text = f"{title}\n.option seed={seed}\n{rest}"
    return text


def check(text, returncode, expect, folder=None):
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) and not line.startswith("Circuit:")]
    if returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or "no error line"
        raise SimulationError(f"ngspice exit status {returncode}: {detail}", folder)

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if not figures:
        raise SimulationError("the deck printed no name = value line", folder)

    for name in expect:
        value = figures.get(name.lower())
        if value is None:
            raise SimulationError(f"figure {name} is missing", folder)
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {value}", folder)
    return figures
