import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pecdac.core import runner, spec

REPO = Path(__file__).parents[2]
CASES = Path(__file__).parents[1] / "cases"
LIMITS = Path(__file__).parents[1] / "fixtures" / "pecdac8.limits.toml"
CORNERS = {corner.name: corner for corner in spec.read_corners(LIMITS)}
TT = CORNERS["tt"]


def run_case(tmp_path, case, expect, **options):
    params = options.pop("params", {})
    return runner.run(CASES / case, params, options.pop("corner", TT), case.split(".")[0], expect,
                      root=tmp_path, **options)


# GOOD DECK

def test_good_deck(tmp_path):
    figures = run_case(tmp_path, "divider.sp.j2", ["vmid", "vpeak", "ratio"], params={"resistance": "1k"})
    assert figures["vmid"] == pytest.approx(0.6, rel=1e-3)
    assert figures["vpeak"] == pytest.approx(0.6, rel=1e-3)
    assert figures["ratio"] == pytest.approx(0.5, rel=1e-3)

    folder = tmp_path / "runs" / "divider"
    assert (folder / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set ngbehavior=hsa",
                                                                "set ng_nomodcheck"]
    assert "vmid" in (folder / "run.txt").read_text()
    result = json.loads((folder / "result.json").read_text())
    assert result["corner"] == "tt"
    assert result["deck"] == str((folder / "deck.sp").resolve())
    assert result["figures"]["ratio"] == figures["ratio"]


def test_corner_values_reach_deck(tmp_path):
    figures = run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"}, corner=CORNERS["ff_hot"])
    assert figures["vmid"] == pytest.approx(0.63, rel=1e-3)
    deck = (tmp_path / "runs" / "divider" / "deck.sp").read_text()
    assert ".temp 125.0" in deck
    assert "parameters_cap_low.spice" in deck


def test_corner_params_reach_deck(tmp_path):
    import dataclasses
    corner = dataclasses.replace(TT, params=(("vddio", 3.0), ("cextra", "4p")))
    run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"}, corner=corner)
    deck = (tmp_path / "runs" / "divider" / "deck.sp").read_text().splitlines()
    assert ".param vddio=3.0" in deck and ".param cextra=4p" in deck


def test_run_folder_emptied(tmp_path):
    stale = tmp_path / "runs" / "divider" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")
    run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"})
    assert not stale.exists()


def test_run_folder_spiceinit_read_not_users(tmp_path, monkeypatch):
    """ngspice reads ./.spiceinit and, only when there is none, $HOME/.spiceinit.

    The run folder's own start-up file is what keeps a user's out, so this
    fails if runner.run stops writing it, whatever HOME is.
    """
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=7\necho home_read = 1\n")
    monkeypatch.setenv("HOME", str(home))
    figures = run_case(tmp_path, "spiceinit.sp.j2", ["threads"])
    assert figures["threads"] == 1
    assert "home_read" not in figures


def test_seed_written(tmp_path):
    run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"}, seed=17)
    lines = (tmp_path / "runs" / "divider" / "deck.sp").read_text().splitlines()
    assert lines[1] == ".option seed=17"


def test_build_root_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PECDAC_BUILD", str(tmp_path / "elsewhere"))
    runner.run(CASES / "divider.sp.j2", {"resistance": "1k"}, TT, "divider", ["vmid"])
    assert (tmp_path / "elsewhere" / "runs" / "divider" / "result.json").is_file()


# BAD DECKS

def test_error_deck(tmp_path):
    with pytest.raises(runner.SimulationError, match="no_such_cell"):
        run_case(tmp_path, "broken.sp.j2", [])
    assert not (tmp_path / "runs" / "broken" / "result.json").exists()
    assert (tmp_path / "runs" / "broken" / "run.txt").read_text()


def test_silent_deck(tmp_path):
    with pytest.raises(runner.SimulationError, match="no name = value"):
        run_case(tmp_path, "silent.sp.j2", [])


def test_failed_measure(tmp_path):
    with pytest.raises(runner.SimulationError, match="tcross"):
        run_case(tmp_path, "failed_measure.sp.j2", ["vfinal"])


def test_missing_expected_name(tmp_path):
    with pytest.raises(runner.SimulationError, match="figure vout is missing"):
        run_case(tmp_path, "divider.sp.j2", ["vmid", "vout"], params={"resistance": "1k"})


def test_nan_figure(tmp_path):
    with pytest.raises(runner.SimulationError, match="figure gain is nan"):
        run_case(tmp_path, "nan_figure.sp.j2", ["offset", "gain"])


def test_timeout(tmp_path):
    with pytest.raises(runner.SimulationError, match="did not finish"):
        run_case(tmp_path, "slow.sp.j2", [], timeout=1)


def test_undefined_template_value(tmp_path):
    with pytest.raises(Exception, match="resistance"):
        run_case(tmp_path, "divider.sp.j2", ["vmid"])


@pytest.mark.parametrize("name", ["", "..", "../escape", "runs/inner", ".hidden"])
def test_bad_run_name(tmp_path, name):
    with pytest.raises(ValueError):
        runner.run(CASES / "divider.sp.j2", {"resistance": "1k"}, TT, name, ["vmid"], root=tmp_path)


def test_reserved_parameter(tmp_path):
    with pytest.raises(ValueError, match="vdd"):
        run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k", "vdd": 1.8})


def test_mismatch_needs_seed(tmp_path):
    with pytest.raises(ValueError, match="seed"):
        run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"}, mismatch=True)


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.SimulationError, match="ngspice is not on PATH"):
        run_case(tmp_path, "divider.sp.j2", ["vmid"], params={"resistance": "1k"})


# WORKERS

def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def test_jobs_without_variable(monkeypatch):
    monkeypatch.delenv("PECDAC_JOBS", raising=False)
    assert runner.jobs() == cores()


def test_jobs_follow_affinity_not_machine(monkeypatch):
    monkeypatch.delenv("PECDAC_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert runner.jobs() == 3


def test_jobs_without_affinity(monkeypatch):
    monkeypatch.delenv("PECDAC_JOBS", raising=False)
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 6)
    assert runner.jobs() == 6
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert runner.jobs() == 1


@pytest.mark.parametrize("value, expected", [("2", 2), ("1", 1), ("64", 3), ("3", 3)])
def test_jobs_lowered_never_raised(monkeypatch, value, expected):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2}, raising=False)
    monkeypatch.setenv("PECDAC_JOBS", value)
    assert runner.jobs() == expected


@pytest.mark.parametrize("value", ["0", "-1", "two", "", " ", "1.5", "2 ", "+2"])
def test_jobs_bad_variable(monkeypatch, value):
    monkeypatch.setenv("PECDAC_JOBS", value)
    with pytest.raises(ValueError, match="PECDAC_JOBS"):
        runner.jobs()


# MISSING TOOL OR KIT STOPS THE TEST SESSION

def session(tmp_path, drop=(), **environment):
    """pytest on one quick test file, in a subprocess with the environment changed; its status and output."""
    env = {key: value for key, value in dict(os.environ, **environment).items() if key not in drop}
    env.pop("PYTEST_ADDOPTS", None)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "base"), "tests/test_relations.py"],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == pytest.ExitCode.TESTS_FAILED, output
    assert " passed" not in output and " failed" not in output, output
    return output


def test_session_stops_without_ngspice(tmp_path):
    path = os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep) if p and not shutil.which("ngspice", path=p))
    assert shutil.which("ngspice", path=path) is None
    output = session(tmp_path, PATH=path)
    assert output.count("ngspice is not on PATH") == 1, output


def test_session_stops_without_kit(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    output = session(tmp_path, PDK_ROOT=str(empty))
    library = empty / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert output.count(f"{library}: no such model library") == 1, output


def test_session_stops_without_pdk_root(tmp_path):
    output = session(tmp_path, drop=("PDK_ROOT",))
    assert output.count("PDK_ROOT is not set") == 1, output


# OUTPUT PARSER

def test_parser_reads_names_and_numbers():
    text = ("ron                 =  1.230000e+03 at=  4.000000e-09\n"
            "Tcross = -2.5E-9 targ= 3e-9 trig= 1e-9\n"
            "count = 12\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 1\n")
    assert runner.check(text, 0, ["RON", "tcross"]) == {"ron": 1230.0, "tcross": -2.5e-9, "count": 12.0}


@pytest.mark.parametrize("line", ["Error: unknown subckt", "fatal: out of memory", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "Unable to open file", "foo: no such command available",
                                  "could not find a valid modelname", " meas tran x when v(a)=5 failed!",
                                  "Error: measure  x  find(AT) : out of interval"])
def test_parser_error_lines(line):
    with pytest.raises(runner.SimulationError):
        runner.check(f"value = 1\n{line}\n", 0, ["value"])


def test_parser_exit_status():
    with pytest.raises(runner.SimulationError, match="exit status 1"):
        runner.check("value = 1\n", 1, ["value"])
