# Plumb command line

import argparse
import sys
from pathlib import Path

from .bound import BoundError
from .kit import DEFAULT_KIT, KitError
from .layout.driver import driver_tcl
from .layout.magic import LayoutError
from .layout.unit import unit_tcl
from .records import RecordError, read_sizing, write_record
from .schematic import driver_schematic
from .switches import SizeError

RECORD = "records/cdac10.toml"


def write(path, text):
    if path == "-":
        sys.stdout.write(text)
    else:
        with open(path, "w") as handle:
            handle.write(text)
        print(f"plumb: wrote {path}")


def sized_driver(args):
    """Output widths from the options, or from the record for one bit."""
    if args.record is None:
        if args.wn is None or args.wp is None:
            raise RecordError("give --wn and --wp, or --record and --bit")
        return args.wn, args.wp
    if args.bit is None or args.wn is not None or args.wp is not None:
        raise RecordError("--record takes --bit and no --wn or --wp")
    drivers = read_sizing(args.record)["drivers"]
    if args.bit not in drivers:
        raise RecordError(f"{args.record} has no driver for D{args.bit}")
    return str(drivers[args.bit]["wn_um"]), str(drivers[args.bit]["wp_um"])


def size_command(args, argv):
    from .sizing import size

    # keep the sizing arguments, not the output path, in the record's first line
    given = []
    skip = False
    for word in argv[1:]:
        if skip:
            skip = False
        elif word in ("-o", "--output"):
            skip = True
        elif not word.startswith(("-o", "--output=")):
            given.append(word)
    record, parameters, report = size(kit=args.kit, bits=args.bits, margin=args.margin, dnl=args.dnl, k=args.k,
                          coefficient=args.coefficient, density=args.density, dw=args.dw,
                          side_min=args.side_min, grid=args.grid, arguments=given)
    sys.stdout.write(report)
    spice = Path(args.output).with_suffix(".spice")
    write_record(args.output, record)
    write_record(spice, parameters)
    print(f"plumb: wrote {args.output} and {spice}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="plumb", description="CDAC sizing and cell generators")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the unit capacitor and the drivers, and write a record")
    size.add_argument("--kit", default=DEFAULT_KIT)
    size.add_argument("--bits", type=int, default=10)
    size.add_argument("--margin", type=float, default=2.0)
    size.add_argument("--dnl", type=float, default=0.5, help="DNL target in LSB")
    size.add_argument("--k", type=float, default=3.0, help="sigmas held within the target")
    size.add_argument("--coefficient", type=float, help="pair mismatch coefficient in %%um (default: the model's)")
    size.add_argument("--density", type=float, help="MIM density in fF/um2 (default: the model's)")
    size.add_argument("--dw", type=float, help="edge bias added to the drawn side in um (default: the model's)")
    size.add_argument("--side-min", type=float, default=1.0, help="capm minimum width in um")
    size.add_argument("--grid", type=float, default=0.005, help="drawing grid in um")
    size.add_argument("-o", "--output", default=RECORD)

    commands.add_parser("documents", help="the bound against the reference documents' table")

    unit = commands.add_parser("unit", help="Magic Tcl of the unit capacitor")
    unit.add_argument("--side", help="drawn capm side in um")
    unit.add_argument("--record", help="take the side from this sizing record")
    unit.add_argument("--cell", default="cdac_unit")
    unit.add_argument("-o", "--output", default="-")

    for name, text in (("driver", "Magic Tcl of a bottom-plate driver"),
                       ("driver-sch", "xschem schematic of a bottom-plate driver")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cell", required=True)
        command.add_argument("--wn", help="output nfet width in um")
        command.add_argument("--wp", help="output pfet width in um")
        command.add_argument("--record", help="take the widths from this sizing record")
        command.add_argument("--bit", type=int, help="the bit whose widths --record gives")
        command.add_argument("--finger-max", default="4", help="widest finger in um, 50 at most")
        command.add_argument("-o", "--output", default="-")

    args = parser.parse_args(argv)
    try:
        if args.command == "size":
            size_command(args, argv)
        elif args.command == "documents":
            from .documents import DocumentsError, report
            try:
                sys.stdout.write(report())
            except DocumentsError as error:
                raise RecordError(str(error)) from None
        elif args.command == "unit":
            if (args.side is None) == (args.record is None):
                raise RecordError("give either --side or --record")
            side = args.side if args.record is None else str(read_sizing(args.record)["unit"]["side_um"])
            write(args.output, unit_tcl(side, args.cell))
        elif args.command == "driver":
            wn, wp = sized_driver(args)
            write(args.output, driver_tcl(args.cell, wn, wp, args.finger_max))
        else:
            wn, wp = sized_driver(args)
            write(args.output, driver_schematic(args.cell, wn, wp, args.finger_max))
    except (LayoutError, RecordError, BoundError, KitError, SizeError) as error:
        print(f"plumb: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
