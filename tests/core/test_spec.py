import re
from pathlib import Path

import pytest

from pecdac.core import spec

LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
SIGNOFF_KEYS = Path(__file__).parents[1] / "cases" / "signoff_keys.limits.toml"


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


def test_no_spec_row_reader():
    assert not hasattr(spec, "read_spec")
    assert not hasattr(spec, "SpecRow")
    assert not hasattr(spec, "SPEC_KEYS")


# KEYS THAT SIGNOFF ACCEPTS

def test_signoff_keys_read():
    """Rows with at and statistic, corners with params, hbt and lib: valid for signoff validate."""
    corners = {corner.name: corner for corner in spec.read_corners(SIGNOFF_KEYS)}
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    assert corners["tt"] == spec.Corner("tt", "tt", 1.2, 27.0, "typ", "typ", (("vbias", "0.6"), ("vddio", 3.0)))
    assert corners["ss_hot"].params == (("vddio", 2.97),)
    assert corners["ff_cold"] == spec.Corner("ff_cold", "ff", 1.26, -40.0, "low", "low")


def test_corner_keys_are_signoffs():
    assert spec.CORNER_KEYS == {"name", "process", "vdd", "temp", "res", "cap", "hbt", "lib", "params"}


def test_spec_rows_not_judged(tmp_path):
    path = variant(tmp_path, 'figure = "noise.noise_lsb"', 'figure = "noise.noise_lsb"\nnot_a_key = {x = 1}')
    assert len(spec.read_corners(path)) == 5


@pytest.mark.parametrize("old, new, message", [
    ("hbt = \"typ\"\n", "hbt = \"typ\"\nvoltage = 1.1\n", "unknown keys voltage"),
    ("params = {vddio = 2.97}", "params = 2.97", "params 2.97 is not a table"),
    ("params = {vddio = 2.97}", "params = {vddio = [2.97]}", "params.vddio .* is not a number or a string"),
])
def test_bad_corner_with_signoff_keys(tmp_path, old, new, message):
    text = SIGNOFF_KEYS.read_text()
    assert old in text
    path = tmp_path / "variant.limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spec.SpecError, match=message):
        spec.read_corners(path)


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


def test_garbled_toml(tmp_path):
    path = variant(tmp_path, "vdd = 1.14", "vdd = = 1.14")
    with pytest.raises(spec.SpecError, match=re.escape(f"{path}: ") + ".*line 17"):
        spec.read_corners(path)


def test_no_corners(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(spec.SpecError, match="no \\[\\[corner\\]\\]"):
        spec.read_corners(path)
