import json
from pathlib import Path

from ..core import (boundary, bootsw, bootsw_bench, bootsw_stress, fresh, jsonfile, layout, netlist, signoff_values,
                    spec, sweeps)
from . import (array, block, blocklayout, bootsw_report, characterise, conversion, crosscheck, pitch, placement,
               rcstudy, ringcheck, sizing, sizing_report, steps, weights)
from . import design as design_file

DESIGN = "design/pecdac8.toml"

# The errors of pecdac8's stages that a user's files cause, besides the ValueErrors
ERRORS = (bootsw_bench.BenchError, sweeps.SweepError, signoff_values.ValuesError, bootsw_report.ReportError,
          characterise.CharacteriseError, crosscheck.CrosscheckError, rcstudy.StudyError)

# What each product is made from, for the freshness of every stage's inputs
ARRAY_GDS = f"build/layout/{array.CELL}.gds"
ARRAY_EXTRACTED = f"build/extracted/{array.CELL}.spice"
BOOTSW_EXTRACTED = f"build/extracted/{bootsw.NAME}.spice"
BOOTSW_GDS = f"build/layout/{bootsw.NAME}.gds"
BLOCK_EXTRACTED = f"build/extracted/{block.TOP}.spice"
BLOCK_GDS = f"build/layout/{block.TOP}.gds"
STEPS_CORNER = "ss_cold"


def write_netlists(arguments):
    cell = design_file.load(arguments.design).cell()
    print(f"wrote {netlist.write_cell(cell, arguments.out, Path(arguments.design).as_posix())}")
    print(f"wrote {bootsw_stress.write_stress(cell, arguments.benches)}")
    return 0


def check_boundary(gds, cell):
    result = boundary.check(gds, cell)
    print(result.verdict())
    return 0 if result.passed else 1


def draw_layouts(arguments):
    cell = design_file.load(arguments.design).cell()
    gds = layout.draw(cell, Path(arguments.build) / "layout" / cell.name, Path(arguments.build) / "layout" / f"{cell.name}.gds")
    print(f"wrote {gds}")
    return check_boundary(gds, cell.name)


def build(arguments):
    write_netlists(arguments)
    return draw_layouts(arguments)


def draw_block(arguments):
    """The gating and drive cells from the sizing, then pecdac8 from every drawn cell."""
    design_file.load(arguments.design)
    folder = Path(arguments.build) / "layout"
    gds = {array.CELL: Path(arguments.array_layout), block.BOOTSW: folder / f"{block.BOOTSW}.gds",
           block.CTRL: folder / f"{block.CTRL}.gds", block.DRIVE: folder / f"{block.DRIVE}.gds"}
    fresh.require_all([(arguments.sizing, [gds[array.CELL], arguments.design], "run pecdac size again"),
                       (gds[block.BOOTSW], [arguments.design], "run pecdac build again")])
    sizing = block.read_sizing(arguments.sizing)
    print(f"wrote {block.write_netlist(sizing, arguments.netlist, Path(arguments.sizing).as_posix())}")
    layout.draw(block.ctrl(sizing), folder / block.CTRL, gds[block.CTRL])
    plan, _ = blocklayout.draw_drive(sizing, gds[array.CELL], folder / block.DRIVE, gds[block.DRIVE])
    top = folder / f"{block.TOP}.gds"
    blocklayout.draw_top(plan, {name: str(path) for name, path in gds.items()}, folder / block.TOP, top)
    lef = blocklayout.write_lef(folder / block.TOP / "draw", block.TOP, folder / f"{block.TOP}.lef",
                                block.top_pins(sizing["bits"]))
    print(f"wrote {lef}")
    status = 0
    for name, path in [(block.CTRL, gds[block.CTRL]), (block.DRIVE, gds[block.DRIVE]), (block.TOP, top)]:
        print(f"wrote {path}")
        status |= check_boundary(path, name)
    return status


def write_doc(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def run_characterise(arguments):
    for path in characterise.characterise(design_file.load(arguments.design), arguments.extracted, arguments.layout,
                                          out=arguments.out, root=arguments.build):
        print(f"wrote {path}")
    return 0


def char_files(folder):
    return [Path(folder) / f"{kind}.json" for kind in characterise.KINDS]


def fresh_char(arguments):
    """The characterisation is made from the design file and the extracted boost cell."""
    return [(path, [arguments.design, arguments.extracted], "run pecdac characterise again")
            for path in char_files(arguments.char)]


def fresh_array(arguments):
    """The extraction is made from the layout, and the layout from the design file and the unit choice."""
    return [(arguments.array, [arguments.layout], "run signoff extract again"),
            (arguments.layout, [arguments.design, arguments.unit], "run pecdac array again")]


def sizing_errors(char, step):
    """Runs step, turning a table that is not as characterise writes it into one line."""
    try:
        return step()
    except (KeyError, IndexError, TypeError) as error:
        raise sizing.SizingError(f"{char}: a characterisation table is not as characterise writes it "
                                 f"({type(error).__name__} {error})") from error


def write_json(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")
    print(f"wrote {path}")


def run_unit(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all(fresh_char(arguments))
    tables = characterise.load(arguments.char)
    result = sizing_errors(arguments.char, lambda: sizing.unit_stage(design, tables))
    write_json(arguments.out, result)
    print(f"unit {result['unit']['side']:g} x {result['unit']['side']:g} um")
    return 0


def run_size(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all(fresh_char(arguments) + fresh_array(arguments)
                      + [(arguments.unit, char_files(arguments.char), "run pecdac unit again")])
    tables = characterise.load(arguments.char)
    side = sizing_errors(arguments.char, lambda: sizing.unit_stage(design, tables))["unit"]["side"]
    try:
        extracted = weights.capacitances(arguments.array, array.CELL, side)
    except weights.WeightError as error:
        raise sizing.SizingError(f"the extracted array does not hold the chosen {side:g} um unit: {error}") from error
    result = sizing_errors(arguments.char, lambda: sizing.size(design, tables, extracted))

    # STEP TRANSIENT OF THE SIZED ARRAY
    corners = {corner.name: corner for corner in spec.read_corners(design.limits)}
    if STEPS_CORNER not in corners or STEPS_CORNER not in result["array"]["plates"]:
        raise sizing.SizingError(f"{design.limits} and the characterisation in "
                                 f"{arguments.char} must both hold the corner {STEPS_CORNER}")
    values = result["settings"]
    widths = {row["bit"]: {"p": row["p"]["w"], "n": row["n"]["w"]} for row in result["inverters"]}
    found = steps.run(arguments.array, array.CELL, values["bits"], widths, tables["inverter"]["l"],
                      result["array"]["plates"][STEPS_CORNER]["extra_ff"], corners[STEPS_CORNER],
                      range(values["bits"]), values["settle_window_ns"], f"size_steps_{STEPS_CORNER}",
                      root=arguments.build)
    result["steps"] = sizing.judge_steps(found, values)
    record = rcstudy.read(arguments.rc_record)
    result["rc_study"] = {"path": Path(arguments.rc_record).as_posix(), "record": record,
                          "same_widths": record is not None and record["widths"] == {
                              str(bit): pair for bit, pair in sorted(widths.items())}}

    write_json(arguments.out, result)
    write_doc(arguments.doc, sizing_report.markdown(result, tables, Path(arguments.design).as_posix(),
                                                    Path(arguments.char).as_posix()))
    for failure in result["steps"]["failures"]:
        print(f"FAIL {failure}")
    return 1 if result["steps"]["failures"] else 0


def write_rc_config(arguments):
    print(f"wrote {rcstudy.config(arguments.signoff, arguments.out)}")
    return 0


def run_rc_study(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all([(arguments.rc, [arguments.layout], "run make rc-study again"),
                       (arguments.sizing, [arguments.array], "run pecdac size again")])
    sizing_result = jsonfile.read(arguments.sizing, "sizing", rcstudy.StudyError)
    corners = {corner.name: corner for corner in spec.read_corners(design.limits)}
    tables = characterise.load(arguments.char)
    try:
        record = rcstudy.study(sizing_result, tables["inverter"]["l"], arguments.array, arguments.rc,
                               corners[STEPS_CORNER], root=arguments.build)
    except (KeyError, TypeError) as error:
        raise rcstudy.StudyError(f"{arguments.sizing}, {arguments.char} or the limits file is not as pecdac writes "
                                 f"or reads it ({type(error).__name__} {error})") from error
    write_json(arguments.out, record)
    for edge, entry in record["edges"].items():
        print(f"{edge}: {entry['c_ns']:.3f} ns with c, {entry['rc_ns']:.3f} ns with rc, {entry['change']:+.2%}")
    print(f"parasitics = \"{record['parasitics']}\" (largest change {record['largest_change']:.2%}, limit "
          f"{record['limit']:.0%})")
    return 0


def unit_side(path):
    try:
        side = jsonfile.read(path, "unit choice", sizing.SizingError)["unit"]["side"]
    except (KeyError, TypeError) as error:
        raise sizing.SizingError(f"{path} gives no unit side ({type(error).__name__} {error})") from error
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
        raise sizing.SizingError(f"{path}: unit side {side!r} is not a positive number")
    return float(side)


def array_source(arguments):
    return f"{Path(arguments.design).as_posix()} and {Path(arguments.unit).as_posix()}"


def fresh_unit(arguments):
    return [(arguments.unit, [arguments.design] + char_files(arguments.char), "run pecdac unit again")]


def run_pitch(arguments):
    fresh.require_all(fresh_unit(arguments))
    side = unit_side(arguments.unit)
    build = Path(arguments.build)
    result = pitch.study(side, build / "pitch")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"wrote {out}")
    write_doc(arguments.doc, pitch.markdown(result, array_source(arguments)))

    # STUDY CELL FOR SIGNOFF
    gds = build / "layout" / f"{array.PITCH_CELL}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes((build / "pitch" / "runs" / result["both"]["run"] / f"{array.PITCH_CELL}.gds").read_bytes())
    print(f"wrote {gds}")
    cell = array.schematic(placement.place(*pitch.STUDY), side, array.PITCH_CELL)
    print(f"wrote {netlist.write_cell(cell, arguments.netlist, array_source(arguments), 'pecdac pitch')}")
    print(f"pitch {result['pitch_x']:.3f} x {result['pitch_y']:.3f} um")
    return check_boundary(gds, array.PITCH_CELL)


def draw_array(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all(fresh_unit(arguments) + [(arguments.pitch, [arguments.unit], "run pecdac pitch again")])
    side = unit_side(arguments.unit)
    settings = design.array
    pitch.check_design(settings, pitch.load(arguments.pitch), side)
    table = design.placement()
    gds = Path(arguments.build) / "layout" / f"{array.CELL}.gds"
    array.draw(table, side, settings["pitch_x"], settings["pitch_y"], Path(arguments.build) / "layout" / array.CELL, gds)
    print(f"wrote {gds}")
    cell = array.schematic(table, side, array.CELL)
    print(f"wrote {netlist.write_cell(cell, arguments.netlist, array_source(arguments), 'pecdac array')}")
    return check_boundary(gds, array.CELL)


def run_weights(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all([(arguments.extracted, [arguments.layout], "run signoff extract again"),
                       (arguments.layout, [arguments.design, arguments.unit], "run pecdac array again"),
                       (arguments.units, [arguments.design], "run pecdac characterise again")])
    result = weights.run(arguments.extracted, array.CELL, design.bits, unit_side(arguments.unit), arguments.units,
                         design.limits, arguments.out, arguments.doc, arguments.build)
    print(f"wrote {arguments.out}")
    print(f"wrote {arguments.doc}")
    worst = result["largest"]
    print(f"largest deviation from the binary ratio: {worst['deviation']:+.4f} units ({worst['net']})")
    return 0


def check_ring(arguments):
    settings = design_file.load(arguments.design).array
    fresh.require(arguments.gds, [arguments.design, arguments.unit], "run pecdac array again")
    return ringcheck.run(arguments.gds, arguments.cell, settings["rows"], settings["half_columns"],
                         settings["pitch_x"], settings["pitch_y"])


def check_sizing(arguments):
    design = design_file.load(arguments.design)
    fresh.require_all(fresh_char(arguments) + fresh_array(arguments) + [
        (arguments.sizing, [arguments.design, arguments.array] + char_files(arguments.char), "run pecdac size again"),
        (arguments.extracted, [arguments.bootsw_layout, arguments.design], "run signoff extract again"),
        (arguments.block_layout, [arguments.sizing], "run pecdac block again"),
        (arguments.block, [arguments.block_layout], "run signoff extract again")])
    out = Path(arguments.build) / "crosscheck" / "report.json"
    result = crosscheck.check(design, arguments.extracted, arguments.array, arguments.sizing, arguments.char,
                              arguments.build, out)
    result["block"] = crosscheck.block_loads(jsonfile.read(arguments.sizing, "sizing", crosscheck.CrosscheckError),
                                             arguments.array, arguments.block)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2) + "\n")
    verdict = crosscheck.judge(result, crosscheck.listed_misses(arguments.pending))
    text = sizing_report.checks_markdown(result, verdict)
    if arguments.doc:
        write_doc(arguments.doc, text)
    print(text)
    for key, failures in verdict["listed"].items():
        print(f"MISS {key} (listed in {arguments.pending}): {'; '.join(failures)}")
    for key, failures in verdict["unlisted"].items():
        print(f"FAIL {key}: {'; '.join(failures)}")
    for key in verdict["stale"]:
        print(f"FAIL {crosscheck.PENDING_PREFIX}{key} is listed in {arguments.pending} but passes; remove the row")
    failed = bool(verdict["unlisted"] or verdict["stale"])
    verdict_word = "FAIL" if failed else "PASS" + (" with listed misses" if verdict["listed"] else "")
    print(f"sizing cross-checks {verdict_word}")
    return 1 if failed else 0


def check_bootsw(arguments):
    design = design_file.load(arguments.design)
    corners = {corner.name: corner for corner in spec.read_corners(design.limits)}
    missing = [name for name in design_file.CORNERS if name not in corners]
    if missing:
        raise bootsw_bench.BenchError(f"{design.limits} has no corner {', '.join(missing)}")
    cell = design.cell()
    layout_path = Path(arguments.build) / "layout" / f"{cell.name}.gds"
    result = bootsw_bench.check(cell, design.path, [corners[name] for name in design_file.CORNERS],
                                arguments.extracted, layout_path, root=arguments.build,
                                out=Path(arguments.build) / "bootsw" / "report.json")
    judged = None
    if arguments.signoff:
        judged = signoff_values.rows(arguments.signoff, [layout_path] + sorted(Path("benches").glob("*.sp")),
                                     bootsw_report.CELL_ROWS)
    return finish(bootsw_report.bootsw_markdown(result, arguments.extracted, judged), result["failures"],
                  arguments.doc, "bootsw check")


def finish(text, failures, doc, name):
    """Writes a check's report to doc, when one is named, and prints it with its failures and verdict."""
    if doc:
        write_doc(doc, text)
    print(text)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"{name} {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


def check_conversion(arguments):
    design = design_file.load(arguments.design)
    corners = {corner.name: corner for corner in spec.read_corners(design.limits)}
    result = conversion.check(arguments.extracted, arguments.layout, arguments.sizing, arguments.weights,
                              arguments.bootsw_extracted, corners, design.bits, root=arguments.build,
                              input_lsb=conversion.input_value(arguments.input_lsb))
    return finish(conversion.markdown(result), result["failures"], arguments.doc, "conversion check")


# COMMANDS
# Each command takes --design and one option for each entry of its options, with its default; None leaves the
# option unset. The build commands write the committed netlists and benches unless told otherwise.
BUILD_OPTIONS = {"out": "netlist", "benches": "benches", "build": "build"}
COMMANDS = (
    # BUILD
    ("netlist", write_netlists, "render the schematic netlists", BUILD_OPTIONS),
    ("layout", draw_layouts, "draw the layouts in Magic", BUILD_OPTIONS),
    ("build", build, "netlists and layouts", BUILD_OPTIONS),

    # CHARACTERISATION AND SIZING
    # The unit needs no array; the inverters are sized on the array drawn and extracted with that unit.
    ("characterise", run_characterise, "sweep every candidate device at every corner",
     {"extracted": BOOTSW_EXTRACTED, "layout": BOOTSW_GDS, "out": "build/char", "build": "build"}),
    ("unit", run_unit, "choose the unit capacitor from the characterisation",
     {"char": "build/char", "extracted": BOOTSW_EXTRACTED, "out": "build/unit.json"}),
    ("size", run_size, "size the switches and inverters on the extracted array",
     {"char": "build/char", "extracted": BOOTSW_EXTRACTED, "unit": "build/unit.json", "array": ARRAY_EXTRACTED,
      "layout": ARRAY_GDS, "rc_record": "doc/sizing_rc.json", "out": "build/sizing.json",
      "doc": "build/doc/sizing.md", "build": "build"}),
    ("rc-config", write_rc_config, "a signoff configuration that extracts the array with rc",
     {"signoff": "signoff/pecdac8.toml", "out": "build/rc/pecdac8_rc.toml"}),
    ("rc-study", run_rc_study, "the MSB settling with and without the array's resistance",
     {"rc": "build/rc/pecdac8_array.spice", "array": ARRAY_EXTRACTED, "layout": ARRAY_GDS, "char": "build/char",
      "sizing": "build/sizing.json", "out": "doc/sizing_rc.json", "build": "build"}),
    ("check-sizing", check_sizing, "the sizing against independent ngspice runs",
     {"extracted": BOOTSW_EXTRACTED, "bootsw_layout": BOOTSW_GDS, "unit": "build/unit.json",
      "array": ARRAY_EXTRACTED, "layout": ARRAY_GDS, "sizing": "build/sizing.json", "char": "build/char",
      "build": "build", "block": BLOCK_EXTRACTED, "block_layout": BLOCK_GDS, "pending": "signoff/pending",
      "doc": None}),

    # ARRAY
    ("pitch", run_pitch, "the least DRC-clean pitch of the array's units",
     {"unit": "build/unit.json", "char": "build/char", "out": "build/doc/array_pitch.json",
      "doc": "build/doc/array_pitch.md", "build": "build", "netlist": "build/netlist"}),
    ("array", draw_array, "draw the capacitor array at the design file's pitch",
     {"unit": "build/unit.json", "char": "build/char", "pitch": "build/doc/array_pitch.json", "build": "build",
      "netlist": "build/netlist"}),
    ("weights", run_weights, "bit weights of the extracted array against a hand count",
     {"extracted": ARRAY_EXTRACTED, "layout": ARRAY_GDS, "units": "build/char/units.json", "unit": "build/unit.json",
      "out": "build/array_weights.json", "doc": "build/doc/array_weights.md", "build": "build"}),
    ("check-ring", check_ring, "the array's dummy ring, middle column and guard ring",
     {"gds": ARRAY_GDS, "cell": array.CELL, "unit": "build/unit.json"}),

    # THE WHOLE BLOCK
    ("block", draw_block, "draw the gating and drive cells and pecdac8 from the sizing",
     {"sizing": "build/sizing.json", "array_layout": ARRAY_GDS, "netlist": "build/netlist", "build": "build"}),

    # BOOTSW BENCHES
    ("check-bootsw", check_bootsw,
     "on-resistance of the extracted cell against the schematic's, and its hold current",
     {"extracted": BOOTSW_EXTRACTED, "build": "build", "doc": None, "signoff": None}),

    # THE WHOLE BLOCK'S CONVERSION
    ("check-conversion", check_conversion,
     "one conversion of the extracted pecdac8 at tt against the ideal charge redistribution",
     {"extracted": BLOCK_EXTRACTED, "layout": BLOCK_GDS, "sizing": "build/sizing.json",
      "weights": "build/array_weights.json", "bootsw_extracted": BOOTSW_EXTRACTED, "build": "build",
      "doc": "build/doc/conversion.md", "input_lsb": conversion.INPUT_LSB}),
)


def add(commands):
    """pecdac8's commands on the subparsers of the pecdac command."""
    for name, handler, text, options in COMMANDS:
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", default=DESIGN)
        for option, default in options.items():
            command.add_argument(f"--{option.replace('_', '-')}", dest=option, default=default)
        command.set_defaults(handler=handler)
