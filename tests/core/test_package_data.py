import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).parents[2]

# Run from outside the repository with the installed copy first on the path, so that neither src/ nor the editable
# install can answer the imports.
SCRIPT = """
import sys
from pathlib import Path

import pecdac
from pecdac.core import cells, netlist, render
from pecdac.pecdac8 import TEMPLATES, block

site = Path(sys.argv[1]).resolve()
assert Path(pecdac.__file__).resolve().is_relative_to(site), pecdac.__file__
cell = cells.Cell("probe", ("a", "b"), (cells.Device("m1", "nfet_01v8", 1.0, 0.15, "a", "b", "a", "a"),))
print(netlist.cell_text(cell, "a wheel", "a test").splitlines()[1])
print(render.render(TEMPLATES, "top.spice.j2", top="top", ports=("a",), instances=[], source="a wheel").splitlines()[1])
print(sorted(path.name for path in render.FOLDER.glob("*.j2")) == sorted(path.name for path in
      (Path(sys.argv[2]) / "core" / "templates").glob("*.j2")))
"""


def test_installed_wheel_renders_the_templates_of_each_package(tmp_path):
    wheels, site = tmp_path / "wheels", tmp_path / "site"
    subprocess.run([sys.executable, "-m", "pip", "wheel", "-q", "--no-deps", "--no-build-isolation", "--no-index",
                    "-w", wheels, REPO], check=True, cwd=tmp_path)
    [wheel] = wheels.glob("pecdac-*.whl")
    subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-deps", "--no-index", "--target", site, wheel],
                   check=True, cwd=tmp_path)
    done = subprocess.run([sys.executable, "-c", SCRIPT, site, REPO / "src" / "pecdac"], cwd=tmp_path,
                          capture_output=True, text=True, env={"PYTHONPATH": str(site), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [".subckt probe a b", ".subckt top a", "True"]
