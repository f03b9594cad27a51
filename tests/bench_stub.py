import shutil
import subprocess
from pathlib import Path

from pecdac.core import render, runner

TESTS = Path(__file__).parent
REPO = TESTS.parent
CASES = TESTS / "cases"
BENCHES = REPO / "benches"

VDD = 1.2
RAMP = 1e-12
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def stub(name, **values):
    return render.environment(CASES.resolve()).get_template(name).render(values)


def levels(start, *changes):
    """PWL points of a level that starts at start and moves to each (time, level) within 1 ps."""
    points = [(0.0, start)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + RAMP, level)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"level changes {changes} are not in time order")
    return " ".join(f"{time:.9g} {level:.9g}" for time, level in points)


def deck(bench, cell):
    title, _, body = Path(bench).read_text().partition("\n")
    return f"{title}\n.param vdd={VDD}\n{cell}\n{body}"


def run(folder, bench, cell, expect):
    # A missing ngspice raises FileNotFoundError, not SimulationError, so that no
    # test that expects a failed run passes without one.
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on PATH")

    # RUN FOLDER
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(bench, cell))

    # SIMULATION
    # With .spiceinit in its working folder ngspice reads no ~/.spiceinit.
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "run.txt").write_text(completed.stdout)
    return runner.check(completed.stdout, completed.returncode, expect, folder)
