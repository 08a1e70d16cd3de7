# Front end layout and schematic

import copy
import re
from pathlib import Path

import pytest

from plumb.cli import block_sizes, main
from plumb.comparator import read_comparator
from plumb.layout.comparator import comparator_canvas
from plumb.layout.frontend import cdac_parts, frontend_canvas, kick_rise, top_route
from plumb.layout.kick import kick_canvas
from plumb.layout.magic import LayoutError, Rect
from plumb.schematic import COMPARATOR_PINS, block_pins, frontend_schematic, frontend_symbols

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "cdac10.toml"
COMPARATOR_RECORD = ROOT / "records" / "sar_comparator.toml"
BITS = [f"D{bit}" for bit in range(9, -1, -1)]
PORTS = ["VIN", "SAMPLE", "SAMPLE_B"] + BITS + ["VREF", "VCM", "CLK", "OUTP", "OUTN", "VDD", "VSS"]


@pytest.fixture(scope="module")
def drawing():
    block, parts = cdac_parts(*block_sizes(RECORD))
    devices = read_comparator(COMPARATOR_RECORD)["devices"]
    comparator, kick = comparator_canvas(devices), kick_canvas(devices)
    return block, parts, comparator, kick, frontend_canvas(block, parts, comparator, kick)


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def placed(canvas, instance):
    return next((x, y) for _, name, x, y in canvas.instances if name == instance)


def moved(rect, origin):
    return rect.x0 + origin[0], rect.y0 + origin[1], rect.x1 + origin[0], rect.y1 + origin[1]


# ports and names

def test_ports_come_in_order_and_top_is_named_only(drawing):
    *_, front = drawing
    ports = [name for name, _, _, port in front.labels if port]
    names = [name for name, _, _, port in front.labels if not port]
    print(f"ports {' '.join(ports)}; net names {' '.join(names)}")
    assert ports == PORTS
    assert names == ["TOP"] + [f"B{bit}" for bit in range(9, -1, -1)]


def test_port_labels_sit_on_the_subcells_pins(drawing):
    block, _, comparator, _, front = drawing
    origin = placed(front, "xcomparator")
    labels = {name: (layer, (rect.x0, rect.y0, rect.x1, rect.y1)) for name, layer, rect, port in front.labels if port}
    for name, _, rect, port in block.labels:
        if port and name != "TOP":
            assert labels[name][1] == (rect.x0, rect.y0, rect.x1, rect.y1), f"{name} is not on cdac10's pin"
    for name, pin in (("VCM", "INN"), ("CLK", "CLK"), ("OUTP", "OUTP"), ("OUTN", "OUTN")):
        assert labels[name][1] == moved(comparator.port(pin), origin), f"{name} is not on the comparator's {pin}"
    print(f"{len(labels)} port labels on their subcells' pins")


# TOP route

def test_top_runs_on_met4_only_and_crosses_no_bottom_plate(drawing):
    block, parts, *_, front = drawing
    strip, rise = top_route(front), kick_rise(front)
    routes = [rect for layer, rect in front.shapes if layer == "metal4"]
    assert routes == [strip, rise]
    print(f"TOP strip {(strip.x1 - strip.x0) / 1000:.3f} um on met4 at y {strip.y0} to {strip.y1} nm, "
          f"and a rise of {(rise.y1 - rise.y0) / 1000:.3f} um to the canceller")

    # every met3 and capm of the array, and the block's own leads and buses
    origin = placed(block, "xarray")
    plates = [Rect(*moved(rect, origin)) for layer, rect in parts["cdac10_array"].shapes if layer in ("metal3", "mimcap")]
    plates += [rect for layer, rect in block.shapes if layer in ("metal2", "metal3")]
    crossed = [(box.x0, box.y0, box.x1, box.y1) for box in plates for route in routes if overlaps(box, route)]
    assert not crossed, f"the TOP route crosses {crossed[:3]}"
    print(f"the strip and the rise cross none of {len(plates)} bottom-plate, lead and bus shapes")


def test_top_drops_onto_the_inp_track(drawing):
    _, _, comparator, _, front = drawing
    strip = top_route(front)
    track = moved(comparator.port("INP"), placed(front, "xcomparator"))
    cuts = [rect for layer, rect in front.shapes if layer == "via3" and overlaps(rect, strip)]
    pads = [rect for layer, rect in front.shapes if layer == "metal3" and rect.x1 > track[0] and rect.y0 <= track[1]
            and track[3] <= rect.y1 and rect.x0 < track[0]]
    assert len(cuts) == 1 and pads
    cut = cuts[0]
    assert strip.x0 <= cut.x0 and cut.x1 <= strip.x1 and strip.y0 <= cut.y0 and cut.y1 <= strip.y1
    assert any(overlaps(cut, pad) for pad in pads)
    print(f"via3 at {cut.x0} {cut.y0} nm joins the strip to INP at x {track[0]} nm")


def test_comparator_stands_clear_of_the_block(drawing):
    block, parts, comparator, _, front = drawing
    ox, oy = placed(front, "xcomparator")
    outline = Rect(*moved(Rect(*comparator.bounds()), (ox, oy)))
    outlines = [(cell, Rect(*moved(Rect(*parts[cell].bounds()), (x, y)))) for cell, _, x, y in block.instances]
    for name, rect in outlines + block.shapes:
        assert not overlaps(rect, outline), f"the comparator overlaps {name} of cdac10"
    print(f"comparator at {ox / 1000:.3f}, {oy / 1000:.3f} um is clear of every cell and shape of cdac10")


def test_route_near_a_block_shape_fails(drawing):
    block, parts, comparator, kick, front = drawing
    strip = top_route(front)
    crowded = copy.copy(block)
    crowded.shapes = block.shapes + [("metal3", Rect(80000, strip.y1 + 100, 81000, strip.y1 + 1100))]
    with pytest.raises(LayoutError, match="comes within 300 nm of metal3") as error:
        frontend_canvas(crowded, parts, comparator, kick)
    print(f"refused: {error.value}")


# supplies

def test_supply_columns_stand_apart_and_reach_the_rails(drawing):
    _, _, comparator, _, front = drawing
    ox, oy = placed(front, "xcomparator")
    columns = [rect for layer, rect in front.shapes if layer == "metal2" and rect.y1 - rect.y0 > 100000]
    assert len(columns) == 2
    inner, outer = sorted(columns, key=lambda rect: rect.x0)
    assert inner.x1 < outer.x0 and not overlaps(inner, outer)
    for name, column in (("VDD", inner), ("VSS", outer)):
        rail = comparator.port(name)
        links = [rect for layer, rect in front.shapes if layer == "metal1" and rect.y0 == oy + rail.y0
                 and rect.x0 < ox + rail.x1 and rect.x1 >= column.x1]
        assert links, f"no met1 joins the {name} column to the comparator's rail"
        print(f"{name} column at x {column.x0} to {column.x1} nm reaches the rail at y {oy + rail.y0} nm")


def test_missing_strap_fails(drawing):
    block, parts, comparator, kick, _ = drawing
    pin = block.port("VDD")
    cut = copy.copy(block)
    cut.shapes = [(layer, rect) for layer, rect in block.shapes if not (layer == "metal2" and rect.y0 == pin.y0)]
    with pytest.raises(LayoutError, match="no met2 strap under its VDD label") as error:
        frontend_canvas(cut, parts, comparator, kick)
    print(f"refused: {error.value}")


# command line

def test_missing_record_fails(tmp_path, capsys):
    arguments = ["frontend", "--record", str(tmp_path / "none.toml"), "--comparator-record", str(COMPARATOR_RECORD)]
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert "none.toml" in error
    print(f"cli refused: {error.strip()}")


def test_garbled_comparator_record_fails(tmp_path, capsys):
    garbled = tmp_path / "sar_comparator.toml"
    garbled.write_text(COMPARATOR_RECORD.read_text().replace("[[device]]", "[[devise]]"))
    output = tmp_path / "f.tcl"
    arguments = ["frontend", "--record", str(RECORD), "--comparator-record", str(garbled), "-o", str(output)]
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert "no [[device]] entries" in error
    assert not output.exists()
    print(f"cli refused: {error.strip()}")


def test_cli_writes_the_layout_and_names_the_route(tmp_path, capsys):
    output = tmp_path / "sar_frontend.tcl"
    arguments = ["frontend", "--record", str(RECORD), "--comparator-record", str(COMPARATOR_RECORD), "-o", str(output)]
    assert main(arguments) == 0
    text = output.read_text()
    assert text.startswith("# sar_frontend, cdac10 beside sar_comparator joined on TOP, sar_kick_cancel between them, "
                           "written by plumb")
    for cell in ("cdac10", "sar_comparator", "sar_kick_cancel"):
        assert f"getcell {cell} child" in text
    assert text.count("port make") == len(PORTS)
    assert "on met4" in capsys.readouterr().err
    print("cli wrote the Tcl")


# schematic and symbols

def test_schematic_joins_top_to_inp_and_vcm_to_inn():
    text = frontend_schematic("sar_frontend", 10)
    ports = re.findall(r"\{name=p\d+ lab=(\w+)\}", text)
    assert ports == PORTS
    block, comparator = text.split("{name=xcomparator}")
    comparator, kick = comparator.split("{name=xkick}")
    assert re.findall(r"lab=(\w+)\}", comparator) == ["TOP", "VCM", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
    assert re.findall(r"lab=(\w+)\}", kick) == ["TOP", "CLK", "VDD", "VSS"]
    assert re.findall(r"lab_pin.sym\} \S+ \S+ 0 0 \{name=\S+ lab=(\w+)\}", block) == [pin for pin, _ in block_pins(10)]
    print("schematic: TOP on INP and on the canceller, VCM on INN")


def test_symbol_pins_follow_the_subcells():
    symbols = frontend_symbols(10)
    block = re.findall(r"\{name=(\w+) dir=\w+\}", symbols["cdac10.sym"])
    comparator = re.findall(r"\{name=(\w+) dir=\w+\}", symbols["sar_comparator.sym"])
    committed = re.findall(r"\{name=p\d+ lab=(\w+)\}", (ROOT / "xschem" / "cdac10.sch").read_text())
    assert block == committed
    assert comparator == [pin for pin, _ in COMPARATOR_PINS]
    print(f"cdac10.sym pins {' '.join(block)}")


def test_cli_refuses_the_schematic_on_stdout(capsys):
    assert main(["frontend-sch", "--record", str(RECORD)]) == 2
    assert "give -o" in capsys.readouterr().err


def test_committed_schematic_and_symbols_match_the_generator(tmp_path):
    assert main(["frontend-sch", "--record", str(RECORD), "-o", str(tmp_path / "sar_frontend.sch")]) == 0
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), f"xschem/{path.name} differs"
        print(f"xschem/{path.name} agrees")
