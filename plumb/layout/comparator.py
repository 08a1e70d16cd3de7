# StrongARM comparator

from typing import NamedTuple

from ..comparator import NFET, PFET, fixed_devices, pair_devices
from .driver import (BAR_GAP, BAR_HEIGHT, END_SD, MID_SD, NFET_L_NM, NWELL_OVER_PDIFF, PFET_L_MIN_NM, RAIL, STUB,
                     TAP_GAP, TRACK_PITCH, W_MIN_NM, Mos, land_stubs)
from .magic import Canvas, LayoutError, snap, to_nm

# the pair's finger shape that the rows are drawn for, nm
PAIR_FINGER_MAX_NM = 10000
PAIR_L_MAX_NM = 2000

# A dummy finger ends each row, its gate and outer end on VSS and its inner end on the tail; it is not a
# shorted dummy to LVS, so the schematic carries the four of them.
DUMMIES = 4

# pair rows: gate bars, met2 lines and the guard ring, nm
PAIR_BAR_GAP = 120
PAIR_BAR = 420
PAD_Y = 330
COLUMN = 230
VIA_PAD = 320
LINE = 320
LINE_PITCH = 460
LINE_OFF_ROW = 300
LINE_END = 200
DUMMY_BAR = 300
RING = 480
RING_GAP = 400
RING_CLEAR = 150
CORNER_GAP = 200

# latch rows, channel and risers, nm
SOURCE_PAD_SHIFT = 300
GROUP_GAP = 400
CHANNEL_MARGIN = 900
TRACK_HALF = 165
TRACK_END = 200
RISER = 330
MET3_SPACE = 300
EDGE = 800
PAD_AWAY = 400
DRAIN_DROP = 250
JOIN_X = 300

# nets swapped between the two halves of the cell
MIRROR_NETS = {"INP": "INN", "DP": "DN", "LATP": "LATN", "OUTP": "OUTN", "SP": "SN"}
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})

# the right-hand twin of each left-hand device
PARTNERS = {"MLNP": "MLNN", "MLPP": "MLPN", "MRLP": "MRLN", "MRDP": "MRDN", "MSPA": "MRPA", "MSPB": "MRPB",
            "MSNA": "MRNA", "MSNB": "MRNB"}

# left-half columns from the centre out, n devices and p devices
COLUMNS = [(("MLNP",), ("MLPP",)), ((), ("MRLP",)), ((), ("MRDP",)), (("MSNA",), ("MSPA",)), (("MSNB",), ("MSPB",))]

# Channel rows from the n side up; the nets of one row lie side by side. LATP and LATN cannot share a
# row, so they lie between the two clock tracks, the nfets' stubs landing on the lower and the pfets'
# on the upper, joined at the cell's edges; both latch nodes then have the same neighbours. The outputs
# lie above, where only stubs of the outer NAND pair cross to them, one of each output on either side:
# outputs beside the latch tracks, or a single clock track, left up to 0.2 mV of offset.
TRACK_ROWS = [("DP", "DN"), ("SP", "TAIL", "SN"), ("CLK_n",), ("LATP",), ("LATN",), ("CLK_p",), ("OUTP",),
              ("OUTN",)]
SPLIT = {"CLK"}

PORT_ORDER = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]


class Finger(NamedTuple):
    device: str
    row: int
    rect: object


class Drawing(NamedTuple):
    canvas: Canvas
    fingers: list
    axis: int


class Mirror:
    """A canvas seen in a mirror about a vertical axis."""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def paint(self, layer, x0, y0, x1, y1):
        return self.canvas.paint(layer, 2 * self.axis - x1, y0, 2 * self.axis - x0, y1)

    def x(self, value):
        return at_x(self.canvas, 2 * self.axis - value)


def at_x(target, value):
    return target.x(value) if isinstance(target, Mirror) else value


# device table

def checked_devices(devices):
    """The record's devices by name with their drawn shapes in nm, refused unless the cell can draw them.

    The nets are the record's own; the cell holds them to its tracks, its rails and its mirror."""
    try:
        found = {device.name: device for device in devices}
    except (AttributeError, TypeError):
        raise LayoutError("the comparator takes the device list of plumb.comparator.read_comparator") from None
    expected = {device.name: device for device in fixed_devices() + pair_devices(1.0)}
    missing, extra = sorted(set(expected) - set(found)), sorted(set(found) - set(expected))
    if missing or extra:
        raise LayoutError(f"the device list is not the comparator's: missing {', '.join(missing) or 'none'}, "
                          f"unknown {', '.join(extra) or 'none'}")
    if len(found) != len(devices):
        raise LayoutError("the device list names a device twice")

    known = {net.split("_")[0] for nets in TRACK_ROWS for net in nets} | {"INP", "INN", "VDD", "VSS"}
    shapes = {}
    for name, reference in expected.items():
        device = found[name]
        if device.model != reference.model:
            raise LayoutError(f"{name} is a {device.model}, where the cell draws a {reference.model}")
        nets = [device.drain, device.gate, device.source, device.body]
        if not all(isinstance(net, str) for net in nets) or set(nets) - known:
            raise LayoutError(f"{name} is on {nets}, and the cell has no track for {sorted(set(map(str, nets)) - known)}")
        rail = "VDD" if device.model == PFET else "VSS"
        if device.body != rail:
            raise LayoutError(f"{name} has its body on {device.body}; the cell's only {device.model} body is {rail}")
        if device.model == PFET and device.source != "VDD":
            raise LayoutError(f"{name} takes its source from {device.source}; every pfet's source is on the VDD rail")
        if reference.role in ("pair", "tail") and (device.drain, device.gate, device.source) != \
                (reference.drain, reference.gate, reference.source):
            raise LayoutError(f"{name} is drawn between {reference.drain}, {reference.gate} and {reference.source}, "
                              f"not {device.drain}, {device.gate} and {device.source}")
        fingers = device.fingers
        if not isinstance(fingers, int) or fingers < 1:
            raise LayoutError(f"{name} has {fingers!r} fingers")
        if reference.role == "pair" and (fingers < 4 or fingers % 4):
            raise LayoutError(f"{name} has {fingers} fingers; the pair is drawn in fours")
        if name == "MTAIL" and fingers % 2:
            raise LayoutError(f"MTAIL has {fingers} fingers; the tail is drawn in pairs about the axis")
        if name == "MRT" and fingers != 1:
            raise LayoutError(f"MRT has {fingers} fingers; the tail's reset is one finger across the axis")
        w = to_nm(device.finger_um, f"{name} finger width")
        l = to_nm(device.l_um, f"{name} length")
        if w < W_MIN_NM:
            raise LayoutError(f"{name} finger of {w / 1000:g} um is under the 0.42 um device minimum")
        least = PFET_L_MIN_NM if device.model == PFET else NFET_L_NM
        if l < least:
            raise LayoutError(f"{name} length {l / 1000:g} um is under the {least / 1000:g} um of its model")
        shapes[name] = (w, l, device.fingers)

    # hold the pair to its rows and the halves to their mirror
    if shapes["MINP"] != shapes["MINN"]:
        raise LayoutError("MINP and MINN are sized differently")
    w, l, _ = shapes["MINP"]
    if w > PAIR_FINGER_MAX_NM or l > PAIR_L_MAX_NM:
        raise LayoutError(f"the pair's finger of {w / 1000:g} um at {l / 1000:g} um is past the "
                          f"{PAIR_FINGER_MAX_NM / 1000:g} um at {PAIR_L_MAX_NM / 1000:g} um that its rows take")
    for name, partner in PARTNERS.items():
        one, other = found[name], found[partner]
        if shapes[name] != shapes[partner]:
            raise LayoutError(f"{name} and {partner} are sized differently, so the halves would not mirror")
        if [mirror_net(net) for net in (one.drain, one.gate, one.source)] != [other.drain, other.gate, other.source]:
            raise LayoutError(f"{partner} is not the mirror of {name}: {other.drain}, {other.gate}, {other.source} "
                              f"against {one.drain}, {one.gate}, {one.source}")
    return found, shapes


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


# input pair

def unit_order(units):
    """Device of each unit of two fingers in the first and second row, A for MINP and B for MINN."""
    first = ["ABBA"[index % 4] for index in range(units)]
    second = ["B" if unit == "A" else "A" for unit in first]
    return first, second


class PairGeometry:
    """Columns, lines and outline of the pair, centred on x = 0 with the ring's bottom at y = 0."""

    def __init__(self, w, l, fingers):
        self.w, self.l = w, l
        self.per_row = fingers // 2
        self.gates = 2 * self.per_row + 2
        self.span = 2 * END_SD + self.gates * l + (self.gates - 1) * MID_SD
        self.x0 = -snap(self.span // 2)
        self.outer = -snap(-(self.span - self.span // 2 + RING_GAP + RING))

        # rows and lines from the bottom
        self.row2 = RING + RING_CLEAR + PAD_Y + LINE_PITCH + VIA_PAD // 2
        lowest = self.row2 + w + LINE_OFF_ROW
        names = ("DN_2", "DP_2", "TAIL", "DN_1", "DP_1")
        self.lines = {name: lowest + index * LINE_PITCH for index, name in enumerate(names)}
        self.row1 = self.lines["DP_1"] + LINE_OFF_ROW
        self.top = self.row1 + w + PAD_Y + LINE_PITCH + VIA_PAD // 2 + RING_CLEAR
        self.height = self.top + RING

    def gate_x(self, index):
        return self.x0 + END_SD + index * (self.l + MID_SD)

    def column_x(self, index):
        if index == 0:
            return self.x0 + END_SD - 140
        return self.gate_x(index - 1) + self.l + 140

    def boundary(self, index):
        """Centre of the source column before unit index of a row."""
        return self.column_x(1 + 2 * index)

    def drain(self, unit):
        return self.column_x(2 + 2 * unit)

    def riser(self, net):
        """Risers of the drains and tail over source columns, the inputs' over the ring's sides."""
        k = self.per_row // 2
        side = self.outer - RING // 2
        return {"DP": self.boundary(k - 1), "TAIL": self.boundary(k), "DN": self.boundary(k + 1),
                "INP": -side, "INN": side}[net]


def draw_pair(canvas, pair, dx, dy):
    """Two rows of units in common centroid, a dummy finger at each end, in a ring of substrate taps.

    Returns the fingers, the global y of every met2 line and the input risers."""
    w, l = pair.w, pair.l
    rows = unit_order(pair.per_row)
    lines = {name: dy + y for name, y in pair.lines.items()}
    fingers = []
    ring_left, ring_right = -pair.outer + RING, pair.outer - RING

    for row, units in enumerate(rows, start=1):
        base = dy + (pair.row1 if row == 1 else pair.row2)

        # local y runs outward from the diffusion's inner edge
        def box(layer, xa, ya, xb, yb):
            if row == 1:
                return canvas.paint(layer, dx + xa, base + ya, dx + xb, base + yb)
            return canvas.paint(layer, dx + xa, base + w - yb, dx + xb, base + w - ya)

        def local(y):
            return y - base if row == 1 else base + w - y

        # the near gate line runs through the pads; the second row's is its twin turned half a circle
        near, far = ("INP", "INN") if row == 1 else ("INN", "INP")
        gate_y = {near: w + PAD_Y, far: w + PAD_Y + LINE_PITCH}
        for net, y in gate_y.items():
            lines[f"{net}_{row}"] = base + y if row == 1 else base + w - y

        # diffusion, gates and their end caps
        box("ndiff", pair.x0, 0, pair.x0 + pair.span, w)
        owners = ["dummy"] + [("MINP" if unit == "A" else "MINN") for unit in units for _ in range(2)] + ["dummy"]
        for index, owner in enumerate(owners):
            gx = pair.gate_x(index)
            fingers.append(Finger(owner, row, box("nfetlvt", gx, 0, gx + l, w)))
            box("poly", gx, -130, gx + l, 0)
            box("poly", gx, w, gx + l, w + PAIR_BAR_GAP)

        # gate bars, each unit's contact pad over its drain and each dummy's beside its finger
        pads = []
        for unit, name in enumerate(units):
            first, second = pair.gate_x(1 + 2 * unit), pair.gate_x(2 + 2 * unit)
            box("poly", first, w + PAIR_BAR_GAP, second + l, w + PAIR_BAR_GAP + PAIR_BAR)
            pads.append((pair.drain(unit), "INP" if name == "A" else "INN"))
        left_gate, right_gate = pair.gate_x(0), pair.gate_x(pair.gates - 1)
        dummy_pads = []
        for xa, xb in ((left_gate - DUMMY_BAR, left_gate + l), (right_gate, right_gate + l + DUMMY_BAR)):
            box("poly", xa, w + PAIR_BAR_GAP, xb, w + PAIR_BAR_GAP + PAIR_BAR)
            dummy_pads.append(snap((xa + xb) // 2))
        for cx in [x for x, _ in pads] + dummy_pads:
            box("pc", cx - 85, w + PAD_Y - 85, cx + 85, w + PAD_Y + 85)
            box("locali", cx - 165, w + PAD_Y - 95, cx + 165, w + PAD_Y + 95)
            box("mcon", cx - 85, w + PAD_Y - 85, cx + 85, w + PAD_Y + 85)
            box("metal1", cx - 160, w + PAD_Y - 160, cx + 160, w + PAD_Y + 160)

        # take each unit's gate onto its line, the far line through a met1 riser under the near one
        for cx, net in pads:
            y = gate_y[net]
            box("metal1", cx - 160, w + PAD_Y - 160, cx + 160, y + 160)
            box("via1", cx - 130, y - 130, cx + 130, y + 130)

        # contact every column; sources run across the middle, drains stop at their own line
        for index in range(pair.gates + 1):
            cx = pair.column_x(index)
            box("ndc", cx - 85, 60, cx + 85, w - 60)
            box("locali", cx - 85, -20, cx + 85, w + 20)
            box("mcon", cx - 85, 60, cx + 85, w - 60)
            if index in (0, pair.gates):
                continue
            if index % 2:
                line = lines["TAIL"]
            else:
                line = lines[f"{'DP' if units[index // 2 - 1] == 'A' else 'DN'}_{row}"]
            y = local(line)
            box("metal1", cx - COLUMN // 2, y, cx + COLUMN // 2, w)
            box("metal1", cx - VIA_PAD // 2, y - VIA_PAD // 2, cx + VIA_PAD // 2, y + VIA_PAD // 2)
            box("via1", cx - 130, y - 130, cx + 130, y + 130)

        # tie each dummy's gate and outer column to the ring
        for index, cx in ((0, dummy_pads[0]), (pair.gates, dummy_pads[1])):
            column = pair.column_x(index)
            box("metal1", column - COLUMN // 2, 0, column + COLUMN // 2, w + PAD_Y)
            if index == 0:
                box("metal1", ring_left - 100, w + PAD_Y - 160, cx + 160, w + PAD_Y + 160)
            else:
                box("metal1", cx - 160, w + PAD_Y - 160, ring_right + 100, w + PAD_Y + 160)

        # run both gate lines over the whole row and out to their risers
        for net, y in gate_y.items():
            xs = [pair.drain(0), pair.drain(pair.per_row - 1), pair.riser(net)]
            box("metal2", min(xs) - LINE_END, y - LINE // 2, max(xs) + LINE_END, y + LINE // 2)

    # drain and tail lines across the middle, the drains' over the whole row
    for name in pair.lines:
        net, y = name.split("_")[0], lines[name]
        if net == "TAIL":
            xs = [pair.boundary(0), pair.boundary(pair.per_row)]
        else:
            xs = [pair.drain(0), pair.drain(pair.per_row - 1), pair.riser(net)]
        canvas.paint("metal2", dx + min(xs) - LINE_END, y - LINE // 2, dx + max(xs) + LINE_END, y + LINE // 2)

    # join each net's lines on its riser
    for name, y in lines.items():
        x = dx + pair.riser(name.split("_")[0])
        canvas.paint("via2", x - 140, y - 140, x + 140, y + 140)
    # Both input risers reach from the lowest gate line to the highest, as the latch above breaks the
    # pair's half-turn symmetry.
    inputs = {}
    reach = [lines[f"{net}_{row}"] for net in ("INP", "INN") for row in (1, 2)]
    for net in ("INP", "INN"):
        x = dx + pair.riser(net)
        inputs[net] = canvas.paint("metal3", x - RISER // 2, min(reach) - TRACK_HALF, x + RISER // 2,
                                   max(reach) + TRACK_HALF)

    # substrate ring on three sides; the latch's VSS rail closes it on top
    x0, x1 = dx - pair.outer, dx + pair.outer
    y0, y1 = dy, dy + pair.height
    canvas.paint("metal1", x0, y0, x1, y0 + RING)
    canvas.paint("metal1", x0, y0, x0 + RING, y1)
    canvas.paint("metal1", x1 - RING, y0, x1, y1)
    canvas.paint("psubdiff", x0 + 100, y0 + 100, x1 - 100, y0 + RING - 100)
    canvas.paint("psubdiff", x0 + 100, y0 + 100, x0 + RING - 100, y1 - 100)
    canvas.paint("psubdiff", x1 - RING + 100, y0 + 100, x1 - 100, y1 - 100)
    canvas.paint("locali", x0 + 120, y0 + 120, x1 - 120, y0 + RING - 120)
    canvas.paint("locali", x0 + 120, y0 + 120, x0 + RING - 120, y1 - 120)
    canvas.paint("locali", x1 - RING + 120, y0 + 120, x1 - 120, y1 - 120)
    for cut in ("psc", "mcon"):
        canvas.paint(cut, x0 + 220, y0 + 155, x1 - 220, y0 + RING - 155)
        canvas.paint(cut, x0 + 155, y0 + RING + CORNER_GAP, x0 + RING - 155, y1 - RING - CORNER_GAP)
        canvas.paint(cut, x1 - RING + 155, y0 + RING + CORNER_GAP, x1 - 155, y1 - RING - CORNER_GAP)
    return fingers, lines, inputs


# latch, reset devices and output latch

def mos_of(device, shapes, shifted=False):
    """One finger of a device; an nfet off VSS takes its source to a track and shifts its gate pad clear of it."""
    w, l, _ = shapes[device.name]
    kind = "n" if device.model == NFET else "p"
    track = kind == "n" and device.source != "VSS"
    return Mos(device.name, kind, w, l, 1, device.gate, device.drain, device.source,
               pad_shift=SOURCE_PAD_SHIFT if track or shifted else 0, source_track=track)


def draw_mos(target, mos, x0, y0, up):
    """Paint one device; return its stubs as (net, x, start, up) in the canvas's own x."""
    pad, strap, drain_x, source_pad = mos.draw(target, x0, y0, up)
    stubs = [(mos.gate, pad.cx, pad, up), (mos.drain, at_x(target, drain_x), strap, up)]
    if source_pad:
        stubs.append((mos.source, source_pad.cx, source_pad, up))
    return stubs


def draw_unit(target, mos, centre, y0, up, paired):
    """One finger, or two about a shared drain, with the drain at centre; returns the stubs."""
    x0 = centre - mos.columns(0)[0][-1]
    stubs = draw_mos(target, mos, x0, y0, up)
    if paired:
        stubs += [stub for stub in draw_mos(Mirror(target, centre), mos, x0, y0, up) if stub[0] != mos.drain]
    return stubs


def units(fingers):
    """Whether each unit of a device is a pair of fingers: as many pairs as fit, then a single finger."""
    return [True] * (fingers // 2) + [False] * (fingers % 2)


def unit_pitch(devices):
    """Centre-to-centre step of the units of devices that share a column."""
    widths = []
    for mos, _ in devices:
        low, high = extent(lambda scratch: draw_unit(scratch, mos, 0, 0, True, True))
        widths.append(2 * max(-low, high))
    return -(-(max(widths) + GROUP_GAP) // 10) * 10


def draw_column(target, column, origin, yn, yp_top):
    """Paint a column's devices, unit by unit from origin outward to the left; returns the stubs."""
    pitch = unit_pitch(column)
    stubs = []
    for mos, fingers in column:
        up = mos.kind == "n"
        y0 = yn if up else yp_top - mos.w
        for index, paired in enumerate(units(fingers)):
            stubs += draw_unit(target, mos, origin - index * pitch, y0, up, paired)
    return stubs


def draw_centre(target, tail, fingers, reset, axis, yn, yp_top):
    """The tail in pairs of fingers set evenly about the axis, and the tail's reset pfet across the axis."""
    pitch = unit_pitch([(tail, fingers)])
    count = fingers // 2
    stubs = []
    for index in range(count):
        stubs += draw_unit(target, tail, axis + (2 * index - count + 1) * pitch // 2, yn, True, True)
    return stubs + draw_across(target, reset, axis, yp_top)


def draw_across(canvas, mos, axis, top):
    """A one-finger pfet with its gate across the axis, source up to the rail and drain down on the axis.

    Its gate has a pad on either side, so that the clock and the tail it carries couple alike into
    both halves of the latch; the tail's reset drawn as the others, its gate beside the left latch
    and its drain beside the right, gave 0.2 mV of offset."""
    x0 = axis - snap(mos.w // 2)
    x1 = x0 + mos.w
    gate_y0, gate_y1 = top - END_SD - mos.l, top - END_SD
    bottom = gate_y0 - END_SD
    canvas.paint("pdiff", x0, bottom, x1, top)
    canvas.paint("pfetlvt", x0, gate_y0, x1, gate_y1)

    # gate out to a pad on either side
    gate_y = snap((gate_y0 + gate_y1) // 2)
    stubs = []
    for px, poly in ((x0 - PAD_AWAY, (x0 - PAD_AWAY - 165, x0)), (x1 + PAD_AWAY, (x1, x1 + PAD_AWAY + 165))):
        canvas.paint("poly", poly[0], gate_y0, poly[1], gate_y1)
        canvas.paint("pc", px - 85, gate_y - 85, px + 85, gate_y + 85)
        canvas.paint("locali", px - 165, gate_y - 95, px + 165, gate_y + 95)
        canvas.paint("mcon", px - 85, gate_y - 85, px + 85, gate_y + 85)
        canvas.paint("metal1", px - 160, gate_y - 160, px + 160, gate_y + 160)
        canvas.paint("via1", px - 130, gate_y - 130, px + 130, gate_y + 130)
        pad = canvas.paint("metal2", px - 160, gate_y - 160, px + 160, gate_y + 160)
        stubs.append((mos.gate, px, pad, False))

    # source and drain rows; the source rises to the rail, the drain drops to a pad under the device
    for centre in (top - 130, bottom + 130):
        canvas.paint("pdc", x0 + 60, centre - 85, x1 - 60, centre + 85)
        canvas.paint("locali", x0 - 20, centre - 85, x1 + 20, centre + 85)
        canvas.paint("mcon", x0 + 60, centre - 85, x1 - 60, centre + 85)
    canvas.paint("metal1", x0, top - 245, x1, top + TAP_GAP + 100)
    via_y = bottom - DRAIN_DROP
    canvas.paint("metal1", x0, bottom + 15, x1, bottom + 245)
    canvas.paint("metal1", axis - 160, via_y - 160, axis + 160, bottom + 245)
    canvas.paint("via1", axis - 130, via_y - 130, axis + 130, via_y + 130)
    pad = canvas.paint("metal2", axis - 160, via_y - 160, axis + 160, via_y + 160)
    stubs.append((mos.drain, axis, pad, False))
    return stubs


def extent(draw):
    """Left and right edges of what draw paints on a scratch canvas."""
    scratch = Canvas("scratch")
    draw(scratch)
    x0, _, x1, _ = scratch.bounds()
    return x0, x1


def comparator_drawing(devices, cell="sar_comparator"):
    found, shapes = checked_devices(devices)
    pair = PairGeometry(*shapes["MINP"])

    # devices of the latch with their fingers, each right-hand one built from its own record
    # A pfet under an nfet whose source takes a track shifts its gate pad as far, so that the two gate stubs meet.
    def column_of(names, partner):
        nfet_names, pfet_names = names
        picked = [found[PARTNERS[name] if partner else name] for name in nfet_names + pfet_names]
        nfets = [mos_of(device, shapes) for device in picked[:len(nfet_names)]]
        shifted = any(mos.source_track for mos in nfets)
        pfets = [mos_of(device, shapes, shifted) for device in picked[len(nfet_names):]]
        return [(mos, device.fingers) for mos, device in zip(nfets + pfets, picked)]

    left = [column_of(names, False) for names in COLUMNS]
    right = [column_of(names, True) for names in COLUMNS]
    tail, reset = mos_of(found["MTAIL"], shapes), mos_of(found["MRT"], shapes)
    tail_fingers = found["MTAIL"].fingers
    wn = max([mos.w for column in left for mos, _ in column if mos.kind == "n"] + [tail.w])
    wp = max([mos.w for column in left for mos, _ in column if mos.kind == "p"] + [reset.w])

    # place the columns outward from the axis at x = 0
    low, high = extent(lambda scratch: draw_centre(scratch, tail, tail_fingers, reset, 0, 0, 10000))
    cursor = -max(-low, high)
    origins = []
    for column in left:
        low, high = extent(lambda scratch: draw_column(scratch, column, 0, 0, 10000))
        origin = cursor - GROUP_GAP - high
        origins.append(origin)
        cursor = origin + low
    half = max(-cursor + EDGE, pair.outer)
    axis = snap(half)
    right_edge = 2 * axis

    # rows of the latch over the pair: VSS rail, nfets, channel, pfets, VDD rail
    canvas = Canvas(cell)
    fingers, lines, inputs = draw_pair(canvas, pair, axis, 0)
    vss_y = pair.top
    yn = vss_y + RAIL + TAP_GAP
    channel_y0 = yn + wn + BAR_GAP + BAR_HEIGHT + CHANNEL_MARGIN
    rows = {net: index for index, nets in enumerate(TRACK_ROWS) for net in nets}
    tracks = {net: channel_y0 + TRACK_HALF + row * TRACK_PITCH for net, row in rows.items()}
    channel_y1 = channel_y0 + len(TRACK_ROWS) * TRACK_PITCH
    yp_top = channel_y1 + CHANNEL_MARGIN + BAR_GAP + BAR_HEIGHT + wp
    top = yp_top + TAP_GAP + RAIL

    # draw the devices, the right half in the mirror
    stubs = draw_centre(canvas, tail, tail_fingers, reset, axis, yn, yp_top)
    for origin, column_left, column_right in zip(origins, left, right):
        stubs += draw_column(canvas, column_left, axis + origin, yn, yp_top)
        stubs += draw_column(Mirror(canvas, axis), column_right, axis + origin, yn, yp_top)
    stubs = [(f"{net}_{'n' if up else 'p'}" if net in SPLIT else net, sx, start, up) for net, sx, start, up in stubs]
    unknown = sorted({net for net, *_ in stubs} - set(tracks))
    if unknown:
        raise LayoutError(f"no channel track for {', '.join(unknown)}")

    # run the stubs into the channel on met2 and drop them onto met3 tracks
    spans = land_stubs(canvas, stubs, tracks)

    # bring the pair's drains up to their tracks, and its tail to its own through the gap between them
    # Every riser starts at the cell's foot, so that the pair with its risers stays the same when turned
    # half a circle; risers over the first row alone shielded INP from the tail more than INN.
    for net in ("DP", "DN"):
        x = axis + pair.riser(net)
        canvas.paint("metal3", x - RISER // 2, 0, x + RISER // 2, tracks[net] + TRACK_HALF)
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))
    canvas.paint("metal3", axis - RISER // 2, 0, axis + RISER // 2, tracks["TAIL"] + TRACK_HALF)
    low, high = spans["TAIL"]
    spans["TAIL"] = (min(low, axis), max(high, axis))

    # draw the tracks, the ports among them out to the cell's edges
    reach = {"CLK_n": (True, True), "CLK_p": (True, True), "OUTP": (True, False), "OUTN": (False, True)}
    rects = {}
    for net, (low, high) in spans.items():
        to_left, to_right = reach.get(net, (False, False))
        x0 = 0 if to_left else low - TRACK_END
        x1 = right_edge if to_right else max(high + TRACK_END, x0 + 800)
        rects[net] = (x0, x1)
    for nets in TRACK_ROWS:
        placed = sorted((rects[net], net) for net in nets if net in rects)
        for ((_, end), net), ((start, _), other) in zip(placed, placed[1:]):
            if start - end < MET3_SPACE:
                raise LayoutError(f"the tracks of {net} and {other} share a row and come {start - end} nm apart")
    for net, side in (("DP", -1), ("DN", 1)):
        x0, x1 = rects[net]
        if (axis - x1 if side < 0 else x0 - axis) - RISER // 2 < MET3_SPACE:
            raise LayoutError(f"the tail's riser comes too near the track of {net}")
    tracks_drawn = {net: canvas.paint("metal3", x0, tracks[net] - TRACK_HALF, x1, tracks[net] + TRACK_HALF)
                    for net, (x0, x1) in rects.items()}

    # join the halves of a split net at both edges
    for net in SPLIT:
        low, high = tracks[f"{net}_n"], tracks[f"{net}_p"]
        for x in (JOIN_X, right_edge - JOIN_X):
            canvas.paint("metal2", x - STUB // 2, low - 185, x + STUB // 2, high + 185)
            for y in (low, high):
                canvas.paint("via2", x - 140, y - 140, x + 140, y + 140)

    # VSS rail over the pair's ring, the VDD rail in the pfets' well
    vss = canvas.paint("metal1", 0, vss_y, right_edge, vss_y + RAIL)
    canvas.tap("psubdiff", 200, vss_y + 100, right_edge - 200, vss_y + RAIL - 100)
    canvas.paint("nwell", 0, yp_top - wp - NWELL_OVER_PDIFF, right_edge, top - 100 + NWELL_OVER_PDIFF)
    vdd = canvas.paint("metal1", 0, top - RAIL, right_edge, top)
    canvas.tap("nsubdiff", 200, top - RAIL + 100, right_edge - 200, top - 100)

    # inputs out to the sides at the pair's middle
    middle = lines["TAIL"]
    inp = canvas.paint("metal3", 0, middle - TRACK_HALF, inputs["INP"].x1, middle + TRACK_HALF)
    inn = canvas.paint("metal3", inputs["INN"].x0, middle - TRACK_HALF, right_edge, middle + TRACK_HALF)

    # ports, in the schematic's order
    ports = {"INP": ("metal3", inp), "INN": ("metal3", inn), "CLK": ("metal3", tracks_drawn["CLK_p"]),
             "OUTP": ("metal3", tracks_drawn["OUTP"]), "OUTN": ("metal3", tracks_drawn["OUTN"]),
             "VDD": ("metal1", vdd), "VSS": ("metal1", vss)}
    for name in PORT_ORDER:
        layer, rect = ports[name]
        canvas.label(name, layer, rect)
    return Drawing(canvas, fingers, axis)


def comparator_canvas(devices, cell="sar_comparator"):
    return comparator_drawing(devices, cell).canvas


def comparator_tcl(devices, cell="sar_comparator"):
    w, l, fingers = checked_devices(devices)[1]["MINP"]
    canvas = comparator_canvas(devices, cell)
    return canvas.tcl(f"{cell}, input pair of {fingers} x {w / 1000:g} um at {l / 1000:g} um a side, written by plumb")


# picture of the drawn cell

# GDS layer, colour and name, drawn bottom up
PICTURE_LAYERS = [((64, 20), "#e8e0c0", "nwell"), ((65, 20), "#4caf50", "diff"), ((65, 44), "#8d6e63", "tap"),
                  ((66, 20), "#d32f2f", "poly"), ((67, 20), "#9575cd", "li1"), ((68, 20), "#1e88e5", "met1"),
                  ((69, 20), "#ec407a", "met2"), ((70, 20), "#00acc1", "met3"), ((68, 44), "#263238", "via1"),
                  ((69, 44), "#263238", "via2")]


def picture(gds, cell, output, pixels=900):
    """A PNG of the cell's diffusion, poly and metals, each in its own colour."""
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds} has no cell {cell}")

    # load the view with one layer entry for each drawn layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell_name = cell
    for (number, datatype), colour, name in PICTURE_LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5 if name in ("met2", "met3", "nwell") else 1
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(pixels * box.height() / max(box.width(), box.height())))
    width = max(1, round(pixels * box.width() / max(box.width(), box.height())))
    view.save_image(str(output), width, height)
    return box.width(), box.height()


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m plumb.layout.comparator",
                                     description="PNG of the comparator's layout, layer by layer")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="sar_comparator")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        width, height = picture(args.gds, args.cell, args.output)
    except (LayoutError, OSError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"picture: {args.cell} is {width:.2f} x {height:.2f} um")
    print(f"picture: wrote {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
