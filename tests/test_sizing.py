# CDAC sizing

import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from plumb.cli import main
from plumb.layout.driver import drawable_width
from plumb.records import read_sizing
from plumb.switches import Driver, driver_limits, measure_rw, measure_unit, sampler_budgets

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "cdac10.toml"
KIT = "sky130A"
SIDE_UM = 1.635

# unit at each budget corner in the committed record, fF
CU = {"settle": 7.88171, "droop": 5.08386, "turn_off": 5.08386, "tt": 6.37245}


def run(argv, capsys):
    code = main(argv)
    error = capsys.readouterr().err
    return code, error.strip()


def copy_record(tmp_path, edit):
    path = tmp_path / "edited.toml"
    shutil.copy(RECORD, path)
    path.write_text(edit(path.read_text()))
    return path


def cut_mid_line(text):
    return text[:text.index("side_um = 1.635") + len("side_um =")]


def doubled_equals(text):
    return text.replace("side_um = 1.635\n", "side_um = = 1\n")


def drop_driver(bit):
    def edit(text):
        blocks = text.split("\n\n[[driver]]\n")
        kept = [block for block in blocks if not block.startswith(f"bit = {bit}\n")]
        assert len(kept) == len(blocks) - 1
        return "\n\n[[driver]]\n".join(kept)
    return edit


# refuse bad sizing arguments

def test_size_refuses_missing_kit(tmp_path, capsys):
    code, error = run(["size", "--kit", "nokit", "-o", str(tmp_path / "nokit.toml")], capsys)
    assert code == 2
    assert error.startswith("plumb: ") and "nokit is not on this machine" in error
    assert not (tmp_path / "nokit.toml").exists()
    print(f"size --kit nokit: {error}")


@pytest.mark.parametrize("option, value, message", [("--bits", "0", "1 to 20 bits"),
                                                     ("--margin", "-1", "margin must be above zero")])
def test_size_refuses_bad_bound(tmp_path, capsys, option, value, message):
    code, error = run(["size", option, value, "-o", str(tmp_path / "bad.toml")], capsys)
    assert code == 2
    assert error.startswith("plumb: ") and message in error
    print(f"size {option} {value}: {error}")


# refuse records that cannot be used

def test_driver_refuses_missing_record(tmp_path, capsys):
    missing = tmp_path / "missing.toml"
    argv = ["driver", "--cell", "cdac_drv_d9", "--record", str(missing), "--bit", "9",
            "-o", str(tmp_path / "d9.tcl")]
    code, error = run(argv, capsys)
    assert code == 2
    assert "there is no sizing record" in error
    print(f"missing record: {error}")


@pytest.mark.parametrize("edit", [cut_mid_line, doubled_equals], ids=["cut", "doubled"])
@pytest.mark.parametrize("command", ["driver", "unit"])
def test_garbled_record_fails(tmp_path, capsys, edit, command):
    path = copy_record(tmp_path, edit)
    if command == "driver":
        argv = ["driver", "--cell", "cdac_drv_d9", "--record", str(path), "--bit", "9"]
    else:
        argv = ["unit", "--record", str(path)]
    code, error = run(argv + ["-o", str(tmp_path / "out.tcl")], capsys)
    assert code == 2
    assert "is not a readable record" in error
    print(f"{command} on a {edit.__name__} record: {error}")


def test_record_without_size_line_fails(tmp_path, capsys):
    path = copy_record(tmp_path, lambda text: "# Sized by hand\n" + text.split("\n", 1)[1])
    argv = ["driver", "--cell", "cdac_drv_d9", "--record", str(path), "--bit", "9", "-o", str(tmp_path / "d9.tcl")]
    code, error = run(argv, capsys)
    assert code == 2
    assert "does not begin with the line that plumb size writes" in error
    print(f"hand title: {error}")


def test_record_missing_a_driver_fails(tmp_path, capsys):
    path = copy_record(tmp_path, drop_driver(3))
    argv = ["driver", "--cell", "cdac_drv_d9", "--record", str(path), "--bit", "9", "-o", str(tmp_path / "d9.tcl")]
    code, error = run(argv, capsys)
    assert code == 2
    assert "[0, 1, 2, 4, 5, 6, 7, 8, 9], not D0 to D9" in error
    print(f"no D3: {error}")


# check the driver budgets by hand

def test_msb_driver_limit():
    cu = CU["settle"]
    # the plates in series with the rest of the array, and 1.3 fF of wiring on each unit
    load = (512 * cu * (1024 - 512) * cu / (1024 * cu) + 512 * 1.3) / 1000
    steps = math.log(512 / 0.5)
    limit = 20e-9 / (steps * load * 1e-12)
    assert (load, steps, limit) == pytest.approx((2.6833, 6.931, 1075), rel=1e-3)
    assert driver_limits(10, 9, cu) == pytest.approx((load, steps, limit, limit / 2), rel=1e-6)
    print(f"D9: load {load:.4f} pF, {steps:.3f} time constants, limit {limit:.1f} ohm, target {limit / 2:.1f} ohm")


def test_lsb_driver_limit():
    cu = CU["settle"]
    load = (1 * cu * (1024 - 1) * cu / (1024 * cu) + 1.3) / 1000
    steps = math.log(1 / 0.5)
    limit = 20e-9 / (steps * load * 1e-12)
    assert driver_limits(10, 0, cu) == pytest.approx((load, steps, limit, limit / 2), rel=1e-6)
    print(f"D0: load {load * 1000:.4f} fF, {steps:.3f} time constants, limit {limit / 1e6:.3f} Mohm")


def test_sampler_budgets():
    budgets = sampler_budgets(10, CU)

    # write each budget out at its own corner
    steps = math.log(512 / 0.25)
    switch_ohm = 160e-9 / (steps * 1024 * CU["settle"] * 1e-15)
    leak_na = 0.25 * (1.32 / 1024) * (1024 * CU["droop"] * 1e-15) / 800e-9 * 1e9
    turn_off_fc = 0.25 * (1.08 / 1024) * (1024 * CU["turn_off"] * 1e-15) * 1e15
    assert budgets["track_time_constants"] == pytest.approx(steps, rel=1e-6)
    assert budgets["switch_ohm"] == pytest.approx(switch_ohm, rel=1e-6)
    assert budgets["leak_na"] == pytest.approx(leak_na, rel=1e-6)
    assert budgets["turn_off_fc"] == pytest.approx(turn_off_fc, rel=1e-6)
    assert budgets["total_settle_pf"] == pytest.approx(1024 * CU["settle"] / 1000, rel=1e-6)
    print(f"sampler: switch {switch_ohm:.1f} ohm, leakage {leak_na:.3f} nA, turn-off {turn_off_fc:.3f} fC")


# measure the unit in the kit's model

# density in fF/um2 and edge bias in um, sw_cap_mim_ca and sw_cap_mim_dw of the kit's
# parameters_cap_nom.spice, parameters_cap_high.spice and parameters_cap_low.spice at corner_factor 1
@pytest.mark.parametrize("corner, density, dw", [("tt", 2.0, 0.15), ("settle", 2.23, 0.245),
                                                 ("droop", 1.78, 0.055), ("turn_off", 1.78, 0.055)])
def test_unit_at_budget_corner(corner, density, dw):
    measured = measure_unit(KIT, corner, SIDE_UM)
    hand = density * (SIDE_UM + dw) ** 2
    assert measured == pytest.approx(hand, rel=0.005)
    print(f"{corner}: {measured:.4f} fF in the model against {hand:.4f} fF by hand")


# check that R.W holds across widths

def test_resistance_falls_with_width():
    rw_n, rw_p = measure_rw(KIT, [2.0, 4.0], [2.0, 4.0])
    for kind, rw in (("nfet", rw_n), ("pfet", rw_p)):
        narrow, wide = rw[2.0] / 2.0, rw[4.0] / 4.0
        assert 0.45 < wide / narrow < 0.55
        print(f"{kind}: {narrow:.1f} ohm at 2 um, {wide:.1f} ohm at 4 um, ratio {wide / narrow:.3f}")


def test_record_resistance_follows_width():
    fields = {field.name for field in dataclasses.fields(Driver)}
    entry = read_sizing(RECORD)["drivers"][9]
    driver = Driver(**{key: value for key, value in entry.items() if key in fields})
    assert entry["r_down_ohm"] == pytest.approx(entry["rw_n_ohm_um"] / entry["wn_um"], rel=1e-5)
    assert driver.r_down_ohm == pytest.approx(entry["r_down_ohm"], rel=1e-5)

    # double the nfet and halve its resistance
    wider = dataclasses.replace(driver, wn_um=2 * driver.wn_um)
    assert wider.r_down_ohm == pytest.approx(driver.r_down_ohm / 2, rel=1e-12)
    print(f"D9 pull-down {driver.r_down_ohm:.1f} ohm at {driver.wn_um} um, {wider.r_down_ohm:.1f} ohm at twice that")


# check the record's widths can be drawn

def test_record_widths_are_drawable():
    for bit, driver in sorted(read_sizing(RECORD)["drivers"].items(), reverse=True):
        for side in ("wn", "wp"):
            width = driver[f"{side}_um"]
            assert drawable_width(width).width_um == width, f"D{bit} {side} {width} um"
            assert driver[f"{side}_asked_um"] <= width
        print(f"D{bit}: wn {driver['wn_um']} um, wp {driver['wp_um']} um drawn as recorded")


# name the record of each configuration

@pytest.mark.parametrize("argv, bits, expected", [
    (["size"], 10, "records/cdac10.toml"),
    (["size", "--bits", "12", "--margin", "1"], 12, "build/records/cdac12-margin1.toml"),
    (["size", "--bits=8"], 8, "build/records/cdac8.toml"),
    (["size", "--fit", "build/fit/short.toml"], 10, "build/records/cdac10-fitshort.toml"),
])
def test_only_the_default_configuration_writes_the_committed_record(argv, bits, expected):
    from types import SimpleNamespace

    from plumb.cli import default_output
    path = default_output(SimpleNamespace(bits=bits), argv)
    print(f"{' '.join(argv)}: {path}")
    assert path == expected
