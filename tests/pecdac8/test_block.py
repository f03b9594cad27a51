import dataclasses
import json
from pathlib import Path

import klayout.db as db
import pytest

import case_gds
from pecdac.core import fresh, layout, netlist
from pecdac.core.kit import PREFIX
from pecdac.pecdac8 import array, block, blocklayout, sizing
from pecdac.pecdac8 import design as design_file

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "pecdac8.toml"
DRAWN = ROOT / "build" / "layout"
BITS = 8
CODES = [f"b{bit}" for bit in range(BITS - 1, -1, -1)]
# The ports of pecdac8 in the order of its port table, B from the top bit down
PORTS = "vdd vss vrefp vrefn vcm vinp vinn vtopp vtopn sample reset pd b7 b6 b5 b4 b3 b2 b1 b0".split()
HIGH, LOW = ("vdd", "vrefp"), ("vss", "vrefn")


# A SIZING OF EIGHT BITS
# Every bit's inverter has widths of its own, so that a device taken from the wrong bit shows.

@pytest.fixture(scope="module")
def sized():
    design = design_file.load(DESIGN)
    values = design.sizing
    inverters = [{"bit": bit, "p": {"w": round(0.5 + 2 * bit, 2)}, "n": {"w": round(0.42 + 0.3 * bit, 2)}}
                 for bit in range(BITS - 1, -1, -1)]
    return {"settings": {"bits": BITS}, "inverters": inverters, "inverter_l": 0.15,
            "drivers": sizing.driver_widths(inverters, values),
            "gating": sizing.gating_widths(design.cell(), values)}


def written(folder, table, name="sizing.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(table))
    return path


@pytest.fixture
def sizing_table(tmp_path, sized):
    return block.read_sizing(written(tmp_path, sized))


# READING THE SIZING

def test_sizing_is_read_by_bit(sizing_table):
    assert sizing_table["bits"] == BITS
    assert sorted(sizing_table["inverters"]) == sorted(sizing_table["drivers"]) == list(range(BITS))
    assert sizing_table["inverters"][7]["p"]["w"] == 14.5


def test_missing_sizing_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(FileNotFoundError) as error:
        block.read_sizing(path)
    assert str(error.value) == f"sizing {path} is missing; run pecdac size"


@pytest.mark.parametrize("text, message", [('{"inverters": [', "Expecting"), ("", "Expecting"),
                                           ("[1, 2]", "does not hold a table"),
                                           ('{"inverters": []}', "is not as pecdac size writes it")],
                         ids=["cut", "empty", "list", "no drivers"])
def test_garbled_sizing_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message) as error:
        block.read_sizing(path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("part", ["inverters", "drivers"])
def test_sizing_lacking_a_bit_fails(tmp_path, sized, part):
    table = json.loads(json.dumps(sized))
    table[part] = [row for row in table[part] if row["bit"] != 3]
    path = written(tmp_path, table)
    with pytest.raises(block.BlockError) as error:
        block.read_sizing(path)
    assert str(error.value) == f"{path} does not size every one of 8 bits"


def test_sizing_with_a_bit_twice_fails(tmp_path, sized):
    table = json.loads(json.dumps(sized))
    table["inverters"][3]["bit"] = 7
    with pytest.raises(block.BlockError, match="does not size every one of 8 bits"):
        block.read_sizing(written(tmp_path, table))


@pytest.mark.parametrize("width", [0, -1.0, "1.5", True, None])
def test_sizing_with_a_driver_width_not_positive_fails(tmp_path, sized, width):
    table = json.loads(json.dumps(sized))
    table["drivers"][0]["n_side"][1]["p"] = width
    with pytest.raises(block.BlockError, match="no positive width for bit 7 driver n_side 1"):
        block.read_sizing(written(tmp_path, table))


def test_sizing_with_a_driver_row_short_of_a_stage_fails(tmp_path, sized):
    table = json.loads(json.dumps(sized))
    del table["drivers"][2]["n_side"][0]
    with pytest.raises(block.BlockError, match="a driver row of bit 5 lacks a stage"):
        block.read_sizing(written(tmp_path, table))


@pytest.mark.parametrize("length", [0, -0.15, "0.15", True, None])
def test_sizing_with_no_positive_inverter_length_fails(tmp_path, sized, length):
    table = json.loads(json.dumps(sized))
    table["inverter_l"] = length
    with pytest.raises(block.BlockError, match="inverter_l = .* is no positive length"):
        block.read_sizing(written(tmp_path, table))


def test_every_device_takes_the_characterised_length(tmp_path, sized):
    table = json.loads(json.dumps(sized))
    table["inverter_l"] = 0.18
    read = block.read_sizing(written(tmp_path, table))
    devices = block.ctrl(read).devices + block.drive(read).devices
    assert {device.l for device in devices} == {0.18}


def test_sizing_lacking_a_gating_stage_fails(tmp_path, sized):
    table = json.loads(json.dumps(sized))
    del table["gating"]["nand"]
    with pytest.raises(block.BlockError):
        block.ctrl(block.read_sizing(written(tmp_path, table)))


# THE GENERATED NETLIST, READ BACK

@dataclasses.dataclass(frozen=True)
class Fet:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str


def read_netlist(path):
    """{subckt: (ports, fets, instances)} of a generated netlist, instances as (name, nets, subckt)."""
    found, current = {}, None
    for number, words in netlist.statements(path, AssertionError):
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [], [])
        elif words[0] == ".ends":
            assert current is not None and words[1:] in ([], [current]), f"line {number}: {words}"
            current = None
        else:
            assert current is not None and words[0].startswith("x"), f"line {number}: {words}"
            model = next((word for word in words if word.startswith(PREFIX)), None)
            if model is None:
                found[current][2].append((words[0], words[1:-1], words[-1]))
            else:
                kind = "p" if model.startswith(PREFIX + "pfet") else "n"
                found[current][1].append(Fet(words[0], kind, *words[1:5]))
    assert current is None, f"{path}: .subckt {current} is not closed"
    return found


def inverters(fets):
    """Every fet paired into an inverter by its gate and drain: {(input, output): (pfet, nfet)}."""
    pairs = {}
    for fet in fets:
        pairs.setdefault((fet.g, fet.d), []).append(fet)
    found = {}
    for key, members in pairs.items():
        kinds = sorted(fet.kind for fet in members)
        assert kinds == ["n", "p"], f"{key}: {[fet.name for fet in members]} is no inverter"
        found[key] = tuple(sorted(members, key=lambda fet: fet.kind, reverse=True))
    return found


def decode(fets, ports):
    """For each code port, the inversions from it to every port that it reaches through the inverters."""
    stages = inverters(fets)
    reached = {}
    for code in CODES:
        found, frontier = {}, [(code, 0)]
        while frontier:
            net, count = frontier.pop()
            assert count <= len(stages), f"{code} runs round a loop of inverters"
            for source, output in stages:
                if source == net:
                    if output in ports:
                        found.setdefault(output, set()).add(count + 1)
                    else:
                        frontier.append((output, count + 1))
        reached[code] = found
    return reached


def check_decode(path):
    """From b<k>, bp<k> after an even count of inversions and bn<k> after an odd one, and no other port."""
    ports, fets, _ = read_netlist(path)[block.DRIVE]
    reached = decode(fets, set(ports))
    for bit in range(BITS):
        found = {net: {count % 2 for count in counts} for net, counts in reached[f"b{bit}"].items()}
        assert found == {f"bp{bit}": {0}, f"bn{bit}": {1}}, f"b{bit} reaches {reached[f'b{bit}']}"


def check_rails(path):
    """Bottom-plate inverters between VREFP and VREFN, every other stage between VDD and VSS, bodies on VDD and
    VSS."""
    _, fets, _ = read_netlist(path)[block.DRIVE]
    plates = {f"{side}{bit}" for side in ("bp", "bn") for bit in range(BITS)}
    stages = inverters(fets)
    assert {output for _, output in stages} >= plates
    for (_, output), (pfet, nfet) in stages.items():
        expected = ("vrefp", "vrefn") if output in plates else ("vdd", "vss")
        assert (pfet.s, nfet.s) == expected, f"{pfet.name} and {nfet.name} on {pfet.s} and {nfet.s}"
        assert (pfet.b, nfet.b) == ("vdd", "vss"), f"{pfet.name} and {nfet.name} bodies on {pfet.b} and {nfet.b}"


# SWITCH-LEVEL READING
# A net is high when on pfets join it to a high rail and no on nfets to a low one, and low the other way round.

def evaluate(fets, levels):
    levels = dict(levels)

    def on(fet):
        gate = levels.get(fet.g)
        return gate is not None and gate == (1 if fet.kind == "n" else 0)

    def joined(net, kind, rails):
        seen, frontier = {net}, [net]
        while frontier:
            here = frontier.pop()
            for fet in fets:
                if fet.kind != kind or not on(fet) or here not in (fet.d, fet.s):
                    continue
                other = fet.s if here == fet.d else fet.d
                if other in rails:
                    return True
                if other not in seen:
                    seen.add(other)
                    frontier.append(other)
        return False

    nets = {fet.d for fet in fets} - set(levels)
    for _ in range(len(nets) + 1):
        found = {}
        for net in nets:
            up, down = joined(net, "p", HIGH), joined(net, "n", LOW)
            assert not (up and down), f"{net} is driven both ways at {levels}"
            if up or down:
                found[net] = int(up)
        if all(levels.get(net) == value for net, value in found.items()):
            return levels
        levels.update(found)
    raise AssertionError(f"the levels of {sorted(nets)} do not settle")


@pytest.fixture
def generated(tmp_path, sizing_table):
    return block.write_netlist(sizing_table, tmp_path / "netlist", "sizing.json")


def planted(tmp_path, sizing_table, edit):
    """The netlist of a copy of the drive cell's table with edit applied to each device."""
    cell = block.drive(sizing_table)
    cell = dataclasses.replace(cell, devices=tuple(edit(device) for device in cell.devices))
    path = tmp_path / "planted.spice"
    path.write_text(netlist.cell_text(cell, "planted", "a test"))
    return path


def test_each_plate_follows_its_code(generated):
    check_decode(generated)


def test_each_stage_on_its_rails(generated):
    check_rails(generated)


def outputs_swapped(device):
    """Bits 6 and 5 of the P side exchange their bottom-plate inverters' outputs."""
    swap = {"bp6": "bp5", "bp5": "bp6"}
    return dataclasses.replace(device, d=swap.get(device.d, device.d)) if device.name.startswith("mbp") else device


def complement_skipped(device):
    """The N side's driver of bit 2 takes B itself, so bn2 follows B."""
    return dataclasses.replace(device, g="b2") if device.name.startswith("mdn2") else device


def plate_on_vss(device):
    """Bit 4's P-side nfet pulls its plate to VSS instead of VREFN."""
    return dataclasses.replace(device, s="vss") if device.name == "mbp4n" else device


def driver_on_vrefp(device):
    """The P side's driver of bit 0 runs from VREFP."""
    return dataclasses.replace(device, s="vrefp") if device.name == "mdp0p" else device


@pytest.mark.parametrize("edit", [outputs_swapped, complement_skipped], ids=["outputs swapped", "no complement"])
def test_planted_decode_fault_fails(tmp_path, sizing_table, edit):
    path = planted(tmp_path, sizing_table, edit)
    with pytest.raises(AssertionError, match="reaches"):
        check_decode(path)


@pytest.mark.parametrize("edit", [plate_on_vss, driver_on_vrefp], ids=["plate on vss", "driver on vrefp"])
def test_planted_rail_fault_fails(tmp_path, sizing_table, edit):
    path = planted(tmp_path, sizing_table, edit)
    check_decode(path)
    with pytest.raises(AssertionError, match=" on "):
        check_rails(path)


def test_drive_cell_widths_from_the_sizing(generated, sized):
    _, fets, _ = read_netlist(generated)[block.DRIVE]
    text = generated.read_text()
    for row in sized["inverters"]:
        bit = row["bit"]
        assert f"xmbp{bit}p bp{bit} gp{bit} vrefp vdd sky130_fd_pr__pfet_01v8 w={row['p']['w']:g} l=0.15" in text
        assert f"xmbn{bit}n bn{bit} gn{bit} vrefn vss sky130_fd_pr__nfet_01v8 w={row['n']['w']:g} l=0.15" in text
    assert len(fets) == BITS * 10


@pytest.mark.parametrize("code", [0x00, 0xFF, 0x80, 0x55, 0xAA])
def test_plates_at_each_code(generated, code):
    _, fets, _ = read_netlist(generated)[block.DRIVE]
    levels = {"vdd": 1, "vss": 0, "vrefp": 1, "vrefn": 0, **{f"b{bit}": code >> bit & 1 for bit in range(BITS)}}
    found = evaluate(fets, levels)
    assert [found[f"bp{bit}"] for bit in range(BITS)] == [code >> bit & 1 for bit in range(BITS)]
    assert [found[f"bn{bit}"] for bit in range(BITS)] == [1 - (code >> bit & 1) for bit in range(BITS)]


@pytest.fixture(scope="module")
def built():
    path = ROOT / "build" / "netlist" / f"{block.TOP}.spice"
    try:
        fresh.require(path, [DESIGN], "run make build before make test")
    except fresh.StaleInput as error:
        pytest.fail(str(error))
    return path


def test_built_netlist_decodes(built):
    check_decode(built)
    check_rails(built)
    check_gating(read_netlist(built)[block.CTRL][1])
    assert read_netlist(built)[block.TOP][0] == PORTS


# THE TOP CELL

def test_top_ports_in_port_table_order(generated):
    ports, _, _ = read_netlist(generated)[block.TOP]
    assert ports == PORTS


def instances_of(path):
    found = read_netlist(path)
    ports = {array.CELL: list(array.ports(BITS)), block.BOOTSW: list(design_file.load(DESIGN).cell().ports),
             block.CTRL: found[block.CTRL][0], block.DRIVE: found[block.DRIVE][0]}
    instances = {}
    for name, nets, cell in found[block.TOP][2]:
        assert len(nets) == len(ports[cell]), f"{name} has {len(nets)} nets for the {len(ports[cell])} ports of {cell}"
        instances[name] = (cell, dict(zip(ports[cell], nets)))
    return instances


def test_dummy_plates_on_vrefn(generated):
    cell, nets = instances_of(generated)["xarray"]
    assert cell == array.CELL
    assert (nets["bpd"], nets["bnd"]) == ("vrefn", "vrefn")
    assert all(net == port for port, net in nets.items() if port not in ("bpd", "bnd"))


def test_boost_cells_and_gating(generated):
    instances = instances_of(generated)
    boost = {name: (nets["in"], nets["out"], nets["en"], nets["pd"]) for name, (cell, nets) in instances.items()
             if cell == block.BOOTSW}
    assert boost == {"xsp": ("vinp", "vtopp", "sen", "pdi"), "xsn": ("vinn", "vtopn", "sen", "pdi"),
                     "xrp": ("vcm", "vtopp", "ren", "pdi"), "xrn": ("vcm", "vtopn", "ren", "pdi")}
    cell, nets = instances["xctrl"]
    assert cell == block.CTRL and nets == {port: port for port in nets}
    cell, nets = instances["xdrive"]
    assert cell == block.DRIVE and nets == {port: port for port in nets}
    assert sorted(instances) == ["xarray", "xctrl", "xdrive", "xrn", "xrp", "xsn", "xsp"]


# GATING LOGIC

CONTROLS = [(sample, reset, pd) for sample in (0, 1) for reset in (0, 1) for pd in (0, 1)]


def check_gating(fets):
    for sample, reset, pd in CONTROLS:
        levels = evaluate(fets, {"vdd": 1, "vss": 0, "sample": sample, "reset": reset, "pd": pd})
        found = tuple(levels.get(net) for net in ("sen", "ren", "pdi"))
        assert found == (sample & (1 - pd), reset & (1 - pd), pd), f"sample {sample} reset {reset} pd {pd}: {found}"


def test_gating_truth_table(generated):
    check_gating(read_netlist(generated)[block.CTRL][1])


def test_gating_cell_widths_from_the_sizing(generated, sized):
    text = generated.read_text()
    gating = sized["gating"]
    assert f"xmsan snb sample sm vss sky130_fd_pr__nfet_01v8 w={gating['nand']['n']:g} l=0.15" in text
    assert f"xmpip pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w={gating['pdi']['p']:g} l=0.15" in text


@pytest.mark.parametrize("edit", [
    lambda device: dataclasses.replace(device, g="pd") if device.name == "mrbn" else device,
    lambda device: dataclasses.replace(device, d={"sen": "ren", "ren": "sen"}.get(device.d, device.d)),
], ids=["nand on pd", "enables swapped"])
def test_planted_gating_fault_fails(sizing_table, edit):
    cell = block.ctrl(sizing_table)
    fets = [Fet(f"x{d.name}", "p" if d.is_pfet else "n", d.d, d.g, d.s, d.b) for d in map(edit, cell.devices)]
    with pytest.raises(AssertionError):
        check_gating(fets)


# SLICE PLACEMENT
# Row 0's outputs sit on the pins; each lower slice's output column, OUT_X right of its centre, meets the input
# column of the slice it drives, GATE_X = -300 from that slice's centre. With bp0's pin at 2000 and bn0's at 6000:
# mbp0 at 2000 - 160 = 1840, its input column at 1540, so mdp0 at 1540 - 160 = 1380; mbn0 at 5840, mdn0 at 5380,
# mcn0 at 5380 - 300 - 160 = 4920.

def slices(bits=1):
    table = {"bits": bits, "length": 0.15, "inverters": {}, "drivers": {}}
    stage = {"p": 0.84, "n": 0.42}
    for bit in range(bits):
        table["inverters"][bit] = {"p": {"w": 1.0}, "n": {"w": 0.5}}
        table["drivers"][bit] = {"p_side": [stage], "n_side": [stage, stage]}
    return block.drive_slices(table)


def by_name(found):
    return {s.pfet.name[:-1]: s for s in found}


def test_hand_slice_centres():
    assert (blocklayout.GATE_X, blocklayout.OUT_X) == (-300, 160)
    found = slices()
    centre = {s.pfet.name[:-1]: x for s, x in blocklayout.slice_centres(found, {"bp0": 2000, "bn0": 6000}).items()}
    assert centre == {"mbp0": 1840, "mdp0": 1380, "mbn0": 5840, "mdn0": 5380, "mcn0": 4920}


def test_each_output_on_the_input_above():
    found = slices(bits=3)
    pins = {f"{side}{bit}": 1000 * (bit + 1) + (0 if side == "bp" else 9000) for side in ("bp", "bn")
            for bit in range(3)}
    centre = blocklayout.slice_centres(found, pins)
    for s in found:
        out = centre[s] + blocklayout.OUT_X
        if s.row == 0:
            assert out == pins[s.output]
        else:
            above, = [o for o in found if o.row == s.row - 1 and o.input == s.output]
            assert out == centre[above] + blocklayout.GATE_X


@pytest.mark.parametrize("name, pin, net, count", [("mdp0", "d", "gx0", 0), ("mbn0", "g", "gp0", 2)],
                         ids=["nothing", "two"])
def test_output_driving_other_than_one_fails(name, pin, net, count):
    found = by_name(slices())
    changed = dataclasses.replace(found[name], pfet=dataclasses.replace(found[name].pfet, **{pin: net}))
    table = [changed if s is found[name] else s for s in found.values()]
    with pytest.raises(layout.LayoutError, match=f"{net} drives {count} inverters in the row above"):
        blocklayout.slice_centres(table, {"bp0": 2000, "bn0": 6000})


# THE DRIVE PLAN ON STUB DEVICES
# Each stub device is 200 x 400 units with its four met1 parts inside; the plan's arithmetic needs nothing more.

def stub_geometry(device):
    metal = {"b": (0, 0, 20, 400), "s": (40, 20, 60, 380), "g": (80, 360, 120, 400), "d": (140, 20, 160, 380)}
    return layout.Geometry(device.name, (0, 0, 200, 400), (0, 0, 200, 400), metal)


@pytest.fixture(scope="module")
def stub_plan():
    found = slices(bits=2)
    geos = {device.name: stub_geometry(device) for s in found for device in (s.pfet, s.nfet)}
    pins = {"bp1": 2000, "bp0": 4000, "bn0": 9000, "bn1": 11000}
    ties = {"bpd": 6000, "bnd": 7000}
    return found, pins, ties, blocklayout.plan_drive(found, geos, pins, ties, ["b1", "b0"], (1000, 12000))


def test_plan_outputs_at_the_pins(stub_plan):
    _, pins, ties, plan = stub_plan
    assert plan.outputs == {net: (x, plan.top) for net, x in {**pins, **ties}.items()}


def test_plan_code_lines_reach_every_input(stub_plan):
    found, pins, _, plan = stub_plan
    centre = blocklayout.slice_centres(found, pins)
    for code in ("b1", "b0"):
        columns = [centre[s] + blocklayout.GATE_X for s in found if s.input == code]
        assert len(columns) == 2
        _, x0, x1 = plan.buses[code]
        assert x0 < min(columns) and max(columns) < x1


def test_plan_straps_outside_the_array(stub_plan):
    _, _, _, plan = stub_plan
    straps = plan.straps["vss"] + plan.straps["vdd"]
    assert all(x < 1000 - blocklayout.STRAP or x > 12000 + blocklayout.STRAP for x in straps)


def test_plan_reference_rails_once(stub_plan):
    _, _, _, plan = stub_plan
    assert len(plan.rails["vrefp"]) == len(plan.rails["vrefn"]) == 1
    assert len(plan.rails["vdd"]) == len(plan.rails["vss"]) == 3


# THE DRAWN DRIVE CELL
# pecdac8_drive and the array as `make build` drew them: each bit pin and dummy pin of the array meets a met3
# column that rises to the top of the drive cell at the pin's x.

@pytest.fixture(scope="module")
def drawn():
    files = {name: DRAWN / f"{name}.gds" for name in (block.DRIVE, array.CELL)}
    try:
        for path in files.values():
            fresh.require(path, [DESIGN], "run make build before make test")
    except fresh.StaleInput as error:
        pytest.fail(str(error))
    return files


MET3 = (70, 20)


def column_tops(gds):
    """The width of each met3 shape that reaches the top of the drive cell, by the x of its centre."""
    _, box, _ = blocklayout.gds_cell(gds, block.DRIVE)
    stream = db.Layout()
    stream.read(str(gds))
    scale = stream.dbu / layout.UNIT
    found = {}
    for polygon in db.Region(stream.cell(block.DRIVE).begin_shapes_rec(stream.layer(*MET3))).merged().each():
        edge = polygon.bbox()
        left, right, upper = (int(round(v * scale)) for v in (edge.left, edge.right, edge.top))
        if upper == box[3]:
            found[(left + right) // 2] = right - left
    return found


def check_columns(drive_gds, array_gds):
    """Each met2 pin of the array over a column of the drive cell, and each bit pin's label on that column."""
    pins, _, _ = blocklayout.gds_cell(array_gds, array.CELL)
    bits = {net: x for net, (layer, x, _) in pins.items() if layer == "metal2"}
    assert len(bits) == 2 * BITS + 2
    labels, _, _ = blocklayout.gds_cell(drive_gds, block.DRIVE)
    tops = column_tops(drive_gds)
    for net, x in bits.items():
        assert tops.get(x) == blocklayout.COLUMN, f"no column of {net} at x = {x * layout.UNIT:g} um"
        if net not in ("bpd", "bnd"):
            assert labels[net][:2] == ("metal3", x), f"{net} is labelled at {labels[net]}"


def test_drawn_columns_under_the_array_pins(drawn):
    check_columns(drawn[block.DRIVE], drawn[array.CELL])


def test_planted_column_shift_fails(drawn, tmp_path):
    """A copy of the drive cell whose bp3 column is moved 0.2 um to the left."""
    pins, _, _ = blocklayout.gds_cell(drawn[array.CELL], array.CELL)
    x = pins["bp3"][1] * layout.UNIT
    stream = db.Layout()
    stream.read(str(drawn[block.DRIVE]))
    shapes = stream.cell(block.DRIVE).shapes(stream.layer(*MET3))
    _, box, _ = blocklayout.gds_cell(drawn[block.DRIVE], block.DRIVE)
    probe = db.DBox(x - 0.01, box[3] * layout.UNIT - 0.01, x + 0.01, box[3] * layout.UNIT)
    moved = [shape for shape in shapes.each() if shape.dbbox().overlaps(probe)]
    assert moved
    for shape in moved:
        shape.transform(db.DTrans(-0.2, 0))
    path = tmp_path / "planted.gds"
    stream.write(str(path))
    with pytest.raises(AssertionError, match="no column of bp3"):
        check_columns(path, drawn[array.CELL])


# THE TOP PLAN ON MADE-UP CELLS
# The array, the boost cell and the gating cell as gds_cell reads them, the drive plan on stub devices under them.
# The array's VSS pin sits below its bit pins, so that met2 to it across the array would meet their drops. The
# other cells' pins sit on their left edges; the boost cell's and the gating cell's boxes are off their origins, so
# that a placement that forgets an origin or a mirror shows. Met5 holds the array's two rows of straps and a spine
# that is no strap.

ARRAY_BOX = (1000, 0, 12000, 8000)
TOP_STRAPS = {"p": (1500, 7600, 5000, 7800), "n": (7000, 7600, 11500, 7800)}
ARRAY_MET5 = [(7000, 4000, 11500, 4200), TOP_STRAPS["n"], (6000, 200, 6100, 7900), (1500, 4000, 5000, 4200),
              TOP_STRAPS["p"]]
BOOST_BOX = (-100, -50, 2900, 1950)
BOOST_PINS = {pin: ("metal2", -100, y) for pin, y in zip(("in", "out", "en", "pd", "vdd", "vss"),
                                                          (150, 450, 750, 1050, 1350, 1650))}
CTRL_BOX = (-200, -80, 1500, 1800)
CTRL_PINS = {pin: ("metal2", -200, y) for pin, y in zip(("sen", "ren", "pdi", "vdd", "vss", "sample", "reset", "pd"),
                                                         (100, 300, 500, 700, 900, 1100, 1300, 1500))}
# The nets of each boost cell's pins, as the top netlist joins them
BOOST_NETS = {name: {"in": net_in, "out": net_out, "en": net_en, "pd": "pdi", "vdd": "vdd", "vss": "vss"}
              for name, net_in, net_out, net_en in (("xsp", "vinp", "vtopp", "sen"), ("xsn", "vinn", "vtopn", "sen"),
                                                    ("xrp", "vcm", "vtopp", "ren"), ("xrn", "vcm", "vtopn", "ren"))}
GAP_NETS = ("vtopp", "vinp", "vcm", "vss", "vdd", "sen", "ren", "pdi", "vinn", "vtopn")


@pytest.fixture(scope="module")
def top_plan(stub_plan):
    _, pins, ties, drive_plan = stub_plan
    array_pins = {net: ("metal2", x, ARRAY_BOX[1] + 400) for net, x in {**pins, **ties}.items()}
    array_pins["vss"] = ("metal1", 1100, 300)
    instances, paint = blocklayout.plan_top((array_pins, ARRAY_BOX, ARRAY_MET5), (BOOST_PINS, BOOST_BOX, []),
                                            (CTRL_PINS, CTRL_BOX, []), drive_plan)
    return drive_plan, array_pins, {name: rest for name, *rest in instances}, paint


def shapes_on(paint, layer):
    return [shape.box for shape in paint.shapes if shape.layer == layer]


def inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def apart(one, other, gap=1):
    return (one[2] + gap <= other[0] or other[2] + gap <= one[0] or one[3] + gap <= other[1]
            or other[3] + gap <= one[1])


def placed(instances, name, pin, pins):
    """A pin of a placed cell in the top cell's frame; h mirrors the cell about its origin's x."""
    _, x, y, orient = instances[name]
    _, px, py = pins[pin]
    return (x - px if orient == "h" else x + px), y + py


def cell_box(instances, name, box):
    _, x, y, orient = instances[name]
    if orient == "h":
        return x - box[2], y + box[1], x - box[0], y + box[3]
    return x + box[0], y + box[1], x + box[2], y + box[3]


def lines_reached(paint, x, y):
    """The met3 lines that the met2 track from a pin at (x, y) meets through a via2."""
    found = set()
    for track in shapes_on(paint, "metal2"):
        if not inside(track, x, y):
            continue
        for cut in shapes_on(paint, "via2"):
            if inside(track, *centre(cut)):
                found |= {line for line in shapes_on(paint, "metal3")
                          if inside(line, *centre(cut)) and line[2] - line[0] == blocklayout.LINE}
    return found


def boost_lines(instances, paint):
    """{net: [the lines that each boost pin of the net reaches]}"""
    reached = {}
    for name, nets in BOOST_NETS.items():
        for pin, net in nets.items():
            reached.setdefault(net, []).append(lines_reached(paint, *placed(instances, name, pin, BOOST_PINS)))
    return reached


def one_line(net, reached):
    common = set.intersection(*reached)
    assert len(common) == 1, f"the {len(reached)} pins of {net} reach the lines {reached}"
    return common.pop()


def test_top_plan_joins_the_boost_pins_of_each_net_on_one_line(top_plan):
    _, _, instances, paint = top_plan
    reached = boost_lines(instances, paint)
    assert sorted(reached) == sorted(GAP_NETS)
    for net, lines in reached.items():
        one_line(net, lines)


def test_top_plan_gap_lines_apart(top_plan):
    _, _, instances, paint = top_plan
    lines = [one_line(net, found) for net, found in boost_lines(instances, paint).items()]
    for index, line in enumerate(lines):
        assert all(apart(line, other) for other in lines[index + 1:]), f"{line} touches another net's line"


def test_top_plan_gating_pins_on_the_boost_lines(top_plan):
    _, _, instances, paint = top_plan
    reached = boost_lines(instances, paint)
    for pin in ("sen", "ren", "pdi", "vdd", "vss"):
        line = one_line(pin, reached[pin])
        assert line in lines_reached(paint, *placed(instances, "xctrl", pin, CTRL_PINS)), f"xctrl {pin} is open"


def test_top_plan_gating_inputs_rise_to_the_top(top_plan):
    _, _, instances, paint = top_plan
    ctrl_top = cell_box(instances, "xctrl", CTRL_BOX)[3]
    for pin in ("sample", "reset", "pd"):
        x, y = placed(instances, "xctrl", pin, CTRL_PINS)
        label, = [box for net, layer, box in paint.labels if net == pin]
        rising = [line for line in lines_reached(paint, x, y)
                  if inside(line, label[0], label[1]) and inside(line, label[2], label[3])]
        assert len(rising) == 1 and label[3] > ctrl_top, f"xctrl {pin} reaches {lines_reached(paint, x, y)}"


def test_top_plan_top_plates_land_on_the_top_straps(top_plan):
    _, _, instances, paint = top_plan
    reached = boost_lines(instances, paint)
    for net, side in (("vtopp", "p"), ("vtopn", "n")):
        line = one_line(net, reached[net])
        stacks = [centre(cut) for cut in shapes_on(paint, "via3") if inside(line, *centre(cut))]
        stacks = [point for point in stacks if any(centre(cut) == point for cut in shapes_on(paint, "via4"))
                  and any(inside(pad, *point) for pad in shapes_on(paint, "metal4"))]
        assert len(stacks) == 1, f"{net}'s line holds {len(stacks)} via3 and via4 stacks"
        drop, = [box for box in shapes_on(paint, "metal5") if inside(box, *stacks[0])]
        strap = TOP_STRAPS[side]
        assert strap[0] <= drop[0] and drop[2] <= strap[2] and strap[1] <= drop[1] < strap[3], \
            f"{net}'s met5 {drop} is not on the top row's strap {strap}"
        assert [other for other in ARRAY_MET5 if not apart(drop, other)] == [strap], f"{net}'s met5 {drop} meets more"


def test_top_plan_gap_lines_reach_the_supply_lines(top_plan):
    _, _, instances, paint = top_plan
    reached = boost_lines(instances, paint)
    for net in ("vss", "vdd"):
        line = one_line(net, reached[net])
        label, = [box for name, layer, box in paint.labels if name == net]
        supply, = [box for box in shapes_on(paint, "metal4") if inside(box, label[0], label[1])
                   and inside(box, label[2], label[3])]
        assert supply[1] > ARRAY_BOX[3], f"the {net} supply line runs over the array"
        assert any(inside(line, *centre(cut)) and inside(supply, *centre(cut)) for cut in shapes_on(paint, "via3")), \
            f"{net}'s line meets no via3 on its supply line"


def test_top_plan_supply_lines_clear_of_the_top_plate_stacks(top_plan):
    _, _, instances, paint = top_plan
    reached = boost_lines(instances, paint)
    supplies = []
    for net in ("vss", "vdd"):
        label, = [box for name, layer, box in paint.labels if name == net]
        supplies += [box for box in shapes_on(paint, "metal4") if inside(box, label[0], label[1])]
    stacks = []
    for net in ("vtopp", "vtopn"):
        line = one_line(net, reached[net])
        pads = [box for box in shapes_on(paint, "metal4") if inside(line, *centre(box))]
        assert pads, f"{net}'s line holds no met4"
        stacks += pads
    assert len(supplies) == 2
    assert apart(*supplies)
    assert all(apart(stack, supply) for stack in stacks for supply in supplies)


def test_top_plan_drive_straps_rise_to_the_supply_lines(top_plan):
    drive_plan, _, instances, paint = top_plan
    drive_top = instances["xdrive"][2] + drive_plan.top
    for net in ("vss", "vdd"):
        label, = [box for name, layer, box in paint.labels if name == net]
        supply, = [box for box in shapes_on(paint, "metal4") if inside(box, label[0], label[1])]
        for x in drive_plan.straps[net]:
            rises = [box for box in shapes_on(paint, "metal3") if inside(box, x, drive_top) and box[3] > supply[1]]
            assert any(inside(rise, *centre(cut)) and inside(supply, *centre(cut)) and centre(cut)[0] == x
                       for rise in rises for cut in shapes_on(paint, "via3")), f"the {net} strap at {x} is open"


def test_top_plan_drive_columns_meet_the_array_pins(top_plan):
    drive_plan, array_pins, instances, paint = top_plan
    drive_dy = instances["xdrive"][2]
    for net, (x, y) in drive_plan.outputs.items():
        _, px, py = array_pins[net]
        columns = [box for box in shapes_on(paint, "metal3") if inside(box, x, y + drive_dy)]
        drops = [box for box in shapes_on(paint, "metal2") if inside(box, px, py)]
        assert any(inside(column, *centre(cut)) and inside(drop, *centre(cut))
                   for column in columns for drop in drops for cut in shapes_on(paint, "via2")), f"{net} is open"


def test_top_plan_guard_ring_on_a_vss_strap(top_plan):
    drive_plan, array_pins, _, paint = top_plan
    _, rx, ry = array_pins["vss"]
    assert any(centre(cut) == (rx, ry) for cut in shapes_on(paint, "via"))
    track, = [box for box in shapes_on(paint, "metal2") if inside(box, rx, ry) and box[2] - box[0] > 1000]
    assert any(centre(cut)[0] in drive_plan.straps["vss"] and inside(track, *centre(cut))
               for cut in shapes_on(paint, "via2"))


def test_top_plan_guard_ring_clear_of_the_pin_drops(top_plan):
    drive_plan, array_pins, _, paint = top_plan
    _, rx, ry = array_pins["vss"]
    track, = [box for box in shapes_on(paint, "metal2") if inside(box, rx, ry) and box[2] - box[0] > 1000]
    for net in drive_plan.outputs:
        _, px, py = array_pins[net]
        drops = [box for box in shapes_on(paint, "metal2") if inside(box, px, py)]
        assert drops and all(apart(track, drop) for drop in drops), f"the VSS track meets the drop to {net}"


def test_top_plan_cells_apart(top_plan):
    drive_plan, _, instances, _ = top_plan
    _, _, drive_dy, _ = instances["xdrive"]
    boxes = {"xarray": ARRAY_BOX, "xdrive": (drive_plan.left, drive_plan.bottom + drive_dy, drive_plan.right,
                                             drive_plan.top + drive_dy),
             "xctrl": cell_box(instances, "xctrl", CTRL_BOX)}
    boxes.update({name: cell_box(instances, name, BOOST_BOX) for name in BOOST_NETS})
    names = sorted(boxes)
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            assert apart(boxes[name], boxes[other], blocklayout.CELL_GAP), f"{name} and {other} are too close"


def test_top_plan_gap_lines_clear_of_the_cells(top_plan):
    _, _, instances, paint = top_plan
    cells = [cell_box(instances, "xctrl", CTRL_BOX)] + [cell_box(instances, name, BOOST_BOX) for name in BOOST_NETS]
    lines = [box for box in shapes_on(paint, "metal3") if box[2] - box[0] == blocklayout.LINE]
    assert len(lines) >= len(GAP_NETS)
    for line in lines:
        assert all(apart(line, cell, blocklayout.CELL_GAP // 2) for cell in cells), f"the line {line} nears a cell"


def test_top_plan_met4_clear_of_the_cells(top_plan):
    _, _, instances, paint = top_plan
    cells = [ARRAY_BOX, cell_box(instances, "xctrl", CTRL_BOX)]
    cells += [cell_box(instances, name, BOOST_BOX) for name in BOOST_NETS]
    drive_top = instances["xdrive"][2] + top_plan[0].top
    above = [box for box in shapes_on(paint, "metal4") if box[1] > drive_top]
    assert above
    for box in above:
        assert all(apart(box, cell, blocklayout.CELL_GAP // 2) for cell in cells), f"met4 {box} nears a cell"


def test_top_plan_met3_clear_of_the_array(top_plan):
    _, _, _, paint = top_plan
    for box in shapes_on(paint, "metal3"):
        assert apart(box, ARRAY_BOX), f"met3 {box} runs into the array"


def test_top_plan_drive_ports_on_its_rails_and_code_lines(top_plan):
    drive_plan, _, instances, paint = top_plan
    drive_dy = instances["xdrive"][2]
    lines = {net: (drive_plan.left, y + drive_dy - width // 2, drive_plan.right, y + drive_dy + width // 2)
             for net in ("vrefp", "vrefn") for (y, width) in drive_plan.rails[net]}
    lines.update({net: (x0, y + drive_dy - blocklayout.BUS // 2, x1, y + drive_dy + blocklayout.BUS // 2)
                  for net, (y, x0, x1) in drive_plan.buses.items()})
    for net, line in lines.items():
        box, = [box for name, layer, box in paint.labels if name == net]
        assert inside(line, box[0], box[1]) and inside(line, box[2], box[3]), f"the port {net} at {box} is off {line}"


def test_top_plan_labels_every_port_once(top_plan):
    _, _, _, paint = top_plan
    assert sorted(net for net, _, _ in paint.labels) == sorted(PORTS[:12] + ["b1", "b0"])


def test_top_plan_ports_have_area(top_plan):
    _, _, _, paint = top_plan
    for net, layer, box in paint.labels:
        assert box[0] < box[2] and box[1] < box[3], f"the port {net} on {layer} is {box}"


def test_top_plan_ports_on_their_wiring(top_plan):
    _, _, _, paint = top_plan
    for net, layer, box in paint.labels:
        assert any(inside(shape, box[0], box[1]) and inside(shape, box[2], box[3])
                   for shape in shapes_on(paint, layer)), f"the port {net} on {layer} at {box} is on no wiring"


# THE TAP RING
# Round the box (0, 0, 1000, 600), with the rule sizes: every side TAP_RING wide, li of width LI along its middle,
# a contact strip of width CONTACT along the middle between the corners, and met1 on the left and right sides.

RING_BOX = (0, 0, 1000, 600)


@pytest.fixture
def ring():
    paint = blocklayout.Paint()
    outer = paint.ring(RING_BOX, "nsd", "nsc")
    found = {}
    for shape in paint.shapes:
        found.setdefault(shape.layer, []).append(shape.box)
    return outer, found


def ring_sides():
    x0, y0, x1, y1 = RING_BOX
    tap = blocklayout.TAP_RING
    return {"left": (x0 - tap, y0 - tap, x0, y1 + tap), "right": (x1, y0 - tap, x1 + tap, y1 + tap),
            "bottom": (x0 - tap, y0 - tap, x1 + tap, y0), "top": (x0 - tap, y1, x1 + tap, y1 + tap)}


def across(box, vertical):
    """A strip's width across its side and the doubled middle of that width."""
    return (box[2] - box[0], box[0] + box[2]) if vertical else (box[3] - box[1], box[1] + box[3])


def test_ring_tap_of_ring_width_on_every_side(ring):
    outer, found = ring
    tap = blocklayout.TAP_RING
    assert sorted(found["nsd"]) == sorted(ring_sides().values())
    assert outer == (-tap, -tap, 1000 + tap, 600 + tap)


def test_ring_li_along_the_middle_of_every_side(ring):
    _, found = ring
    assert len(found["li"]) == 4
    for name, side in ring_sides().items():
        vertical = name in ("left", "right")
        strips = [box for box in found["li"] if across(box, vertical)[1] == across(side, vertical)[1]
                  and (box[1::2] == side[1::2] if vertical else box[0::2] == side[0::2])]
        assert [across(box, vertical)[0] for box in strips] == [blocklayout.LI], f"li of the {name} side: {strips}"


def test_ring_contacts_along_the_middle_between_the_corners(ring):
    _, found = ring
    x0, y0, x1, y1 = RING_BOX
    assert len(found["nsc"]) == 4
    for name, side in ring_sides().items():
        vertical = name in ("left", "right")
        strips = [box for box in found["nsc"] if across(box, vertical)[1] == across(side, vertical)[1]
                  and (box[1::2] == (y0, y1) if vertical else box[0::2] == (x0, x1))]
        assert [across(box, vertical)[0] for box in strips] == [blocklayout.CONTACT], \
            f"contact of the {name} side: {strips}"


def test_ring_met1_and_mcon_on_the_left_and_right_sides_only(ring):
    _, found = ring
    sides = ring_sides()
    assert sorted(found["metal1"]) == sorted([sides["left"], sides["right"]])
    assert sorted(found["mcon"]) == sorted(box for box in found["nsc"] if box[0] < 0 or box[2] > 1000)


# A DRAWN CELL'S BOUNDARY
# The top plan places each cell by its one rectangular boundary; an outline that is no rectangle, beside it or
# alone, is refused.

OUTLINE = [(0.0, 0.0), (0.0, 5.0), (5.0, 5.0), (5.0, 6.0), (10.0, 6.0), (10.0, 0.0)]


@pytest.mark.parametrize("box, outlines, counts", [((0.0, 0.0, 10.0, 6.0), [OUTLINE], (1, 1)),
                                                   (None, [OUTLINE], (0, 1)),
                                                   ((0.0, 0.0, 10.0, 6.0), [], (1, 0))],
                         ids=["beside a rectangle", "alone", "rectangle alone"])
def test_gds_cell_needs_one_rectangular_boundary(tmp_path, box, outlines, counts):
    gds = case_gds.write(tmp_path / "cell.gds", "cell", {case_gds.MET2: [(1.0, 1.0, 2.0, 2.0)]}, box,
                         boundaries=outlines)
    if counts == (1, 0):
        assert blocklayout.gds_cell(gds, "cell")[1] == (0, 0, 2000, 1200)
        return
    with pytest.raises(layout.LayoutError, match=f"has {counts[0]} rectangular boundaries and {counts[1]} that are "
                                                 "no rectangle, not one rectangle"):
        blocklayout.gds_cell(gds, "cell")
