# Capacitor array placement, layout and schematic

import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from plumb.cli import main
from plumb.layout.array import MAX_NETS, Geometry, array_tcl, column_nets, placement
from plumb.layout.magic import LayoutError
from plumb.records import read_sizing
from plumb.schematic import array_schematic

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "cdac10.toml"
BUILD = ROOT / "plumb" / "layout" / "build_cell.sh"


# place the units

@pytest.mark.parametrize("bits", [6, 8, 10])
def test_counts_follow_the_binary_weights(bits):
    counts = Counter(placement(bits).values())
    assert counts == {**{f"B{bit}": 2 ** bit for bit in range(bits)}, "T": 1}
    print(f"{bits} bits: {dict(sorted(counts.items()))}")


@pytest.mark.parametrize("bits", [6, 8, 10])
def test_every_group_centres_on_the_core(bits):
    grid = placement(bits)
    width = 2 ** (bits // 2)

    # compare twice each centroid with the core centre, width - 1, in whole pitches
    for net in {net for net in grid.values() if net not in ("B0", "T")}:
        places = [key for key, value in grid.items() if value == net]
        column = sum(2 * place[0] for place in places)
        row = sum(2 * place[1] for place in places)
        assert (column, row) == (len(places) * (width - 1), len(places) * (width - 1)), net
    print(f"{bits} bits: every group of two or more units centres on the core")


@pytest.mark.parametrize("bits", [6, 8, 10])
def test_centre_four_hold_the_two_least_bits(bits):
    grid = placement(bits)
    middle = 2 ** (bits // 2) // 2
    assert grid[(middle, middle)] == "B0" and grid[(middle - 1, middle - 1)] == "T"
    assert grid[(middle - 1, middle)] == grid[(middle, middle - 1)] == "B1"


@pytest.mark.parametrize("bits", [6, 8, 10])
def test_columns_fit_their_tracks(bits):
    width = 2 ** (bits // 2)
    columns = column_nets(placement(bits), width)
    assert max(len(nets) for nets in columns.values()) <= MAX_NETS
    print(f"{bits} bits: at most {max(len(nets) for nets in columns.values())} nets in a column")


@pytest.mark.parametrize("bits", [0, 4, 5, 7, 9, 12, "10"])
def test_resolution_that_cannot_be_placed_fails(bits):
    with pytest.raises(LayoutError, match="places 6, 8 or 10 bits"):
        placement(bits)


# check the pitch and the field

def test_pitch_follows_the_capm_rules():
    shape = Geometry(1.635, 10)
    assert (shape.pitch_x, shape.pitch_y) == (1635 + 140 + 1340, 1635 + 430 + 1340)
    field, least = shape.field_um2()
    assert field == pytest.approx(36 * 3.115 * 36 * 3.405)
    assert least == pytest.approx((36 * 3.115) ** 2)
    print(f"pitch {shape.pitch_x} x {shape.pitch_y} nm, field {field:.0f} um2, least {least:.0f} um2")


@pytest.mark.parametrize("side, message", [("0.995", "under the capm minimum"), ("1.6351", "off the")])
def test_bad_side_fails(side, message):
    with pytest.raises(LayoutError, match=message):
        array_tcl(side, 10)


# write the Tcl and the schematic from the record

def test_cli_writes_the_array_from_the_record(tmp_path, capsys):
    output = tmp_path / "array.tcl"
    assert main(["array", "--record", str(RECORD), "-o", str(output)]) == 0
    error = capsys.readouterr().err
    assert "field of 36 x 36 units at 3.115 x 3.405 um is 13,746 um2" in error
    text = output.read_text()
    assert text.startswith("# cdac10_array, 10 bits, unit side 1.635 um, written by plumb")
    assert text.count("paint mimcap") == 36 * 36
    print(error.strip())


def test_committed_schematic_matches_the_generator():
    record = read_sizing(RECORD)
    built = array_schematic("cdac10_array", record["unit"]["side_um"], record["inputs"]["bits"])
    committed = (ROOT / "xschem" / "cdac10_array.sch").read_text()
    assert built == committed
    assert committed.count("sky130_fd_pr/cap_mim_m3_1.sym") == 36 * 36
    assert "written by plumb.schematic" in committed.splitlines()[1]


def test_schematic_nets_follow_the_placement():
    text = array_schematic("cdac10_array", 1.635, 10)
    labels = re.findall(r"lab=(\w+)\}", text)
    ports = labels[:12]
    assert ports == ["TOP"] + [f"B{bit}" for bit in range(9, -1, -1)] + ["VSS"]

    # pair each instance's top and bottom labels
    pins = labels[12:]
    pairs = Counter(zip(pins[0::2], pins[1::2]))
    assert pairs[("VSS", "VSS")] == 272 and pairs[("TOP", "VSS")] == 1
    for bit in range(10):
        assert pairs[("TOP", f"B{bit}")] == 2 ** bit
    assert " m=" not in text and "mult=" not in text


# build in Magic and run the own checks

def magic_build(tmp_path, bits):
    tcl = tmp_path / f"array{bits}.tcl"
    tcl.write_text(array_tcl("1.635", bits, "cdac_array_test"))
    gds = tmp_path / f"array{bits}.gds"
    run = subprocess.run([str(BUILD), "cdac_array_test", str(tcl), str(gds), str(tmp_path / "magic.log")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return gds


def test_eight_bit_array_builds_and_passes_the_checks(tmp_path):
    gds = magic_build(tmp_path, 8)
    check = subprocess.run([sys.executable, "-m", "plumb.layout.checks", str(gds), "--cell", "cdac_array_test",
                            "--bits", "8"], capture_output=True, text=True, cwd=ROOT,
                           env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert check.returncode == 0, check.stdout + check.stderr
    assert "20 x 20 lattice" in check.stdout
    print(check.stdout)


def test_picture_of_an_eight_bit_array(tmp_path):
    from plumb.layout.picture import main as picture_main
    gds = magic_build(tmp_path, 8)
    output = tmp_path / "array.png"
    assert picture_main([str(gds), "--cell", "cdac_array_test", "-o", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture_main([str(tmp_path / "none.gds"), "--cell", "cdac_array_test", "-o", str(output)]) == 2
