# Plumb command line

import argparse
import sys

from .layout.driver import driver_tcl
from .layout.magic import LayoutError
from .layout.unit import unit_tcl
from .schematic import driver_schematic


def write(path, text):
    if path == "-":
        sys.stdout.write(text)
    else:
        with open(path, "w") as handle:
            handle.write(text)
        print(f"plumb: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plumb", description="CDAC sizing and cell generators")
    commands = parser.add_subparsers(dest="command", required=True)

    unit = commands.add_parser("unit", help="Magic Tcl of the unit capacitor")
    unit.add_argument("--side", required=True, help="drawn capm side in um")
    unit.add_argument("--cell", default="cdac_unit")
    unit.add_argument("-o", "--output", default="-")

    for name, text in (("driver", "Magic Tcl of a bottom-plate driver"),
                       ("driver-sch", "xschem schematic of a bottom-plate driver")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cell", required=True)
        command.add_argument("--wn", required=True, help="output nfet width in um")
        command.add_argument("--wp", required=True, help="output pfet width in um")
        command.add_argument("--finger-max", default="4", help="widest finger in um, 50 at most")
        command.add_argument("-o", "--output", default="-")

    args = parser.parse_args(argv)
    try:
        if args.command == "unit":
            write(args.output, unit_tcl(args.side, args.cell))
        elif args.command == "driver":
            write(args.output, driver_tcl(args.cell, args.wn, args.wp, args.finger_max))
        else:
            write(args.output, driver_schematic(args.cell, args.wn, args.wp, args.finger_max))
    except LayoutError as error:
        print(f"plumb: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
