# CDAC capacitor array

from collections import Counter

from .magic import GRID_NM, Canvas, LayoutError, to_nm
from .unit import top_contact

# capm rules of the kit, in nm
M3_OVER_CAPM = 140
CAPM_OVER_VIA = 80
CAPM_TO_OTHER_M3 = 1340
CAPM_TO_VIA2 = 100

# bottom-plate tab, deep enough for a via2 or a via3 at their capm spacing
VIA2 = 280
VIA2_M3 = 25
VIA2_M2 = 45
VIA3 = 320
VIA3_M3 = 30
TAB_DEPTH = CAPM_OVER_VIA + VIA3 + VIA3_M3
TAB_WIDTH = VIA2 + 2 * VIA2_M3

# routing under the array, in nm
SLOT_PITCH = 420
TRACK = 140
VIA1 = 260
VIA1_M2 = 30
VIA1_M1 = 30
VIA_GAP = 100
SHIELD_SPACE = 200
BAND_UNDER = 100
STRAP_WIDTH = 400
BUS = 360
BUS_PITCH = 500
TAP = 480
STRAP = 500
SPINE = 300
METAL4_SPACE = 300
RING = 2
MAX_NETS = 4

# Met4 wider than 3 um keeps 0.4 um from other met4 (met4.5b), which a top plate is from a side of 3.005 um.
WIDE_METAL = 3000
METAL4_WIDE_SPACE = 400


def spread(names):
    """Whole-pair bits in an order that keeps each bit's pairs apart."""
    counts = Counter(names)
    keyed = []
    for name, count in counts.items():
        for index in range(count):
            keyed.append((index / count, -int(name[1:]), name))
    return [name for _, _, name in sorted(keyed)]


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def placement(bits):
    """Net of every core unit, keyed by (column, row), common-centroid about the core centre."""
    if not isinstance(bits, int) or bits % 2 or not 6 <= bits <= 10:
        raise LayoutError(f"the array generator places 6, 8 or 10 bits on a square core, not {bits}: "
                          "an odd resolution has no square core, and above 10 bits a column would need more "
                          f"than {MAX_NETS} bottom-plate tracks")
    half = bits // 2
    width = 2 ** half
    middle = width // 2
    top = f"B{bits - 1}"
    second = f"B{bits - 2}"
    grid = {}

    def put(column, row, net, mirror_net=None):
        for key in ((column, row), (width - 1 - column, width - 1 - row)):
            if key in grid:
                raise LayoutError(f"the placement puts two units at {key}")
        grid[(column, row)] = net
        grid[(width - 1 - column, width - 1 - row)] = mirror_net or net

    # fill each column pair's upper halves; the lower halves are their mirror images
    upper = range(middle, width)
    mix_pair = 2
    whole = []
    for bit in range(bits - 2, half, -1):
        count = 2 ** (bit - 1) // width - (1 if bit == bits - 2 else 0)
        whole += [f"B{bit}"] * count
    whole = spread(whole)
    for pair in range(middle):
        right, left = middle + pair, middle - 1 - pair
        if pair % 2:
            for row in upper:
                put(right, row, top)
                put(left, row, top)
        elif pair == 0:
            put(right, middle, "B0", "T")
            put(left, middle, "B1")
            for row in upper[1:]:
                net = "B2" if row == middle + middle // 2 else second
                put(right, row, net)
                put(left, row, net)
        elif pair == mix_pair:
            for position in range(width):
                column = right if position % 2 else left
                row = middle + position // 2
                zeros = trailing_zeros(position) if position else half
                put(column, row, f"B{half - zeros}" if zeros <= half - 3 else second)
        else:
            net = whole.pop(0)
            for row in upper:
                put(right, row, net)
                put(left, row, net)

    # hold the counts to the binary weights
    counts = Counter(grid.values())
    expected = {f"B{bit}": 2 ** bit for bit in range(bits)}
    expected["T"] = 1
    if counts != expected:
        raise LayoutError(f"the placement gives {dict(counts)}, not {expected}")
    return grid


def column_nets(grid, width):
    """Bottom-plate nets of each core column, top bit first, as their tracks are ordered."""
    nets = {}
    for (column, _), net in grid.items():
        nets.setdefault(column, set()).add("VSS" if net == "T" else net)
    columns = {}
    for column in range(width):
        listed = sorted(nets[column], key=lambda net: (net == "VSS", -int(net[1:]) if net != "VSS" else 0))
        if len(listed) > MAX_NETS:
            raise LayoutError(f"column {column} needs {len(listed)} tracks, more than {MAX_NETS}")
        columns[column] = listed
    return columns


class Geometry:
    """Unit pitch and the positions on the lattice of core and dummy units, in nm."""

    def __init__(self, side_um, bits):
        self.side = to_nm(side_um, "unit side")
        if self.side < 1000:
            raise LayoutError(f"unit side {side_um} um is under the capm minimum width of 1.0 um")
        self.bits = bits
        self.width = 2 ** (bits // 2)
        self.lattice = self.width + 2 * RING
        self.pitch_x = self.side + M3_OVER_CAPM + CAPM_TO_OTHER_M3
        self.pitch_y = self.side + TAB_DEPTH + CAPM_TO_OTHER_M3

    def field_um2(self):
        """Area of the lattice of units at the drawn pitch, and at the least pitch that capm.11 allows."""
        least = self.side + M3_OVER_CAPM + CAPM_TO_OTHER_M3
        return (self.lattice ** 2 * self.pitch_x * self.pitch_y / 1e6, self.lattice ** 2 * least * least / 1e6)

    def origin(self, i, j):
        return i * self.pitch_x, j * self.pitch_y

    def gap_x(self, i):
        """Centre of the x-gap to the left of lattice column i."""
        return i * self.pitch_x - (self.pitch_x - self.side) // 2

    def slot(self, index, count):
        """Track offset from the capm centre, for track index of count in a column."""
        return (2 * index - (count - 1)) * SLOT_PITCH // 2


def array_canvas(side_um, bits, cell="cdac10_array"):
    grid = placement(bits)
    shape = Geometry(side_um, bits)
    width, side = shape.width, shape.side

    # centre lines on the drawing grid, a fraction of a grid step off the capm centre
    middle = side // 2 // GRID_NM * GRID_NM
    columns = column_nets(grid, width)
    canvas = Canvas(cell)
    rows_top = shape.lattice - 1
    contact = top_contact(side)

    def plates(x, y):
        canvas.paint("metal3", x - M3_OVER_CAPM, y - M3_OVER_CAPM, x + side + M3_OVER_CAPM, y + side + M3_OVER_CAPM)
        canvas.paint("mimcap", x, y, x + side, y + side)
        canvas.paint("mimcc", x + contact[0], y + contact[0], x + contact[1], y + contact[1])
        canvas.paint("metal4", x, y, x + side, y + side)

    def tab(centre, y):
        canvas.paint("metal3", centre - TAB_WIDTH // 2, y - TAB_DEPTH, centre + TAB_WIDTH // 2, y - M3_OVER_CAPM)

    # draw the dummies, each plate tied to its top through a via3 on its tab
    for i in range(shape.lattice):
        for j in range(shape.lattice):
            if RING <= i < RING + width and RING <= j < RING + width:
                continue
            x, y = shape.origin(i, j)
            plates(x, y)
            centre = x + middle
            tab(centre, y)
            via = (centre - VIA3 // 2, y - CAPM_OVER_VIA - VIA3, centre + VIA3 // 2, y - CAPM_OVER_VIA)
            canvas.paint("via3", *via)
            canvas.paint("metal4", centre - TAB_WIDTH // 2, via[1] - 5, centre + TAB_WIDTH // 2, y)

    # draw the core units, each dropping from its tab through via2 and via1 to its net's track
    tracks = {}
    landings = {}
    for (column, row), net in sorted(grid.items()):
        x, y = shape.origin(column + RING, row + RING)
        plates(x, y)
        listed = columns[column]
        track_net = "VSS" if net == "T" else net
        centre = x + middle + shape.slot(listed.index(track_net), len(listed))
        tab(centre, y)
        via2_low = y - CAPM_TO_VIA2 - VIA2
        via1_low = via2_low - VIA_GAP - VIA1
        canvas.paint("via2", centre - VIA2 // 2, via2_low, centre + VIA2 // 2, y - CAPM_TO_VIA2)
        canvas.paint("metal2", centre - VIA2 // 2, via1_low - VIA1_M2, centre + VIA2 // 2, y - CAPM_TO_VIA2 + VIA2_M2)
        canvas.paint("via1", centre - VIA1 // 2, via1_low, centre + VIA1 // 2, via1_low + VIA1)
        canvas.paint("metal1", centre - VIA1 // 2, via1_low - VIA1_M1, centre + VIA1 // 2, via1_low + VIA1 + VIA1_M1)
        landings.setdefault(row + RING, []).append((centre, via1_low - VIA1_M2))
        key = (centre, track_net)
        tracks[key] = max(tracks.get(key, via1_low), via1_low)

    # run the tracks on met1 down to one met2 bus per net below the rings, VSS nearest
    nets = ["VSS"] + [f"B{bit}" for bit in range(bits - 1, -1, -1)]
    bus_top = -TAB_DEPTH - 1000
    bus_y = {net: bus_top - index * BUS_PITCH for index, net in enumerate(nets)}
    for (centre, net), highest in sorted(tracks.items()):
        via = bus_y[net] - BUS // 2 - VIA1 // 2
        canvas.paint("metal1", centre - TRACK // 2, via, centre + TRACK // 2, highest + VIA1)
        canvas.paint("metal1", centre - VIA1 // 2, via - VIA1_M1, centre + VIA1 // 2, via + VIA1 + VIA1_M1)
        canvas.paint("via1", centre - VIA1 // 2, via, centre + VIA1 // 2, via + VIA1)
    left = -1200
    strap_x = -2000
    right = shape.lattice * shape.pitch_x
    for net in nets:
        start = strap_x if net == "VSS" else left
        bus = canvas.paint("metal2", start, bus_y[net] - BUS, right, bus_y[net])
        canvas.label(net, "metal2", canvas.paint("metal2", left, bus.y0, left + BUS, bus.y1))

    # shield the tracks from TOP in every y-gap with a met2 VSS band, opened around each landing
    band_left = strap_x
    for j in range(1, shape.lattice):
        low = shape.origin(0, j - 1)[1] + side + M3_OVER_CAPM - BAND_UNDER
        high = shape.origin(0, j)[1] - M3_OVER_CAPM
        holes = sorted(landings.get(j, []))
        hole_low = min([bottom for _, bottom in holes], default=high) - SHIELD_SPACE
        canvas.paint("metal2", band_left, low, right, hole_low)
        edge = band_left
        for centre, _ in holes:
            canvas.paint("metal2", edge, hole_low - SHIELD_SPACE, centre - VIA2 // 2 - SHIELD_SPACE, high)
            edge = centre + VIA2 // 2 + SHIELD_SPACE
        canvas.paint("metal2", edge, hole_low - SHIELD_SPACE, right, high)

    # tie the bands and the VSS bus to a met2 strap at the left edge, and the substrate below the buses
    bottom = bus_y[nets[-1]] - BUS - BUS_PITCH + BUS - TAP
    canvas.paint("metal2", strap_x, bottom, strap_x + STRAP_WIDTH, shape.origin(0, shape.lattice - 1)[1])
    canvas.paint("metal1", strap_x, bottom, right, bottom + TAP)
    canvas.paint("via1", strap_x + 70, bottom + 110, strap_x + 70 + VIA1, bottom + 110 + VIA1)
    canvas.tap("psubdiff", left + 200, bottom + 100, right - 200, bottom + TAP - 100)

    # join the core top plates by row straps and spines in the x-gaps
    core_left = shape.gap_x(RING)
    core_right = shape.gap_x(RING + width)
    gap_half = (shape.pitch_y - side) // 2
    spine_low = shape.origin(0, RING)[1] - gap_half
    spine_high = shape.origin(0, RING + width - 1)[1] + side + gap_half
    for j in range(RING, RING + width):
        y = shape.origin(0, j)[1] + middle
        canvas.paint("metal4", core_left, y - STRAP // 2, core_right, y + STRAP // 2)
    for i in range(RING, RING + width + 1):
        x = shape.gap_x(i)
        canvas.paint("metal4", x - SPINE // 2, spine_low, x + SPINE // 2, spine_high)

    # bring TOP out through the upper rings in the middle x-gap
    exit_x = shape.gap_x(RING + width // 2)
    exit_top = shape.origin(0, rows_top)[1] + side + 1000
    canvas.paint("metal4", exit_x - SPINE // 2, spine_high - SPINE, exit_x + SPINE // 2, exit_top)
    canvas.label("TOP", "metal4", canvas.paint("metal4", exit_x - SPINE // 2, exit_top - SPINE,
                                               exit_x + SPINE // 2, exit_top))

    # join the dummy top plates into one VSS mesh, clear of every TOP spine
    outer_left = shape.gap_x(0) - SPINE // 2
    outer_right = shape.gap_x(shape.lattice) + SPINE // 2
    keep = SPINE // 2 + (METAL4_WIDE_SPACE if side > WIDE_METAL else METAL4_SPACE)
    for j in range(shape.lattice):
        y = shape.origin(0, j)[1] + middle
        if RING <= j < RING + width:
            pieces = [(outer_left, core_left - keep), (core_right + keep, outer_right)]
        elif j > RING + width - 1:
            pieces = [(outer_left, exit_x - keep), (exit_x + keep, outer_right)]
        else:
            pieces = [(outer_left, outer_right)]
        for start, end in pieces:
            canvas.paint("metal4", start, y - STRAP // 2, end, y + STRAP // 2)
    mesh_high = shape.origin(0, rows_top)[1] + side
    for i in (0, 1, shape.lattice - 1, shape.lattice):
        x = shape.gap_x(i)
        canvas.paint("metal4", x - SPINE // 2, shape.origin(0, 0)[1] + middle - STRAP // 2, x + SPINE // 2, mesh_high)

    # tie the VSS bus up to the dummy mesh at the left edge
    x = shape.gap_x(0)
    low, high = bus_y["VSS"] - BUS, bus_y["VSS"]
    canvas.paint("via2", strap_x + 60, low + 20, strap_x + 60 + VIA2, low + 20 + VIA2)
    canvas.paint("metal3", strap_x + 35, low - 5, x + 190, high + 5)
    canvas.paint("via3", x - 160, low, x + 160, low + VIA3)
    canvas.paint("metal4", x - 165, low - 5, x + 165, shape.origin(0, 0)[1] + middle)
    return canvas, shape


def array_tcl(side_um, bits, cell="cdac10_array"):
    canvas, shape = array_canvas(side_um, bits, cell)
    return canvas.tcl(f"{cell}, {bits} bits, unit side {float(side_um):.3f} um, written by plumb")
