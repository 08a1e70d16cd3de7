# Bottom-plate driver Tcl writer

from pathlib import Path

import pytest

from plumb.cli import main
from plumb.layout.driver import check_stubs, drawable_width, driver_devices, driver_tcl, fingers
from plumb.layout.magic import LayoutError, Rect
from plumb.schematic import driver_schematic

CASES = Path(__file__).parent / "cases"
CELL = "cdac_drv_test"


def output_stage(devices):
    nmos, pmos = devices[-1]
    return {mos.name: mos for mos in (nmos, pmos)}


# hold the output widths to the device minimum

@pytest.mark.parametrize("wn, wp", [("0.415", "0.42"), ("0.42", "0.415")])
def test_output_width_under_minimum_fails(wn, wp):
    with pytest.raises(LayoutError, match="under the 0.42 um device minimum") as error:
        driver_tcl(CELL, wn, wp)
    print(f"wn {wn} wp {wp} refused: {error.value}")


@pytest.mark.parametrize("wn, wp", [("0.42", "1"), ("1", "0.42")])
def test_output_width_at_minimum_passes(wn, wp):
    text = driver_tcl(CELL, wn, wp)
    assert text.rstrip().endswith(f"save {CELL}")
    print(f"wn {wn} wp {wp} drawn, {len(text.splitlines())} lines")


# hold the pfet length to 0.35 um

def test_pfet_length_under_minimum_fails():
    with pytest.raises(LayoutError, match="pfet length") as error:
        driver_tcl(CELL, "0.42", "0.42", lp_um="0.345")
    print(f"lp 0.345 refused: {error.value}")


def test_pfet_length_at_minimum_passes():
    text = driver_tcl(CELL, "0.42", "0.42", lp_um="0.35")

    # check every pfet of the drawn cell
    pfets = [mos for _, mos in driver_devices("0.42", "0.42", lp_um="0.35")]
    assert all(mos.l == 350 for mos in pfets)
    assert "paint pfetlvt" in text
    print("lp 0.35 drawn")


# hold the finger limit to 50 um

def test_finger_limit_over_50_fails():
    with pytest.raises(LayoutError, match="over the 50 um") as error:
        driver_tcl(CELL, "6", "20", "50.005")
    print(f"finger limit 50.005 refused: {error.value}")


def test_finger_limit_at_50_passes():
    text = driver_tcl(CELL, "6", "20", "50")

    # check one finger each at this limit
    stage = output_stage(driver_devices("6", "20", "50"))
    assert (stage["MNO"].nf, stage["MPO"].nf) == (1, 1)
    assert "paint nfetlvt" in text
    print("finger limit 50 drawn with single fingers")


# refuse widths that do not split on the grid

@pytest.mark.parametrize("width", [
    # split 4015 nm into 2, 3 or 4 fingers, none on the grid
    "4.015",
    # split 16005 nm into 5 to 10 fingers, none on the grid
    "16.005",
])
def test_width_that_cannot_split_fails(width):
    with pytest.raises(LayoutError, match="does not split into equal fingers") as error:
        driver_devices(width, "0.42")
    print(f"wn {width} refused: {error.value}")


def test_fingers_split_the_width_evenly():
    assert fingers(4010, 4000, "width") == (2005, 2)
    assert fingers(16000, 4000, "width") == (4000, 4)
    assert fingers(420, 4000, "width") == (420, 1)
    print("fingers: 4010 -> 2 x 2005, 16000 -> 4 x 4000, 420 -> 1 x 420")


# refuse garbled widths

@pytest.mark.parametrize("width", ["x", "", None, "nan"])
@pytest.mark.parametrize("side", ["wn", "wp"])
def test_garbled_width_fails(side, width):
    widths = {"wn": "0.42", "wp": "0.42", side: width}
    with pytest.raises(LayoutError) as error:
        driver_tcl(CELL, widths["wn"], widths["wp"])
    print(f"{side} {width!r} refused: {error.value}")


# check the D9 output stage

def test_d9_output_stage_fingers():
    stage = output_stage(driver_devices("6", "20"))

    # compare with the hand split at the 4 um limit
    assert (stage["MNO"].nf, stage["MNO"].w) == (2, 3000)
    assert (stage["MPO"].nf, stage["MPO"].w) == (5, 4000)
    print("MNO 2 x 3 um, MPO 5 x 4 um")


@pytest.mark.parametrize("wn, wp, limit", [("6", "20", "4"), ("0.42", "0.42", "4"),
                                           ("12", "8.4", "2.1"), ("30", "50", "50")])
def test_no_finger_over_the_limit(wn, wp, limit):
    limit_nm = round(float(limit) * 1000)
    for pair in driver_devices(wn, wp, limit):
        for mos in pair:
            assert mos.w <= limit_nm, f"{mos.name} finger {mos.w} nm"

    # check the output fingers add up to the asked widths
    stage = output_stage(driver_devices(wn, wp, limit))
    assert stage["MNO"].w * stage["MNO"].nf == round(float(wn) * 1000)
    assert stage["MPO"].w * stage["MPO"].nf == round(float(wp) * 1000)
    print(f"wn {wn} wp {wp} limit {limit}: MNO {stage['MNO'].nf} x {stage['MNO'].w} nm, "
          f"MPO {stage['MPO'].nf} x {stage['MPO'].w} nm")


def test_no_finger_under_device_minimum():
    with pytest.raises(LayoutError):
        stage = output_stage(driver_devices("0.6", "0.42", "0.42"))
        print(f"MNO drawn as {stage['MNO'].nf} x {stage['MNO'].w} nm")


@pytest.mark.parametrize("wn, wp", [("0.425", "0.42"), ("0.42", "0.425"), ("4.01", "0.42")])
def test_layout_takes_the_sizes_the_schematic_takes(wn, wp):
    driver_schematic(CELL, wn, wp)
    driver_tcl(CELL, wn, wp)
    print(f"wn {wn} wp {wp} drawn and schematic written")


# compare with the committed case

def test_d0_matches_committed_case():
    expected = (CASES / "cdac_drv_d0.tcl").read_text()
    assert driver_tcl("cdac_drv_d0", "0.42", "0.42") == expected
    print(f"cdac_drv_d0.tcl: {len(expected.splitlines())} lines agree")


def test_cli_writes_d0_case(tmp_path):
    output = tmp_path / "cdac_drv_d0.tcl"
    argv = ["driver", "--cell", "cdac_drv_d0", "--wn", "0.42", "--wp", "0.42", "-o", str(output)]
    assert main(argv) == 0
    assert output.read_text() == (CASES / "cdac_drv_d0.tcl").read_text()
    print("cli wrote the committed case")


def test_cli_refuses_narrow_output(tmp_path, capsys):
    argv = ["driver", "--cell", "cdac_drv_d0", "--wn", "0.415", "--wp", "0.42", "-o", str(tmp_path / "x.tcl")]
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert "device minimum" in error
    print(f"cli refused: {error.strip()}")


# try the met2 stub check

def up_stub(net, x):
    return (net, x, Rect(x - 160, 1000, x + 160, 1320), True)


TRACKS = {"A": 3000, "BOT": 3650}


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_check_stubs_refuses_colliding_nets(order):
    # set the centres 459 nm apart, 139 nm of met2 between
    stubs = [up_stub("A", 2000), up_stub("BOT", 2459)]
    if order == "reverse":
        stubs.reverse()
    with pytest.raises(LayoutError, match="collide") as error:
        check_stubs(stubs, TRACKS)
    print(f"{order}: {error.value}")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_check_stubs_accepts_nets_far_apart(order):
    # set the centres 460 nm apart, 140 nm of met2 between
    stubs = [up_stub("A", 2000), up_stub("BOT", 2460)]
    if order == "reverse":
        stubs.reverse()
    check_stubs(stubs, TRACKS)
    print(f"{order}: stubs 460 nm apart accepted")


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("gap, collides", [(139, True), (140, False)])
def test_check_stubs_judges_vertical_gap(order, gap, collides):
    # start the BOT stub gap nm above the reach of A
    top_of_a = TRACKS["A"] + 185
    stubs = [up_stub("A", 2000), ("BOT", 2000, Rect(1840, 8000, 2160, 8320), False)]
    tracks = {"A": TRACKS["A"], "BOT": top_of_a + gap + 185}
    if order == "reverse":
        stubs.reverse()
    if collides:
        with pytest.raises(LayoutError, match="collide"):
            check_stubs(stubs, tracks)
    else:
        check_stubs(stubs, tracks)
    print(f"{order}: vertical gap {gap} nm, {'refused' if collides else 'accepted'}")


def test_check_stubs_accepts_same_net_overlap():
    check_stubs([up_stub("BOT", 2000), up_stub("BOT", 2100)], TRACKS)
    print("two BOT stubs overlap without complaint")


# draw every width the sizer can ask for

LISTED_UM = [0.42, 0.421, 0.5, 1.0, 1.001, 2.993, 4.001, 7.61, 10.0, 15.2061, 33.333, 50.0]
SHOWN_UM = [0.421, 4.001, 10.0, 15.2061, 50.0]


def test_drawable_widths_are_drawn():
    asked = LISTED_UM + [nm / 1000 for nm in range(420, 12001, 5)]
    for index, width in enumerate(asked):
        shape = drawable_width(width)
        drawn_nm = round(shape.width_um * 1000)
        assert drawn_nm >= width * 1000 - 1e-6, f"{width} um drawn as {shape.width_um} um"
        assert drawn_nm - width * 1000 <= 5 * shape.count + 1e-6, f"{width} um drawn as {shape.width_um} um"

        # check the output fingers the layout takes for it
        stage = output_stage(driver_devices(shape.width_um, "0.42"))
        nmos = stage["MNO"]
        assert (nmos.w, nmos.nf) == (round(shape.finger_um * 1000), shape.count)
        assert nmos.w % 5 == 0 and 420 <= nmos.w <= 4000, f"{width} um finger {nmos.w} nm"
        if index < len(LISTED_UM) and width in SHOWN_UM:
            print(f"{width} um asked, {shape.width_um:g} um drawn as {nmos.nf} x {nmos.w} nm")
    print(f"{len(asked)} widths from 0.42 to 50 um drawn")


def test_ten_micron_output_is_drawn():
    stage = output_stage(driver_devices("10.0", "10.0"))
    assert stage["MNO"].w * stage["MNO"].nf == 10000
    assert stage["MPO"].w * stage["MPO"].nf == 10000
    print(f"10 um drawn as {stage['MNO'].nf} x {stage['MNO'].w} nm, "
          f"drawable_width gives {drawable_width(10.0).width_um:g} um")


def test_width_under_minimum_rounds_up():
    shape = drawable_width(0.3)
    assert (shape.width_um, shape.finger_um, shape.count) == (0.42, 0.42, 1)
    print(f"0.3 um asked, {shape.width_um} um drawn")


def test_width_that_does_not_split_names_a_drawable_one():
    with pytest.raises(LayoutError, match="does not split") as error:
        driver_devices("16.005", "0.42")
    suggested = drawable_width(16.005).width_um
    assert f"{suggested:g} um does" in str(error.value)
    driver_devices(suggested, "0.42")
    print(f"16.005 um refused: {error.value}")


def test_width_off_grid_fails():
    with pytest.raises(LayoutError, match="off the 0.005 um grid") as error:
        driver_devices("10.001", "0.42")
    print(f"10.001 um refused: {error.value}")
