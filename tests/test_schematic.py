# Cell schematics against the generator

import re
from pathlib import Path

import pytest

from plumb.cli import main
from plumb.schematic import driver_schematic, unit_schematic

from plumb.records import read_sizing

from makefile import make_variable

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "cdac10.toml"
BITS = list(range(9, -1, -1))
DRIVERS = [f"cdac_drv_d{bit}" for bit in BITS]
DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} .* \{(.*)\}$")


def bit_of(cell):
    return int(cell.removeprefix("cdac_drv_d"))


def drive_sizes(cell):
    driver = read_sizing(RECORD)["drivers"][bit_of(cell)]
    return {"wn_um": str(driver["wn_um"]), "wp_um": str(driver["wp_um"])}


def devices(text):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            params = dict(field.split("=", 1) for field in match.group(2).split())
            found.append((match.group(1), params))
    return found


def test_makefile_lists_the_drivers():
    assert make_variable("BITS").split() == [str(bit) for bit in BITS]
    assert make_variable("DRIVERS") == "$(BITS:%=cdac_drv_d%)"
    print(f"BITS = {make_variable('BITS')}")


# compare the committed schematics with the generator

@pytest.mark.parametrize("cell", DRIVERS)
def test_committed_schematic_matches_generator(cell):
    sizes = drive_sizes(cell)
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert driver_schematic(cell, **sizes) == committed
    print(f"{cell} {sizes}: committed schematic agrees")


@pytest.mark.parametrize("cell", DRIVERS)
def test_cli_rebuilds_committed_schematic(cell, tmp_path):
    # run the Makefile's command line on the committed record
    output = tmp_path / f"{cell}.sch"
    arguments = ["--record", str(RECORD), "--bit", str(bit_of(cell))]
    assert main(["driver-sch", "--cell", cell, *arguments, "-o", str(output)]) == 0
    assert output.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
    print(f"{cell}: plumb driver-sch --bit {bit_of(cell)} on the committed record agrees")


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
    assert len(found) == 10, [params["name"] for _, params in found]

    # hold W to 0.42 um and the pfet L to 0.35 um
    for model, params in found:
        assert float(params["W"]) >= 0.42, f"{params['name']} W={params['W']}"
        if model.startswith("pfet"):
            assert float(params["L"]) >= 0.35, f"{params['name']} L={params['L']}"
        print(f"{cell} {params['name']}: {model} W={params['W']} L={params['L']} mult={params['mult']}")


# check the output stage against the sizing record

@pytest.mark.parametrize("cell", DRIVERS)
def test_output_widths_follow_the_record(cell):
    found = {params["name"]: params for _, params in devices((ROOT / "xschem" / f"{cell}.sch").read_text())}
    sizes = drive_sizes(cell)
    for name, key in (("MNO", "wn_um"), ("MPO", "wp_um")):
        total = float(found[name]["W"]) * int(found[name]["mult"])
        assert total == pytest.approx(float(sizes[key]), abs=1e-9)
        print(f"{cell} {name}: {found[name]['mult']} x {found[name]['W']} um = {total:g} um, record {sizes[key]} um")


# check the unit against the record

def test_unit_schematic_follows_the_record(tmp_path):
    side = read_sizing(RECORD)["unit"]["side_um"]
    committed = (ROOT / "xschem" / "cdac_unit.sch").read_text()
    assert unit_schematic("cdac_unit", side) == committed
    (name, params), = devices(committed)
    assert name == "cap_mim_m3_1"
    assert float(params["W"]) == float(params["L"]) == side

    # run the Makefile's command line on the committed record
    output = tmp_path / "cdac_unit.sch"
    assert main(["unit-sch", "--record", str(RECORD), "-o", str(output)]) == 0
    assert output.read_text() == committed
    print(f"cdac_unit: W = L = {side} um as the record draws it")


def test_unit_schematic_of_another_side():
    text = unit_schematic("cdac_unit", 2.5)
    (name, params), = devices(text)
    assert (params["W"], params["L"]) == ("2.5", "2.5")
