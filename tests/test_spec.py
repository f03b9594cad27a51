from pathlib import Path

import pytest

from pecdac import spec

LIMITS = Path(__file__).parent / "fixtures" / "pecdac8.limits.toml"


def variant(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "variant.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# LOCKED LIMITS

def test_corners_of_locked_limits():
    corners = spec.read_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
    by_name = {corner.name: corner for corner in corners}
    assert by_name["tt"] == spec.Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    assert by_name["ss_cold"] == spec.Corner("ss_cold", "ss", 1.14, -40.0, "high", "high")
    assert by_name["ff_hot"] == spec.Corner("ff_hot", "ff", 1.26, 125.0, "low", "low")


def test_spec_rows_of_locked_limits():
    rows = {row.name: row for row in spec.read_spec(LIMITS)}
    assert len(rows) == 11
    assert rows["dnl"] == spec.SpecRow("dnl", "linearity.dnl_lsb", None, 0.5, "LSB")
    assert rows["dnl_mc"].samples == 40
    assert rows["msb_settle"].max == 20.0 and rows["msb_settle"].unit == "ns"
    assert rows["pd_leakage"].stretch and rows["pd_leakage"].corners == ("tt",)
    assert not rows["noise"].stretch


# BAD LIMITS

def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="no such"):
        spec.read_corners(tmp_path / "absent.limits.toml")


def test_wrong_kit(tmp_path):
    path = variant(tmp_path, 'kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.read_corners(path)


def test_missing_kit(tmp_path):
    path = variant(tmp_path, 'kit = "sky130"', "")
    with pytest.raises(spec.SpecError, match="kit"):
        spec.read_corners(path)


def test_res_and_cap_apart(tmp_path):
    path = variant(tmp_path, 'res = "high"\ncap = "high"', 'res = "high"\ncap = "low"')
    with pytest.raises(spec.SpecError, match="same level"):
        spec.read_corners(path)


def test_res_without_cap(tmp_path):
    path = variant(tmp_path, 'res = "high"\ncap = "high"', 'res = "high"')
    with pytest.raises(spec.SpecError, match="same level"):
        spec.read_corners(path)


@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "xx"', "unknown process"),
    ('res = "high"\ncap = "high"', 'res = "nominal"\ncap = "nominal"', "not one of"),
    ("vdd = 1.14\n", "", "vdd is missing"),
    ("temp = -40\n", "", "temp is missing"),
    ("vdd = 1.14", 'vdd = "1.14"', "not a number"),
    ("vdd = 1.14", "vdd = true", "not a number"),
    ("vdd = 1.14", "vdd = nan", "not finite"),
    ("vdd = 1.14", "vdd = 0", "not positive"),
    ("temp = -40", 'temp = "cold"', "not a number"),
    ('name = "ss_cold"', 'name = "tt"', "repeats"),
    ("temp = -40", "temp = -40\nvoltage = 1.1", "unknown keys"),
])
def test_bad_corner(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=message):
        spec.read_corners(path)


@pytest.mark.parametrize("old, new, message", [
    ("max = 0.5\nunit = \"LSB\"\nabout", "unit = \"LSB\"\nabout", "neither min nor max"),
    ("max = 20", 'max = "20"', "not a number"),
    ("samples = 40", "samples = 0", "positive whole number"),
    ('corners = ["tt"]', 'corners = ["typical"]', "unknown corners"),
    ("stretch = true", 'stretch = "yes"', "true or false"),
    ('figure = "noise.noise_lsb"', "", "figure is missing"),
    ("max = 20", "max = 20\nmin = 30", "above max"),
])
def test_bad_spec_row(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=message):
        spec.read_spec(path)


def test_garbled_toml(tmp_path):
    path = variant(tmp_path, "vdd = 1.14", "vdd = = 1.14")
    with pytest.raises(spec.SpecError):
        spec.read_corners(path)


def test_no_corners(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(spec.SpecError, match="no \\[\\[corner\\]\\]"):
        spec.read_corners(path)
