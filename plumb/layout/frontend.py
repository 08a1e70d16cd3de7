# SAR front end

from .array import array_canvas
from .block import block_canvas
from .driver import NWELL_SPACING, driver_canvas
from .magic import Canvas, LayoutError, Rect, snap

# TOP strip from the array's exit to the comparator's INP, nm
CLEAR = 300
STRIP = 400
COMPARATOR_GAP = 1500
PAD = 1000
PAD_HEIGHT = 600
VIA3 = 320
VIA3_INSET = 100

# supply columns on the right, nm
COLUMN_GAP = 1000
COLUMN_SPACE = 500
VDD_COLUMN = 1000
VSS_COLUMN = 2000
RAIL_OVERLAP = 1000
LANDING = 1000
VIA1_INSET = 150

# canceller between the sampler and the comparator, nm
KICK_GAP = 500
LINK_OVERLAP = 500

# top-cell ports taken from the comparator, under the front end's names
COMPARATOR_PORTS = {"VCM": "INN", "CLK": "CLK", "OUTP": "OUTP", "OUTN": "OUTN"}


def cdac_parts(side_um, bits, drivers, sampler, cell="cdac10", array_cell="cdac10_array"):
    """The block's canvas, and the canvases of the cells that it places by cell name."""
    block = block_canvas(side_um, bits, drivers, cell, array_cell, sampler=sampler)
    parts = {array_cell: array_canvas(side_um, bits, array_cell)[0], sampler.cell: sampler}
    for bit in range(bits):
        parts[f"cdac_drv_d{bit}"] = driver_canvas(f"cdac_drv_d{bit}", *drivers[bit])
    return block, parts


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def grown(rect, by):
    return Rect(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)


def footprint(block, parts):
    """The block's own shapes and the outline of every cell that it places, in the block's frame."""
    shapes = list(block.shapes)
    for cell, instance, x, y in block.instances:
        if cell not in parts:
            raise LayoutError(f"{block.cell} places {cell} as {instance}, and its drawing was not given")
        x0, y0, x1, y1 = parts[cell].bounds()
        shapes.append((cell, Rect(x0 + x, y0 + y, x1 + x, y1 + y)))
    return shapes


def label_of(canvas, name):
    """Layer and rectangle of the port label called name."""
    found = [(layer, rect) for label, layer, rect, port in canvas.labels if label == name and port]
    if len(found) != 1:
        raise LayoutError(f"{canvas.cell} has {len(found)} ports {name}, one expected")
    return found[0]


def strap_of(block, name):
    """The met2 strap under the block's port label, to its right end."""
    pin = block.port(name)
    found = [rect for layer, rect in block.shapes
             if layer == "metal2" and (rect.y0, rect.y1) == (pin.y0, pin.y1) and rect.x0 <= pin.x0]
    if not found:
        raise LayoutError(f"{block.cell} has no met2 strap under its {name} label")
    return max(found, key=lambda rect: rect.x1)


def frontend_canvas(block, parts, comparator, kick, cell="sar_frontend"):
    """The block at the origin and the comparator to its right, TOP on met4 to INP and the supplies joined.

    The kickback canceller stands in the column between the two, above the strip."""
    canvas = Canvas(cell)
    canvas.place(block.cell, "xcdac", 0, 0)
    shapes = footprint(block, parts)

    # find the block's met4 rise on TOP, which the strip leaves from
    top = block.port("TOP")
    exits = [rect for layer, rect in block.shapes if layer == "metal4" and touches(rect, top)]
    rises = [rect for rect in exits if rect.y1 > top.y1]
    if not rises:
        raise LayoutError(f"{block.cell} has no met4 rise from its TOP exit")
    rise = max(rises, key=lambda rect: rect.y1)
    strip_y0 = top.y1 + CLEAR
    strip_y1 = strip_y0 + STRIP
    centre = (strip_y0 + strip_y1) // 2

    # place the comparator with its INP track at the strip's height, clear of the block beside it
    inp = comparator.port("INP")
    cx0, cy0, cx1, cy1 = comparator.bounds()
    if inp.x0 != cx0:
        raise LayoutError(f"{comparator.cell}'s INP track does not reach its left edge")
    oy = snap(centre - (inp.y0 + inp.y1) // 2)
    beside = [rect for _, rect in shapes if rect.y0 < oy + cy1 + COMPARATOR_GAP and oy + cy0 - COMPARATOR_GAP < rect.y1]
    ox = -snap(-(max(rect.x1 for rect in beside) + COMPARATOR_GAP)) - cx0
    canvas.place(comparator.cell, "xcomparator", ox, oy)

    # Run TOP on met4 just above the array and drop to a met3 pad on INP. A route over the core would
    # cross the bottom-plate met3 and couple every bit into TOP.
    pad = canvas.paint("metal3", ox - PAD, centre - PAD_HEIGHT // 2, ox, centre + PAD_HEIGHT // 2)
    canvas.paint("metal3", ox - PAD, oy + inp.y0, ox + PAD // 2, oy + inp.y1)
    canvas.paint("via3", pad.x0 + VIA3_INSET, centre - VIA3 // 2, pad.x1 - VIA3_INSET, centre + VIA3 // 2)
    strip = canvas.paint("metal4", rise.x0, strip_y0, pad.x1, strip_y1)

    # place the canceller against the comparator, its foot just above the strip
    kx0, ky0, kx1, ky1 = kick.bounds()
    kx = snap(ox + cx0 - KICK_GAP - kx1)
    ky = -snap(-(strip_y1 + CLEAR)) - ky0
    outline = Rect(kx + kx0, ky + ky0, kx + kx1, ky + ky1)
    for layer, rect in shapes:
        if overlaps(grown(rect, KICK_GAP), outline):
            raise LayoutError(f"{kick.cell} at {outline.x0} {outline.y0} {outline.x1} {outline.y1} nm comes within "
                              f"{KICK_GAP} nm of {layer} at {rect.x0} {rect.y0} {rect.x1} {rect.y1}, so the column "
                              f"beside {comparator.cell} is too narrow")
    canvas.place(kick.cell, "xkick", kx, ky)

    # Rise on met4 from the strip straight onto the canceller's TOP pad. Its CLK and supplies leave on the
    # comparator's side, so the rise and the pad are all the wire that TOP gains.
    landing = kick.port("TOP")
    lx, ly = kx + landing.cx, ky + (landing.y0 + landing.y1) // 2
    canvas.paint("metal3", kx + landing.x0, ky + landing.y0, kx + landing.x1, ky + landing.y1)
    canvas.paint("via3", lx - VIA3 // 2, ly - VIA3 // 2, lx + VIA3 // 2, ly + VIA3 // 2)
    canceller_rise = canvas.paint("metal4", lx - STRIP // 2, strip_y0, lx + STRIP // 2, ky + landing.y1)

    # refuse a route that comes near anything of the block but its own TOP exit
    for layer, rect in shapes:
        for route in (strip, pad, canceller_rise):
            if not any(rect is own for own in exits) and overlaps(grown(rect, CLEAR), route):
                raise LayoutError(f"the TOP route at {route.x0} {route.y0} {route.x1} {route.y1} nm comes within "
                                  f"{CLEAR} nm of {layer} at {rect.x0} {rect.y0} {rect.x1} {rect.y1}")

    # extend the supply straps past the block and run them up on met2, VDD inside
    vdd, vss = strap_of(block, "VDD"), strap_of(block, "VSS")
    if vss.y1 >= vdd.y0:
        raise LayoutError(f"{block.cell}'s VSS strap is not below its VDD strap, so the supply columns would cross")
    right = max(max(rect.x1 for _, rect in shapes), ox + cx1)
    vdd_x0 = right + COLUMN_GAP
    vdd_x1 = vdd_x0 + VDD_COLUMN
    vss_x0 = vdd_x1 + COLUMN_SPACE
    vss_x1 = vss_x0 + VSS_COLUMN
    for strap, x0, x1, name in ((vdd, vdd_x0, vdd_x1, "VDD"), (vss, vss_x0, vss_x1, "VSS")):
        rail = comparator.port(name)
        if rail.x1 != cx1:
            raise LayoutError(f"{comparator.cell}'s {name} rail does not reach its right edge")
        rail_y = oy + (rail.y0 + rail.y1) // 2
        landing_y0, landing_y1 = rail_y - LANDING // 2, rail_y + LANDING // 2
        canvas.paint("metal2", strap.x1 - RAIL_OVERLAP, strap.y0, x1, strap.y1)
        canvas.paint("metal2", x0, strap.y0, x1, landing_y1)

        # land the column on the comparator's rail with met1
        canvas.paint("metal1", ox + rail.x1 - RAIL_OVERLAP, oy + rail.y0, x1, oy + rail.y1)
        canvas.paint("metal1", x0, landing_y0, x1, landing_y1)
        canvas.paint("via1", x0 + VIA1_INSET, landing_y0 + VIA1_INSET, x1 - VIA1_INSET, landing_y1 - VIA1_INSET)

    # take the canceller's CLK riser to the comparator's clock track on met3
    clock, riser = comparator.port("CLK"), kick.port("CLK")
    if clock.x0 != cx0:
        raise LayoutError(f"{comparator.cell}'s CLK track does not reach its left edge")
    track_y0, track_y1 = oy + clock.y0, oy + clock.y1
    canvas.paint("metal3", kx + riser.x0, min(ky + riser.y0, track_y0), kx + riser.x1, max(ky + riser.y1, track_y1))
    canvas.paint("metal3", kx + riser.x0, track_y0, ox + LINK_OVERLAP, track_y1)

    # run the canceller's ring into the comparator's VSS rail on met1
    rail, ring = comparator.port("VSS"), kick.port("VSS")
    if rail.x0 != cx0:
        raise LayoutError(f"{comparator.cell}'s VSS rail does not reach its left edge")
    if not ky + ring.y0 <= oy + rail.y0 < oy + rail.y1 <= ky + ring.y1:
        raise LayoutError(f"{kick.cell}'s VSS ring does not reach the height of {comparator.cell}'s VSS rail")
    canvas.paint("metal1", kx + ring.x0, oy + rail.y0, ox + LINK_OVERLAP, oy + rail.y1)

    # run the linearizer's tap ring into the comparator's VDD rail on met1
    rail, ring = comparator.port("VDD"), kick.port("VDD")
    if rail.x0 != cx0:
        raise LayoutError(f"{comparator.cell}'s VDD rail does not reach its left edge")
    if not ky + ring.y0 <= oy + rail.y0 < oy + rail.y1 <= ky + ring.y1:
        raise LayoutError(f"{kick.cell}'s VDD ring does not reach the height of {comparator.cell}'s VDD rail")
    canvas.paint("metal1", kx + ring.x0, oy + rail.y0, ox + LINK_OVERLAP, oy + rail.y1)

    # Fill the gap between the linearizer's well and the comparator's, which would otherwise stand closer
    # than the well spacing. The fill spans the comparator's well exactly, so the joined well has no notch.
    wells = [rect for layer, rect in kick.shapes if layer == "nwell"]
    for layer, rect in comparator.shapes:
        if layer != "nwell" or rect.x0 != cx0:
            continue
        for well in wells:
            if ky + well.y1 + NWELL_SPACING <= oy + rect.y0 or oy + rect.y1 + NWELL_SPACING <= ky + well.y0:
                continue
            if kx + well.x1 != kx + kx1 or not ky + well.y0 <= oy + rect.y0 < oy + rect.y1 <= ky + well.y1:
                raise LayoutError(f"{kick.cell}'s well does not span {comparator.cell}'s well beside it, so the "
                                  "two cannot be joined")
            canvas.paint("nwell", kx + well.x1, oy + rect.y0, ox + rect.x0, oy + rect.y1)

    # label the ports over the subcells' pins, in the front end's order
    names = [label for label, _, _, port in block.labels if port]
    bits = [name for name in names if name[0] == "D" and name[1:].isdigit()]
    for name in ["VIN", "SAMPLE", "SAMPLE_B"] + bits + ["VREF"]:
        layer, rect = label_of(block, name)
        canvas.label(name, layer, canvas.paint(layer, rect.x0, rect.y0, rect.x1, rect.y1))
    for name, pin in COMPARATOR_PORTS.items():
        layer, rect = label_of(comparator, pin)
        canvas.label(name, layer, canvas.paint(layer, ox + rect.x0, oy + rect.y0, ox + rect.x1, oy + rect.y1))
    for name in ("VDD", "VSS"):
        layer, rect = label_of(block, name)
        canvas.label(name, layer, canvas.paint(layer, rect.x0, rect.y0, rect.x1, rect.y1))

    # name the joined net for probes and the block's bottom plates for the layout checks, without making them ports
    canvas.label("TOP", "metal4", strip, port=False)
    for name, layer, rect, port in block.labels:
        if not port:
            canvas.label(name, layer, canvas.paint(layer, rect.x0, rect.y0, rect.x1, rect.y1), port=False)
    return canvas


def top_route(canvas):
    """The met4 strip that carries TOP to the comparator."""
    found = [rect for label, layer, rect, port in canvas.labels if label == "TOP" and layer == "metal4" and not port]
    if len(found) != 1:
        raise LayoutError(f"{canvas.cell} has {len(found)} TOP strips, one expected")
    return found[0]


def kick_rise(canvas):
    """The met4 rise from the TOP strip onto the canceller."""
    strip = top_route(canvas)
    found = [rect for layer, rect in canvas.shapes if layer == "metal4" and rect is not strip]
    if len(found) != 1:
        raise LayoutError(f"{canvas.cell} has {len(found)} met4 rises from its TOP strip, one expected")
    return found[0]


def frontend_tcl(canvas):
    block, comparator, kick = (cell for cell, *_ in canvas.instances)
    return canvas.tcl(f"{canvas.cell}, {block} beside {comparator} joined on TOP, {kick} between them, "
                      "written by plumb")
