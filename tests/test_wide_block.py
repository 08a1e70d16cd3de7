# Wide drivers and plates of a large array

import subprocess
from pathlib import Path

import pytest

from plumb.kit import corner_header, run_ngspice
from plumb.layout import array
from plumb.layout.array import array_tcl
from plumb.layout.driver import (FINGER_COUNT, FINGER_MAX_NM, GROUP_SPAN_NM, LATCH_LOAD_NM, TAP_COLUMN, TAP_REACH_NM,
                                 TAP_SPACE, Mos, buffer_stages, drawable_width, driver_devices, driver_nets, driver_tcl,
                                 group_span)
from plumb.layout.magic import LayoutError
from plumb.layout.unit import CONTACT_MAX_NM, top_contact, unit_tcl
from plumb.switches import driver_netlist

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "plumb" / "layout" / "build_cell.sh"
CELL = "cdac_drv_test"
KIT = "sky130A"


def stage(devices, name):
    return next(mos for pair in devices for mos in pair if mos.name == name)


# widen the fingers past sixteen at the limit

def test_sixteen_fingers_stay_at_the_limit():
    shape = drawable_width(64.0)
    assert (shape.count, shape.finger_um, shape.width_um) == (FINGER_COUNT, 4.0, 64.0)
    print(f"64 um asked: {shape.count} x {shape.finger_um} um")


def test_width_just_past_sixteen_fingers_takes_twice_the_limit():
    shape = drawable_width(64.005)
    assert (shape.count, shape.finger_um, shape.width_um) == (9, 8.0, 72.0)
    output = stage(driver_devices("72", "0.42"), "MNO")
    assert (output.nf, output.w) == (9, 8000)
    print(f"64.005 um asked: {shape.count} x {shape.finger_um} um, drawn as {output.nf} x {output.w} nm")


@pytest.mark.parametrize("asked, count, finger", [(128.005, 9, 16.0), (256.005, 9, 32.0), (512.005, 11, 50.0),
                                                  (800.0, 16, 50.0), (800.005, 17, 50.0), (28400.0, 568, 50.0)])
def test_wide_fingers_double_up_to_fifty_microns(asked, count, finger):
    shape = drawable_width(asked)
    assert (shape.count, shape.finger_um) == (count, finger)
    assert asked <= shape.width_um < asked + finger
    print(f"{asked} um asked: {shape.count} x {shape.finger_um} um = {shape.width_um} um")


def test_every_wide_width_is_drawn_under_the_finger_cap():
    last = 0.0
    for asked in [60 + 0.5 * step for step in range(1600)] + [1000.0, 5000.0, 28400.0]:
        shape = drawable_width(asked)
        assert shape.width_um >= asked and shape.width_um >= last
        assert shape.finger_um * 1000 <= FINGER_MAX_NM
        assert shape.count <= FINGER_COUNT or shape.finger_um * 1000 == FINGER_MAX_NM
        output = stage(driver_devices(f"{shape.width_um:.3f}", "0.42"), "MNO")
        assert output.w * output.nf == round(shape.width_um * 1000)
        last = shape.width_um
    print(f"widths from 60 um to 28400 um drawn in fingers of at most {FINGER_MAX_NM / 1000:g} um")


def test_garbled_wide_width_fails():
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        driver_devices("5712.001", "0.42")
    print("5712.001 um refused")


# draw fingers over 14 um in groups between taps

def mos(w_nm, nf, kind="p"):
    return Mos("MPO", kind, w_nm, 350 if kind == "p" else 150, nf, "G", "BOT", "VREF" if kind == "p" else "VSS")


def test_finger_at_the_tap_reach_takes_no_tap():
    device = mos(TAP_REACH_NM, 50)
    assert not device.tapped and device.groups == [50] and device.starts(0)[1] == []
    assert device.width == group_span(50, 350)
    print(f"{TAP_REACH_NM} nm fingers: one group of 50, no tap, {device.width} nm wide")


def test_finger_just_past_the_tap_reach_takes_taps():
    device = mos(TAP_REACH_NM + 5, 50)
    groups, taps = device.starts(0)
    assert device.tapped and device.groups == [25, 25] and len(taps) == 3
    assert device.width == 2 * group_span(25, 350) + 3 * TAP_COLUMN + 4 * TAP_SPACE
    print(f"{TAP_REACH_NM + 5} nm fingers: groups {device.groups}, taps at {taps} nm")


@pytest.mark.parametrize("kind, nf", [("p", 44), ("p", 45), ("p", 572), ("n", 64), ("n", 65), ("n", 115)])
def test_every_diffusion_lies_near_a_tap(kind, nf):
    device = mos(50000, nf, kind)
    groups, taps = device.starts(0)
    assert len(taps) == len(groups) + 1
    for start, count in zip(groups, device.groups):
        span = group_span(count, device.l)
        assert span <= GROUP_SPAN_NM
        left = start - (max(tap for tap in taps if tap < start) + TAP_COLUMN)
        right = min(tap for tap in taps if tap > start) - (start + span)
        assert left == right == TAP_SPACE
        assert span / 2 + TAP_SPACE < 15000
    assert sum(device.groups) == nf and max(device.groups) - min(device.groups) <= 1
    print(f"{kind}fet of {nf} fingers of 50 um: groups {device.groups[:4]}... of at most "
          f"{max(group_span(count, device.l) for count in device.groups)} nm between {len(taps)} taps")


def test_source_on_a_track_refuses_a_long_finger():
    with pytest.raises(LayoutError, match="needs taps of its own") as error:
        Mos("MSW", "n", TAP_REACH_NM + 5, 150, 1, "G", "TOP", "VIN", source_track=True)
    Mos("MSW", "n", TAP_REACH_NM, 150, 1, "G", "TOP", "VIN", source_track=True)
    print(f"source on a track: {error.value}")


@pytest.mark.parametrize("wn_um, wp_um", [("200", "1000"), ("1000", "2500")])
def test_long_finger_driver_passes_drc(tmp_path, wn_um, wp_um):
    devices = driver_devices(wn_um, wp_um)
    output = stage(devices, "MPO")
    tcl = tmp_path / "driver.tcl"
    tcl.write_text(driver_tcl(CELL, wn_um, wp_um))
    run = subprocess.run([str(BUILD), CELL, str(tcl), str(tmp_path / "driver.gds"), str(tmp_path / "magic.log")],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    print(f"wn {wn_um} um, wp {wp_um} um: MPO {output.nf} x {output.w} nm in groups {output.groups}, "
          "built with no DRC error")


# taper the buffer once the latch would drive more than 16 um

def test_buffer_at_the_latch_load_is_one_stage():
    # quarter of 12 um and 52 um, 16 um together
    stages = buffer_stages(12000, 52000, "4")
    assert stages == [(3000, 13000)]
    devices = driver_devices("12", "52")
    assert stage(devices, "MNB").gate == "B" and stage(devices, "MPB").gate == "B"
    assert len(devices) == 5
    print(f"12 um and 52 um: one buffer stage {stages[0]} nm on B")


def test_buffer_just_past_the_latch_load_takes_a_second_stage():
    stages = buffer_stages(12000, 52020, "4")
    assert stages[-1] == (3000, 13020) and sum(stages[-1]) > LATCH_LOAD_NM
    assert len(stages) == 2 and sum(stages[0]) <= LATCH_LOAD_NM
    devices = driver_devices("12", "52.02")
    first, last = stage(devices, "MNT1"), stage(devices, "MNB")
    assert (first.gate, first.drain, last.gate, last.drain) == ("A", "T1", "T1", "G")
    print(f"12 um and 52.02 um: stages {stages} nm, the first on A")


@pytest.mark.parametrize("wn_um, wp_um, count", [("0.42", "0.42", 1), ("12", "52", 1), ("12", "52.02", 2),
                                                  ("180", "900", 4), ("800", "4004", 5)])
def test_stage_count_and_latch_side(wn_um, wp_um, count):
    devices = driver_devices(wn_um, wp_um)
    buffers = [pair for pair in devices if pair[0].name.startswith(("MNT", "MNB"))]
    assert len(buffers) == count
    assert buffers[0][0].gate == ("B" if count % 2 else "A")
    widths = [pair[0].w * pair[0].nf + pair[1].w * pair[1].nf for pair in buffers]
    assert widths[0] <= LATCH_LOAD_NM and widths == sorted(widths)
    print(f"wn {wn_um} um, wp {wp_um} um: {count} buffer stages of {widths} nm, the first on {buffers[0][0].gate}")


def test_tapered_driver_has_a_track_for_every_net():
    devices = driver_devices("200", "1000")
    nets = driver_nets(devices)
    assert nets[:4] == ["D", "DN", "A", "B"] and nets[-2:] == ["G", "BOT"]
    assert {"T1", "T2"} <= set(nets)
    text = driver_tcl(CELL, "200", "1000")
    assert text.rstrip().endswith(f"save {CELL}")
    print(f"200 um and 1000 um: tracks {nets}")


# drive VREF with a 1 through any count of stages

def polarity_deck(wn_um, wp_um):
    return "\n".join([
        "* driver output at both inputs",
        corner_header(KIT, "tt").rstrip(),
        driver_netlist(wn_um, wp_um).rstrip(),
        "vdd vdd 0 1.2", "vref vref 0 1.2", "vlow low 0 0", "vhigh high 0 1.2",
        "xlow low botlow vdd vref 0 driver", "xhigh high bothigh vdd vref 0 driver",
        ".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata out.txt v(botlow) v(bothigh)", ".endc",
        ".end"]) + "\n"


@pytest.mark.parametrize("wn_um, wp_um", [(12.0, 52.0), (12.0, 52.02), (180.0, 900.0), (800.0, 4004.0)],
                         ids=["one stage", "two stages", "four stages", "five stages"])
def test_a_one_drives_vref(wn_um, wp_um):
    count = len(buffer_stages(round(wn_um * 1000), round(wp_um * 1000), "4"))
    text = run_ngspice(polarity_deck(wn_um, wp_um), ["out.txt"])["out.txt"]
    header, row = [line.split() for line in text.splitlines() if line.strip()]
    low, high = float(row[header.index("v(botlow)")]), float(row[header.index("v(bothigh)")])
    assert low < 0.01 and high > 1.19
    print(f"wn {wn_um} um wp {wp_um} um, {count} stages: BOT {low:.4f} V at 0, {high:.4f} V at 1")


# keep met4 0.4 um from a top plate wider than 3 um

def dummy_strap_gap(side_um):
    """Gap in nm from the first core row's dummy strap to the TOP spine left of the core."""
    shape = array.Geometry(side_um, 6)
    spine = shape.gap_x(array.RING) - array.SPINE // 2
    text = array_tcl(side_um, 6, "cdac_array_test")
    row_y = shape.origin(0, array.RING)[1] + (shape.side // 2 // 5 * 5) - array.STRAP // 2
    ends = []
    for line in text.splitlines():
        words = line.replace("um", "").replace(";", "").split()
        if line.endswith("paint metal4") and round(float(words[2]) * 1000) == row_y:
            x1 = round(float(words[3]) * 1000)
            if x1 <= spine:
                ends.append(x1)
    return spine - max(ends)


@pytest.mark.parametrize("side_um, gap", [("3.0", 300), ("3.005", 400), ("1.635", 300)])
def test_dummy_strap_clears_the_spine(side_um, gap):
    assert dummy_strap_gap(side_um) == gap
    print(f"side {side_um} um: dummy strap {dummy_strap_gap(side_um)} nm from the TOP spine")


def magic_build(tmp_path, side_um):
    tcl = tmp_path / "array.tcl"
    tcl.write_text(array_tcl(side_um, 6, "cdac_array_test"))
    run = subprocess.run([str(BUILD), "cdac_array_test", str(tcl), str(tmp_path / "array.gds"),
                          str(tmp_path / "magic.log")], capture_output=True, text=True, timeout=300)
    return run, (tmp_path / "magic.log").read_text()


# Magic flags the 0.3 um gap from a side of 6 um, though the rule applies from 3 um
@pytest.mark.parametrize("side_um", ["3.005", "6"])
def test_wide_plate_array_passes_drc(tmp_path, side_um):
    run, _ = magic_build(tmp_path, side_um)
    assert run.returncode == 0, run.stdout + run.stderr
    print(f"6-bit array of {side_um} um units built with no DRC error")


def test_wide_plate_array_at_the_narrow_space_fails_drc(tmp_path, monkeypatch):
    monkeypatch.setattr(array, "METAL4_WIDE_SPACE", array.METAL4_SPACE)
    run, log = magic_build(tmp_path, "6")
    assert run.returncode != 0
    assert "magic drc: cdac_array_test has" in log
    print(f"6-bit array of 6 um units at 0.3 um refused: {[line for line in log.splitlines() if 'errors' in line]}")


# contact a plate over 10 um wide on a centred square of 10 um

@pytest.mark.parametrize("side_um, edges", [("1.635", (80, 1555)), ("10.16", (80, 10080)), ("10.165", (80, 10080)),
                                            ("56.935", (23465, 33465))])
def test_top_contact(side_um, edges):
    side = round(float(side_um) * 1000)
    assert top_contact(side) == edges
    low, high = edges
    assert high - low <= CONTACT_MAX_NM and low >= 80 and side - high >= 80
    assert abs((low + high) - side) <= 5
    print(f"side {side_um} um: contact from {low} to {high} nm")


def test_array_contacts_every_plate_alike():
    text = array_tcl("20", 6, "cdac_array_test")
    contacts = [line for line in text.splitlines() if line.endswith("paint mimcc")]
    sizes = set()
    for line in contacts:
        x0, y0, x1, y1 = (round(float(word.rstrip("um")) * 1000) for word in line.split(";")[0].split()[1:5])
        sizes.add((x1 - x0, y1 - y0))
    assert len(contacts) == 12 * 12 and sizes == {(CONTACT_MAX_NM, CONTACT_MAX_NM)}
    print(f"{len(contacts)} plates of 20 um, each contacted on {sizes}")


def test_wide_unit_passes_drc(tmp_path):
    tcl = tmp_path / "unit.tcl"
    tcl.write_text(unit_tcl("56.935", "cdac_unit_test"))
    run = subprocess.run([str(BUILD), "cdac_unit_test", str(tcl), str(tmp_path / "unit.gds"),
                          str(tmp_path / "magic.log")], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    print("56.935 um unit built with no DRC error")


# draw the dummy switch of a wide sampler in fingers within reach of the tap

def dummies(switch_fingers, finger_nm):
    from plumb.layout.sampler import sampler_design
    columns, _ = sampler_design(switch_fingers, finger_nm)
    return [mos for column in columns for mos in column if mos and mos.name.startswith("MDUM")]


@pytest.mark.parametrize("fingers, finger_nm, count, each_nm", [(3, 750, 1, 1125), (28, 1000, 1, 14000),
                                                                 (28, 1005, 2, 7035), (2722, 750, 73, 13980)])
def test_dummy_is_half_the_switch_in_fingers_within_the_tap_reach(fingers, finger_nm, count, each_nm):
    drawn = dummies(fingers, finger_nm)
    half = fingers * finger_nm // 2
    assert len(drawn) == count and {mos.w for mos in drawn} == {each_nm}
    assert all(mos.source_track and mos.w <= TAP_REACH_NM for mos in drawn)
    assert abs(count * each_nm - half) <= count * 5
    assert [mos.name for mos in drawn] == (["MDUM"] if count == 1 else [f"MDUM{index + 1}" for index in range(count)])
    print(f"{fingers} x {finger_nm} nm switch: dummy of {count} x {each_nm} nm against {half} nm asked")
