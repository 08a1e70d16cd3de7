# xschem schematics of generated cells

from typing import NamedTuple

from .layout.array import RING, placement
from .layout.driver import FINGER_LIMIT_UM, driver_devices

HEADER = "v {{xschem version=3.4.5 file_version=1.2\n* {note}\n}}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n"

# pin offsets of the kit's fet symbols: drain, gate, source, body
NFET_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PFET_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}


def fet_line(mos, x, y):
    model = ("nfet_01v8" if mos.kind == "n" else "pfet_01v8") + ("_lvt" if getattr(mos, "lvt", True) else "")
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={mos.name} "
            f"L={mos.l / 1000:g} W={mos.w / 1000:g} nf=1 mult={mos.nf} model={model} spiceprefix=X}}")


def label_line(net, x, y, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l_{x}_{y} lab={net}}}"


def driver_schematic(cell, wn_um, wp_um, finger_max_um=FINGER_LIMIT_UM, lp_um=0.35):
    """An xschem schematic of the driver, device for device as drawn."""
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]
    x = 0
    for nmos, pmos in driver_devices(wn_um, wp_um, finger_max_um, lp_um):
        for mos, y in ((pmos, -200), (nmos, 200)):
            pins = NFET_PINS if mos.kind == "n" else PFET_PINS
            body = "VSS" if mos.kind == "n" else mos.source
            nets = {"D": mos.drain, "G": mos.gate, "S": mos.source, "B": body}
            lines.append(fet_line(mos, x, y))
            for pin, (dx, dy) in pins.items():
                lines.append(label_line(nets[pin], x + dx, y + dy, pin != "G"))
        x += 300
    for index, (port, symbol) in enumerate((("D", "ipin"), ("BOT", "opin"), ("VDD", "iopin"),
                                             ("VREF", "iopin"), ("VSS", "iopin"))):
        lines.append(f"C {{{symbol}.sym}} -200 {-200 + 60 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def unit_schematic(cell, side_um):
    """An xschem schematic of the unit capacitor at the drawn side."""
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n"),
             f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 0 0 0 0 {{name=C1 model=cap_mim_m3_1 W={side_um:g} L={side_um:g} "
             "MF=1 spiceprefix=X}",
             "C {iopin.sym} 0 -30 0 0 {name=p1 lab=TOP}",
             "C {iopin.sym} 0 30 0 0 {name=p2 lab=BOT}"]
    return "\n".join(lines) + "\n"


def array_schematic(cell, side_um, bits):
    """An xschem schematic of the capacitor array, one instance for every unit and dummy as placed."""
    grid = placement(bits)
    width = 2 ** (bits // 2)
    lattice = width + 2 * RING
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]
    for index, port in enumerate(["TOP"] + [f"B{bit}" for bit in range(bits - 1, -1, -1)] + ["VSS"]):
        lines.append(f"C {{iopin.sym}} -400 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    number = 0
    for j in range(lattice - 1, -1, -1):
        for i in range(lattice):
            core = (i - RING, j - RING)
            net = grid.get(core)
            top, bottom = ("TOP", "VSS" if net == "T" else net) if net else ("VSS", "VSS")
            number += 1
            x, y = i * 100, (lattice - 1 - j) * 100
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{number} model=cap_mim_m3_1 "
                         f"W={side_um:g} L={side_um:g} MF=1 spiceprefix=X}}")
            lines.append(label_line(top, x, y - 30, False))
            lines.append(label_line(bottom, x, y + 30, False))
    return "\n".join(lines) + "\n"


SAMPLER_PINS = (("VIN", "in"), ("TOP", "inout"), ("SAMPLE", "in"), ("SAMPLE_B", "in"), ("VREF", "inout"),
                ("VSS", "inout"))
DRIVER_PINS = (("D", "in"), ("BOT", "out"), ("VDD", "inout"), ("VREF", "inout"), ("VSS", "inout"))


def symbol(cell, pins):
    """An xschem symbol of a subcircuit, its pins in the port order of the cell's schematic."""
    height = 20 * len(pins)
    lines = ["v {xschem version=3.4.5 file_version=1.2",
             f"* {cell}: written by plumb.schematic, edit the generator and not this file",
             "}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"B 4 -60 -20 60 {height} {{}}",
             f"T {{@symname}} -55 {height + 5} 0 0 0.2 0.2 {{}}"]
    for index, (pin, direction) in enumerate(pins):
        y = 20 * index
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir={direction}}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{pin}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def block_pins(bits):
    """The block's ports in the order of its schematic, with their directions."""
    ports = ["VIN", "TOP", "SAMPLE", "SAMPLE_B"] + [f"D{bit}" for bit in range(bits - 1, -1, -1)] + ["VREF", "VDD", "VSS"]
    return [(port, "in" if port.startswith(("D", "VIN", "SAMPLE")) else "inout") for port in ports]


def block_schematic(cell, bits, array_cell="cdac10_array"):
    """An xschem schematic of the block: the array and one driver for every bit."""
    array_pins = ("TOP",) + tuple(f"B{bit}" for bit in range(bits - 1, -1, -1)) + ("VSS",)
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]
    for index, (port, direction) in enumerate(block_pins(bits)):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}.sym}} -400 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # place the array and the drivers with a label on every pin
    lines.append(f"C {{{array_cell}.sym}} 0 0 0 0 {{name=xarray}}")
    for index, pin in enumerate(array_pins):
        lines.append(label_line(pin, -80, 20 * index, False))
    lines.append("C {cdac_sampler.sym} 0 -400 0 0 {name=xs}")
    for index, (pin, _) in enumerate(SAMPLER_PINS):
        lines.append(label_line(pin, -80, -400 + 20 * index, False))
    for column, bit in enumerate(range(bits - 1, -1, -1)):
        x = 300 + 200 * column
        lines.append(f"C {{cdac_drv_d{bit}.sym}} {x} 0 0 0 {{name=xd{bit}}}")
        for index, net in enumerate((f"D{bit}", f"B{bit}", "VDD", "VREF", "VSS")):
            lines.append(label_line(net, x - 80, 20 * index, False))
    return "\n".join(lines) + "\n"


def block_symbols(bits, array_cell="cdac10_array"):
    """Symbols of the block's subcells, keyed by file name."""
    array_pins = ("TOP",) + tuple(f"B{bit}" for bit in range(bits - 1, -1, -1)) + ("VSS",)
    symbols = {f"{array_cell}.sym": symbol(array_cell, [(pin, "inout") for pin in array_pins])}
    for bit in range(bits):
        symbols[f"cdac_drv_d{bit}.sym"] = symbol(f"cdac_drv_d{bit}", DRIVER_PINS)
    symbols["cdac_sampler.sym"] = symbol("cdac_sampler", SAMPLER_PINS)
    return symbols


def sampler_schematic(cell, columns, caps, ports):
    """An xschem schematic of the sampler, device for device as drawn, each cap plate its own instance."""
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]
    x = 0
    for nmos, pmos in columns:
        for mos, y in ((pmos, -200), (nmos, 200)):
            if not mos:
                continue
            pins = NFET_PINS if mos.kind == "n" else PFET_PINS
            nets = {"D": mos.drain, "G": mos.gate, "S": mos.source, "B": mos.body}
            lines.append(fet_line(mos, x, y))
            for pin, (dx, dy) in pins.items():
                lines.append(label_line(nets[pin], x + dx, y + dy, pin != "G"))
        x += 300
    for cap in caps:
        for plate in range(cap.count):
            side = cap.side / 1000
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} 600 0 0 {{name={cap.name}{plate + 1} "
                         f"model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X}}")
            lines.append(label_line(cap.top, x, 570, False))
            lines.append(label_line(cap.bottom, x, 630, False))
            x += 100
    for index, (port, symbol) in enumerate(ports):
        lines.append(f"C {{{symbol}.sym}} -200 {-200 + 60 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def sampler_cell_schematic(cell, switch_fingers, finger_nm):
    from .layout.sampler import SAMPLER_PORTS, sampler_design
    columns, caps = sampler_design(switch_fingers, finger_nm)
    return sampler_schematic(cell, columns, caps, SAMPLER_PORTS)


COMPARATOR_PINS = (("INP", "in"), ("INN", "in"), ("CLK", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VDD", "inout"),
                   ("VSS", "inout"))
COMPARATOR_DUMMY = "MDUM"


class Finger(NamedTuple):
    name: str
    kind: str
    w: int
    l: int
    nf: int


def comparator_schematic(devices, cell="sar_comparator"):
    """An xschem schematic of the comparator, device for device as drawn, with the pair's end dummies."""
    from .layout.comparator import DUMMIES, checked_devices
    found, shapes = checked_devices(devices)
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]

    # every device of the record, then the pair's dummies, their gates and outer ends on VSS
    rows = [(found[name], shapes[name]) for name in found]
    w, l, _ = shapes["MINP"]
    rows.append((None, (w, l, DUMMIES)))
    for index, (device, (width, length, fingers)) in enumerate(rows):
        x, y = 300 * (index % 10), 400 * (index // 10)
        if device is None:
            fet = Finger(COMPARATOR_DUMMY, "n", width, length, fingers)
            nets = {"D": "TAIL", "G": "VSS", "S": "VSS", "B": "VSS"}
        else:
            fet = Finger(device.name, "n" if device.model.startswith("nfet") else "p", width, length, fingers)
            nets = {"D": device.drain, "G": device.gate, "S": device.source, "B": device.body}
        lines.append(fet_line(fet, x, y))
        for pin, (dx, dy) in (NFET_PINS if fet.kind == "n" else PFET_PINS).items():
            lines.append(label_line(nets[pin], x + dx, y + dy, pin != "G"))
    for index, (port, direction) in enumerate(COMPARATOR_PINS):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}.sym}} -200 {-200 + 60 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def comparator_symbol(cell="sar_comparator"):
    return symbol(cell, COMPARATOR_PINS)


KICK_PINS = (("TOP", "inout"), ("CLK", "in"), ("VDD", "inout"), ("VSS", "inout"))
KICK_NETS = {"n": {"D": "TOP", "G": "CLK", "S": "TOP", "B": "VSS"}, "p": {"D": "TOP", "G": "VDD", "S": "TOP", "B": "VDD"}}


def kick_schematic(devices, cell="sar_kick_cancel"):
    """An xschem schematic of the kickback canceller and its linearizer, one instance for every finger as drawn."""
    from .layout.kick import kick_shapes
    canceller, linearizer = kick_shapes(devices)
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]

    # canceller nfets in rows of six, then the linearizer's pfets below them
    row = 0
    for kind, prefix, (w, l, fingers) in (("n", "MKICK", canceller), ("p", "MLIN", linearizer)):
        pins = NFET_PINS if kind == "n" else PFET_PINS
        for index in range(fingers):
            x, y = 300 * (index % 6), 400 * (row + index // 6)
            lines.append(fet_line(Finger(f"{prefix}{index + 1}", kind, w, l, 1), x, y))
            for pin, (dx, dy) in pins.items():
                lines.append(label_line(KICK_NETS[kind][pin], x + dx, y + dy, pin != "G"))
        row += -(-fingers // 6)
    for index, (port, direction) in enumerate(KICK_PINS):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}.sym}} -200 {-200 + 60 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def kick_symbol(cell="sar_kick_cancel"):
    return symbol(cell, KICK_PINS)


def frontend_pins(bits):
    """The front end's ports in order, with their directions."""
    return ([("VIN", "in"), ("SAMPLE", "in"), ("SAMPLE_B", "in")] + [(f"D{bit}", "in") for bit in range(bits - 1, -1, -1)]
            + [("VREF", "inout"), ("VCM", "in"), ("CLK", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VDD", "inout"),
               ("VSS", "inout")])


def frontend_schematic(cell, bits, block_cell="cdac10", comparator_cell="sar_comparator", kick_cell="sar_kick_cancel"):
    """An xschem schematic of the front end: the block and the comparator joined on TOP, and the canceller on TOP."""
    lines = [HEADER.format(note=f"{cell}: written by plumb.schematic, edit the generator and not this file").rstrip("\n")]
    for index, (port, direction) in enumerate(frontend_pins(bits)):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}.sym}} -400 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # place the block and the comparator with a label on every pin
    lines.append(f"C {{{block_cell}.sym}} 0 0 0 0 {{name=xcdac}}")
    for index, (pin, _) in enumerate(block_pins(bits)):
        lines.append(label_line(pin, -80, 20 * index, False))
    nets = {"INP": "TOP", "INN": "VCM"}
    lines.append(f"C {{{comparator_cell}.sym}} 400 0 0 0 {{name=xcomparator}}")
    for index, (pin, _) in enumerate(COMPARATOR_PINS):
        lines.append(label_line(nets.get(pin, pin), 320, 20 * index, False))
    lines.append(f"C {{{kick_cell}.sym}} 800 0 0 0 {{name=xkick}}")
    for index, (pin, _) in enumerate(KICK_PINS):
        lines.append(label_line(pin, 720, 20 * index, False))
    return "\n".join(lines) + "\n"


def frontend_symbols(bits, block_cell="cdac10", comparator_cell="sar_comparator", kick_cell="sar_kick_cancel"):
    """Symbols of the front end's subcells, keyed by file name."""
    return {f"{block_cell}.sym": symbol(block_cell, block_pins(bits)),
            f"{comparator_cell}.sym": comparator_symbol(comparator_cell),
            f"{kick_cell}.sym": kick_symbol(kick_cell)}
