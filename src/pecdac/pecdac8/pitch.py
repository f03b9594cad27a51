import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..core import jsonfile, layout, runner
from ..core.markdown import table
from . import array, placement

# The study array: two bits on a 2 x 2 half, so 4 x 7 sites with every kind of shape of the full array.
STUDY = (2, 2, 2)
COARSE = 20             # 0.1 um, in internal units
FINE = 1                # 0.005 um
LOOSE = 400             # the other axis, 2 um wider than the unit and its tab
MET3_SPACE = 60


class PitchError(ValueError):
    pass


def extent(unit):
    """Width and height of one site's met3, the generator's plate with the tab under it."""
    frame = array.frame(unit, 10 ** 6, 10 ** 6)
    return unit.met3[2] - unit.met3[0], unit.met3[3] - frame.tab[1]


def run_one(table, unit, pitch_x, pitch_y, root):
    name = f"x{pitch_x * layout.UNIT:.3f}_y{pitch_y * layout.UNIT:.3f}"
    folder = Path(root) / name
    result = {"pitch_x": round(pitch_x * layout.UNIT, 3), "pitch_y": round(pitch_y * layout.UNIT, 3), "run": name}
    try:
        result["errors"], result["rules"] = array.draw(table, unit.side, result["pitch_x"], result["pitch_y"], folder,
                                                       folder / f"{array.PITCH_CELL}.gds", name=array.PITCH_CELL,
                                                       drc=True, unit=unit)
    except array.ArrayError as error:
        # A pitch at which the generator can't place its shapes is no candidate; it counts as failing.
        result["errors"], result["rules"] = None, {str(error): 1}
    return result


def sweep(table, unit, points, root, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: run_one(table, unit, point[0], point[1], root), points))


def smallest_clean(runs, axis):
    """The least pitch on one axis that is clean, with every larger pitch tried on that axis clean too. A pitch
    with any failing run fails."""
    clean = {}
    for run in runs:
        clean[run[axis]] = clean.get(run[axis], True) and run["errors"] == 0
    if not clean:
        raise PitchError(f"no run along {axis}")
    pitches = sorted(clean)
    if not clean[pitches[-1]]:
        raise PitchError(f"the largest {axis} tried, {pitches[-1]} um, is not clean")
    best = pitches[-1]
    for value in reversed(pitches):
        if not clean[value]:
            break
        best = value
    return best


def study(side, root, workers=None):
    """Magic's full-rule DRC on the study array over pitch_x and pitch_y, each axis with the other one loose: a
    0.1 um sweep, then a bisection on the 0.005 um grid below the first clean pitch. Returns the smallest clean
    pitch of each axis and every run."""
    root = Path(root)
    workers = workers or min(6, runner.jobs())
    table = placement.place(*STUDY)
    unit = array.probe_unit(side, root / "probe")
    width, height = extent(unit)
    least_x, least_y = width + MET3_SPACE, height + MET3_SPACE
    loose_x, loose_y = width + LOOSE, height + LOOSE
    runs = {"pitch_x": [], "pitch_y": []}

    for axis, least, loose in (("pitch_x", least_x, loose_x), ("pitch_y", least_y, loose_y)):
        def point(value):
            return (value, loose_y) if axis == "pitch_x" else (loose_x, value)

        start = -(-least // COARSE) * COARSE
        tried = sweep(table, unit, [point(value) for value in range(start, loose + COARSE, COARSE)], root / "runs",
                      workers)

        # BISECTION ON THE FINE GRID
        high = round(smallest_clean(tried, axis) / layout.UNIT)
        low = high - COARSE
        while high - low > FINE:
            middle = (low + high) // 2 // FINE * FINE
            run = run_one(table, unit, *point(middle), root / "runs")
            tried.append(run)
            if run["errors"] == 0:
                high = middle
            else:
                low = middle
        runs[axis] = sorted(tried, key=lambda run: run[axis])

    pitch_x, pitch_y = smallest_clean(runs["pitch_x"], "pitch_x"), smallest_clean(runs["pitch_y"], "pitch_y")
    both = run_one(table, unit, round(pitch_x / layout.UNIT), round(pitch_y / layout.UNIT), root / "runs")
    if both["errors"] != 0:
        raise PitchError(f"the study array at {pitch_x} x {pitch_y} um has {both['errors']} DRC errors")
    return {"unit_side": side, "pitch_x": pitch_x, "pitch_y": pitch_y, "study": list(STUDY), "both": both,
            "runs": runs, "drc": "Magic drc(full)"}


def check_design(settings, measured, side):
    """Refuses a design pitch under the measured one, or a study made for another unit."""
    if measured.get("unit_side") != side:
        raise PitchError(f"the pitch study was made for a {measured.get('unit_side')} um unit, "
                         f"the sizing chose {side} um")
    for axis in ("pitch_x", "pitch_y"):
        if settings[axis] < measured[axis] - 1e-9:
            raise PitchError(f"array.{axis} = {settings[axis]} um is under the measured pitch of {measured[axis]} um")


def load(path):
    measured = jsonfile.read(path, "pitch study", PitchError)
    for key in ("unit_side", "pitch_x", "pitch_y"):
        value = measured.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PitchError(f"{path}: {key} is missing or not a positive number")
    return measured


def markdown(result, source):
    lines = [
        f"<!-- generated by pecdac pitch from {source}; edit the generator, not this file -->",
        "# Array pitch",
        "",
        f"The pitch of the capacitor array comes from Magic's full-rule DRC of a small array of {result['unit_side']:g} um "
        f"cap_mim_m3_1 units drawn by the array generator itself: {STUDY[1]} x {STUDY[2]} units a half with the dummy "
        "ring, the middle column, the via2 tabs, the tracks with their y-gap shields, the buses, the top-plate stubs "
        "and straps, and the guard ring. Each axis was "
        "swept with the other one loose in 0.1 um steps, and the step below the first clean pitch was then bisected "
        "on the 0.005 um grid. The measured pitch is the least one tried that is clean with every larger pitch tried "
        "on its axis clean too.",
        "",
        table(("Axis", "Measured pitch (um)"), [("x", f"{result['pitch_x']:.3f}"), ("y", f"{result['pitch_y']:.3f}")]),
        "",
        f"The study array at {result['pitch_x']:.3f} x {result['pitch_y']:.3f} um ({result['both']['run']}) has "
        f"{result['both']['errors']} errors. It is the cell {array.PITCH_CELL}, which signoff's drc, lvs and pex "
        "also judge. The design file's pitch may not be under the measured one, and `pecdac array` refuses it.",
    ]
    for axis in ("pitch_x", "pitch_y"):
        rows = [(f"{run['pitch_x']:.3f}", f"{run['pitch_y']:.3f}",
                 "not drawn" if run["errors"] is None else run["errors"],
                 ", ".join(f"{why} ({count})" for why, count in sorted(run["rules"].items())) or "-")
                for run in result["runs"][axis]]
        lines += ["", f"## Runs along {axis[-1]}", "",
                  table(("pitch_x (um)", "pitch_y (um)", "Errors", "Rules (areas listed)"), rows)]
    return "\n".join(lines) + "\n"
