import copy
from pathlib import Path

import pytest

from pecdac import cells, netlist

REPO = Path(__file__).parents[1]
DESIGN_PATH = REPO / "design" / "pecdac8.toml"
DESIGN = cells.load_design(DESIGN_PATH)
LEAST = {"switch_w": 0.42, "switch_l": 0.35, "boost_side": 2.0, "bottom_w": 0.42, "transfer_w": 0.42}


def with_value(key, value):
    design = copy.deepcopy(DESIGN)
    design["bootsw"][key] = value
    return design


# LOAD_DESIGN

def test_load_design_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        cells.load_design(tmp_path / "none.toml")


# BOOTSW

def test_bootsw_default_design():
    cell = cells.bootsw(DESIGN)
    assert cell.name == "pecdac8_bootsw"
    assert cell.ports == ("in", "out", "en", "pd", "vdd", "vss")
    assert len(cell.devices) == 22
    caps = [d for d in cell.devices if d.is_cap]
    assert len(caps) == 1
    assert caps[0].d == "q"
    assert caps[0].w == caps[0].l == DESIGN["bootsw"]["boost_side"]


def test_bootsw_needs_section():
    with pytest.raises(ValueError, match=r"\[bootsw\]"):
        cells.bootsw({"block": "pecdac8"})


@pytest.mark.parametrize("key", sorted(LEAST))
def test_bootsw_least_values(key):
    cells.bootsw(with_value(key, LEAST[key]))
    with pytest.raises(ValueError, match=f"{key} = .* is under"):
        cells.bootsw(with_value(key, round(LEAST[key] - 0.01, 3)))


@pytest.mark.parametrize("value", ["2.0", True, None])
def test_bootsw_rejects_non_number(value):
    with pytest.raises(ValueError, match="must be a finite number"):
        cells.bootsw(with_value("switch_w", value))


def test_bootsw_rejects_missing_key():
    design = copy.deepcopy(DESIGN)
    del design["bootsw"]["transfer_w"]
    with pytest.raises(ValueError, match="transfer_w is missing"):
        cells.bootsw(design)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_bootsw_rejects_nan_and_inf(value):
    with pytest.raises(ValueError):
        cells.bootsw(with_value("switch_w", value))


# SCHEMATIC NETLIST

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    paths = netlist.write_all(DESIGN_PATH, tmp_path_factory.mktemp("netlist"))
    assert [p.name for p in paths] == ["pecdac8_bootsw.spice"]
    return paths[0].read_text().splitlines()


def test_netlist_one_subckt(rendered):
    assert rendered[0].startswith("* pecdac8_bootsw")
    assert [line for line in rendered if line.startswith(".subckt")] == [".subckt pecdac8_bootsw in out en pd vdd vss"]
    assert [line for line in rendered if line.startswith(".ends")] == [".ends pecdac8_bootsw"]
    assert rendered[-1] == ".ends pecdac8_bootsw"


def test_netlist_mim_plates(rendered):
    side = "%g" % DESIGN["bootsw"]["boost_side"]
    assert [line for line in rendered if line.startswith("xcb ")] == [
        f"xcb q p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]


def test_netlist_device_models(rendered):
    devices = [line for line in rendered if line.startswith("x")]
    assert len(devices) == 22
    for line in devices:
        assert sum(word.startswith("sky130_fd_pr__") for word in line.split()) == 1, line
