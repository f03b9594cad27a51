from pathlib import Path

import pytest

from pecdac.core import render, runner, spec

LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
UNIT = {"width": 2, "length": 2}


# UNIT VALUE PER CAP CORNER

@pytest.mark.parametrize("corner, value", [("ff_hot", 7.52), ("tt", 9.24), ("ss_cold", 11.24)])
def test_unit_capacitor(tmp_path, corner, value):
    figures = runner.run("cap_unit.sp.j2", UNIT, CORNERS[corner], f"cap_{corner}", ["cap_ff"], root=tmp_path,
                         templates=render.FOLDER)
    assert figures["cap_ff"] == pytest.approx(value, rel=0.01)


# MISMATCH SAMPLES

def test_unit_mismatch_seeds(tmp_path):
    def sample(seed, name):
        return runner.run("cap_unit.sp.j2", UNIT, CORNERS["tt"], name, ["cap_ff"], mismatch=True, seed=seed,
                          root=tmp_path, templates=render.FOLDER)["cap_ff"]

    first = sample(1, "cap_seed1")
    again = sample(1, "cap_seed1_again")
    other = sample(2, "cap_seed2")
    assert first == again
    assert first != other
    assert first == pytest.approx(9.24, rel=0.02)
