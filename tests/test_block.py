# CDAC block layout and schematic

import re
from pathlib import Path

import pytest

from plumb.cli import main
from plumb.layout.block import block_canvas
from plumb.layout.magic import LayoutError
from plumb.layout.sampler import sampler_canvas, sampler_design
from plumb.records import read_sizing, read_switch
from plumb.schematic import DRIVER_PINS, block_schematic, block_symbols, driver_schematic

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "cdac10.toml"
PORTS = ["VIN", "TOP", "SAMPLE", "SAMPLE_B"] + [f"D{bit}" for bit in range(9, -1, -1)] + ["VREF", "VDD", "VSS"]


@pytest.fixture(scope="module")
def block():
    record = read_sizing(RECORD)
    widths = {bit: (str(d["wn_um"]), str(d["wp_um"])) for bit, d in record["drivers"].items()}
    sampler = sampler_canvas("cdac_sampler", *sampler_design(*read_switch(record, RECORD)))
    return block_canvas(record["unit"]["side_um"], record["inputs"]["bits"], widths, sampler=sampler)


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


# place the array and the drivers

def test_ports_come_in_order_and_bottom_plates_are_named_only(block):
    ports = [name for name, _, _, port in block.labels if port]
    names = [name for name, _, _, port in block.labels if not port]
    print(f"ports {' '.join(ports)}; net names {' '.join(names)}")
    assert ports == PORTS
    assert names == [f"B{bit}" for bit in range(9, -1, -1)]


def test_drivers_stand_apart_in_one_row(block):
    drivers = [(cell, x, y) for cell, _, x, y in block.instances if cell.startswith("cdac_drv")]
    assert [cell for cell, _, _ in drivers] == [f"cdac_drv_d{bit}" for bit in range(9, -1, -1)]
    assert len({y for _, _, y in drivers}) == 1
    steps = [b[1] - a[1] for a, b in zip(drivers, drivers[1:])]
    print(f"driver origins step by {min(steps) / 1000:.3f} to {max(steps) / 1000:.3f} um")
    assert min(steps) >= 12000


def test_every_input_and_lead_is_apart(block):
    leads = [rect for layer, rect in block.shapes if layer == "metal3"]
    for index, rect in enumerate(leads):
        for other in leads[index + 1:]:
            if overlaps(rect, other):
                assert rect.x0 == other.x0 or rect.x1 == other.x1, "two met3 leads of different bits touch"


def test_each_lead_lands_on_its_own_bus(block):
    # take the via2 cuts among the buses, under the array and over the supply straps
    vias = [rect for layer, rect in block.shapes if layer == "via2" and -8000 < rect.y0 < 0]
    assert len(vias) == 10
    heights = sorted({rect.y0 for rect in vias}, reverse=True)
    print(f"via2 landings at {[y / 1000 for y in heights]} um")
    assert len(heights) == 10


def test_missing_driver_fails():
    record = read_sizing(RECORD)
    drivers = {bit: (str(d["wn_um"]), str(d["wp_um"])) for bit, d in record["drivers"].items() if bit != 3}
    with pytest.raises(LayoutError, match="no driver for D3"):
        block_canvas(record["unit"]["side_um"], 10, drivers)


# schematic and symbols

def test_symbol_pins_follow_the_driver_schematic():
    text = driver_schematic("cdac_drv_d0", "0.42", "0.42")
    ports = re.findall(r"\{name=p\d+ lab=(\w+)\}", text)
    symbol = block_symbols(10)["cdac_drv_d0.sym"]
    pins = re.findall(r"\{name=(\w+) dir=\w+\}", symbol)
    assert ports == pins == [pin for pin, _ in DRIVER_PINS]


def test_block_schematic_wires_each_driver_to_its_bit():
    text = block_schematic("cdac10", 10)
    ports = re.findall(r"\{name=p\d+ lab=(\w+)\}", text)
    assert ports == PORTS
    for bit in range(10):
        assert f"{{name=xd{bit}}}" in text
    labels = re.findall(r"lab=(\w+)\}", text)
    assert labels.count("B9") == 2 and labels.count("D0") == 2


def test_cli_refuses_the_schematic_on_stdout(capsys):
    assert main(["cdac10-sch", "--record", str(RECORD)]) == 2
    assert "give -o" in capsys.readouterr().err


def test_committed_block_schematic_and_symbols_match_the_generator(tmp_path):
    assert main(["cdac10-sch", "--record", str(RECORD), "-o", str(tmp_path / "cdac10.sch")]) == 0
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), f"xschem/{path.name} differs"
