import re
from pathlib import Path

import pytest

from pecdac.core import models, spec

LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}


def included(lines):
    return [Path(line.split(None, 1)[1].strip('"')) for line in lines if line.startswith(".include")]


def names(lines):
    return [path.name for path in included(lines)]


def fake_kit(tmp_path, section, files):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    for name in files:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* empty\n")
    (combined / "sky130.lib.spice").write_text(section)
    return tmp_path


# KIT LIBRARY

def test_typical_section():
    lines = models.model_lines(CORNERS["tt"])
    assert ".param MC_MM_SWITCH=0" in lines
    assert "parameters_fet_tt.spice" in names(lines)
    assert "parameters_res_nom.spice" in names(lines)
    assert "parameters_cap_nom.spice" in names(lines)
    assert "res_typical__cap_typical.spice" in names(lines)
    assert all(path.is_absolute() and path.is_file() for path in included(lines))


@pytest.mark.parametrize("corner, level, rescap", [("ss_cold", "high", "res_high__cap_high"),
                                                   ("ff_hot", "low", "res_low__cap_low")])
def test_rescap_replaced(corner, level, rescap):
    found = names(models.model_lines(CORNERS[corner]))
    assert f"parameters_fet_{CORNERS[corner].process}.spice" in found
    assert f"parameters_res_{level}.spice" in found
    assert f"parameters_cap_{level}.spice" in found
    assert f"{rescap}.spice" in found
    assert f"{rescap}__lin.spice" in found
    assert not [name for name in found if "_nom" in name or "typical" in name]


def test_mismatch_section():
    lines = models.model_lines(CORNERS["ss_hot"], mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert "parameters_cap_high.spice" in names(lines)


# FAILURES

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="PDK_ROOT"):
        models.model_lines(CORNERS["tt"])


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.library_path()


def test_relative_pdk_root_named_in_full(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kit")
    assert models.kit_root() == tmp_path / "kit"
    with pytest.raises(models.ModelError, match=re.escape(str(tmp_path / "kit" / models.LIBRARY))):
        models.library_path()


def test_missing_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="no such model library"):
        models.model_lines(CORNERS["tt"])


def test_unknown_section():
    corner = spec.Corner("odd", "zz", 1.2, 27.0)
    with pytest.raises(models.ModelError, match="no section zz"):
        models.model_lines(corner)


def test_missing_replacement(monkeypatch, tmp_path):
    section = (".lib ss\n"
               ".include continuous/parameters_res_nom.spice\n"
               ".include continuous/parameters_cap_nom.spice\n"
               ".include rescap/res_typical__cap_typical.spice\n"
               ".include rescap/res_typical__cap_typical__lin.spice\n"
               ".endl ss\n")
    files = ["continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "continuous/parameters_res_high.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice"]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, section, files)))
    with pytest.raises(models.ModelError, match="parameters_cap_high.spice"):
        models.model_lines(CORNERS["ss_cold"])


def test_section_without_rescap_include(monkeypatch, tmp_path):
    section = (".lib ss\n"
               ".include continuous/parameters_res_nom.spice\n"
               ".include continuous/parameters_cap_nom.spice\n"
               ".endl ss\n")
    files = ["continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice"]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, section, files)))
    with pytest.raises(models.ModelError, match="rescap include"):
        models.model_lines(CORNERS["ss_cold"])


def test_nested_library_call(monkeypatch, tmp_path):
    section = (".lib tt\n"
               ".param corner_factor=1\n"
               ".lib inner.lib.spice rescap_typical\n"
               ".endl tt\n")
    inner = (".lib rescap_typical\n"
             ".include continuous/parameters_res_nom.spice\n"
             ".include continuous/parameters_cap_nom.spice\n"
             ".include rescap/res_typical__cap_typical.spice\n"
             ".include rescap/res_typical__cap_typical__lin.spice\n"
             ".endl rescap_typical\n")
    files = ["continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    root = fake_kit(tmp_path, section, files)
    (root / "sky130A" / "libs.tech" / "combined" / "inner.lib.spice").write_text(inner)
    monkeypatch.setenv("PDK_ROOT", str(root))
    lines = models.model_lines(CORNERS["tt"])
    assert lines[0] == ".param corner_factor=1"
    assert names(lines) == ["parameters_res_nom.spice", "parameters_cap_nom.spice",
                            "res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"]


def test_missing_include(monkeypatch, tmp_path):
    section = ".lib tt\n.include continuous/absent.spice\n.endl tt\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, section, [])))
    with pytest.raises(models.ModelError, match="does not exist"):
        models.model_lines(CORNERS["tt"])
