import argparse
import json
import sys
from pathlib import Path

from pecdac import (array, benches, bootsw_bench, cells, characterise, crosscheck, layout, models, netlist, pitch,
                    placement, report, ringcheck, runner, sizing, sizing_report, spec, weights)

DESIGN = "design/pecdac8.toml"

# The errors that a user's files, settings, tools or kit cause. Each ends the command with its message on one
# line and exit status 2. ValueError covers the project's own SpecError, DesignError and SettingError and the
# value checks of cells and relations; FileNotFoundError names the missing file.
USER_ERRORS = (ValueError, FileNotFoundError, models.ModelError, layout.LayoutError, runner.SimulationError,
               bootsw_bench.BenchError, report.ReportError, characterise.CharacteriseError,
               crosscheck.CrosscheckError)


def show_corners(arguments):
    for corner in spec.read_corners(arguments.limits):
        print(f"{corner.name} {corner.process} {corner.vdd} V {corner.temp} C res {corner.res} cap {corner.cap}")
    return 0


def write_netlists(arguments):
    for path in netlist.write_all(arguments.design, arguments.out):
        print(f"wrote {path}")
    cell = cells.bootsw(cells.load_design(arguments.design))
    print(f"wrote {benches.write_stress(cell, arguments.benches)}")
    return 0


def draw_layouts(arguments):
    design = cells.load_design(arguments.design)
    cell = cells.bootsw(design)
    gds = layout.draw(cell, Path(arguments.build) / "layout" / cell.name, Path(arguments.build) / "layout" / f"{cell.name}.gds")
    print(f"wrote {gds}")
    return 0


def build(arguments):
    write_netlists(arguments)
    return draw_layouts(arguments)


def limits_of(design, path):
    limits = design.get("limits")
    if not limits:
        raise cells.DesignError(f"{path} names no limits file")
    return limits


def write_doc(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def run_characterise(arguments):
    design = cells.load_design(arguments.design)
    for path in characterise.characterise(arguments.design, limits_of(design, arguments.design), arguments.extracted,
                                          arguments.layout, out=arguments.out, root=arguments.build):
        print(f"wrote {path}")
    return 0


def run_size(arguments):
    design = cells.load_design(arguments.design)
    tables = characterise.load(arguments.char)
    try:
        result = sizing.size(design, tables)
    except (KeyError, IndexError, TypeError) as error:
        raise sizing.SizingError(f"{arguments.char}: a characterisation table is not as characterise writes it "
                                 f"({type(error).__name__} {error})") from error
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"wrote {out}")
    write_doc(arguments.doc, sizing_report.markdown(result, tables, Path(arguments.design).as_posix(),
                                                    Path(arguments.char).as_posix()))
    return 0


def unit_side(path):
    try:
        side = crosscheck.load_json(path, "sizing", sizing.SizingError)["unit"]["side"]
    except (KeyError, TypeError) as error:
        raise sizing.SizingError(f"{path} gives no unit side ({type(error).__name__} {error})") from error
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
        raise sizing.SizingError(f"{path}: unit side {side!r} is not a positive number")
    return float(side)


def array_source(arguments):
    return f"{Path(arguments.design).as_posix()} and {Path(arguments.sizing).as_posix()}"


def run_pitch(arguments):
    side = unit_side(arguments.sizing)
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
    return 0


def draw_array(arguments):
    design = cells.load_design(arguments.design)
    side = unit_side(arguments.sizing)
    settings = placement.settings(design)
    pitch.check_design(settings, pitch.load(arguments.pitch), side)
    table = placement.from_design(design)
    gds = Path(arguments.build) / "layout" / f"{array.CELL}.gds"
    array.draw(table, side, settings["pitch_x"], settings["pitch_y"], Path(arguments.build) / "layout" / array.CELL, gds)
    print(f"wrote {gds}")
    cell = array.schematic(table, side, array.CELL)
    print(f"wrote {netlist.write_cell(cell, arguments.netlist, array_source(arguments), 'pecdac array')}")
    return 0


def run_weights(arguments):
    design = cells.load_design(arguments.design)
    result = weights.run(arguments.extracted, array.CELL, sizing.settings(design)["bits"], unit_side(arguments.sizing),
                         arguments.units, limits_of(design, arguments.design), arguments.out, arguments.doc,
                         arguments.build)
    print(f"wrote {arguments.out}")
    print(f"wrote {arguments.doc}")
    worst = result["largest"]
    print(f"largest deviation from the binary ratio: {worst['deviation']:+.4f} units ({worst['net']})")
    return 0


def check_ring(arguments):
    settings = placement.settings(cells.load_design(arguments.design))
    return ringcheck.run(arguments.gds, arguments.cell, settings["rows"], settings["half_columns"],
                         settings["pitch_x"], settings["pitch_y"])


def check_sizing(arguments):
    design = cells.load_design(arguments.design)
    result = crosscheck.check(arguments.design, limits_of(design, arguments.design), arguments.extracted,
                              arguments.sizing, arguments.char, arguments.build,
                              Path(arguments.build) / "crosscheck" / "report.json")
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
    print("sizing cross-checks " + ("FAIL" if failed else "PASS" + (" with listed misses" if verdict["listed"] else "")))
    return 1 if failed else 0


def check_bootsw(arguments):
    design = cells.load_design(arguments.design)
    limits = limits_of(design, arguments.design)
    cell = cells.bootsw(design)
    layout_path = Path(arguments.build) / "layout" / f"{cell.name}.gds"
    result = bootsw_bench.check(arguments.design, limits, arguments.extracted, layout_path, root=arguments.build,
                                out=Path(arguments.build) / "bootsw" / "report.json")
    judged = None
    if arguments.signoff:
        judged = report.signoff_rows(arguments.signoff, [layout_path] + sorted(Path("benches").glob("*.sp")))
    text = report.bootsw_markdown(result, arguments.extracted, judged)
    if arguments.doc:
        write_doc(arguments.doc, text)
    print(text)
    for failure in result["failures"]:
        print(f"FAIL {failure}")
    print("bootsw check " + ("FAIL" if result["failures"] else "PASS"))
    return 1 if result["failures"] else 0


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line, like every other user error."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}; see {self.prog} --help\n")


def fail(message):
    print("pecdac: " + " ".join(str(message).split()), file=sys.stderr)
    return 2


def add_command(commands, name, handler, text, **defaults):
    """A command with --design and one option a default; None leaves the option unset."""
    command = commands.add_parser(name, help=text)
    command.add_argument("--design", default=DESIGN)
    for option, default in defaults.items():
        command.add_argument(f"--{option}", default=default)
    command.set_defaults(handler=handler)
    return command


def main(argv=None):
    parser = Parser(prog="pecdac")
    commands = parser.add_subparsers(dest="command", required=True)

    # CORNERS
    corners = commands.add_parser("corners", help="list the corners of a limits file")
    corners.add_argument("limits", help="path to NAME.limits.toml")
    corners.set_defaults(handler=show_corners)

    # BUILD
    for name, handler, text in (("netlist", write_netlists, "render the schematic netlists"),
                                ("layout", draw_layouts, "draw the layouts in Magic"),
                                ("build", build, "netlists and layouts")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", default=DESIGN)
        command.add_argument("--out", default="netlist", help="folder of the schematic netlists")
        command.add_argument("--benches", default="benches", help="folder of the generated benches")
        command.add_argument("--build", default="build")
        command.set_defaults(handler=handler)

    # CHARACTERISATION AND SIZING
    extracted = "build/extracted/pecdac8_bootsw.spice"
    add_command(commands, "characterise", run_characterise, "sweep every candidate device at every corner",
                extracted=extracted, layout="build/layout/pecdac8_bootsw.gds", out="build/char", build="build")
    add_command(commands, "size", run_size, "apply the relations to the characterisation", char="build/char",
                out="build/sizing.json", doc="build/doc/sizing.md")
    add_command(commands, "check-sizing", check_sizing, "the sizing against independent ngspice runs",
                extracted=extracted, sizing="build/sizing.json", char="build/char", build="build",
                pending="signoff/pending", doc=None)

    # ARRAY
    add_command(commands, "pitch", run_pitch, "the least DRC-clean pitch of the array's units",
                sizing="build/sizing.json", out="build/doc/array_pitch.json", doc="build/doc/array_pitch.md", build="build",
                netlist="build/netlist")
    add_command(commands, "array", draw_array, "draw the capacitor array at the design file's pitch",
                sizing="build/sizing.json", pitch="build/doc/array_pitch.json", build="build", netlist="build/netlist")
    add_command(commands, "weights", run_weights, "bit weights of the extracted array against a hand count",
                extracted=f"build/extracted/{array.CELL}.spice", units="build/char/units.json", sizing="build/sizing.json",
                out="build/array_weights.json", doc="build/doc/array_weights.md", build="build")
    add_command(commands, "check-ring", check_ring, "the array's dummy ring, middle column and guard ring",
                gds=f"build/layout/{array.CELL}.gds", cell=array.CELL)

    # BOOTSW BENCHES
    add_command(commands, "check-bootsw", check_bootsw, "on-resistance of the extracted cell against the schematic's",
                extracted=extracted, build="build", doc=None, signoff=None)

    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        return arguments.handler(arguments)
    except USER_ERRORS as error:
        return fail(error)


if __name__ == "__main__":
    sys.exit(main())
