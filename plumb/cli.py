# Plumb command line

import argparse
import re
import sys
import tomllib
from pathlib import Path

from .bound import BoundError
from .kit import DEFAULT_KIT, KitError
from .layout.array import Geometry, array_tcl
from .layout.block import block_tcl
from .layout.driver import driver_tcl
from .layout.magic import LayoutError
from .layout.unit import unit_tcl
from .records import RecordError, read_sizing, read_switch, write_record
from .schematic import (array_schematic, block_schematic, block_symbols, driver_schematic, frontend_schematic,
                        frontend_symbols, unit_schematic)
from .switches import GATE_RISE_NS, SAMPLE_NS, SizeError

RECORD = "records/cdac10.toml"
FIT_RECORD = "records/mim_fit.toml"


def fit_errors():
    # load the fit only when asked, because pandas, scipy and spicelib take a second to import
    from .fit import FitError
    return FitError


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
    return driver_widths(read_sizing(args.record), args.bit, args.record)


def driver_widths(record, bit, path):
    """Output widths of one bit's driver as the record gives them, for its cell and for the block."""
    drivers = record["drivers"]
    if bit not in drivers:
        raise RecordError(f"{path} has no driver for D{bit}")
    return str(drivers[bit]["wn_um"]), str(drivers[bit]["wp_um"])


def block_sizes(path):
    """Unit side, resolution, driver widths and the sampler's drawing, from a sizing record."""
    from .layout.sampler import sampler_canvas, sampler_design
    record = read_sizing(path)
    bits = record["inputs"]["bits"]
    widths = {bit: driver_widths(record, bit, path) for bit in range(bits)}
    sampler = sampler_canvas("cdac_sampler", *sampler_design(*read_switch(record, path)))
    return record["unit"]["side_um"], bits, widths, sampler


def given_arguments(argv, outputs):
    """The command's arguments without its output paths, for a record's first line."""
    given = []
    skip = False
    for word in argv[1:]:
        if skip:
            skip = False
        elif word in outputs:
            skip = True
        elif not word.startswith(tuple(f"{flag}=" for flag in outputs) + ("-o",)):
            given.append(word)
    return given


def size_command(args, argv):
    comparator_options = ("--offset-budget", "--cdac", "--fit-n", "--fit-p", "--a-vt-n", "--a-vt-p")
    cdac_options = ("--bits", "--margin", "--dnl", "--k", "--coefficient", "--density", "--dw", "--side-min",
                    "--grid", "--fit", "--sample-ns")
    given = [word.partition("=")[0] for word in argv]
    if args.comparator:
        import math

        from .comparator_size import BUDGET_LSB, CDAC_RECORD, FIT_N, FIT_P, size_pair

        # refuse the CDAC's own options, which the pair's sizer would drop
        taken = [word for word in given if word in cdac_options]
        if taken:
            raise RecordError(f"--comparator takes none of {', '.join(taken)}")
        budget = BUDGET_LSB if args.offset_budget is None else args.offset_budget
        record, _, opening = size_pair(kit=args.kit, budget_lsb=budget, cdac=args.cdac or CDAC_RECORD,
                                       fit_n=args.fit_n or FIT_N, fit_p=args.fit_p or FIT_P, a_vt_n=args.a_vt_n,
                                       a_vt_p=args.a_vt_p, arguments=given_arguments(argv, ("-o", "--output")),
                                       show=show)
        if record is None:
            sys.stdout.flush()
            print(f"plumb: the input pair's window is empty at {budget:g} LSB, and a budget of "
                  f"{math.ceil(opening * 100) / 100:.2f} LSB or more opens it; no record was written", file=sys.stderr)
            return 3
        output = args.output or "build/records/sar_comparator.toml"
        write_record(output, record)
        print(f"plumb: wrote {output}")
        return 0
    taken = [word for word in given if word in comparator_options]
    if taken:
        raise RecordError(f"{', '.join(taken)} belong to --comparator")

    from .sizing import size

    # take the fit record if there is one; a path given with --fit must exist
    fit = args.fit
    if fit is None and Path(FIT_RECORD).is_file():
        fit = FIT_RECORD
    record, parameters, _, sized = size(kit=args.kit, bits=args.bits, margin=args.margin, dnl=args.dnl, k=args.k,
                                        coefficient=args.coefficient, density=args.density, dw=args.dw,
                                        side_min=args.side_min, grid=args.grid, fit=fit, sample_ns=args.sample_ns,
                                        arguments=given_arguments(argv, ("-o", "--output")), show=show)
    output = args.output or default_output(args, argv)
    spice = Path(output).with_suffix(".spice")
    write_record(output, record)
    write_record(spice, parameters)
    print(f"plumb: wrote {output} and {spice}")

    # a partial record has its own status, so that a script can tell it from a complete one
    if not sized:
        sys.stdout.flush()
        print(f"plumb: {output} holds the sampler unsized, because its budgets leave no width", file=sys.stderr)
        return 3
    return 0


def show(text):
    """One part of a report, printed before the slower parts run."""
    sys.stdout.write(text)
    sys.stdout.flush()


def default_output(args, argv):
    """The committed record for the default configuration, and a record under build/ named for any other."""
    words = given_arguments(argv, ("-o", "--output"))
    if not words:
        return RECORD
    parts = [f"cdac{args.bits}"]
    for index, word in enumerate(words):
        if not word.startswith("--"):
            continue
        name, _, value = word[2:].partition("=")
        if not value and index + 1 < len(words) and not words[index + 1].startswith("--"):
            value = words[index + 1]
        if name != "bits":
            parts.append(name + re.sub(r"[^A-Za-z0-9.]", "_", Path(value).stem if "/" in value else value))
    return f"build/records/{'-'.join(parts)}.toml"


def fit_command(args, argv):
    from .fit import fit, plot, refit, table_text

    given = given_arguments(argv, ("-o", "--output", "--plot", "--table"))
    output = args.output
    if args.device:
        from . import devfit
        kind = devfit.device_kind(args.device)
        if any(word == "--sides" or word.startswith("--sides=") for word in argv):
            raise RecordError(f"a fit of {kind.name} draws its own shapes and takes no --sides")

        # a device fit never writes over the MIM record; it writes its own unless -o names another path
        if output == FIT_RECORD:
            output = kind.record
        if args.from_table:
            record, result, report, table = devfit.refit(args.from_table, kind.name, kit=args.kit, arguments=given)
        else:
            record, result, report, table = devfit.fit(kind.name, kit=args.kit, section=args.section,
                                                       pairs=args.pairs, samples=args.samples,
                                                       first_seed=args.first_seed, workers=args.workers,
                                                       arguments=given)
    elif args.from_table:
        record, result, report, table = refit(args.from_table, kit=args.kit, arguments=given)
    else:
        record, result, report, table = fit(kit=args.kit, section=args.section, sides=parse_sides(args.sides),
                                            pairs=args.pairs, samples=args.samples, first_seed=args.first_seed,
                                            workers=args.workers, arguments=given)
    sys.stdout.write(report)
    write_record(output, record)
    picture = args.plot or str(Path(output).with_suffix(".png"))
    if args.device:
        devfit.plot(result, picture)
    else:
        plot(result, picture, tomllib.loads(record)["fit"]["stated_pct_um"])
    written = [output, picture]
    if args.table:
        write_record(args.table, table_text(record, table))
        written.append(args.table)
    print(f"plumb: wrote {', '.join(written)}")


def parse_sides(text):
    try:
        sides = [float(word) for word in text.split(",")]
    except ValueError:
        raise RecordError(f"--sides takes sides in um separated by commas, not {text!r}") from None
    return sides


def sar_command(args):
    from .sar import SarError, plot, read_weights, report, sar_linearity

    picture = args.plot or str(Path(args.weights).with_suffix(".png"))
    try:
        if Path(picture) == Path(args.weights):
            raise SarError(f"give --plot, because the default plot would overwrite {args.weights}")
        weights, _ = read_weights(args.weights)
        result = sar_linearity(weights)
        sys.stdout.write(report(result))
        plot(result, picture, title=Path(args.weights).name)
    except SarError as error:
        raise RecordError(str(error)) from None
    print(f"plumb: wrote {picture}")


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
    size.add_argument("--fit", help=f"fit record of the coefficient (default: {FIT_RECORD} if it exists)")
    size.add_argument("--sample-ns", type=float, default=SAMPLE_NS,
                      help=f"sampling phase in ns, of which the first {GATE_RISE_NS:g} ns raise the gate")
    size.add_argument("-o", "--output", help=f"record to write (default: {RECORD} for the default configuration, "
                                               "else a file under build/records/ named for the options; "
                                               "build/records/sar_comparator.toml with --comparator)")
    size.add_argument("--comparator", action="store_true",
                      help="size the comparator's input pair between its offset floor and its top-plate cap")
    size.add_argument("--offset-budget", type=float,
                      help="comparator offset budget in LSB at three sigma (default: 5)")
    size.add_argument("--cdac", help="CDAC sizing record whose top plate the pair sits on "
                                     "(default: build/records/cdac10.toml)")
    size.add_argument("--fit-n", help="nfet_01v8_lvt fit record of A_VT (default: records/nfet_lvt_fit.toml)")
    size.add_argument("--fit-p", help="pfet_01v8_lvt fit record of A_VT (default: records/pfet_lvt_fit.toml)")
    size.add_argument("--a-vt-n", type=float, help="nfet_01v8_lvt pair A_VT in mV.um, in place of --fit-n")
    size.add_argument("--a-vt-p", type=float, help="pfet_01v8_lvt pair A_VT in mV.um, in place of --fit-p")

    fitting = commands.add_parser("fit", help="fit the MIM pair mismatch coefficient from seeded Monte Carlo")
    fitting.add_argument("--kit", default=DEFAULT_KIT)
    fitting.add_argument("--device", help="fit A_VT of this comparator device, nfet_01v8_lvt or pfet_01v8_lvt, "
                                          "into records/<device>_fit.toml unless -o names another path")
    fitting.add_argument("--section", default="tt_mm", help="section of the combined library")
    fitting.add_argument("--sides", default="1,2,4,8", help="drawn sides in um")
    fitting.add_argument("--pairs", type=int, default=100, help="pairs at each side in every sample")
    fitting.add_argument("--samples", type=int, default=8, help="samples, one ngspice run and seed each")
    fitting.add_argument("--first-seed", type=int, default=1)
    fitting.add_argument("--workers", type=int, help="ngspice runs side by side (default: the usable cores)")
    fitting.add_argument("--from-table", help="fit the pairs table of an earlier fit instead of running ngspice")
    fitting.add_argument("--plot", help="PNG of the fit (default: beside the record)")
    fitting.add_argument("--table", help="also write the pairs as CSV")
    fitting.add_argument("-o", "--output", default=FIT_RECORD)

    commands.add_parser("documents", help="the bound against the reference documents' table")

    budgeting = commands.add_parser("budget", help="the signoff run's error terms against the 8-bit walkthrough's "
                                                   "error budget")
    budgeting.add_argument("--comparator-report", default="build/signoff/sar_comparator/report.json",
                           help="report of the comparator's signoff run, for its offset and noise")
    budgeting.add_argument("--array-report", default="build/signoff/cdac10/report.json",
                           help="report of the block's signoff run, for its mismatch and tracking")

    energy_deck = commands.add_parser("energy-deck", help="type out the energy bench from the ideal SAR codes")
    energy_deck.add_argument("-o", "--output", default="benches/energy.sp")

    converter = commands.add_parser("sar", help="DNL and INL of bit weights through a behavioural SAR loop")
    converter.add_argument("weights", help="CSV of name,volts rows with the bit weights d0 to dN-1")
    converter.add_argument("--plot", help="PNG of DNL and INL against code (default: beside the weights)")

    agreement = commands.add_parser("agree", help="the bound's predicted sigmas against the signoff Monte Carlo")
    agreement.add_argument("--weights", default="build/weights", help="folder of the run's weight files")
    agreement.add_argument("--record", default="build/records/cdac10.toml")
    agreement.add_argument("--arraycap", default="build/signoff/cdac10/spec/arraycap/tt/post.log",
                           help="post log of the arraycap bench at tt, for the extracted unit")
    agreement.add_argument("--corner", default="tt")
    agreement.add_argument("--samples", type=int, default=40, help="weight files expected, one for each seed")
    agreement.add_argument("--plot", default="build/agree/agree.png", help="PNG of measured against predicted")
    agreement.add_argument("--comparator", action="store_true",
                           help="the comparator's offset sigma against the sizer's, from the offset bench")
    agreement.add_argument("--offsets", default="build/signoff/sar_comparator/spec/offset",
                           help="folder of the offset bench's sample runs, with --comparator")
    agreement.add_argument("--comparator-record", default="build/records/sar_comparator.toml")

    unit = commands.add_parser("unit", help="Magic Tcl of the unit capacitor")
    unit.add_argument("--side", help="drawn capm side in um")
    unit.add_argument("--record", help="take the side from this sizing record")
    unit.add_argument("--cell", default="cdac_unit")
    unit.add_argument("-o", "--output", default="-")

    for name, text, cell, taken in (
            ("array", "Magic Tcl of the common-centroid capacitor array", "cdac10_array", "the side and the resolution"),
            ("array-sch", "xschem schematic of the capacitor array", "cdac10_array", "the side and the resolution"),
            ("unit-sch", "xschem schematic of the unit capacitor", "cdac_unit", "the side"),
            ("cdac10", "Magic Tcl of the block, the array and its drivers", "cdac10", "every size"),
            ("cdac10-sch", "xschem schematic of the block, and its subcells' symbols beside it", "cdac10",
             "the resolution")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--record", required=True, help=f"take {taken} from this sizing record")
        command.add_argument("--cell", default=cell)
        command.add_argument("-o", "--output", default="-")

    for name, text in (("sampler", "Magic Tcl of the sampling switch"),
                       ("sampler-sch", "xschem schematic of the sampling switch")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--record", required=True, help="take the switch from this sizing record")
        command.add_argument("--cell", default="cdac_sampler")
        command.add_argument("-o", "--output", default="-")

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

    plotting = commands.add_parser("conversion", help="plot TOP and the code through one conversion of the "
                                                      "front end's last signoff run")
    plotting.add_argument("--corner", default="tt", help="the corner of the trace in build/conversion (default: tt)")
    plotting.add_argument("--temp", default="27", help="its temperature in C (default: 27)")
    plotting.add_argument("-o", "--output", default="build/conversion/conversion.png")

    frontend = commands.add_parser("frontend", help="Magic Tcl of the front end, the block beside the comparator")
    frontend.add_argument("--record", required=True, help="take the block's sizes from this sizing record")
    frontend.add_argument("--comparator-record", required=True, help="take the comparator's devices from this record")
    frontend.add_argument("--cell", default="sar_frontend")
    frontend.add_argument("-o", "--output", default="-")

    frontend_sch = commands.add_parser("frontend-sch", help="xschem schematic of the front end, and its subcells' "
                                                            "symbols beside it")
    frontend_sch.add_argument("--record", required=True, help="take the resolution from this sizing record")
    frontend_sch.add_argument("--cell", default="sar_frontend")
    frontend_sch.add_argument("-o", "--output", default="-")

    for name, text in (("comparator", "Magic Tcl of the StrongARM comparator"),
                       ("comparator-sch", "xschem schematic of the comparator, and its symbol beside it")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--record", required=True, help="take the devices from this comparator record")
        command.add_argument("--cell", default="sar_comparator")
        command.add_argument("-o", "--output", default="-")

    for name, text in (("kick", "Magic Tcl of the kickback canceller, a trimmed replica of one side of the input pair, "
                                "and its pfet linearizer"),
                       ("kick-sch", "xschem schematic of the kickback canceller, and its symbol beside it")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--record", required=True, help="take the pair's finger from this comparator record")
        command.add_argument("--cell", default="sar_kick_cancel")
        command.add_argument("-o", "--output", default="-")

    args = parser.parse_args(argv)
    try:
        if args.command == "size":
            return size_command(args, argv)
        elif args.command == "fit":
            fit_command(args, argv)
        elif args.command == "documents":
            from .documents import DocumentsError, report
            try:
                sys.stdout.write(report())
            except DocumentsError as error:
                raise RecordError(str(error)) from None
        elif args.command == "budget":
            from .budget import BudgetError, report
            from .documents import DocumentsError
            try:
                sys.stdout.write(report(args.comparator_report, args.array_report))
            except (BudgetError, DocumentsError) as error:
                raise RecordError(str(error)) from None
        elif args.command == "energy-deck":
            from .energy import deck
            write(args.output, deck())
        elif args.command == "sar":
            sar_command(args)
        elif args.command == "agree" and args.comparator:
            from .agree import AgreeError
            from .comparator_agree import agree
            try:
                if not agree(args.offsets, args.comparator_record, args.corner, args.samples):
                    return 1
            except AgreeError as error:
                raise RecordError(str(error)) from None
        elif args.command == "agree":
            from .agree import AgreeError, agree
            try:
                if not agree(args.weights, args.record, args.arraycap, args.corner, args.samples, args.plot):
                    return 1
            except AgreeError as error:
                raise RecordError(str(error)) from None
        elif args.command == "unit":
            if (args.side is None) == (args.record is None):
                raise RecordError("give either --side or --record")
            side = args.side if args.record is None else str(read_sizing(args.record)["unit"]["side_um"])
            write(args.output, unit_tcl(side, args.cell))
        elif args.command in ("array", "array-sch"):
            record = read_sizing(args.record)
            side, bits = record["unit"]["side_um"], record["inputs"]["bits"]
            if args.command == "array":
                write(args.output, array_tcl(side, bits, args.cell))
                shape = Geometry(side, bits)
                field, least = shape.field_um2()
                sys.stdout.flush()
                print(f"plumb: {args.cell} field of {shape.lattice} x {shape.lattice} units at "
                      f"{shape.pitch_x / 1000:.3f} x {shape.pitch_y / 1000:.3f} um is {field:,.0f} um2, "
                      f"against {least:,.0f} um2 at the least pitch of {(shape.side + 1480) / 1000:.3f} um "
                      "that separate plates allow", file=sys.stderr)
            else:
                write(args.output, array_schematic(args.cell, side, bits))
        elif args.command == "conversion":
            from .conversion import FOLDER, plot, run_name
            from .posts import PostError
            name = run_name(args.corner, args.temp)
            try:
                plot(Path(FOLDER) / f"{name}-trace.txt", args.output,
                     f"sar_frontend at {args.corner}, {args.temp} C, one conversion at mid-scale")
            except PostError as error:
                raise RecordError(str(error)) from None
            print(f"plumb: wrote {args.output}")
        elif args.command == "cdac10":
            side, bits, widths, sampler = block_sizes(args.record)
            write(args.output, block_tcl(side, bits, widths, args.cell, sampler=sampler))
        elif args.command == "frontend":
            from .comparator import read_comparator
            from .layout.comparator import comparator_canvas
            from .layout.frontend import cdac_parts, frontend_canvas, frontend_tcl, kick_rise, top_route
            from .layout.kick import kick_canvas
            block, parts = cdac_parts(*block_sizes(args.record))
            devices = read_comparator(args.comparator_record)["devices"]
            comparator, kick = comparator_canvas(devices), kick_canvas(devices)
            canvas = frontend_canvas(block, parts, comparator, kick, args.cell)
            write(args.output, frontend_tcl(canvas))
            strip, rise = top_route(canvas), kick_rise(canvas)
            sys.stdout.flush()
            print(f"plumb: TOP runs {(strip.x1 - strip.x0) / 1000:.3f} um on met4 from {block.cell}'s exit to "
                  f"{comparator.cell}'s INP, and rises {(rise.y1 - rise.y0) / 1000:.3f} um to {kick.cell}",
                  file=sys.stderr)
        elif args.command == "cdac10-sch":
            if args.output == "-":
                raise RecordError("cdac10-sch writes symbols beside the schematic, so give -o with a path")
            bits = read_sizing(args.record)["inputs"]["bits"]
            write(args.output, block_schematic(args.cell, bits))
            for name, text in block_symbols(bits).items():
                write(str(Path(args.output).with_name(name)), text)
        elif args.command == "frontend-sch":
            if args.output == "-":
                raise RecordError("frontend-sch writes symbols beside the schematic, so give -o with a path")
            bits = read_sizing(args.record)["inputs"]["bits"]
            write(args.output, frontend_schematic(args.cell, bits))
            for name, text in frontend_symbols(bits).items():
                write(str(Path(args.output).with_name(name)), text)
        elif args.command in ("sampler", "sampler-sch"):
            from .layout.sampler import sampler_tcl
            from .schematic import sampler_cell_schematic
            fingers, finger = read_switch(read_sizing(args.record), args.record)
            if args.command == "sampler":
                write(args.output, sampler_tcl(fingers, finger, args.cell))
            else:
                write(args.output, sampler_cell_schematic(args.cell, fingers, finger))
        elif args.command == "unit-sch":
            side = read_sizing(args.record)["unit"]["side_um"]
            write(args.output, unit_schematic(args.cell, side))
        elif args.command in ("comparator", "comparator-sch"):
            from .comparator import read_comparator
            devices = read_comparator(args.record)["devices"]
            if args.command == "comparator":
                from .layout.comparator import comparator_tcl
                write(args.output, comparator_tcl(devices, args.cell))
            else:
                from .schematic import comparator_schematic, comparator_symbol
                write(args.output, comparator_schematic(devices, args.cell))
                if args.output != "-":
                    write(str(Path(args.output).with_name(f"{args.cell}.sym")), comparator_symbol(args.cell))
        elif args.command in ("kick", "kick-sch"):
            from .comparator import read_comparator
            devices = read_comparator(args.record)["devices"]
            if args.command == "kick":
                from .layout.kick import kick_tcl
                write(args.output, kick_tcl(devices, args.cell))
            else:
                from .schematic import kick_schematic, kick_symbol
                write(args.output, kick_schematic(devices, args.cell))
                if args.output != "-":
                    write(str(Path(args.output).with_name(f"{args.cell}.sym")), kick_symbol(args.cell))
        elif args.command == "driver":
            wn, wp = sized_driver(args)
            write(args.output, driver_tcl(args.cell, wn, wp, args.finger_max))
        else:
            wn, wp = sized_driver(args)
            write(args.output, driver_schematic(args.cell, wn, wp, args.finger_max))
    except (LayoutError, RecordError, BoundError, KitError, SizeError, fit_errors()) as error:
        print(f"plumb: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
