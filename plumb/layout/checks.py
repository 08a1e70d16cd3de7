# Capacitor array layout checks

import argparse
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {"met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
LABEL_PURPOSES = (5, 16)
GDS_HEADER = b"\x00\x06\x00\x02"
PLATE_MARGIN_UM = 0.14


class InputError(Exception):
    pass


@dataclass
class Unit:
    box: db.Box
    top: str | None
    bottom: str | None

    @property
    def x2(self):
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top


@dataclass
class Array:
    cell: str
    dbu: float
    units: list
    odd_capm: list
    top_metal: db.Region
    met3: db.Region

    def um(self, x2, y2):
        return f"({x2 * self.dbu / 2:.3f}, {y2 * self.dbu / 2:.3f} um)"


@dataclass
class Lattice:
    columns: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    places: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    regular: bool = False


def core_width(bits):
    return 2 ** (bits // 2)


def net_name(l2n, layer, point):
    # A net that does not reach the checked cell is named only by the labels of a
    # subcell (the unit's own TOP and BOT), so it counts as unnamed.
    path = []
    net = l2n.probe_net(layer, point, path)
    if net is None or path or not net.name:
        return None
    return net.name


def read_array(gds, cell_name, inside=None):
    # refuse a missing file or one of another format
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{gds} does not exist")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise InputError(f"{gds} is not a GDS file")

    # read the cell
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{gds} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{gds} holds no cell {cell_name}")

    # keep to the placements of the array cell, at any depth, when the array sits in a block
    window = None
    if inside:
        array = layout.cell(inside)
        if array is None:
            raise InputError(f"{gds} holds no cell {inside}")
        window = db.Region()
        placements = db.RecursiveInstanceIterator(layout, cell)
        placements.targets = [array.cell_index()]
        for placement in placements.each():
            window.insert(array.bbox().transformed(placement.trans() * placement.inst_trans()))
        if window.is_empty():
            raise InputError(f"{cell_name} in {gds} places no {inside}")

    # build the connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    via3 = layers.pop("via3")
    layers["via3_met3"] = via3 - layers["capm"]
    layers["via3_capm"] = via3 & layers["capm"]
    l2n.register(layers["via3_met3"], "via3_met3")
    l2n.register(layers["via3_capm"], "via3_capm")
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in (("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
                         ("met3", "via3_met3"), ("via3_met3", "met4"),
                         ("capm", "via3_capm"), ("via3_capm", "met4")):
        l2n.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2", "met3", "met4"):
        for purpose in LABEL_PURPOSES:
            texts = l2n.make_text_layer(layout.layer(LAYERS[metal][0], purpose))
            l2n.connect(layers[metal], texts)
    l2n.extract_netlist()

    # name the plates of every unit
    units, odd = [], []
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged()
    if window is not None:
        capm = capm.inside(window)
    for polygon in capm.each():
        box = polygon.bbox()
        if not polygon.is_box():
            odd.append(box)
            continue
        centre = box.center()
        units.append(Unit(box, net_name(l2n, layers["capm"], centre), net_name(l2n, layers["met3"], centre)))

    # collect TOP metal
    circuit = l2n.netlist().circuit_by_name(cell_name)
    top_metal = db.Region()
    for net in circuit.each_net() if circuit else []:
        if net.name == "TOP":
            top_metal += l2n.shapes_of_net(net, layers["met4"], True)

    # copy met3 into a flat region
    # A region built on a shape iterator reads the layout lazily, and the layout is gone after the return.
    met3 = db.Region()
    met3.insert(cell.begin_shapes_rec(layout.layer(*LAYERS["met3"])))
    if window is not None:
        top_metal &= window
        met3 &= window
    return Array(cell_name, layout.dbu, units, odd, top_metal, met3)


def cluster(values, gap):
    """Cluster index of each value and the most common value of each cluster."""
    index, clusters = {}, []
    for value in sorted(set(values)):
        if not clusters or value - clusters[-1][-1] > gap:
            clusters.append([])
        clusters[-1].append(value)
        index[value] = len(clusters) - 1
    counts = Counter(values)
    return [index[value] for value in values], [max(group, key=counts.__getitem__) for group in clusters]


def find_lattice(array, width):
    lattice = Lattice()
    if not array.units:
        lattice.failures.append(f"{array.cell} holds no capm rectangle")
        return lattice

    # group the centres into columns and rows
    # Doubled centres of neighbouring columns lie at least two capm sides apart.
    gap = min(min(unit.box.width(), unit.box.height()) for unit in array.units)
    column_of, lattice.columns = cluster([unit.x2 for unit in array.units], gap)
    row_of, lattice.rows = cluster([unit.y2 for unit in array.units], gap)
    size = width + 4
    for name, centres in (("column", lattice.columns), ("row", lattice.rows)):
        if len(centres) != size:
            lattice.failures.append(f"the capm centres form {len(centres)} {name}s, "
                                    f"{size} expected for a {width} x {width} core and two dummy rings")
        steps = sorted({b - a for a, b in zip(centres, centres[1:])})
        if len(steps) > 1:
            pitches = ", ".join(f"{step * array.dbu / 2:.4f}" for step in steps)
            lattice.failures.append(f"the {name} pitch is not constant: {pitches} um")
    if lattice.failures:
        return lattice

    # flag units off their lattice position
    lattice.regular = True
    lattice.places = list(zip(column_of, row_of))
    for unit, (i, j) in zip(array.units, lattice.places):
        dx, dy = unit.x2 - lattice.columns[i], unit.y2 - lattice.rows[j]
        if dx or dy:
            lattice.failures.append(f"the unit at {where(array, lattice, i, j)} is "
                                    f"{dx / 2:g}, {dy / 2:g} DBU off its lattice position")
    return lattice


def where(array, lattice, i, j):
    return f"column {i}, row {j} {array.um(lattice.columns[i], lattice.rows[j])}"


def check_rings(array, bits):
    width = core_width(bits)
    size = width + 4
    lattice = find_lattice(array, width)
    failures = [f"capm at {array.um(box.left + box.right, box.bottom + box.top)} is not a rectangle"
                for box in array.odd_capm]
    failures += lattice.failures
    if not lattice.regular:
        return failures, "lattice not found"

    # visit every lattice position
    occupants = defaultdict(list)
    for unit, place in zip(array.units, lattice.places):
        occupants[place].append(unit)
    for j in range(size):
        for i in range(size):
            here = occupants.get((i, j), [])
            ring = min(i, j) < 2 or max(i, j) >= width + 2
            name = where(array, lattice, i, j)
            if not here:
                failures.append(f"{name} is empty")
            if len(here) > 1:
                failures.append(f"{name} holds {len(here)} units")
            for unit in here:
                if ring and unit.top == "TOP":
                    failures.append(f"{name} in the dummy rings holds a core unit (top plate on TOP)")
                elif ring and (unit.top, unit.bottom) != ("VSS", "VSS"):
                    failures.append(f"the dummy at {name} has its top plate on {unit.top} and its "
                                    f"bottom plate on {unit.bottom}, both must be on VSS")
                elif not ring and unit.top != "TOP":
                    failures.append(f"{name} in the core holds a dummy (top plate on {unit.top})")

    pitch_x = (lattice.columns[1] - lattice.columns[0]) * array.dbu / 2
    pitch_y = (lattice.rows[1] - lattice.rows[0]) * array.dbu / 2
    summary = (f"{size} x {size} lattice at {pitch_x:.3f} x {pitch_y:.3f} um, "
               f"{size * size - width * width} ring positions, {width * width} core positions")
    return failures, summary


def check_contents(array, bits):
    width = core_width(bits)
    core = [unit for unit in array.units if unit.top == "TOP"]
    counts = Counter(unit.bottom for unit in core)
    expected = {f"B{k}": 2 ** k for k in reversed(range(bits))}
    expected["VSS"] = 1
    failures = []
    if len(core) != width * width:
        hint = " (is there a TOP text on met4?)" if not core else ""
        failures.append(f"{len(core)} units have their top plate on TOP, {width * width} expected{hint}")
    for name, count in expected.items():
        if counts[name] != count:
            failures.append(f"{name} has {counts[name]} units on its bottom plate, {count} expected")

    # group the core units on foreign nets
    foreign = defaultdict(list)
    for unit in core:
        if unit.bottom not in expected:
            foreign[unit.bottom or "no named net"].append(unit)
    for name, units in sorted(foreign.items()):
        lowest = min(units, key=lambda unit: (unit.y2, unit.x2))
        failures.append(f"{len(units)} core units have their bottom plate on {name}, "
                        f"the lowest at {array.um(lowest.x2, lowest.y2)}")
    summary = f"{len(core)} units on TOP: " + ", ".join(f"{name} {counts[name]}" for name in expected)
    return failures, summary


def check_centroids(array, bits):
    width = core_width(bits)
    lattice = find_lattice(array, width)
    if not lattice.regular:
        return ["centroids not checked because the capm centres form no regular lattice"], ""

    # group the core units by bottom net
    # Unit centres are doubled and the core centre is quadrupled, which keeps every sum an exact integer.
    centre_x = lattice.columns[2] + lattice.columns[width + 1]
    centre_y = lattice.rows[2] + lattice.rows[width + 1]
    groups = defaultdict(list)
    for unit, place in zip(array.units, lattice.places):
        if unit.top == "TOP":
            groups[unit.bottom].append((unit, place))

    # compare each bit centroid with the core centre
    failures = []
    for k in reversed(range(1, bits)):
        members = [unit for unit, _ in groups[f"B{k}"]]
        if not members:
            failures.append(f"B{k} has no units, so its centroid cannot be checked")
            continue
        dx = 2 * sum(unit.x2 for unit in members) - len(members) * centre_x
        dy = 2 * sum(unit.y2 for unit in members) - len(members) * centre_y
        if dx or dy:
            scale = 4 * len(members)
            failures.append(f"B{k} centroid is {dx / scale:+.4g}, {dy / scale:+.4g} DBU off the core centre")

    # check B0 and the terminating unit about the centre
    middle = width // 2 + 1
    central = {(i, j) for i in (middle, middle + 1) for j in (middle, middle + 1)}
    if len(groups["B0"]) != 1 or len(groups["VSS"]) != 1:
        failures.append(f"the centre cannot be checked with {len(groups['B0'])} B0 units "
                        f"and {len(groups['VSS'])} terminating units")
        return failures, ""
    (b0, b0_place), (end, end_place) = groups["B0"][0], groups["VSS"][0]
    pair = f"B0 at {where(array, lattice, *b0_place)} and the terminating unit at {where(array, lattice, *end_place)}"
    if b0.x2 + end.x2 != centre_x or b0.y2 + end.y2 != centre_y:
        failures.append(f"{pair} are not point-symmetric about the core centre")
    if not {b0_place, end_place} <= central:
        failures.append(f"{pair} are not among the four central units")
    b1_places = sorted(place for _, place in groups["B1"])
    if b1_places != sorted(central - {b0_place, end_place}):
        places = "; ".join(where(array, lattice, *place) for place in b1_places)
        failures.append(f"B1 at {places or 'no position'} is not on the other diagonal of the four central units")

    summary = (f"B{bits - 1} to B1 centroids at the core centre {array.um(centre_x / 2, centre_y / 2)}, "
               f"B0 at column {b0_place[0]}, row {b0_place[1]}, terminating unit at column {end_place[0]}, row {end_place[1]}")
    return failures, summary


def check_top_metal(array, bits):
    if array.top_metal.is_empty():
        return ["no met4 is on a net named TOP, so TOP metal cannot be checked"], ""

    # grow each TOP unit's capm to its own plate
    grow = round(PLATE_MARGIN_UM / array.dbu)
    footprints = db.Region()
    for unit in array.units:
        if unit.top == "TOP":
            footprints.insert(unit.box.enlarged(grow, grow))

    # find TOP metal over any other met3
    over = ((array.top_metal - footprints) & array.met3).merged()
    failures = []
    for polygon in sorted(over.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        box = polygon.bbox()
        area = polygon.area() * array.dbu ** 2
        failures.append(f"TOP met4 over foreign met3: {area:.6g} um2 at {array.um(2 * box.left, 2 * box.bottom)}")
    summary = f"TOP met4 {array.top_metal.area() * array.dbu ** 2:.6g} um2, none over foreign met3"
    return failures, summary


CHECKS = (("dummy rings", check_rings), ("core contents", check_contents),
          ("centroids", check_centroids), ("TOP over foreign met3", check_top_metal))


def run(gds, cell, bits, inside=None):
    if bits < 2 or bits % 2:
        print(f"checks: FAIL {bits} bits cannot be checked because a square core needs an even resolution")
        return 1
    print(f"checks: reading {cell} from {gds}")
    array = read_array(gds, cell, inside)
    print(f"checks: {len(array.units)} capm units found, nets extracted, core {core_width(bits)} x {core_width(bits)}")

    # run every check and list its failures
    failed = 0
    for number, (title, check) in enumerate(CHECKS, start=1):
        failures, summary = check(array, bits)
        if failures:
            print(f"check {number}, {title}: FAIL")
            for failure in failures:
                print(f"  FAIL {failure}")
        else:
            print(f"check {number}, {title}: pass, {summary}")
        failed += len(failures)
    if failed:
        print(f"checks: {failed} failures in {cell}")
        return 1
    print(f"checks: {cell} passes all {len(CHECKS)} checks")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumb.layout.checks",
                                     description="Check the capacitor array of a SAR CDAC layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--inside", help="check only the placements of this array cell in the given cell")
    args = parser.parse_args(argv)
    try:
        return run(args.gds, args.cell, args.bits, args.inside)
    except InputError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
