# CDAC block

from .array import array_canvas
from .driver import driver_canvas
from .magic import GRID_NM, Canvas, LayoutError, snap

# block wiring, in nm
STRAP_GAP = 500
VREF_STRAP = 2000
VDD_STRAP = 1000
VSS_STRAP = 2000
VSS_SIDE = 1200
SIDE_CLEAR = 600
DRIVER_GAP = 870
RAIL_OVERLAP = 400
STUB = 1000
STUB_INSET = 100
LEAD = 400
MSB_LEAD = 1200
VIA1_INSET = 110
VIA2_M2 = 40
VIA2_M3 = 60
BUS_END = 400
EDGE = 600
SAMPLER_GAP = 1500
TOP_RISE = 400
VREF_RISE = 1200


def block_canvas(side_um, bits, drivers, cell="cdac10", array_cell="cdac10_array", sampler=None):
    """The array with its drivers in a row under the bottom-plate buses, drivers[bit] = (wn, wp) in um."""
    array, shape = array_canvas(side_um, bits, array_cell)
    ax0, ay0, _, _ = array.bounds()
    canvas = Canvas(cell)
    canvas.place(array_cell, "xarray", 0, 0)

    # read each driver's rails and tracks from its generator
    row = []
    for bit in range(bits - 1, -1, -1):
        if bit not in drivers:
            raise LayoutError(f"the record has no driver for D{bit}")
        name = f"cdac_drv_d{bit}"
        row.append((bit, name, driver_canvas(name, *drivers[bit])))

    # run the supply straps under the array, VREF nearest
    vref_y1 = ay0 - STRAP_GAP
    vref_y0 = vref_y1 - VREF_STRAP
    vdd_y1 = vref_y0 - STRAP_GAP
    vdd_y0 = vdd_y1 - VDD_STRAP

    # place the drivers in a row, D9 first, with their VSS rails in line
    row_y = vdd_y0 - STRAP_GAP - max(driver.bounds()[3] for _, _, driver in row)
    side_x0, side_x1 = ax0 - VSS_SIDE + 400, ax0 + 400
    x = side_x1 + SIDE_CLEAR
    places = []
    for bit, name, driver in row:
        left, _, right, _ = driver.bounds()
        origin = x - left
        canvas.place(name, f"xd{bit}", origin, row_y)
        places.append((bit, driver, origin))
        x = origin + right + DRIVER_GAP
    row_x1 = x - DRIVER_GAP
    strap_x0 = side_x1 + SIDE_CLEAR
    vref = canvas.paint("metal2", strap_x0, vref_y0, row_x1, vref_y1)
    vdd = canvas.paint("metal2", strap_x0, vdd_y0, row_x1, vdd_y1)

    # tie VSS under the row to the array's strap at the left edge
    vss_y1 = row_y + RAIL_OVERLAP
    vss_y0 = vss_y1 - VSS_STRAP
    vss = canvas.paint("metal2", side_x0, vss_y0, row_x1, vss_y1)
    canvas.paint("metal2", side_x0, vss_y0, side_x1, ay0 + 2000)
    bottom = vss_y0 - EDGE

    # join every driver to the straps and its bus, and bring its input to the bottom edge
    buses = {bit: array.port(f"B{bit}") for bit in range(bits)}
    bus_end = shape.lattice * shape.pitch_x
    inputs, leads = [], []
    for bit, driver, origin in places:
        rail = driver.port("VSS")
        canvas.paint("via1", origin + rail.x0 + 300, row_y + rail.y0 + VIA1_INSET,
                     origin + rail.x1 - 300, row_y + rail.y1 - VIA1_INSET)

        low = driver.port("VDD")
        x0 = origin + low.x0 + STUB_INSET
        canvas.paint("metal1", x0, row_y + low.y0, x0 + STUB, vdd_y1)
        canvas.paint("via1", x0 + VIA1_INSET, vdd_y0 + VIA1_INSET, x0 + STUB - VIA1_INSET, vdd_y1 - VIA1_INSET)

        high = driver.port("VREF")
        x1 = origin + high.x1 - STUB_INSET
        canvas.paint("metal1", x1 - STUB, row_y + high.y0, x1, vref_y1)
        canvas.paint("via1", x1 - STUB + VIA1_INSET, vref_y0 + VIA1_INSET, x1 - VIA1_INSET, vref_y1 - VIA1_INSET)

        # run the bottom-plate lead up over the pfets to its bus on met3
        track = driver.port("BOT")
        width = MSB_LEAD if bit == bits - 1 else LEAD
        centre = snap(origin + (track.x0 + track.x1) // 2)
        bus = buses[bit]
        lead = canvas.paint("metal3", centre - width // 2, row_y + track.y0, centre + width // 2, bus.y1 + VIA2_M3)
        canvas.paint("via2", lead.x0 + VIA2_M3, bus.y0 + VIA2_M2, lead.x1 - VIA2_M3, bus.y1 - VIA2_M2)
        if lead.x1 + BUS_END > bus_end:
            canvas.paint("metal2", bus_end - bus.y1 + bus.y0, bus.y0, lead.x1 + BUS_END, bus.y1)
        leads.append((bit, lead))

        # run the input down over the nfets on met3
        track = driver.port("D")
        centre = snap(origin + (track.x0 + track.x1) // 2)
        canvas.paint("metal3", centre - LEAD // 2, bottom, centre + LEAD // 2, row_y + track.y1)
        inputs.append((bit, canvas.paint("metal3", centre - LEAD // 2, bottom, centre + LEAD // 2, bottom + LEAD)))

    # place the sampler above the array's TOP exit, and label its ports first, TOP on the exit
    top = array.port("TOP")
    pins = place_sampler(canvas, sampler, top, side_x0, side_x1, vref, ay0) if sampler is not None else {}
    if pins:
        canvas.label("VIN", "metal3", pins["VIN"])
    canvas.label("TOP", "metal4", canvas.paint("metal4", top.x0, top.y0, top.x1, top.y1))
    for port in ("SAMPLE", "SAMPLE_B"):
        if pins:
            canvas.label(port, "metal3", pins[port])
    for bit, pin in inputs:
        canvas.label(f"D{bit}", "metal3", pin)
    canvas.label("VREF", "metal2", canvas.paint("metal2", vref.x0, vref.y0, vref.x0 + 1000, vref.y1))
    canvas.label("VDD", "metal2", canvas.paint("metal2", vdd.x0, vdd.y0, vdd.x0 + 1000, vdd.y1))
    canvas.label("VSS", "metal2", canvas.paint("metal2", vss.x0, vss.y0, vss.x0 + 1000, vss.y1))

    # name the bottom-plate nets for the layout checks, without making them ports
    for bit, lead in leads:
        canvas.label(f"B{bit}", "metal3", canvas.paint("metal3", lead.x0, vdd_y0 - STRAP_GAP, lead.x1,
                                                       vdd_y0 - STRAP_GAP + 400), port=False)
    return canvas


def free_x(sampler, track, reach_y):
    """An x on the sampler's TOP track that no met4 of the sampler comes near below reach_y."""
    blocked = [rect for layer, rect in sampler.shapes if layer == "metal4" and rect.y0 < reach_y]
    for x in range(track.x0 + 400, track.x1 - 400, GRID_NM * 10):
        if all(x + TOP_RISE // 2 + 300 <= rect.x0 or rect.x1 + 300 <= x - TOP_RISE // 2 for rect in blocked):
            return x
    raise LayoutError("the sampler's TOP track has no place clear of its met4 leads for the rise from the array")


def place_sampler(canvas, sampler, top, side_x0, side_x1, vref, ay0):
    """Put the sampler over the TOP exit and join it to TOP, VSS and VREF; leave pin rects for its inputs."""
    track = sampler.port("TOP")
    tx = free_x(sampler, track, track.y1)
    ox, oy = snap(top.cx - tx), top.y1 + SAMPLER_GAP
    canvas.place(sampler.cell, "xs", ox, oy)

    # rise on met4 from the array's exit to the TOP track
    ty = oy + (track.y0 + track.y1) // 2
    canvas.paint("metal4", top.cx - TOP_RISE // 2, top.y0, top.cx + TOP_RISE // 2, ty + 200)
    canvas.paint("via3", top.cx - 160, ty - 160, top.cx + 160, ty + 160)

    # carry the VSS side strap up to the sampler's rail
    rail = sampler.port("VSS")
    canvas.paint("metal2", side_x0, ay0, side_x1, oy + rail.y1)
    canvas.paint("metal1", side_x0, oy + rail.y0, ox + rail.x0 + 1000, oy + rail.y1)
    canvas.paint("via1", side_x0 + 200, oy + rail.y0 + 110, side_x1 - 200, oy + rail.y1 - 110)

    # bring VREF from the left end of its strap up the left edge on met4 to the sampler's VREF rail
    high = sampler.port("VREF")
    rise_x0, rise_x1 = side_x0 - SIDE_CLEAR - VREF_RISE, side_x0 - SIDE_CLEAR
    canvas.paint("metal3", vref.x0, vref.y0, vref.x0 + 1000, vref.y1)
    canvas.paint("via2", vref.x0 + 100, vref.y0 + 100, vref.x0 + 900, vref.y1 - 100)
    canvas.paint("via3", vref.x0 + 100, vref.y0 + 100, vref.x0 + 900, vref.y1 - 100)
    canvas.paint("metal4", rise_x0, vref.y0, vref.x0 + 1000, vref.y1)
    canvas.paint("metal4", rise_x0, vref.y0, rise_x1, oy + high.y1 + 300)
    canvas.paint("metal1", rise_x0, oy + high.y0, ox + high.x0 + 1000, oy + high.y1)
    stack_y0, stack_y1 = oy + high.y0 - 300, oy + high.y1 + 300
    for layer in ("metal1", "metal2", "metal3"):
        canvas.paint(layer, rise_x0, stack_y0, rise_x1, stack_y1)
    for via in ("via1", "via2", "via3"):
        canvas.paint(via, rise_x0 + 150, stack_y0 + 150, rise_x1 - 150, stack_y1 - 150)

    # copy the input tracks for the block's pins
    pins = {}
    for port in ("VIN", "SAMPLE", "SAMPLE_B"):
        rect = sampler.port(port)
        pins[port] = canvas.paint("metal3", ox + rect.x0, oy + rect.y0, ox + rect.x1, oy + rect.y1)
    return pins


def block_tcl(side_um, bits, drivers, cell="cdac10", sampler=None):
    canvas = block_canvas(side_um, bits, drivers, cell, sampler=sampler)
    return canvas.tcl(f"{cell}, {bits} bits, the array, its drivers and the sampler, written by plumb")
