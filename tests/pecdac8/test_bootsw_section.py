import copy
import tomllib
from pathlib import Path

import pytest

from pecdac.core import netlist
from pecdac.pecdac8 import design

REPO = Path(__file__).parents[2]
DESIGN_PATH = REPO / "design" / "pecdac8.toml"
TABLES = tomllib.loads(DESIGN_PATH.read_text())
DESIGN = design.load(DESIGN_PATH)
LEAST = {"switch_w": 0.42, "switch_l": 0.35, "boost_side": 2.0, "bottom_w": 0.42, "transfer_w": 0.42}


def with_value(key, value):
    tables = copy.deepcopy(TABLES)
    tables["bootsw"][key] = value
    return tables


def bootsw(tables):
    return design.parse(tables, DESIGN_PATH).cell()


# DESIGN FILE

def test_load_design_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        design.load(tmp_path / "none.toml")


# BOOTSW

def test_bootsw_default_design():
    cell = DESIGN.cell()
    assert cell.name == "pecdac8_bootsw"
    assert cell.ports == ("in", "out", "en", "pd", "vdd", "vss")
    assert len(cell.devices) == 22
    caps = [d for d in cell.devices if d.is_cap]
    assert len(caps) == 1
    assert caps[0].d == "q"
    assert caps[0].w == caps[0].l == TABLES["bootsw"]["boost_side"]


def test_bootsw_needs_section():
    with pytest.raises(ValueError, match=r"\[bootsw\]"):
        bootsw({"block": "pecdac8"})


@pytest.mark.parametrize("key", sorted(LEAST))
def test_bootsw_least_values(key):
    bootsw(with_value(key, LEAST[key]))
    with pytest.raises(ValueError, match=f"{key} = .* is under"):
        bootsw(with_value(key, round(LEAST[key] - 0.01, 3)))


@pytest.mark.parametrize("value", ["2.0", True, None])
def test_bootsw_rejects_non_number(value):
    with pytest.raises(ValueError, match="must be a finite number"):
        bootsw(with_value("switch_w", value))


def test_bootsw_rejects_missing_key():
    tables = copy.deepcopy(TABLES)
    del tables["bootsw"]["transfer_w"]
    with pytest.raises(ValueError, match="transfer_w is missing"):
        bootsw(tables)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_bootsw_rejects_nan_and_inf(value):
    with pytest.raises(ValueError):
        bootsw(with_value("switch_w", value))


# SCHEMATIC NETLIST

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    paths = [netlist.write_cell(design.load(DESIGN_PATH).cell(), tmp_path_factory.mktemp("netlist"),
                                DESIGN_PATH.as_posix())]
    assert [p.name for p in paths] == ["pecdac8_bootsw.spice"]
    return paths[0].read_text().splitlines()


def test_netlist_one_subckt(rendered):
    assert rendered[0].startswith("* pecdac8_bootsw")
    assert [line for line in rendered if line.startswith(".subckt")] == [".subckt pecdac8_bootsw in out en pd vdd vss"]
    assert [line for line in rendered if line.startswith(".ends")] == [".ends pecdac8_bootsw"]
    assert rendered[-1] == ".ends pecdac8_bootsw"


def test_netlist_mim_plates(rendered):
    side = "%g" % TABLES["bootsw"]["boost_side"]
    assert [line for line in rendered if line.startswith("xcb ")] == [
        f"xcb q p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]


def test_netlist_device_models(rendered):
    devices = [line for line in rendered if line.startswith("x")]
    assert len(devices) == 22
    for line in devices:
        assert sum(word.startswith("sky130_fd_pr__") for word in line.split()) == 1, line
