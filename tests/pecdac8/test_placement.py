import copy
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from pecdac.core.design import DesignError
from pecdac.pecdac8 import design as design_file
from pecdac.pecdac8 import placement

REPO = Path(__file__).parents[2]
DESIGN_PATH = REPO / "design" / "pecdac8.toml"
TABLES = tomllib.loads(DESIGN_PATH.read_text())
DESIGN = design_file.load(DESIGN_PATH)
DEFAULT = placement.place(8, 16, 16)
UNITS = {"7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 1}

# 4 x 4 P half worked by hand, top row first, d for the dummy LSB. Bit 1 takes the centre diagonal, bit 0 and
# the dummy LSB the other one. The six outer pairs go 3, 2, 3, 3, 2, 3 by deficit, each bit taking the pair of
# the nearest distance left that brings its sums of x² - y² and 2xy nearest zero.
SMALL_P = (
    "2 3 2 3",
    "3 d 1 3",
    "3 1 0 3",
    "3 2 3 2",
)


def half_rows(result, side):
    """One half as strings of bit labels, top row first."""
    grid = result.grid
    first = 1 if side == "p" else grid.middle + 1
    lines = []
    for row in range(grid.rows, 0, -1):
        lines.append(" ".join(result.sites[(row, column)][2:] for column in range(first, first + grid.half_columns)))
    return tuple(lines)


def offset(result, net):
    """Exact centroid of a net from its half's centre, as (x, y) in site pitches."""
    centre_x, centre_y = result.centre(placement.side_of(net))
    found = result.sites_of(net)
    x = sum(Fraction(column) - Fraction(centre_x) for _, column in found) / len(found)
    y = sum(Fraction(row) - Fraction(centre_y) for row, _ in found) / len(found)
    return x, y


def with_value(section, key, value):
    tables = copy.deepcopy(TABLES)
    if value is None:
        del tables[section][key]
    else:
        tables[section][key] = value
    return tables


# COUNTS

@pytest.mark.parametrize("side", ["p", "n"])
def test_default_unit_counts(side):
    prefix = placement.PREFIXES[side]
    counts = {net[2:]: len(DEFAULT.sites_of(net)) for net in DEFAULT.nets(side)}
    assert counts == UNITS
    assert DEFAULT.nets(side) == tuple(prefix + label for label in UNITS)


def test_default_site_and_dummy_counts():
    assert (DEFAULT.grid.total_rows, DEFAULT.grid.total_columns) == (18, 35)
    assert set(DEFAULT.sites) == {(row, column) for row in range(18) for column in range(35)}
    assert len(DEFAULT.sites_of(placement.VSS)) == 2 * 35 + 2 * 16 + 16 == 118


def test_from_design_reads_array_and_bits():
    result = DESIGN.placement()
    assert (result.bits, result.grid) == (8, placement.Grid(16, 16))
    assert result.sites == DEFAULT.sites


# CENTROIDS

@pytest.mark.parametrize("side", ["p", "n"])
def test_binary_bits_centred_exactly(side):
    for bit in range(7, 0, -1):
        assert offset(DEFAULT, f"{placement.PREFIXES[side]}{bit}") == (0, 0), bit


@pytest.mark.parametrize("side", ["p", "n"])
def test_lsb_and_dummy_within_half_pitch_and_centred_together(side):
    prefix = placement.PREFIXES[side]
    lsb, dummy = offset(DEFAULT, prefix + "0"), offset(DEFAULT, prefix + "d")
    for x, y in (lsb, dummy):
        assert abs(x) <= Fraction(1, 2) and abs(y) <= Fraction(1, 2)
    assert (lsb[0] + dummy[0], lsb[1] + dummy[1]) == (0, 0)


@pytest.mark.parametrize("rows, half_columns", [(4, 8), (8, 4)])
def test_unequal_sides_centred(rows, half_columns):
    result = placement.place(5, rows, half_columns)
    assert (result.grid.total_rows, result.grid.total_columns) == (rows + 2, 2 * half_columns + 3)
    for side in ("p", "n"):
        counts = [len(result.sites_of(net)) for net in result.nets(side)]
        assert counts == [16, 8, 4, 2, 1, 1]
        for net in result.nets(side)[:-2]:
            assert offset(result, net) == (0, 0), net


# SPREAD

@pytest.mark.parametrize("bits, rows, half_columns", [(8, 16, 16), (5, 4, 8), (5, 8, 4)])
def test_bits_share_every_distance(bits, rows, half_columns):
    # Within each distance from the centre, out to the edge, every bit from bit 2 up holds its share of the
    # units to under one unit, so no bit sits in a band of its own.
    result = placement.place(bits, rows, half_columns)
    centre_x, centre_y = result.centre("p")
    shares = {f"bp{bit}": Fraction(2 ** bit, 2 ** bits - 4) for bit in range(bits - 1, 1, -1)}
    distances = {}
    for net in shares:
        for row, column in result.sites_of(net):
            distances.setdefault((column - centre_x) ** 2 + (row - centre_y) ** 2, []).append(net)
    nearer = dict.fromkeys(shares, 0)
    units = 0
    for distance in sorted(distances):
        for net in distances[distance]:
            nearer[net] += 1
        units += len(distances[distance])
        for net, share in shares.items():
            assert abs(nearer[net] - share * units) < 1, (distance, net)


def test_default_spread_even():
    # Mean squared distance of the whole 16 x 16 half is 2 x (16² - 1) / 12 = 42.5 site pitches squared.
    for bit in range(7, 1, -1):
        along, up = DEFAULT.spread(f"bp{bit}")
        assert abs(along + up - 42.5) < 0.05 * 42.5, bit


def test_default_spread_alike_in_x_and_y():
    # Bit 2 is left out: its two pairs come from two distances and cannot balance each other.
    for bit in range(7, 2, -1):
        along, up = DEFAULT.spread(f"bp{bit}")
        assert abs(along - up) < 0.2 * 42.5, bit


# MIRROR AND RING

def test_n_half_mirrors_p_half():
    last = DEFAULT.grid.total_columns - 1
    for row in range(1, 17):
        for column in range(1, 17):
            assert DEFAULT.sites[(row, column)] == "bp" + DEFAULT.sites[(row, last - column)][2:]


def test_ring_and_middle_hold_only_vss():
    grid = DEFAULT.grid
    for (row, column), net in DEFAULT.sites.items():
        assert (net == placement.VSS) == grid.is_dummy(row, column), (row, column)
    assert all(DEFAULT.sites[(row, grid.middle)] == placement.VSS for row in range(18))


# SMALL GRID BY HAND

def test_small_grid_table():
    result = placement.place(4, 4, 4)
    assert half_rows(result, "p") == SMALL_P
    assert half_rows(result, "n") == tuple(" ".join(reversed(line.split())) for line in SMALL_P)


def test_small_grid_spread():
    # Hand sums: bit 3 has x offsets 1.5 at six units and 0.5 at two, y offsets 1.5 at four and 0.5 at four.
    result = placement.place(4, 4, 4)
    assert result.spread("bp3") == (1.75, 1.25)
    assert result.spread("bp2") == (1.25, 2.25)
    assert result.spread("bn1") == (0.25, 0.25)


def test_least_grid():
    result = placement.place(2, 2, 2)
    assert half_rows(result, "p") == ("d 1", "1 0")


def test_determinism():
    first, second = placement.place(8, 16, 16), placement.place(8, 16, 16)
    assert list(first.sites.items()) == list(second.sites.items())


# FAILING REQUESTS

@pytest.mark.parametrize("bits, rows, half_columns, match", [
    (9, 16, 16, "bits = 9 does not fit"),
    (7, 16, 16, "bits = 7 does not fit"),
    (10 ** 6, 16, 16, "bits = 1000000 does not fit"),
    (1, 1, 2, "rows = 1 is odd"),
    (5, 1, 32, "rows = 1 is odd"),
    (5, 32, 1, "half_columns = 1 is odd"),
    (8, 15, 16, "rows = 15 is odd"),
    (0, 16, 16, "bits = 0 is not positive"),
    (8, 0, 16, "rows = 0 is not positive"),
    (8, 16, -16, "half_columns = -16 is not positive"),
    (-8, 16, 16, "bits = -8 is not positive"),
    (8.0, 16, 16, "bits = 8.0 must be a whole"),
    (8, 16.0, 16, "rows = 16.0 must be a whole"),
    (True, 2, 1, "bits = True must be a whole"),
    (8, 16, True, "half_columns = True must be a whole"),
    ("8", 16, 16, "bits = '8' must be a whole"),
    (None, 16, 16, "bits = None must be a whole"),
])
def test_place_rejects(bits, rows, half_columns, match):
    with pytest.raises(placement.PlacementError, match=match):
        placement.place(bits, rows, half_columns)


@pytest.mark.parametrize("section, key, value, error, match", [
    ("array", "rows", None, DesignError, r"array\.rows is missing"),
    ("array", "half_columns", "16", DesignError, r"array\.half_columns must be a whole number"),
    ("array", "rows", 15, DesignError, r"needs 2\^8 units in each half of the array, and array\.rows x "
                                       r"array\.half_columns is 240"),
    ("sizing", "bits", None, DesignError, r"sizing\.bits is missing"),
    ("sizing", "bits", 9, DesignError, r"sizing\.bits = 9 needs 2\^9 units"),
    ("sizing", "bits", 8.0, DesignError, r"sizing\.bits must be a whole number, got 8\.0"),
])
def test_from_design_rejects(section, key, value, error, match):
    with pytest.raises(error, match=match):
        design_file.parse(with_value(section, key, value), DESIGN_PATH).placement()


def test_design_reader_refuses_an_odd_half():
    tables = with_value("array", "rows", 1)
    tables["array"]["half_columns"] = 256
    with pytest.raises(DesignError, match=r"\[array\]: rows = 1 is odd"):
        design_file.parse(tables, DESIGN_PATH)


@pytest.mark.parametrize("section", ["array", "sizing"])
def test_from_design_needs_section(section):
    tables = copy.deepcopy(TABLES)
    del tables[section]
    with pytest.raises(DesignError, match=rf"no \[{section}\] section"):
        design_file.parse(tables, DESIGN_PATH).placement()


@pytest.mark.parametrize("net", ["bp8", "vdd", None])
def test_unknown_net_rejected(net):
    with pytest.raises(placement.PlacementError, match="net"):
        DEFAULT.spread(net)
