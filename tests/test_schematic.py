# Driver schematics against the generator

import re
from pathlib import Path

import pytest

from plumb.cli import main
from plumb.schematic import driver_schematic

from makefile import make_variable

ROOT = Path(__file__).parent.parent
DRIVERS = ["cdac_drv_d9", "cdac_drv_d0"]
FLAGS = {"--wn": "wn_um", "--wp": "wp_um", "--finger-max": "finger_max_um"}
DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} .* \{(.*)\}$")


def drive_arguments(cell):
    return make_variable(f"DRIVE_{cell}").split()


def drive_sizes(cell):
    tokens = drive_arguments(cell)
    assert len(tokens) % 2 == 0 and all(flag in FLAGS for flag in tokens[::2]), tokens
    return {FLAGS[flag]: value for flag, value in zip(tokens[::2], tokens[1::2])}


def devices(text):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            params = dict(field.split("=", 1) for field in match.group(2).split())
            found.append((match.group(1), params))
    return found


def test_makefile_lists_the_drivers():
    assert make_variable("DRIVERS").split() == DRIVERS
    print(f"DRIVERS = {' '.join(DRIVERS)}")


# compare the committed schematics with the generator

@pytest.mark.parametrize("cell", DRIVERS)
def test_committed_schematic_matches_generator(cell):
    sizes = drive_sizes(cell)
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert driver_schematic(cell, **sizes) == committed
    print(f"{cell} {sizes}: committed schematic agrees")


@pytest.mark.parametrize("cell", DRIVERS)
def test_cli_rebuilds_committed_schematic(cell, tmp_path):
    # run the Makefile's own command line
    output = tmp_path / f"{cell}.sch"
    assert main(["driver-sch", "--cell", cell, *drive_arguments(cell), "-o", str(output)]) == 0
    assert output.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
    print(f"{cell}: plumb driver-sch {' '.join(drive_arguments(cell))} agrees")


# check the header

@pytest.mark.parametrize("cell", DRIVERS)
def test_header_names_xschem_and_plumb(cell):
    lines = (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines()
    assert lines[0].startswith("v {xschem version=")
    assert "written by plumb" in lines[1]
    print(f"{cell}: {lines[0]!r} / {lines[1]!r}")


# check the device sizes

@pytest.mark.parametrize("cell", DRIVERS)
def test_devices_meet_kit_minimums(cell):
    found = devices((ROOT / "xschem" / f"{cell}.sch").read_text())
    assert len(found) == 8, [params["name"] for _, params in found]

    # hold W to 0.42 um and the pfet L to 0.35 um
    for model, params in found:
        assert float(params["W"]) >= 0.42, f"{params['name']} W={params['W']}"
        if model.startswith("pfet"):
            assert float(params["L"]) >= 0.35, f"{params['name']} L={params['L']}"
        print(f"{cell} {params['name']}: {model} W={params['W']} L={params['L']} mult={params['mult']}")
