# Sampling switch

from typing import NamedTuple

from .array import CAPM_OVER_VIA, M3_OVER_CAPM, VIA3
from .driver import (BAR_GAP, BAR_HEIGHT, NWELL_OVER_PDIFF, NWELL_SPACING, PAD_OFFSET, RAIL, STUB, TAP_GAP, TRACK,
                     TAP_REACH_NM, TRACK_PITCH, W_MIN_NM, Mos, land_stubs)
from .magic import Canvas, LayoutError, snap

RAILS = ("VSS", "VDD", "VREF")
PORTS = ("VIN", "TOP", "SAMPLE", "SAMPLE_B")

# cap plates and their met4 leads, nm
CAP_GAP = 2000
CAP_SPACE = 1500
LEAD = 400
LEAD_SPACE = 400
BOTTOM_TAB = 1200
SOURCE_PAD_SHIFT = 300

# The switch's gate stub rises beside its TOP stub for several um, so it stands further off to keep
# the gate's fall at turn-off from coupling into TOP.
SWITCH_PAD_SHIFT = 3500
STUB_ROOM = 700
WELL_MARGIN = 300
TRACK_END = 250

# the isolated p-well: clearance, its ring over the deep n-well edge, and the body tap, nm
ISO_CLEAR = 1500
RING_OUT = 400
RING_IN = 1030
ISO_TAP = 500
RING_NET = "VREF"


class Cap(NamedTuple):
    name: str
    side: int
    count: int
    top: str
    bottom: str


def sampler_canvas(cell, columns, caps, order=("TOP", "VIN", "VREF")):
    """Device columns (nfet or None, pfet or None), each pfet in the well of its body, and MIM caps above."""
    canvas = Canvas(cell)

    # take the nfets of another body out of the row, into one p-well over deep n-well
    isolated = [nmos for nmos, _ in columns if nmos and nmos.body != "VSS"]
    if len({nmos.body for nmos in isolated}) > 1:
        raise LayoutError("the nfets off VSS must share one body, since they share one isolated p-well")
    columns = [(None if nmos in isolated else nmos, pmos) for nmos, pmos in columns]
    columns = [column for column in columns if column != (None, None)]

    # list the nets that need a track
    nets = list(order or [])
    for mos in [mos for column in columns for mos in column if mos] + isolated:
        wanted = [mos.gate, mos.drain] + ([mos.source] if mos.source_track else [])
        nets += [net for net in wanted if net not in nets]
    if isolated:
        nets += [net for net in (isolated[0].body, RING_NET) if net not in nets]
    for _, pmos in columns:
        if pmos and pmos.body not in RAILS and pmos.body not in nets:
            nets.append(pmos.body)
    for cap in caps:
        nets += [net for net in (cap.top, cap.bottom) if net not in nets and net not in RAILS]

    # place the columns, with a well gap wherever the pfet body changes
    # A column without a pfet takes the well of the pfets before it, or of the first pfet.
    wells = [pmos.body if pmos else None for _, pmos in columns]
    if not any(wells):
        raise LayoutError(f"{cell} has no pfet, so it has no VREF or VDD rail")
    for index in range(1, len(wells)):
        wells[index] = wells[index] or wells[index - 1]
    first_well = next(well for well in wells if well)
    wells = [well or first_well for well in wells]
    x = 0
    places, domains = [], []
    body = None
    for (nmos, pmos), here in zip(columns, wells):
        devices = [mos for mos in (nmos, pmos) if mos]
        left = max(PAD_OFFSET + mos.pad_shift for mos in devices) + 400
        if domains and here != body:
            left += NWELL_SPACING + WELL_MARGIN
        if not domains and (here not in RAILS or here in nets):
            left += STUB_ROOM
        x += left
        if not domains or here != body:
            domains.append([here, x - left + (WELL_MARGIN + NWELL_SPACING // 2 if domains else 0), None])
        body = here
        places.append(x)
        x += max(mos.width for mos in devices)
        domains[-1][2] = x
    # size the isolated p-well: its devices and body tap, the deep n-well, and the n-well ring over its edge
    if isolated:
        iso_x0 = x + ISO_CLEAR
        inner_x0 = iso_x0 + RING_OUT + RING_IN
        inner_y0 = RAIL + 300 + RING_OUT + RING_IN
        iso_places = []
        ix = inner_x0 + ISO_TAP + 300
        for nmos in isolated:
            ix += PAD_OFFSET + nmos.pad_shift + 400
            iso_places.append(ix)
            ix += nmos.width
        inner_x1 = ix + 400
        iso_w = max(nmos.w for nmos in isolated)
        iso_y = inner_y0 + 400
        inner_y1 = iso_y + iso_w + BAR_GAP + BAR_HEIGHT + 300
        iso_x1 = inner_x1 + RING_IN + RING_OUT
        iso_top = inner_y1 + RING_IN + RING_OUT
        x = iso_x1
    right = x + 400

    # rows: VSS rail and tap, nfets, channel, pfets, then a tap and rail for each well
    if "VSS" in nets:
        right += 600
    yn = RAIL + TAP_GAP
    wn_max = max((nmos.w for nmos, _ in columns if nmos), default=0)
    wp_max = max((pmos.w for _, pmos in columns if pmos), default=0)
    channel_y0 = yn + wn_max + BAR_GAP + BAR_HEIGHT + 900
    if isolated:
        channel_y0 = max(channel_y0, iso_top + 900)
    tracks = {net: channel_y0 + TRACK // 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
    channel_y1 = channel_y0 + len(nets) * TRACK_PITCH
    yp_top = channel_y1 + 900 + BAR_GAP + BAR_HEIGHT + wp_max
    top = yp_top + TAP_GAP + RAIL

    # draw the devices and collect their stubs
    stubs = []
    for x0, (nmos, pmos) in zip(places, columns):
        for mos, y0, up in ((nmos, yn, True), (pmos, yp_top - (pmos.w if pmos else 0), False)):
            if mos:
                stubs += mos.place(canvas, x0, y0, up)

    # draw the isolated p-well with its body tap, and tie its ring to RING_NET
    tap_end = right
    if isolated:
        tap_end = iso_x0 - 500
        for x0, nmos in zip(iso_places, isolated):
            stubs += nmos.place(canvas, x0, iso_y, True)
        canvas.paint("dnwell", iso_x0 + RING_OUT, RAIL + 300 + RING_OUT, iso_x1 - RING_OUT, iso_top - RING_OUT)
        ring = (iso_x0, RAIL + 300, iso_x1, iso_top)
        inner = (inner_x0, inner_y0, inner_x1, inner_y1)
        canvas.paint("nwell", ring[0], ring[1], ring[2], inner[1])
        canvas.paint("nwell", ring[0], inner[3], ring[2], ring[3])
        canvas.paint("nwell", ring[0], inner[1], inner[0], inner[3])
        canvas.paint("nwell", inner[2], inner[1], ring[2], inner[3])

        # body tap along the left of the well, the ring's tap along its top
        tx0, tx1 = inner_x0 + 200, inner_x0 + 200 + ISO_TAP
        canvas.tap("psubdiff", tx0, iso_y, tx1, iso_y + iso_w, contact=(120, 120), local=(40, 40))
        body_x = snap((tx0 + tx1) // 2)
        canvas.paint("metal1", body_x - 160, iso_y, body_x + 160, iso_y + iso_w)
        canvas.paint("via1", body_x - 130, iso_y + iso_w // 2 - 130, body_x + 130, iso_y + iso_w // 2 + 130)
        stubs.append((isolated[0].body, body_x,
                      canvas.paint("metal2", body_x - 160, iso_y + iso_w // 2 - 160, body_x + 160,
                                   iso_y + iso_w // 2 + 160), True))
        rx0, rx1 = inner_x1 + 300, inner_x1 + 800
        canvas.tap("nsubdiff", rx0, inner_y0, rx1, inner_y1, contact=(120, 120), local=(40, 40))
        ring_x = snap((rx0 + rx1) // 2)
        ring_y = snap((inner_y0 + inner_y1) // 2)
        canvas.paint("metal1", ring_x - 160, inner_y0, ring_x + 160, inner_y1)
        canvas.paint("via1", ring_x - 130, ring_y - 130, ring_x + 130, ring_y + 130)
        stubs.append((RING_NET, ring_x, canvas.paint("metal2", ring_x - 160, ring_y - 160, ring_x + 160,
                                                     ring_y + 160), True))

    # VSS rail and substrate tap
    vss = canvas.paint("metal1", 0, 0, right, RAIL)
    canvas.tap("psubdiff", 200, 100, tap_end - 200, RAIL - 100)

    # a well, tap and rail for each pfet body, and a stub from the rail of a signal body to its track
    rails = {}
    half_gap = (NWELL_SPACING + 1) // 2
    for index, (net, split, _) in enumerate(domains):
        last = index == len(domains) - 1
        after = None if last else domains[index + 1][1]
        well_x0, well_x1 = (0 if index == 0 else split + half_gap), (right if last else after - half_gap)
        rail_x0, rail_x1 = (0 if index == 0 else split + 70), (right if last else after - 70)
        tap_x0 = well_x0 + NWELL_OVER_PDIFF + (200 if index == 0 else 0)
        tap_x1 = well_x1 - NWELL_OVER_PDIFF - (200 if last else 0)
        canvas.paint("nwell", tap_x0 - NWELL_OVER_PDIFF, yp_top - wp_max - NWELL_OVER_PDIFF,
                     tap_x1 + NWELL_OVER_PDIFF, top - 100 + NWELL_OVER_PDIFF)
        rail = canvas.paint("metal1", rail_x0, top - RAIL, rail_x1, top)
        canvas.tap("nsubdiff", tap_x0, top - RAIL + 100, tap_x1, top - 100)
        if net in RAILS:
            if net in rails:
                raise LayoutError(f"the pfets on {net} must stand side by side in one well")
            rails[net] = rail
        if net not in RAILS or net in tracks:
            sx = snap(rail_x0 + 300)
            canvas.paint("via1", sx - 130, top - RAIL + 110, sx + 130, top - 110)
            stubs.append((net, sx, canvas.paint("metal2", sx - STUB // 2, top - RAIL, sx + STUB // 2, top), False))

    # tie a VSS track to the rail at the right edge
    if "VSS" in tracks:
        sx = snap(right - 400)
        canvas.paint("via1", sx - 130, 110, sx + 130, RAIL - 110)
        stubs.append(("VSS", sx, canvas.paint("metal2", sx - STUB // 2, 0, sx + STUB // 2, RAIL), True))
    for net in ("VDD", "VREF"):
        if net in tracks and net not in rails:
            raise LayoutError(f"{net} needs a track but no pfet well of {net} ties it to its rail")

    # run the stubs into the channel on met2 and drop them onto met3 tracks
    spans = land_stubs(canvas, stubs, tracks)

    # place the caps above the rails, and bring each plate down to its track on a met4 lead
    leads = []
    cap_x = 600
    cap_y = top + CAP_GAP
    for cap in caps:
        plates = []
        for _ in range(cap.count):
            x0, y0 = cap_x, cap_y
            canvas.paint("metal3", x0 - M3_OVER_CAPM, y0 - M3_OVER_CAPM, x0 + cap.side + M3_OVER_CAPM,
                         y0 + cap.side + M3_OVER_CAPM)
            canvas.paint("mimcap", x0, y0, x0 + cap.side, y0 + cap.side)
            canvas.paint("mimcc", x0 + CAPM_OVER_VIA, y0 + CAPM_OVER_VIA, x0 + cap.side - CAPM_OVER_VIA,
                         y0 + cap.side - CAPM_OVER_VIA)
            canvas.paint("metal4", x0, y0, x0 + cap.side, y0 + cap.side)
            plates.append(x0)
            cap_x += cap.side + 2 * M3_OVER_CAPM + CAP_SPACE
        first, last = plates[0], plates[-1] + cap.side
        if cap.count > 1:
            canvas.paint("metal4", first, cap_y + cap.side // 2 - 200, last, cap_y + cap.side // 2 + 200)
            canvas.paint("metal3", first, cap_y + cap.side // 2 - 200, last, cap_y + cap.side // 2 + 200)

        # the top plate leaves from its left edge, the bottom plate from a via3 at the end of a tab under it
        top_x = snap(first + LEAD // 2)
        leads.append((cap.top, top_x, cap_y + LEAD))
        bottom_x = snap(last - LEAD // 2)
        canvas.paint("metal3", bottom_x - 300, cap_y - BOTTOM_TAB, bottom_x + 300, cap_y)
        via_y = cap_y - BOTTOM_TAB + 80
        canvas.paint("via3", bottom_x - VIA3 // 2, via_y, bottom_x + VIA3 // 2, via_y + VIA3)
        leads.append((cap.bottom, bottom_x, via_y + VIA3 + 65))

    # bring each lead down to its track, or for VSS through a via stack onto the rail
    for net, lx, end in leads:
        if net in ("VDD", "VREF"):
            raise LayoutError(f"a cap plate on {net} is not drawn; give it a signal net or VSS")
        if net == "VSS":
            canvas.paint("metal4", lx - LEAD // 2, 50, lx + LEAD // 2, end)
            canvas.paint("via3", lx - VIA3 // 2, 80, lx + VIA3 // 2, 80 + VIA3)
            canvas.paint("metal3", lx - 300, 50, lx + 300, 480)
            canvas.paint("via2", lx - 140, 100, lx + 140, 380)
            canvas.paint("metal2", lx - 200, 50, lx + 200, 430)
            canvas.paint("via1", lx - 130, 110, lx + 130, 370)
            continue
        ty = tracks[net]
        canvas.paint("metal4", lx - LEAD // 2, ty - 165, lx + LEAD // 2, end)
        canvas.paint("via3", lx - VIA3 // 2, ty - VIA3 // 2, lx + VIA3 // 2, ty + VIA3 // 2)
        low, high = spans.get(net, (lx, lx))
        spans[net] = (min(low, lx), max(high, lx))
    ordered = sorted(lx for _, lx, _ in leads)
    for a, b in zip(ordered, ordered[1:]):
        if b - a < LEAD + LEAD_SPACE:
            raise LayoutError(f"two met4 leads stand {b - a} nm apart")

    # draw the tracks and label the ports
    track_rects = {}
    for net, (low, high) in spans.items():
        ty = tracks[net]
        track_rects[net] = canvas.paint("metal3", low - TRACK_END, ty - 165, max(high, low + 800) + TRACK_END,
                                        ty + 165)
    for port in PORTS:
        if port not in track_rects:
            raise LayoutError(f"no device or cap of {cell} reaches the port {port}")
        canvas.label(port, "metal3", track_rects[port])
    if "VREF" not in rails:
        raise LayoutError(f"{cell} has no pfet on VREF, so it has no VREF rail")
    for rail_net in ("VREF", "VDD"):
        if rail_net in rails:
            canvas.label(rail_net, "metal1", rails[rail_net])
    canvas.label("VSS", "metal1", vss)
    return canvas


def device(name, kind, w_nm, l_nm, gate, drain, source, body, lvt=True, pad_shift=None):
    """One single-finger device, its source on a track unless it sits on its body's rail."""
    on_rail = source == body and (kind == "p" or source == "VSS")
    if pad_shift is None:
        pad_shift = 0 if on_rail else SOURCE_PAD_SHIFT
    mos = Mos(name, kind, w_nm, l_nm, 1, gate, drain, source, pad_shift=pad_shift, lvt=lvt, source_track=not on_rail)
    mos.body = body
    return mos


def columns_of(nfets, pfets):
    """Columns of the devices, an nfet and a pfet sharing one only where they share gate and drain."""
    columns, left = [], list(pfets)
    for nmos in nfets:
        partner = next((pmos for pmos in left if (pmos.gate, pmos.drain) == (nmos.gate, nmos.drain)), None)
        if partner:
            left.remove(partner)
        columns.append((nmos, partner))
    columns += [(None, pmos) for pmos in left]

    # keep the pfets of each body side by side, every pfet column after the last nfet of its well
    return sorted(columns, key=lambda column: column[1].body if column[1] else "")


# devices of the sampler: name, kind, drain, gate, source, body, w and l in nm, lvt
DEVICES = [
    # shift SAMPLE into the VREF domain
    ("MSHN1", "n", "hold", "SAMPLE", "VSS", "VSS", 1000, 150, True),
    ("MSHN2", "n", "track", "SAMPLE_B", "VSS", "VSS", 1000, 150, True),
    ("MSHP1", "p", "hold", "track", "VREF", "VREF", 840, 350, True),
    ("MSHP2", "p", "track", "hold", "VREF", "VREF", 840, 350, True),

    # release the bottom plate about 20 ns after track rises, from a long nfet into a MIM
    ("MTPRE", "p", "timer", "track", "VREF", "VREF", 2000, 350, True),
    ("MTIMER", "n", "timer", "track", "VSS", "VSS", 420, 8000, True),
    ("MDLYN", "n", "delay", "timer", "VSS", "VSS", 420, 150, False),
    ("MDLYP", "p", "delay", "timer", "VREF", "VREF", 840, 350, True),
    ("MRELN", "n", "release", "delay", "VSS", "VSS", 420, 150, False),
    ("MRELP", "p", "release", "delay", "VREF", "VREF", 840, 350, True),

    # hold the pass node on the bottom plate until the plate is low
    ("MKN1", "n", "keep_b", "track", "VSS", "VSS", 420, 150, False),
    ("MKN2", "n", "keep_b", "cap_bottom", "VSS", "VSS", 420, 150, False),
    ("MKP1", "p", "keep_series", "track", "VREF", "VREF", 840, 150, False),
    ("MKP2", "p", "keep_b", "cap_bottom", "keep_series", "VREF", 840, 150, False),
    ("MKIN", "n", "keep", "keep_b", "VSS", "VSS", 420, 150, False),
    ("MKIP", "p", "keep", "keep_b", "VREF", "VREF", 840, 150, False),

    # bootstrap the gate, with the discharge device in its own p-well on the bottom plate
    ("MCHG", "p", "cap_top", "gate", "VREF", "cap_top", 840, 350, False),
    ("MLIFT", "p", "gate", "pass", "cap_top", "cap_top", 840, 350, True),
    ("MFOLN", "n", "pass", "keep", "cap_bottom", "VSS", 420, 150, False),
    ("MFOLP", "p", "pass", "keep_b", "cap_bottom", "VREF", 420, 150, False),
    ("MPRE", "p", "pass", "keep", "VREF", "VREF", 1000, 150, False),
    ("MDRN", "n", "gate", "pass", "cap_bottom", "cap_bottom", 420, 150, False),
    ("MBOT", "n", "cap_bottom", "release", "VSS", "VSS", 1000, 150, False),

    # charge the bottom plate slowly from VIN, the gate about VREF above the source all the way
    ("MRAMP", "n", "VIN", "gate", "cap_bottom", "VSS", 420, 850, True),

]
CAPS = [Cap("CB", 10000, 4, "cap_top", "cap_bottom"), Cap("CT", 3000, 1, "timer", "VSS"),
        Cap("CR", 5000, 1, "cap_bottom", "VSS")]
SWITCH = ("MSW", "VIN", "gate", "TOP")
DUMMY = ("MDUM", "TOP", "keep_b", "TOP")
SAMPLER_PORTS = (("VIN", "ipin"), ("TOP", "iopin"), ("SAMPLE", "ipin"), ("SAMPLE_B", "ipin"), ("VREF", "iopin"),
                 ("VSS", "iopin"))


def sampler_design(switch_fingers, finger_nm):
    """Columns and caps of the sampler with its switch drawn as parallel fingers."""
    devices = [device(name, kind, w, l, gate, drain, source, body, lvt)
               for name, kind, drain, gate, source, body, w, l, lvt in DEVICES]
    name, drain, gate, source = SWITCH
    devices += [device(f"{name}{index + 1}", "n", finger_nm, 150, gate, drain, source, "VSS", True,
                       pad_shift=SWITCH_PAD_SHIFT) for index in range(switch_fingers)]

    # take back the switch's channel charge with a dummy of half its width, turned on once the switch is off,
    # in as few equal fingers as keep its source track within reach of the rail's tap
    name, drain, gate, source = DUMMY
    dummy_nm = max(W_MIN_NM, snap(switch_fingers * finger_nm // 2))
    count = -(-dummy_nm // TAP_REACH_NM)
    names = [name] if count == 1 else [f"{name}{index + 1}" for index in range(count)]
    devices += [device(each, "n", max(W_MIN_NM, snap(dummy_nm // count)), 150, gate, drain, source, "VSS", True)
                for each in names]
    return columns_of([mos for mos in devices if mos.kind == "n"], [mos for mos in devices if mos.kind == "p"]), CAPS


def sampler_tcl(switch_fingers, finger_nm, cell="cdac_sampler"):
    columns, caps = sampler_design(switch_fingers, finger_nm)
    canvas = sampler_canvas(cell, columns, caps)
    return canvas.tcl(f"{cell}, switch of {switch_fingers} x {finger_nm / 1000:g} um, written by plumb")
