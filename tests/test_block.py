import dataclasses
import json
from pathlib import Path

import klayout.db as db
import pytest

from pecdac import array, block, blocklayout, cells, fresh, layout, netlist, sizing, templates

ROOT = Path(__file__).resolve().parents[1]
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
    design = cells.load_design(DESIGN)
    values = sizing.settings(design)
    inverters = [{"bit": bit, "p": {"w": round(0.5 + 2 * bit, 2)}, "n": {"w": round(0.42 + 0.3 * bit, 2)}}
                 for bit in range(BITS - 1, -1, -1)]
    return {"settings": {"bits": BITS}, "inverters": inverters, "inverter_l": 0.15,
            "drivers": sizing.driver_widths(inverters, values),
            "gating": sizing.gating_widths(cells.bootsw(design), values)}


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


@pytest.mark.parametrize("text", ['{"inverters": [', "", "[1, 2]", '{"inverters": []}'],
                         ids=["cut", "empty", "list", "no drivers"])
def test_garbled_sizing_fails(tmp_path, text):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(block.BlockError, match="is not as pecdac size writes it") as error:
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
            model = next((word for word in words if word.startswith(cells.PREFIX)), None)
            if model is None:
                found[current][2].append((words[0], words[1:-1], words[-1]))
            else:
                kind = "p" if model.startswith(cells.PREFIX + "pfet") else "n"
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
    path.write_text(templates.render("cell.spice.j2", cell=cell, source="planted", command="a test"))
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
    ports = {array.CELL: list(array.ports(BITS)), block.BOOTSW: list(cells.bootsw(cells.load_design(DESIGN)).ports),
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
