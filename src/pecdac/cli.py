import argparse

from pecdac import spec


def show_corners(arguments):
    for corner in spec.read_corners(arguments.limits):
        print(f"{corner.name} {corner.process} {corner.vdd} V {corner.temp} C res {corner.res} cap {corner.cap}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pecdac")
    commands = parser.add_subparsers(dest="command", required=True)

    # CORNERS
    corners = commands.add_parser("corners", help="list the corners of a limits file")
    corners.add_argument("limits", help="path to NAME.limits.toml")
    corners.set_defaults(handler=show_corners)

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


if __name__ == "__main__":
    raise SystemExit(main())
