# Kickback canceller

import math

from ..comparator import NFET
from .comparator import CORNER_GAP, COLUMN, PAD_Y, PAIR_BAR, PAIR_BAR_GAP, RING, RING_CLEAR, RING_GAP, TRACK_HALF
from .driver import END_SD, MID_SD, NFET_L_NM, PFET_L_MIN_NM, W_MIN_NM, group_span
from .magic import GRID_NM, Canvas, LayoutError, to_nm

CELL = "sar_kick_cancel"
PORT_ORDER = ["TOP", "CLK", "VDD", "VSS"]
REPLICA = "MINP"

# The canceller's fingers are narrower than the pair's because the drawn cell adds its own CLK-to-TOP
# wiring coupling; at the full width the extracted front end was over-compensated by about 1 LSB.
FINGER_TRIM = 0.916

# The pfet linearizer is always off. Its p+ junctions to the well and its overlap on TOP bend TOP's
# charge the other way from the canceller's n+ junctions, which alone left conversions 2 codes off.
LINEARIZER_FINGERS = 20
LINEARIZER_L = PFET_L_MIN_NM

# widest cell that the column between the sampler and the comparator takes, nm
WIDTH_MAX = 6000

# rows, TOP lines and the port's via stack, nm
FIRST_ROW = RING + 760
ROW_GAP = 1400
LINE_DROP = 400
LINE = 320
PAD = 320
PORT_PAD = 600

# met2 past a via2 in one direction (via2.4a), nm
VIA2_REACH = 230

# linearizer well over the canceller's ring, and the well's margin past its tap ring (nsd in nwell 0.18), nm
WELL_GAP = 200
WELL_MARGIN = 80

# TOP's via1 above the canceller's top row, nm
BRIDGE_RISE = 200

LAYERS = {"n": ("ndiff", "nfetlvt", "ndc"), "p": ("pdiff", "pfetlvt", "pdc")}


def replica_shape(devices):
    """Finger width, length and count in nm of the pair's device MINP, refused unless the cell can draw them."""
    try:
        found = [device for device in devices if device.name == REPLICA]
    except (AttributeError, TypeError):
        raise LayoutError("the canceller takes the device list of plumb.comparator.read_comparator") from None
    if len(found) != 1:
        raise LayoutError(f"the device list holds {len(found)} devices {REPLICA}, one expected")
    device = found[0]
    if device.model != NFET:
        raise LayoutError(f"{REPLICA} is a {device.model}, where the canceller draws a {NFET}")
    fingers = device.fingers
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise LayoutError(f"{REPLICA} has {fingers!r} fingers; the canceller is drawn in units of two")
    w = to_nm(device.finger_um, f"{REPLICA} finger width")
    l = to_nm(device.l_um, f"{REPLICA} length")
    if w < W_MIN_NM:
        raise LayoutError(f"{REPLICA} finger of {w / 1000:g} um is under the 0.42 um device minimum")
    if trimmed(w) < W_MIN_NM:
        raise LayoutError(f"{REPLICA} finger of {w / 1000:g} um trims to {trimmed(w) / 1000:g} um, under the "
                          "0.42 um device minimum")
    if l < NFET_L_NM:
        raise LayoutError(f"{REPLICA} length {l / 1000:g} um is under the {NFET_L_NM / 1000:g} um of its model")
    if cell_width(1, l) > WIDTH_MAX:
        raise LayoutError(f"two fingers at {l / 1000:g} um make the canceller {cell_width(1, l) / 1000:g} um wide, "
                          f"past its {WIDTH_MAX / 1000:g} um")
    return w, l, fingers


def trimmed(w):
    return round(w * FINGER_TRIM / GRID_NM) * GRID_NM


def kick_shapes(devices):
    """Width, length and count in nm of the canceller's nfet fingers and of the linearizer's pfet fingers."""
    w, l, fingers = replica_shape(devices)
    return (trimmed(w), l, fingers), (w, LINEARIZER_L, LINEARIZER_FINGERS)


def cell_width(units, l):
    return 2 * (RING + RING_GAP) + group_span(2 * units, l)


def row_units(fingers, l):
    """Units of two fingers in each row from the bottom, in as few rows as the width limit allows."""
    most = 1
    while cell_width(most + 1, l) <= WIDTH_MAX:
        most += 1
    units = fingers // 2
    rows = math.ceil(units / most)
    return [units // rows + (1 if index < units % rows else 0) for index in range(rows)]


def draw_row(canvas, kind, units, w, l, x0, y0):
    """One row of fingers with its TOP line below and met1 pads on its gate bar.

    Returns the columns' x, the pads' x, the y of the TOP line and of the gate pads."""
    diffusion, gate, contact = LAYERS[kind]

    # draw the diffusion, the gates and their bar
    gates = [x0 + END_SD + index * (l + MID_SD) for index in range(2 * units)]
    canvas.paint(diffusion, x0, y0, x0 + group_span(2 * units, l), y0 + w)
    for gx in gates:
        canvas.paint(gate, gx, y0, gx + l, y0 + w)
        canvas.paint("poly", gx, y0 - 130, gx + l, y0)
        canvas.paint("poly", gx, y0 + w, gx + l, y0 + w + PAIR_BAR_GAP)
    canvas.paint("poly", gates[0], y0 + w + PAIR_BAR_GAP, gates[-1] + l, y0 + w + PAIR_BAR_GAP + PAIR_BAR)

    # contact every column and drop it onto the row's TOP line
    columns = [x0 + END_SD - 140] + [gx + l + 140 for gx in gates]
    line_y = y0 - LINE_DROP
    for cx in columns:
        canvas.paint(contact, cx - 85, y0 + 60, cx + 85, y0 + w - 60)
        canvas.paint("locali", cx - 85, y0 - 20, cx + 85, y0 + w + 20)
        canvas.paint("mcon", cx - 85, y0 + 60, cx + 85, y0 + w - 60)
        canvas.paint("metal1", cx - COLUMN // 2, line_y - LINE // 2, cx + COLUMN // 2, y0 + w)
    canvas.paint("metal1", columns[0] - COLUMN // 2, line_y - LINE // 2, columns[-1] + COLUMN // 2, line_y + LINE // 2)

    # Contact the bar over each unit's middle column but the first unit's, whose pad would stand too
    # close to TOP's bridge over the first column at short lengths. The bar joins every gate.
    gate_y = y0 + w + PAD_Y
    pads = columns[1::2][1:] or columns[1:2]
    for cx in pads:
        canvas.paint("pc", cx - 85, gate_y - 85, cx + 85, gate_y + 85)
        canvas.paint("locali", cx - 165, gate_y - 95, cx + 165, gate_y + 95)
        canvas.paint("mcon", cx - 85, gate_y - 85, cx + 85, gate_y + 85)
        canvas.paint("metal1", cx - PAD // 2, gate_y - PAD // 2, cx + PAD // 2, gate_y + PAD // 2)
    return columns, pads, line_y, gate_y


def draw_rows(canvas, kind, rows, w, l, x0, y0):
    """Rows from y0 up, their TOP lines joined on the first column; returns the rows and the top row's top."""
    drawn = []
    for units in rows:
        drawn.append(draw_row(canvas, kind, units, w, l, x0, y0))
        y0 += w + ROW_GAP
    row_top = y0 - ROW_GAP
    spine_x, bottom_line = drawn[0][0][0], drawn[0][2]
    canvas.paint("metal1", spine_x - COLUMN // 2, bottom_line - LINE // 2, spine_x + COLUMN // 2, row_top)
    return drawn, row_top


def draw_ring(canvas, tap, x0, y0, x1, y1):
    """A tap ring inside a box; returns the met1 of its right side."""
    diffusion, cut = {"p": ("psubdiff", "psc"), "n": ("nsubdiff", "nsc")}[tap]
    for x_a, y_a, x_b, y_b in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1),
                               (x1 - RING, y0, x1, y1)):
        canvas.paint("metal1", x_a, y_a, x_b, y_b)
        canvas.paint(diffusion, x_a + 100, y_a + 100, x_b - 100, y_b - 100)
        canvas.paint("locali", x_a + 120, y_a + 120, x_b - 120, y_b - 120)
    for layer in (cut, "mcon"):
        canvas.paint(layer, x0 + 220, y0 + 155, x1 - 220, y0 + RING - 155)
        canvas.paint(layer, x0 + 220, y1 - RING + 155, x1 - 220, y1 - 155)
        canvas.paint(layer, x0 + 155, y0 + RING + CORNER_GAP, x0 + RING - 155, y1 - RING - CORNER_GAP)
        canvas.paint(layer, x1 - RING + 155, y0 + RING + CORNER_GAP, x1 - 155, y1 - RING - CORNER_GAP)
    return canvas.paint("metal1", x1 - RING, y0, x1, y1)


def ring_top(row_top):
    return row_top + PAIR_BAR_GAP + PAIR_BAR + RING_CLEAR + RING


def kick_canvas(devices, cell=CELL):
    (w, l, fingers), (pw, pl, pfingers) = kick_shapes(devices)
    rows, prows = row_units(fingers, l), row_units(pfingers, pl)
    canvas = Canvas(cell)
    x0 = RING + RING_GAP
    right = max(cell_width(max(rows), l), cell_width(max(prows), pl))
    riser_x = right - RING - RING_GAP // 2

    # draw the canceller's rows from the bottom
    drawn, row_top = draw_rows(canvas, "n", rows, w, l, x0, FIRST_ROW)
    spine_x, bottom_line = drawn[0][0][0], drawn[0][2]
    top = ring_top(row_top)

    # take TOP up to a met3 pad for the via3 of the level above
    canvas.paint("metal1", spine_x - PAD // 2, bottom_line - PAD // 2, spine_x + PAD // 2, bottom_line + PAD // 2)
    canvas.paint("via1", spine_x - 130, bottom_line - 130, spine_x + 130, bottom_line + 130)
    canvas.paint("metal2", spine_x - VIA2_REACH, bottom_line - PAD // 2, spine_x + VIA2_REACH, bottom_line + PAD // 2)
    canvas.paint("via2", spine_x - 140, bottom_line - 140, spine_x + 140, bottom_line + 140)
    port = canvas.paint("metal3", spine_x - PORT_PAD // 2, bottom_line - PORT_PAD // 2, spine_x + PORT_PAD // 2,
                        bottom_line + PORT_PAD // 2)

    # run every gate line on met2 to a met3 riser at the right
    for _, pads, _, gate_y in drawn:
        for cx in pads:
            canvas.paint("via1", cx - 130, gate_y - 130, cx + 130, gate_y + 130)
        canvas.paint("metal2", pads[0] - PAD // 2, gate_y - PAD // 2, riser_x + VIA2_REACH, gate_y + PAD // 2)
        canvas.paint("via2", riser_x - 140, gate_y - 140, riser_x + 140, gate_y + 140)
    gate_lines = [gate_y for *_, gate_y in drawn]
    riser = canvas.paint("metal3", riser_x - TRACK_HALF, min(gate_lines) - TRACK_HALF, riser_x + TRACK_HALF,
                         max(gate_lines) + TRACK_HALF)

    # ring the canceller with substrate taps on VSS
    vss = draw_ring(canvas, "p", 0, 0, right, top)

    # draw the linearizer's rows in a well above, their gate lines on met1 into the ring's right side
    well = top + WELL_GAP
    box_y0 = well + WELL_MARGIN
    above, above_top = draw_rows(canvas, "p", prows, pw, pl, x0, box_y0 + FIRST_ROW)
    box_x1 = right - WELL_MARGIN
    for _, pads, _, gate_y in above:
        canvas.paint("metal1", pads[0] - PAD // 2, gate_y - PAD // 2, box_x1 - RING // 2, gate_y + PAD // 2)
    box_y1 = ring_top(above_top)
    vdd = draw_ring(canvas, "n", WELL_MARGIN, box_y0, box_x1, box_y1)
    canvas.paint("nwell", 0, well, right, box_y1 + WELL_MARGIN)

    # Bridge TOP on met2 across both rings, from the canceller's first column to the linearizer's. The
    # bridge keeps to the left of the top row's CLK pad and gate line.
    lower = row_top + BRIDGE_RISE
    upper = above[0][2]
    canvas.paint("metal1", spine_x - COLUMN // 2, row_top - LINE, spine_x + COLUMN // 2, lower)
    for y in (lower, upper):
        canvas.paint("metal1", spine_x - PAD // 2, y - PAD // 2, spine_x + PAD // 2, y + PAD // 2)
        canvas.paint("via1", spine_x - 130, y - 130, spine_x + 130, y + 130)
        canvas.paint("metal2", spine_x - PAD // 2, y - PAD // 2, spine_x + PAD // 2, y + PAD // 2)
    canvas.paint("metal2", spine_x - 130, lower, spine_x + 130, upper)

    # label the ports in the schematic's order
    ports = {"TOP": ("metal3", port), "CLK": ("metal3", riser), "VDD": ("metal1", vdd), "VSS": ("metal1", vss)}
    for name in PORT_ORDER:
        layer, rect = ports[name]
        canvas.label(name, layer, rect)
    return canvas


def kick_tcl(devices, cell=CELL):
    (w, l, fingers), (pw, pl, pfingers) = kick_shapes(devices)
    canvas = kick_canvas(devices, cell)
    return canvas.tcl(f"{cell}, {fingers} x {w / 1000:g} um at {l / 1000:g} um on TOP gated by CLK, "
                      f"{pfingers} x {pw / 1000:g} um pfets at {pl / 1000:g} um on TOP held off by VDD, written by plumb")
