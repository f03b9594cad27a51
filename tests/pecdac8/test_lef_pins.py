"""The pins of the LEF abstract that `make build` writes for pecdac8: every pin's DIRECTION is the one of the port
table in doc/pecdac8.md, vdd is USE POWER, vss is USE GROUND and no other pin is a supply."""
import re
from pathlib import Path

import pytest

from pecdac.core import fresh
from pecdac.pecdac8 import block, blocklayout

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "pecdac8.toml"
DOC = ROOT / "doc" / "pecdac8.md"
BUILT = ROOT / "build" / "layout" / f"{block.TOP}.lef"
# The port table's directions as LEF writes them: the supplies are INOUT, the references inputs
DIRECTIONS = {"supply": "INOUT", "reference": "INPUT", "input": "INPUT", "output": "OUTPUT"}
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


class PinError(ValueError):
    pass


# READERS

def table_directions(text):
    """Each port of the first table under '## Ports' with its LEF direction; a bus B[7:0] gives b7 to b0."""
    lines = text.splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise PinError("no '## Ports' section") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3 or rows[0][:2] != ["Port", "Direction"]:
        raise PinError("the port table has no Port and Direction columns")
    found = {}
    for row in rows[2:]:
        if len(row) < 2 or row[1] not in DIRECTIONS:
            raise PinError(f"port row {row} has no known direction")
        for name in (part.strip() for part in row[0].split(",")):
            bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if bus:
                high, low = int(bus[2]), int(bus[3])
                names = [f"{bus[1]}{bit}" for bit in range(high, low - 1, -1)]
            elif re.fullmatch(r"\w+", name):
                names = [name]
            else:
                raise PinError(f"port name {name!r} is not read")
            for one in names:
                found[one.lower()] = DIRECTIONS[row[1]]
    return found


def lef_pins(text, macro):
    """The DIRECTION and USE of each PIN of the macro, None where the pin has none; a PIN without its END, a macro
    that is not there or a pin given twice is refused."""
    lines = [line.split("#", 1)[0].strip() for line in text.splitlines()]
    try:
        start = lines.index(f"MACRO {macro}")
        end = lines.index(f"END {macro}", start)
    except ValueError:
        raise PinError(f"no MACRO {macro} with its END") from None
    pins, pin, depth = {}, None, 0
    for line in lines[start + 1:end]:
        words = line.rstrip(";").split()
        if not words:
            continue
        if pin is None:
            if words[0] == "PIN":
                if len(words) != 2 or words[1] in pins:
                    raise PinError(f"PIN line {line!r} names no new pin")
                pin, depth = words[1], 0
                pins[pin] = {"DIRECTION": None, "USE": None}
            continue
        if words == ["END", pin] and depth == 0:
            pin = None
        elif words[0] == "PORT":
            depth += 1
        elif words == ["END"] and depth:
            depth -= 1
        elif words[0] in ("DIRECTION", "USE") and depth == 0:
            if len(words) != 2 or pins[pin][words[0]] is not None:
                raise PinError(f"pin {pin}: line {line!r} is not one {words[0]}")
            pins[pin][words[0]] = words[1]
        elif words[0] == "END":
            raise PinError(f"pin {pin} ends with {line!r}")
    if pin is not None:
        raise PinError(f"PIN {pin} has no END before END {macro}")
    return pins


def pin_faults(pins, directions):
    """Each way the pins differ from the port table and the supplies' uses, in words; empty when they agree."""
    faults = [f"{name} is in the port table but not a pin" for name in directions if name not in pins]
    faults += [f"pin {name} is not in the port table" for name in pins if name not in directions]
    for name, found in pins.items():
        if name in directions and found["DIRECTION"] != directions[name]:
            faults.append(f"pin {name} has DIRECTION {found['DIRECTION']}, the port table {directions[name]}")
        use = SUPPLIES.get(name)
        if use and found["USE"] != use:
            faults.append(f"pin {name} has USE {found['USE']}, not {use}")
        if not use and found["USE"] in (None, "POWER", "GROUND"):
            faults.append(f"pin {name} has USE {found['USE']}, not a signal's")
    return faults


# THE BUILT LEF

def test_built_lef_pins_follow_the_port_table():
    try:
        fresh.require(BUILT, [DESIGN], "run make build before make test")
    except fresh.StaleInput as error:
        pytest.fail(str(error))
    directions = table_directions(DOC.read_text())
    assert sorted(directions) == sorted(block.top_ports(8))
    assert pin_faults(lef_pins(BUILT.read_text(), block.TOP), directions) == []


# PLANTED CASES

def pin(name, *lines):
    return [f"  PIN {name}", *(f"    {line}" for line in lines),
            "    PORT", "      LAYER met2 ;", "        RECT 0 0 1 1 ;", "    END", f"  END {name}"]


def macro(*pins):
    return "\n".join(["MACRO cell", "  CLASS BLOCK ;", *(line for p in pins for line in p), "END cell", "END LIBRARY"])


GOOD = {"vdd": ["DIRECTION INOUT ;", "USE POWER ;"], "vss": ["DIRECTION INOUT ;", "USE GROUND ;"],
        "vtopp": ["DIRECTION OUTPUT ;", "USE ANALOG ;"], "b0": ["DIRECTION INPUT ;", "USE SIGNAL ;"]}
TABLE = {"vdd": "INOUT", "vss": "INOUT", "vtopp": "OUTPUT", "b0": "INPUT"}


def read_macro(pins):
    return lef_pins(macro(*(pin(name, *lines) for name, lines in pins.items())), "cell")


def test_planted_pins_that_agree_give_no_fault():
    assert pin_faults(read_macro(GOOD), TABLE) == []


def test_planted_pins_without_use_or_direction_fail():
    # The form of the LEF before each port was given a class and a use
    found = read_macro({name: [] for name in GOOD})
    faults = pin_faults(found, TABLE)
    assert "pin vdd has DIRECTION None, the port table INOUT" in faults
    assert "pin vss has USE None, not GROUND" in faults
    assert "pin b0 has USE None, not a signal's" in faults


@pytest.mark.parametrize("first, second", [("vdd", "vss"), ("vss", "vdd")])
def test_planted_swapped_supply_uses_fail(first, second):
    pins = dict(GOOD)
    pins[first], pins[second] = GOOD[second], GOOD[first]
    faults = pin_faults(read_macro(pins), TABLE)
    assert f"pin {first} has USE {SUPPLIES[second]}, not {SUPPLIES[first]}" in faults


@pytest.mark.parametrize("name, lines, fault", [
    ("vtopp", ["DIRECTION INPUT ;", "USE ANALOG ;"], "pin vtopp has DIRECTION INPUT, the port table OUTPUT"),
    ("b0", ["DIRECTION OUTPUT ;", "USE SIGNAL ;"], "pin b0 has DIRECTION OUTPUT, the port table INPUT"),
    ("b0", ["DIRECTION INPUT ;", "USE POWER ;"], "pin b0 has USE POWER, not a signal's"),
])
def test_planted_wrong_direction_or_use_fails(name, lines, fault):
    assert fault in pin_faults(read_macro({**GOOD, name: lines}), TABLE)


def test_a_direction_inside_a_port_is_not_the_pins():
    text = "\n".join(["MACRO cell", "  PIN vdd", "    USE POWER ;", "    PORT", "      DIRECTION INOUT ;",
                      "      LAYER met2 ;", "    END", "  END vdd", "END cell"])
    assert lef_pins(text, "cell") == {"vdd": {"DIRECTION": None, "USE": "POWER"}}


def test_planted_missing_and_extra_pins_fail():
    pins = {name: lines for name, lines in GOOD.items() if name != "b0"}
    pins["b9"] = GOOD["b0"]
    faults = pin_faults(read_macro(pins), TABLE)
    assert "b0 is in the port table but not a pin" in faults
    assert "pin b9 is not in the port table" in faults


@pytest.mark.parametrize("text", [
    "\n".join(["MACRO cell", "  PIN vdd", "    DIRECTION INOUT ;", "END cell"]),
    "\n".join(["MACRO cell", *pin("vdd", "DIRECTION INOUT ;", "DIRECTION INPUT ;"), "END cell"]),
    "\n".join(["MACRO cell", *pin("vdd"), *pin("vdd"), "END cell"]),
    "\n".join(["MACRO cell", "  PIN vdd", "  END vss", "END cell"]),
    "\n".join(["MACRO other", *pin("vdd"), "END other"]),
    "",
])
def test_garbled_lef_is_refused(text):
    with pytest.raises(PinError):
        lef_pins(text, "cell")


@pytest.mark.parametrize("text", [
    "# doc\n\n| Port | Direction |\n|---|---|\n| VDD | supply |\n",
    "## Ports\n\n| Port | Direction |\n|---|---|\n| VDD | power |\n",
    "## Ports\n\n| Port | Direction |\n|---|---|\n| V+ | input |\n",
    "## Ports\n\n| Port | Use |\n|---|---|\n| VDD | supply |\n",
])
def test_garbled_port_table_is_refused(text):
    with pytest.raises(PinError):
        table_directions(text)


def test_port_table_expands_a_bus_from_its_top_bit():
    text = "## Ports\n\n| Port | Direction |\n|---|---|\n| VDD, VSS | supply |\n| B[2:0] | input |\n\n## Next\n"
    assert table_directions(text) == {"vdd": "INOUT", "vss": "INOUT", "b2": "INPUT", "b1": "INPUT", "b0": "INPUT"}


# THE LEF STAGE, WITH MAGIC STOOD IN FOR
# The stand-in writes a LEF at the script's 'lef write' and answers each PORTKIND read-back as a Magic would that
# holds the ports of kinds, the class and use given in the script when kinds is None.

class LefMagic:
    def __init__(self, kinds=None, write=True):
        self.kinds, self.write, self.scripts = kinds, write, []

    def __call__(self, script, folder, stage=None):
        assert stage == "lef"
        self.scripts.append(script)
        given = {}
        for port, key, value in re.findall(r"^port (\w+) (class|use) (\w+)$", script, re.M):
            given.setdefault(port, {})[key] = value
        kinds = self.kinds if self.kinds is not None else {port: (v["class"], v["use"]) for port, v in given.items()}
        lines = []
        for port in re.findall(r'^puts "PORTKIND (\w+) ', script, re.M):
            lines.append(f"PORTKIND {port} {' '.join(kinds[port])}" if port in kinds
                         else f"No port found with name {port}.\nNo port found with name {port}.\nPORTKIND {port}  ")
        if self.write:
            Path(re.search(r"^lef write (\S+) -hide$", script, re.M).group(1)).write_text("MACRO pecdac8\n")
        return "\n".join(lines) + "\n"


def test_lef_stage_sets_every_port_before_the_lef_is_written(monkeypatch, tmp_path):
    magic = LefMagic()
    monkeypatch.setattr(blocklayout.layout, "magic_command", magic)
    pins = block.top_pins(8)
    assert blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", pins).is_file()
    script = magic.scripts[0]
    assert script.index("port vdd use power") < script.index("lef write")
    assert script.index("port b0 class input") < script.index("lef write")
    assert len(re.findall(r"^port \w+ class ", script, re.M)) == len(pins) == 20


def test_top_pins_give_the_supplies_power_and_ground_and_the_outputs_output():
    pins = block.top_pins(8)
    assert pins["vdd"] == ("bidirectional", "power") and pins["vss"] == ("bidirectional", "ground")
    assert pins["vtopp"] == pins["vtopn"] == ("output", "analog")
    assert {pins[name] for name in ("vrefp", "vrefn", "vcm", "vinp", "vinn")} == {("input", "analog")}
    assert {pins[name] for name in ("sample", "reset", "pd", "b7", "b0")} == {("input", "signal")}


@pytest.mark.parametrize("kinds, words", [
    ({**block.top_pins(8), "vss": ("bidirectional", "power")}, "vss"),
    ({**block.top_pins(8), "vdd": ("bidirectional", "ground")}, "vdd"),
    ({**block.top_pins(8), "vtopn": ("input", "analog")}, "vtopn"),
])
def test_lef_stage_fails_on_a_port_that_reads_back_otherwise(monkeypatch, tmp_path, kinds, words):
    monkeypatch.setattr(blocklayout.layout, "magic_command", LefMagic(kinds))
    with pytest.raises(blocklayout.layout.LayoutError, match=f"gave {words} "):
        blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", block.top_pins(8))


def test_lef_stage_fails_on_a_port_that_magic_does_not_find(monkeypatch, tmp_path):
    kinds = {name: kind for name, kind in block.top_pins(8).items() if name != "b3"}
    monkeypatch.setattr(blocklayout.layout, "magic_command", LefMagic(kinds))
    with pytest.raises(blocklayout.layout.LayoutError, match="no class and use in 'PORTKIND b3"):
        blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", block.top_pins(8))


def test_lef_stage_fails_on_a_port_with_no_read_back(monkeypatch, tmp_path):
    def magic(script, folder, stage=None):
        return "".join(line + "\n" for line in LefMagic()(script, folder, stage).splitlines() if " b3 " not in line)
    monkeypatch.setattr(blocklayout.layout, "magic_command", magic)
    with pytest.raises(blocklayout.layout.LayoutError, match="gave b3 of pecdac8 the class and use None"):
        blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", block.top_pins(8))


def test_lef_stage_fails_on_a_garbled_read_back(monkeypatch, tmp_path):
    def magic(script, folder, stage=None):
        return "PORTKIND vdd bidirectional\n"
    monkeypatch.setattr(blocklayout.layout, "magic_command", magic)
    with pytest.raises(blocklayout.layout.LayoutError, match="no class and use"):
        blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", block.top_pins(8))


def test_lef_stage_fails_when_magic_writes_no_lef(monkeypatch, tmp_path):
    (tmp_path / "out.lef").write_text("an older LEF\n")
    monkeypatch.setattr(blocklayout.layout, "magic_command", LefMagic(write=False))
    with pytest.raises(blocklayout.layout.LayoutError, match="wrote no"):
        blocklayout.write_lef(tmp_path, block.TOP, tmp_path / "out.lef", block.top_pins(8))
