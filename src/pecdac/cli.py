import argparse
import sys

from pecdac.core import layout, models, runner, spec
from pecdac.pecdac8 import commands as pecdac8

BLOCKS = (pecdac8,)

# The errors that a user's files, settings, tools or kit cause. Each ends the command with its message on one
# line and exit status 2. ValueError covers the project's own SpecError, DesignError and SettingError and the
# value checks of the stages and relations; FileNotFoundError names the missing file.
USER_ERRORS = (ValueError, FileNotFoundError, models.ModelError, layout.LayoutError,
               runner.SimulationError) + tuple(error for block in BLOCKS for error in block.ERRORS)


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line, like every other user error."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}; see {self.prog} --help\n")


def fail(message):
    print("pecdac: " + " ".join(str(message).split()), file=sys.stderr)
    return 2


def show_corners(arguments):
    for corner in spec.read_corners(arguments.limits):
        print(f"{corner.name} {corner.process} {corner.vdd} V {corner.temp} C res {corner.res} cap {corner.cap}")
    return 0


def main(argv=None):
    parser = Parser(prog="pecdac")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="list the corners of a limits file")
    corners.add_argument("limits", help="path to NAME.limits.toml")
    corners.set_defaults(handler=show_corners)
    for block in BLOCKS:
        block.add(commands)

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
