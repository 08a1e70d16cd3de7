# Bottom-plate driver

import math
from typing import NamedTuple

from .magic import GRID_NM, Canvas, LayoutError, to_nm

# sky130 lvt devices, nm
NFET_L_NM = 150
PFET_L_MIN_NM = 350
W_MIN_NM = 420
FINGER_MAX_NM = 50000
FINGER_LIMIT_UM = 4.0
BUFFER_RATIO = 4

# A device that would take more fingers than this at the finger limit is drawn in fingers of
# twice the limit, and so on up to 50 um, so that the drivers of a very large array stay within a
# few thousand devices. Above the limit every finger is drawn at its step's full width, which keeps
# the finger widths that the sizer measures to a few.
FINGER_COUNT = 16

# Every diffusion must lie within 15 um of a tap (LU.2 and LU.3). A device of longer fingers than
# TAP_REACH_NM is too far from the rail's tap, so it is drawn in groups of fingers no wider than
# GROUP_SPAN_NM with a tap column on each side of every group.
TAP_REACH_NM = 14000
GROUP_SPAN_NM = 28000
TAP_COLUMN = 410
TAP_SPACE = 270

# The shifter's latch drives at most this much buffer gate, n and p together. A wider buffer is
# driven through more stages of the same ratio.
LATCH_LOAD_NM = 16000

END_SD = 270
MID_SD = 280
CONTACT = 170
CONTACT_TO_GATE = 55
CONTACT_INSET_Y = 60
ENDCAP = 130
BAR_GAP = 120
BAR_HEIGHT = 350
PAD_OFFSET = 450
STUB = 320
TRACK = 330
TRACK_PITCH = 650
RAIL = 480
TAP_GAP = 400
SOURCE_RISE = 500
SOURCE_JOG = 300
NWELL_OVER_PDIFF = 180
NWELL_SPACING = 1270
MET2_SPACING = 140
VIA_REACH = 800


class Mos:
    """One lvt device of nf equal fingers, gates vertical.

    The device is drawn with its diffusion between y0 and y0 + w, and faces
    the routing channel on the gate-bar side (up for nfets, down for pfets).
    """

    def __init__(self, name, kind, w, l, nf, gate, drain, source, pad_shift=0, lvt=True, source_track=False):
        if source_track and nf != 1:
            raise LayoutError(f"{name} takes its source to a track, which needs one finger, not {nf}")
        self.name, self.kind = name, kind
        self.w, self.l, self.nf = w, l, nf
        self.gate, self.drain, self.source = gate, drain, source
        self.pad_shift = pad_shift
        self.lvt = lvt
        self.source_track = source_track
        if source_track and w > TAP_REACH_NM:
            raise LayoutError(f"{name} takes its source to a track, so its finger cannot pass "
                              f"{TAP_REACH_NM / 1000:g} um, where it needs taps of its own")
        self.groups = finger_groups(nf, l) if self.tapped else [nf]

    @property
    def tapped(self):
        return self.w > TAP_REACH_NM

    @property
    def width(self):
        spans = sum(group_span(count, self.l) for count in self.groups)
        if not self.tapped:
            return spans
        return spans + (len(self.groups) + 1) * TAP_COLUMN + 2 * len(self.groups) * TAP_SPACE

    def starts(self, x0):
        """Left edges of the groups' diffusions and of the tap columns."""
        if not self.tapped:
            return [x0], []
        groups, taps = [], [x0]
        x = x0 + TAP_COLUMN + TAP_SPACE
        for count in self.groups:
            groups.append(x)
            x += group_span(count, self.l) + TAP_SPACE
            taps.append(x)
            x += TAP_COLUMN + TAP_SPACE
        return groups, taps

    def columns(self, x0):
        """Centres of the source and drain contact columns, left to right, and whether each is a drain."""
        centres, drains = [], []
        for gx, count in zip(self.starts(x0)[0], self.groups):
            centres.append(gx + END_SD - CONTACT_TO_GATE - CONTACT // 2)
            x = gx + END_SD
            for _ in range(count - 1):
                x += self.l
                centres.append(x + MID_SD // 2)
                x += MID_SD
            centres.append(x + self.l + CONTACT_TO_GATE + CONTACT // 2)
            drains += [index % 2 == 1 for index in range(count + 1)]
        return centres, drains

    def gate_x(self, x0):
        for gx, count in zip(self.starts(x0)[0], self.groups):
            x = gx + END_SD
            for _ in range(count):
                yield x
                x += self.l + MID_SD

    def pad_x(self, x0):
        return x0 - PAD_OFFSET - self.pad_shift

    def place(self, canvas, x0, y0, up):
        """Paint the device; return its stubs into the channel as (net, x, start, up)."""
        pad, strap, drain_x, source_pad = self.draw(canvas, x0, y0, up)
        stubs = [(self.gate, pad.cx, pad, up), (self.drain, drain_x, strap, up)]
        if source_pad:
            stubs.append((self.source, source_pad.cx, source_pad, up))
        return stubs

    def draw(self, canvas, x0, y0, up):
        """Paint the device; return its gate pad, drain strap, drain stub x and source pad or None."""
        diff, contact, fet = (("ndiff", "ndc", "nfet") if self.kind == "n" else ("pdiff", "pdc", "pfet"))
        fet += "lvt" if self.lvt else ""
        w = self.w

        # flip y for a device that faces down
        def box(layer, xa, ya, xb, yb):
            if up:
                return canvas.paint(layer, xa, y0 + ya, xb, y0 + yb)
            return canvas.paint(layer, xa, y0 + w - yb, xb, y0 + w - ya)

        # diffusion and gates
        groups, taps = self.starts(x0)
        for gx, count in zip(groups, self.groups):
            box(diff, gx, 0, gx + group_span(count, self.l), w)
        gates = list(self.gate_x(x0))
        for gx in gates:
            box(fet, gx, 0, gx + self.l, w)
            box("poly", gx, -ENDCAP, gx + self.l, 0)
            box("poly", gx, w, gx + self.l, w + BAR_GAP)

        # gate bar and its contact pad
        px = self.pad_x(x0)
        bar_y0, bar_y1 = w + BAR_GAP, w + BAR_GAP + BAR_HEIGHT
        box("poly", px - 80, bar_y0, gates[-1] + self.l, bar_y1)
        box("pc", px, w + 210, px + CONTACT, w + 380)
        box("locali", px - 80, w + 200, px + 250, w + 390)
        box("mcon", px, w + 210, px + CONTACT, w + 380)
        box("metal1", px - 75, w + 135, px + 245, w + 455)
        box("via1", px - 45, w + 165, px + 215, w + 425)
        pad = box("metal2", px - 75, w + 135, px + 245, w + 455)

        # source and drain columns
        columns, is_drain = self.columns(x0)
        drains = [cx for cx, drain in zip(columns, is_drain) if drain]
        for cx, drain in zip(columns, is_drain):
            box(contact, cx - 85, CONTACT_INSET_Y, cx + 85, w - CONTACT_INSET_Y)
            box("locali", cx - 85, CONTACT_INSET_Y - 80, cx + 85, w - CONTACT_INSET_Y + 80)
            box("mcon", cx - 85, CONTACT_INSET_Y, cx + 85, w - CONTACT_INSET_Y)
            if drain:
                box("metal1", cx - 160, 0, cx + 160, w)
            elif not self.source_track:
                box("metal1", cx - 115, -TAP_GAP - 100, cx + 115, w)

        # tap columns beside the groups, tied to the rail like the sources
        tap, cut = ("psubdiff", "psc") if self.kind == "n" else ("nsubdiff", "nsc")
        for tx in taps:
            cx = tx + TAP_COLUMN // 2
            box(tap, tx, 0, tx + TAP_COLUMN, w)
            box(cut, cx - 85, CONTACT_INSET_Y, cx + 85, w - CONTACT_INSET_Y)
            box("locali", cx - 85, CONTACT_INSET_Y - 80, cx + 85, w - CONTACT_INSET_Y + 80)
            box("mcon", cx - 85, CONTACT_INSET_Y, cx + 85, w - CONTACT_INSET_Y)
            box("metal1", cx - 115, -TAP_GAP - 100, cx + 115, w)

        # take a source off its rail over the gate bar, jogged away from the drain stub
        source_pad = None
        if self.source_track:
            cx = columns[0]
            top = w + BAR_GAP + BAR_HEIGHT + SOURCE_RISE
            box("metal1", cx - 115, 0, cx + 115, top)
            box("metal1", cx - SOURCE_JOG - 160, top - 360, cx + 115, top)
            box("via1", cx - SOURCE_JOG - 130, top - 330, cx - SOURCE_JOG + 130, top - 70)
            source_pad = box("metal2", cx - SOURCE_JOG - 160, top - 360, cx - SOURCE_JOG + 160, top)

        # drain strap on met2
        # keep the strap on the grid when the finger is an odd number of grid steps
        mid = w // 2 // 5 * 5
        for cx in drains:
            box("via1", cx - 130, mid - 130, cx + 130, mid + 130)
        strap = box("metal2", drains[0] - 160, mid - 160, drains[-1] + 160, mid + 160)
        return pad, strap, drains[-1], source_pad


def group_span(count, l):
    """Width of the diffusion of count fingers of gate length l, nm."""
    return 2 * END_SD + count * l + (count - 1) * MID_SD


def finger_groups(nf, l):
    """Finger counts of the fewest groups no wider than GROUP_SPAN_NM, as equal as they come."""
    most = max(1, (GROUP_SPAN_NM - 2 * END_SD + MID_SD) // (l + MID_SD))
    count = math.ceil(nf / most)
    return [nf // count + (1 if index < nf % count else 0) for index in range(count)]


def finger_step(width_nm, finger_max_nm):
    """The finger limit of a device, doubled up to 50 um while the device would take more than FINGER_COUNT fingers."""
    step = finger_max_nm
    while math.ceil(width_nm / step) > FINGER_COUNT and step < FINGER_MAX_NM:
        step = min(2 * step, FINGER_MAX_NM)
    return step


def exact_split(width_nm, finger_max_nm):
    """Equal fingers on the grid that make up the width exactly, the fewest that the limit allows."""
    least = max(1, math.ceil(width_nm / finger_step(width_nm, finger_max_nm)))
    for count in range(least, 2 * least + 1):
        finger = width_nm // count
        if width_nm % count == 0 and finger % GRID_NM == 0 and finger >= W_MIN_NM:
            return finger, count
    return None


def fingers(width_nm, finger_max_nm, what):
    split = exact_split(width_nm, finger_max_nm)
    if split is None:
        drawable = drawable_width(width_nm / 1000, finger_max_nm / 1000)
        raise LayoutError(f"{what} of {width_nm / 1000} um does not split into equal fingers on the grid; "
                          f"{drawable.width_um:g} um does")
    return split


class Shape(NamedTuple):
    width_um: float
    finger_um: float
    count: int


def drawable_width(asked_um, finger_max_um=FINGER_LIMIT_UM):
    """The asked width rounded up so that the fewest fingers under the limit split it on the grid."""
    finger_max = to_nm(finger_max_um, "finger limit")
    asked = max(W_MIN_NM, math.ceil(float(asked_um) * 1000 / GRID_NM - 1e-9) * GRID_NM)
    step = finger_step(asked, finger_max)
    count = max(1, math.ceil(asked / step))
    finger = math.ceil(asked / count / GRID_NM) * GRID_NM if step == finger_max else step
    return Shape(finger * count / 1000, finger / 1000, count)


def driver_devices(wn_um, wp_um, finger_max_um=FINGER_LIMIT_UM, lp_um=0.35):
    """The devices of a driver with the given output widths."""
    wn = to_nm(wn_um, "output nfet width")
    wp = to_nm(wp_um, "output pfet width")
    lp = to_nm(lp_um, "pfet length")
    finger_max = to_nm(finger_max_um, "finger limit")
    if finger_max > FINGER_MAX_NM:
        raise LayoutError(f"finger limit {finger_max_um} um is over the 50 um that the plan allows")
    if finger_max < W_MIN_NM:
        raise LayoutError(f"finger limit {finger_max_um} um is under the 0.42 um device minimum")
    for value, what in ((wn, "output nfet width"), (wp, "output pfet width")):
        if value < W_MIN_NM:
            raise LayoutError(f"{what} {value / 1000} um is under the 0.42 um device minimum")
    if lp < PFET_L_MIN_NM:
        raise LayoutError(f"pfet length {lp_um} um is under 0.35 um")
    fn, nfn = fingers(wn, finger_max, "output nfet width")
    fp, nfp = fingers(wp, finger_max, "output pfet width")

    # Take an even count of buffer stages from the latch's other side, so that a 1 still drives VREF.
    stages = buffer_stages(wn, wp, finger_max_um)
    buffers = []
    net = "B" if len(stages) % 2 else "A"
    for index, (stage_n, stage_p) in enumerate(stages, start=1):
        last = index == len(stages)
        name, out = ("B", "G") if last else (f"T{index}", f"T{index}")
        bn, nbn = fingers(stage_n, finger_max, "buffer nfet width")
        bp, nbp = fingers(stage_p, finger_max, "buffer pfet width")
        buffers.append((Mos(f"MN{name}", "n", bn, NFET_L_NM, nbn, net, out, "VSS"),
                        Mos(f"MP{name}", "p", bp, lp, nbp, net, out, "VREF")))
        net = out
    return [
        # input inverter, VDD domain
        (Mos("MNI", "n", 420, NFET_L_NM, 1, "D", "DN", "VSS"),
         Mos("MPI", "p", 420, lp, 1, "D", "DN", "VDD")),
        # level shifter into the VREF domain
        (Mos("MN1", "n", 1000, NFET_L_NM, 1, "D", "A", "VSS"),
         Mos("MP1", "p", 840, lp, 1, "B", "A", "VREF", pad_shift=700)),
        (Mos("MN2", "n", 1000, NFET_L_NM, 1, "DN", "B", "VSS"),
         Mos("MP2", "p", 840, lp, 1, "A", "B", "VREF", pad_shift=700)),
        # buffer from the shifter, so that the latch carries no output gate
        *buffers,
        # output stage
        (Mos("MNO", "n", fn, NFET_L_NM, nfn, "G", "BOT", "VSS"),
         Mos("MPO", "p", fp, lp, nfp, "G", "BOT", "VREF")),
    ]


def buffer_stages(wn, wp, finger_max_um):
    """Buffer widths in nm, n and p, from the latch to the output, each a quarter of the next."""
    stages = []
    while True:
        wn = to_nm(drawable_width(wn / BUFFER_RATIO / 1000, finger_max_um).width_um, "buffer nfet width")
        wp = to_nm(drawable_width(wp / BUFFER_RATIO / 1000, finger_max_um).width_um, "buffer pfet width")
        stages.append((wn, wp))
        if wn + wp <= LATCH_LOAD_NM:
            return stages[::-1]


def driver_nets(columns):
    """The nets of the devices in the order of their tracks, input side first."""
    nets = []
    for pair in columns:
        for mos in pair:
            nets += [net for net in (mos.gate, mos.drain) if net not in nets]
    return nets


def driver_canvas(cell, wn_um, wp_um, finger_max_um=FINGER_LIMIT_UM, lp_um=0.35):
    columns = driver_devices(wn_um, wp_um, finger_max_um, lp_um)
    nets = driver_nets(columns)
    canvas = Canvas(cell)

    # place the columns
    x = 0
    places = []
    for index, (nmos, pmos) in enumerate(columns):
        left = max(PAD_OFFSET + nmos.pad_shift, PAD_OFFSET + pmos.pad_shift) + 400
        if index == 1:
            left += NWELL_SPACING
        x += left
        places.append(x)
        x += max(nmos.width, pmos.width)
    right = x + 400

    # rows: VSS rail and tap, nfets, channel, pfets, tap and rails
    yn = RAIL + TAP_GAP
    wn_max = max(nmos.w for nmos, _ in columns)
    wp_max = max(pmos.w for _, pmos in columns)
    channel_y0 = yn + wn_max + BAR_GAP + BAR_HEIGHT + 300
    tracks = {net: channel_y0 + TRACK // 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
    channel_y1 = channel_y0 + len(nets) * TRACK_PITCH
    yp_top = channel_y1 + 300 + BAR_GAP + BAR_HEIGHT + wp_max
    top = yp_top + TAP_GAP + RAIL

    # draw the devices
    stubs = []
    for x0, (nmos, pmos) in zip(places, columns):
        for mos, y0, up in ((nmos, yn, True), (pmos, yp_top - pmos.w, False)):
            stubs += mos.place(canvas, x0, y0, up)

    # run the stubs into the channel on met2 and drop them onto met3 tracks
    spans = {}
    for net, sx, start, up in stubs:
        ty = tracks[net]
        if up:
            canvas.paint("metal2", sx - STUB // 2, start.y0, sx + STUB // 2, ty + 185)
        else:
            canvas.paint("metal2", sx - STUB // 2, ty - 185, sx + STUB // 2, start.y1)
        canvas.paint("via2", sx - 140, ty - 140, sx + 140, ty + 140)
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    check_stubs(stubs, tracks)
    track_rects = {}
    for net, (low, high) in spans.items():
        ty = tracks[net]
        track_rects[net] = canvas.paint("metal3", low - 165, ty - 165, max(high, low + 800) + 165, ty + 165)

    # VSS rail and substrate tap
    vss = canvas.paint("metal1", 0, 0, right, RAIL)
    canvas.tap("psubdiff", 200, 100, right - 200, RAIL - 100)

    # wells, taps and rails for the VDD and VREF domains
    split = places[1] - PAD_OFFSET - 400 - NWELL_SPACING // 2
    half_gap = (NWELL_SPACING + 1) // 2
    domains = (("VDD", 0, split - 70, 0, split - half_gap, columns[0][1].w),
               ("VREF", split + 70, right, split + half_gap, right, max(p.w for _, p in columns[1:])))
    rails = {}
    for net, rail_x0, rail_x1, well_x0, well_x1, wp in domains:
        tap_x0 = well_x0 + NWELL_OVER_PDIFF + (200 if well_x0 == 0 else 0)
        tap_x1 = well_x1 - NWELL_OVER_PDIFF - (200 if well_x1 == right else 0)
        canvas.paint("nwell", tap_x0 - NWELL_OVER_PDIFF, yp_top - wp - NWELL_OVER_PDIFF,
                     tap_x1 + NWELL_OVER_PDIFF, top - 100 + NWELL_OVER_PDIFF)
        rails[net] = canvas.paint("metal1", rail_x0, top - RAIL, rail_x1, top)
        canvas.tap("nsubdiff", tap_x0, top - RAIL + 100, tap_x1, top - 100)

    # ports
    canvas.label("D", "metal3", track_rects["D"])
    canvas.label("BOT", "metal3", track_rects["BOT"])
    canvas.label("VDD", "metal1", rails["VDD"])
    canvas.label("VREF", "metal1", rails["VREF"])
    canvas.label("VSS", "metal1", vss)
    return canvas


def land_stubs(canvas, stubs, tracks):
    """Run each stub into the channel on met2 and drop it onto its met3 track; return each net's span in x.

    Two stubs of one net that land close share one via2 and a met2 bridge, because two vias so close
    break the via2 spacing.
    """
    spans, landed = {}, {}
    for net, sx, start, up in stubs:
        ty = tracks[net]
        if up:
            canvas.paint("metal2", sx - STUB // 2, start.y0, sx + STUB // 2, ty + 185)
        else:
            canvas.paint("metal2", sx - STUB // 2, ty - 185, sx + STUB // 2, start.y1)
        near = [other for other in landed.get(net, []) if abs(other - sx) < VIA_REACH]
        if near:
            canvas.paint("metal2", min(sx, near[0]) - STUB // 2, ty - 185, max(sx, near[0]) + STUB // 2, ty + 185)
        else:
            canvas.paint("via2", sx - 140, ty - 140, sx + 140, ty + 140)
            landed.setdefault(net, []).append(sx)
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    check_stubs(stubs, tracks)
    return spans


def check_stubs(stubs, tracks):
    """Refuse two stubs of different nets that would touch on met2."""
    reach = []
    for net, sx, start, up in stubs:
        ty = tracks[net]
        y0, y1 = (start.y0, ty + 185) if up else (ty - 185, start.y1)
        reach.append((net, sx, y0, y1))
    for index, (net, sx, y0, y1) in enumerate(reach):
        for other, ox, oy0, oy1 in reach[index + 1:]:
            if other == net:
                continue
            apart_x = abs(sx - ox) >= STUB + MET2_SPACING
            apart_y = y1 + MET2_SPACING <= oy0 or oy1 + MET2_SPACING <= y0
            if not (apart_x or apart_y):
                raise LayoutError(f"met2 stubs of {net} and {other} collide at x = {sx} nm and {ox} nm")


def driver_tcl(cell, wn_um, wp_um, finger_max_um=FINGER_LIMIT_UM, lp_um=0.35):
    canvas = driver_canvas(cell, wn_um, wp_um, finger_max_um, lp_um)
    title = f"{cell}, output nfet {float(wn_um):g} um, pfet {float(wp_um):g} um, written by plumb"
    return canvas.tcl(title)
