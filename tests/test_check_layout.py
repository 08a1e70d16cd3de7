# Capacitor array layout checks

import subprocess
import sys
from pathlib import Path

import klayout.db as db

from plumb.layout import checks

ROOT = Path(__file__).parent.parent
CELL = "cdac_array"
BITS = 4
PITCH_X, PITCH_Y, SIDE = 3000, 3400, 1600
MARGIN = 140

# core rows from the bottom, bottom-plate net of each unit
CORE = ["B2 B3 B3 B2",
        "B3 B0 B1 B3",
        "B3 B1 VSS B3",
        "B2 B3 B3 B2"]

MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)


def roles():
    plan = {(i, j): "dummy" for i in range(8) for j in range(8)}
    for j, row in enumerate(CORE):
        for i, net in enumerate(row.split()):
            plan[(i + 2, j + 2)] = net
    return plan


def unit_cell(layout):
    # draw one unit with its own TOP and BOT labels, as the unit cell carries them
    cell = layout.create_cell("unit")
    shapes = {
        MET3: [db.Box(-MARGIN, -MARGIN, SIDE + MARGIN, SIDE + MARGIN),
               db.Box(SIDE + MARGIN, 600, SIDE + 540, 1000)],
        CAPM: [db.Box(0, 0, SIDE, SIDE)],
        VIA3: [db.Box(200, 200, SIDE - 200, SIDE - 200)],
        MET4: [db.Box(0, 0, SIDE, SIDE)],
        VIA2: [db.Box(SIDE + 240, 700, SIDE + 440, 900)],
        MET2: [db.Box(SIDE + 190, 650, SIDE + 490, 1300)],
        VIA1: [db.Box(SIDE + 240, 1050, SIDE + 440, 1250)],
        MET1: [db.Box(SIDE + 190, 1000, SIDE + 490, 1300)],
    }
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)
    cell.shapes(layout.layer(71, 5)).insert(db.Text("TOP", db.Trans(SIDE // 2, SIDE // 2)))
    cell.shapes(layout.layer(70, 5)).insert(db.Text("BOT", db.Trans(0, -100)))
    return cell


def write_array(path, plan=None, moves=None, extra=(), top_text=True, bit_texts=True):
    plan = roles() if plan is None else plan
    moves = moves or {}
    layout = db.Layout()
    layout.dbu = 0.001
    unit = unit_cell(layout)
    top = layout.create_cell(CELL)

    def add(layer, shape):
        top.shapes(layout.layer(*layer)).insert(shape)

    # place the units and label their nets in the array cell
    for (i, j), role in plan.items():
        dx, dy = moves.get((i, j), (0, 0))
        x, y = i * PITCH_X + dx, j * PITCH_Y + dy
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
        pad = db.Trans(x + SIDE + 340, y + 1150)
        if role == "dummy":
            add((71, 16), db.Text("VSS", db.Trans(x + SIDE // 2, y + SIDE // 2)))
            add((68, 16), db.Text("VSS", pad))
        elif 2 <= i < 6 and 2 <= j < 6:
            add(MET4, db.Box(x + 600, y - 1100, x + 1000, y))
        elif top_text:
            add((71, 5), db.Text("TOP", db.Trans(x + SIDE // 2, y + SIDE // 2)))
        if role != "dummy" and (bit_texts or role == "VSS"):
            add((68, 5), db.Text(role, pad))

    # join the TOP plates of each core row by a strip in the gap below it
    for j in range(2, 6):
        add(MET4, db.Box(2 * PITCH_X, j * PITCH_Y - 1100, 5 * PITCH_X + SIDE, j * PITCH_Y - 700))
        if top_text:
            add((71, 5), db.Text("TOP", db.Trans(2 * PITCH_X + 100, j * PITCH_Y - 900)))
    for layer, shape in extra:
        add(layer, shape)
    layout.write(str(path))
    print(f"wrote {path.name} with {len(plan)} units")
    return path


def failures_of(check, path, bits=BITS):
    failures, summary = check(checks.read_array(path, CELL), bits)
    print(f"{check.__name__}: {len(failures)} failures, {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures


def reach_left(i, j, overlap):
    # reach from a core unit's TOP plate over the tab of its left neighbour
    x, y = i * PITCH_X, j * PITCH_Y
    tab_end = x - PITCH_X + SIDE + 540
    return (MET4, db.Box(tab_end - overlap, y + 700, x, y + 900))


# pass a clean array

def test_clean_array_passes(tmp_path):
    path = write_array(tmp_path / "clean.gds")
    for check in (checks.check_rings, checks.check_contents, checks.check_centroids, checks.check_top_metal):
        assert failures_of(check, path) == []
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 0


def test_command_line_passes_and_reports(tmp_path):
    path = write_array(tmp_path / "clean.gds")
    result = subprocess.run([sys.executable, "-m", "plumb.layout.checks", str(path), "--cell", CELL, "--bits", "4"],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "8 x 8 lattice at 3.000 x 3.400 um" in result.stdout
    assert "16 units on TOP: B3 8, B2 4, B1 2, B0 1, VSS 1" in result.stdout
    assert "B0 at column 3, row 3, terminating unit at column 4, row 4" in result.stdout
    assert "none over foreign met3" in result.stdout
    assert result.stdout.count(": pass,") == 4


def test_array_two_levels_down_is_found(tmp_path):
    # place the array in a block and the block in a front end, and lift the array's texts to the top
    path = write_array(tmp_path / "clean.gds")
    layout = db.Layout()
    layout.read(str(path))
    array = layout.cell(CELL)
    block = layout.create_cell("block")
    block.insert(db.CellInstArray(array.cell_index(), db.Trans(5000, 7000)))
    front = layout.create_cell("frontend")
    front.insert(db.CellInstArray(block.cell_index(), db.Trans(-2000, 3000)))
    for layer in layout.layer_indexes():
        for shape in array.shapes(layer).each():
            if shape.is_text():
                front.shapes(layer).insert(shape.text.transformed(db.Trans(3000, 10000)))
    nested = tmp_path / "nested.gds"
    layout.write(str(nested))
    assert checks.main([str(nested), "--cell", "frontend", "--bits", "4", "--inside", CELL]) == 0


# dummy rings

def test_ring_one_unit_short_fails(tmp_path, capsys):
    plan = roles()
    del plan[(0, 5)]
    path = write_array(tmp_path / "short.gds", plan)
    assert failures_of(checks.check_rings, path) == ["column 0, row 5 (0.800, 17.800 um) is empty"]
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 1
    assert "FAIL column 0, row 5 (0.800, 17.800 um) is empty" in capsys.readouterr().out


def test_two_empty_positions_are_both_named(tmp_path):
    plan = roles()
    del plan[(7, 1)], plan[(3, 0)]
    failures = failures_of(checks.check_rings, write_array(tmp_path / "two.gds", plan))
    assert failures == ["column 3, row 0 (9.800, 0.800 um) is empty", "column 7, row 1 (21.800, 4.200 um) is empty"]


def test_dummy_in_core_and_core_unit_in_ring_fail(tmp_path):
    plan = roles()
    plan[(3, 2)], plan[(1, 3)] = "dummy", "B3"
    failures = failures_of(checks.check_rings, write_array(tmp_path / "swap.gds", plan))
    assert failures == ["column 3, row 2 (9.800, 7.600 um) in the core holds a dummy (top plate on VSS)",
                        "column 1, row 3 (3.800, 11.000 um) in the dummy rings holds a core unit (top plate on TOP)"]


def test_dummy_plate_named_only_in_unit_cell_fails(tmp_path):
    # a dummy top plate that is only labelled inside the unit cell must not count as TOP or VSS
    path = tmp_path / "floating.gds"
    layout = db.Layout()
    layout.read(str(write_array(path)))
    top = layout.cell(CELL)
    for text in list(top.shapes(layout.layer(71, 16)).each()):
        if text.text.x == 6 * PITCH_X + SIDE // 2 and text.text.y == 7 * PITCH_Y + SIDE // 2:
            text.delete()
    layout.write(str(path))
    failures = failures_of(checks.check_rings, path)
    assert failures == ["the dummy at column 6, row 7 (18.800, 24.600 um) has its top plate on None "
                        "and its bottom plate on VSS, both must be on VSS"]


def test_irregular_lattice_fails_every_lattice_check(tmp_path):
    moves = {(7, j): (1, 0) for j in range(8)}
    path = write_array(tmp_path / "column.gds", moves=moves)
    assert failures_of(checks.check_rings, path) == ["the column pitch is not constant: 3.0000, 3.0010 um"]
    assert failures_of(checks.check_centroids, path) == [
        "centroids not checked because the capm centres form no regular lattice"]


def test_wrong_resolution_fails(tmp_path, capsys):
    path = write_array(tmp_path / "clean.gds")
    assert checks.main([str(path), "--cell", CELL, "--bits", "6"]) == 1
    out = capsys.readouterr().out
    assert "the capm centres form 8 columns, 12 expected" in out
    assert "B5 has 0 units" in out
    assert checks.main([str(path), "--cell", CELL, "--bits", "5"]) == 1
    assert "5 bits cannot be checked" in capsys.readouterr().out


# core contents

def test_wrong_count_fails(tmp_path):
    plan = roles()
    plan[(3, 2)] = "B2"
    failures = failures_of(checks.check_contents, write_array(tmp_path / "count.gds", plan))
    assert failures == ["B3 has 7 units on its bottom plate, 8 expected",
                        "B2 has 5 units on its bottom plate, 4 expected"]


def test_missing_texts_fail(tmp_path):
    path = write_array(tmp_path / "no_top.gds", top_text=False)
    assert failures_of(checks.check_contents, path)[0] == (
        "0 units have their top plate on TOP, 16 expected (is there a TOP text on met4?)")
    assert failures_of(checks.check_top_metal, path) == [
        "no met4 is on a net named TOP, so TOP metal cannot be checked"]
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 1

    # write the units in both orders, the lowest unlabelled unit is named either way
    for plan in (roles(), dict(reversed(roles().items()))):
        path = write_array(tmp_path / "no_bits.gds", plan, bit_texts=False)
        failures = failures_of(checks.check_contents, path)
        assert "B3 has 0 units on its bottom plate, 8 expected" in failures
        assert "15 core units have their bottom plate on no named net, the lowest at (6.800, 7.600 um)" in failures
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 1


def test_via3_outside_capm_shorts_plate_to_top(tmp_path):
    # join one tab to the TOP strip of its row by a via3, which joins met3 to met4 outside capm
    x, y = 3 * PITCH_X, 2 * PITCH_Y
    extra = [(VIA3, db.Box(x + SIDE + 200, y + 700, x + SIDE + 400, y + 900)),
             (MET4, db.Box(x + SIDE + 150, y - 1100, x + SIDE + 450, y + 950))]
    path = write_array(tmp_path / "short.gds", extra=extra)
    assert failures_of(checks.check_contents, path) == ["12 units have their top plate on TOP, 16 expected",
                                                        "B3 has 6 units on its bottom plate, 8 expected",
                                                        "B2 has 2 units on its bottom plate, 4 expected"]
    failures = failures_of(checks.check_rings, path)
    assert len(failures) == 4
    assert "column 3, row 2 (9.800, 7.600 um) in the core holds a dummy (top plate on B3,TOP)" in failures


# centroids

def test_centroid_one_dbu_off_fails(tmp_path, capsys):
    path = write_array(tmp_path / "moved.gds", moves={(2, 2): (1, 0)})
    assert failures_of(checks.check_centroids, path) == ["B2 centroid is +0.25, +0 DBU off the core centre"]
    assert failures_of(checks.check_contents, path) == []
    assert failures_of(checks.check_top_metal, path) == []
    # A unit 1 DBU off its lattice position also fails the lattice check.
    assert failures_of(checks.check_rings, path) == [
        "the unit at column 2, row 2 (6.800, 7.600 um) is 1, 0 DBU off its lattice position"]
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 1
    assert "FAIL B2 centroid is +0.25, +0 DBU off the core centre" in capsys.readouterr().out


def test_two_centroids_off_are_both_reported(tmp_path):
    for b3_move, b2_move in ((1, 3), (3, 1)):
        moves = {(3, 2): (0, b3_move), (5, 5): (0, -b2_move)}
        failures = failures_of(checks.check_centroids, write_array(tmp_path / "two.gds", moves=moves))
        assert failures == [f"B3 centroid is +0, +{b3_move / 8:.4g} DBU off the core centre",
                            f"B2 centroid is +0, -{b2_move / 4:.4g} DBU off the core centre"]


def test_b0_and_terminating_unit_off_centre_fail(tmp_path):
    # swap B0 and the terminating unit with B2, which stays point-symmetric
    plan = roles()
    plan[(2, 2)], plan[(5, 5)], plan[(3, 3)], plan[(4, 4)] = "B0", "VSS", "B2", "B2"
    failures = failures_of(checks.check_centroids, write_array(tmp_path / "corner.gds", plan))
    assert failures == ["B0 at column 2, row 2 (6.800, 7.600 um) and the terminating unit at "
                        "column 5, row 5 (15.800, 17.800 um) are not among the four central units",
                        "B1 at column 3, row 4 (9.800, 14.400 um); column 4, row 3 (12.800, 11.000 um) "
                        "is not on the other diagonal of the four central units"]

    # swap B0 with a B1 unit, so B0 and the terminating unit share a column
    plan = roles()
    plan[(3, 3)], plan[(4, 3)] = "B1", "B0"
    failures = failures_of(checks.check_centroids, write_array(tmp_path / "side.gds", plan))
    assert failures == ["B1 centroid is -1500, +0 DBU off the core centre",
                        "B0 at column 4, row 3 (12.800, 11.000 um) and the terminating unit at "
                        "column 4, row 4 (12.800, 14.400 um) are not point-symmetric about the core centre"]


# TOP metal over foreign met3

def test_top_over_foreign_met3_by_one_dbu_fails(tmp_path, capsys):
    path = write_array(tmp_path / "reach.gds", extra=[reach_left(4, 3, 1)])
    assert failures_of(checks.check_top_metal, path) == [
        "TOP met4 over foreign met3: 0.0002 um2 at (11.139, 10.900 um)"]
    assert checks.main([str(path), "--cell", CELL, "--bits", "4"]) == 1
    assert "FAIL TOP met4 over foreign met3: 0.0002 um2" in capsys.readouterr().out


def test_top_at_own_plate_edge_passes(tmp_path):
    path = write_array(tmp_path / "edge.gds", extra=[reach_left(4, 3, 0)])
    assert failures_of(checks.check_top_metal, path) == []


def test_two_unequal_top_overlaps_are_both_reported(tmp_path):
    for order in ([reach_left(4, 3, 1), reach_left(5, 4, 30)], [reach_left(5, 4, 30), reach_left(4, 3, 1)]):
        failures = failures_of(checks.check_top_metal, write_array(tmp_path / "two.gds", extra=order))
        assert failures == ["TOP met4 over foreign met3: 0.0002 um2 at (11.139, 10.900 um)",
                            "TOP met4 over foreign met3: 0.006 um2 at (14.110, 14.300 um)"]


# unusable inputs

def test_missing_gds_is_refused(tmp_path, capsys):
    assert checks.main([str(tmp_path / "none.gds"), "--cell", CELL, "--bits", "4"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "none.gds does not exist" in error


def test_garbage_gds_is_refused(tmp_path, capsys):
    whole = write_array(tmp_path / "whole.gds").read_bytes()
    for name, data, message in (("garbage.gds", bytes(range(7, 256)) * 8, "garbage.gds is not a GDS file"),
                                ("cut.gds", whole[:300], "cut.gds cannot be read: Unexpected end-of-file")):
        (tmp_path / name).write_bytes(data)
        assert checks.main([str(tmp_path / name), "--cell", CELL, "--bits", "4"]) == 2
        error = capsys.readouterr().err
        print(error)
        assert message in error


def test_missing_cell_is_refused(tmp_path, capsys):
    path = write_array(tmp_path / "clean.gds")
    assert checks.main([str(path), "--cell", "cdac10_array", "--bits", "4"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "holds no cell cdac10_array" in error
