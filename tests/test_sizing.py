# CDAC sizing

import dataclasses
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from plumb.cli import main
from plumb.layout.driver import drawable_width
from plumb.records import RecordError, read_sizing, read_switch
from plumb.switches import (BIT_NS, LAYOUT_NS, SETTLE_SHARE, Driver, SizeError, driver_limits, measure_rw,
                            measure_unit, sampler_budgets, switch_window, tracking_time)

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


# size the sampler at other sampling phases

def test_sampler_budgets_follow_the_sampling_phase():
    short, long = sampler_budgets(10, CU), sampler_budgets(10, CU, sample_ns=400)

    # the resistance limit grows with the tracking time, 360 ns against 160 ns
    assert long["switch_ohm"] == pytest.approx(short["switch_ohm"] * 360 / 160, rel=1e-9)
    assert (long["leak_na"], long["turn_off_fc"]) == (short["leak_na"], short["turn_off_fc"])
    assert (short["sample_ns"], long["sample_ns"]) == (200.0, 400.0)
    print(f"switch under {short['switch_ohm']:.1f} ohm at 200 ns, {long['switch_ohm']:.1f} ohm at 400 ns")


@pytest.mark.parametrize("phase", [40.0, 39.0, float("nan"), float("inf"), "soon"])
def test_sampling_phase_must_outlast_the_gate_rise(phase):
    with pytest.raises(SizeError, match="sampling phase must be"):
        tracking_time(phase)
    print(f"{phase!r}: refused")


def test_sampling_phase_just_past_the_gate_rise():
    assert tracking_time(40.5) == pytest.approx(0.5)
    print("40.5 ns: 0.5 ns of tracking")


def test_size_refuses_a_phase_without_tracking(tmp_path, capsys):
    output = tmp_path / "short.toml"
    code, error = run(["size", "--sample-ns", "40", "-o", str(output)], capsys)
    assert code == 2
    assert "longer than the 40 ns gate rise" in error
    assert not output.exists()
    print(f"size --sample-ns 40: {error}")


SAMPLER = {"sample_ns": 200.0, "switch_ohm": 1000.0, "leak_na": 2.0, "turn_off_fc": 3.0}


@pytest.mark.parametrize("leak, charge, binding", [(1.0, 2.0, "charge"), (2.0, 1.0, "leak")])
def test_switch_window_takes_the_lower_limit(leak, charge, binding):
    # 2 nA and 3 fC allow 2 and 1.5 um in one order, 1 and 3 um in the other, from at least 0.75 um
    window = switch_window(SAMPLER, 750.0, leak, charge)
    highs = {"leak": window["window_high_leak_um"], "charge": window["window_high_charge_um"]}
    assert highs == pytest.approx({"leak": 2.0 / leak, "charge": 3.0 / charge})
    assert min(highs, key=highs.get) == binding
    assert window["sized"] and window["width_um"] <= highs[binding]
    print(f"{binding} binds at {highs[binding]:g} um, drawn {window['width_um']:g} um")


@pytest.mark.parametrize("share, sized", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_switch_window_just_past_its_limit(share, sized):
    # 0.75 um at the least against a 0.75 um most width from the charge
    window = switch_window(SAMPLER, 750.0 * share, 1.0, 4.0)
    assert window["sized"] is sized
    if sized:
        assert window["fingers"] == 1
    else:
        assert "fingers" not in window and "width_um" not in window
        assert window["opening_sample_ns"] == pytest.approx(40 + 160 * share, rel=1e-12)
        assert window["opening_rate_ksps"] == pytest.approx(1e6 / (window["opening_sample_ns"] + 800), rel=1e-12)
    print(f"least width {window['window_low_um']:.9f} um against 0.75 um: sized {window['sized']}")


@pytest.mark.parametrize("rw, leak, charge", [(0.0, 1.0, 1.0), (750.0, 0.0, 1.0), (750.0, 1.0, -1.0)])
def test_switch_window_refuses_an_unmeasured_finger(rw, leak, charge):
    with pytest.raises(SizeError, match="must be above zero"):
        switch_window(SAMPLER, rw, leak, charge)
    print(f"R.W {rw}, {leak} nA/um, {charge} fC/um: refused")


@pytest.mark.parametrize("switch, message", [
    ({"finger_um": 0.75, "fingers": 2}, "has no sized"),
    ({"sized": "yes", "finger_um": 0.75, "fingers": 2}, "is not a bool"),
    ({"sized": False, "finger_um": 0.75, "window_low_um": 20.0}, "has no window_high_leak_um"),
    ({"sized": False, "finger_um": 0.75, "window_low_um": 20.0, "window_high_leak_um": 30.0,
      "window_high_charge_um": 7.0, "opening_sample_ns": 500.04}, "--sample-ns 500.1 or more"),
], ids=["missing", "garbled", "unsized without limits", "unsized"])
def test_read_switch_refuses(switch, message):
    with pytest.raises(RecordError) as caught:
        read_switch({"switch": switch}, "given.toml")
    assert message in str(caught.value)
    print(f"{message}: {caught.value}")


def test_read_switch_takes_a_sized_switch():
    assert read_switch({"switch": {"sized": True, "finger_um": 0.75, "fingers": 2}}, "given.toml") == (2, 750)
    print("sized: 2 fingers of 750 nm")


# size whole configurations once each

PHASE = re.compile(r"a sampling phase of ([0-9.]+) ns or more opens the window")


def size_run(tmp_path_factory, name, options):
    output = tmp_path_factory.mktemp(name) / "record.toml"
    argv = [sys.executable, "-m", "plumb", "size", *options, "-o", str(output)]
    start = time.monotonic()
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, timeout=600)
    seconds = time.monotonic() - start
    print(f"plumb size {' '.join(options)}: status {done.returncode} in {seconds:.0f} s")
    record = tomllib.loads(output.read_text()) if output.exists() else None
    return SimpleNamespace(code=done.returncode, out=done.stdout, err=done.stderr, path=output, record=record)


def opening_phase(result):
    found = PHASE.findall(result.out)
    assert len(found) == 1, result.out
    return float(found[0])


@pytest.fixture(scope="module")
def twelve(tmp_path_factory):
    return size_run(tmp_path_factory, "twelve", ["--bits", "12"])


@pytest.fixture(scope="module")
def fourteen(tmp_path_factory):
    return size_run(tmp_path_factory, "fourteen", ["--bits", "14", "--margin", "1"])


@pytest.fixture(scope="module")
def documents_example(tmp_path_factory):
    return size_run(tmp_path_factory, "documents", ["--bits", "12", "--margin", "2", "--coefficient", "1",
                                                   "--density", "2"])


@pytest.fixture(scope="module")
def just_over(tmp_path_factory, twelve):
    return size_run(tmp_path_factory, "over", ["--bits", "12", "--sample-ns", f"{opening_phase(twelve) + 1:.1f}"])


@pytest.fixture(scope="module")
def just_under(tmp_path_factory, twelve):
    return size_run(tmp_path_factory, "under", ["--bits", "12", "--sample-ns", f"{opening_phase(twelve) - 1:.1f}"])


def check_partial(result, bits):
    """The bound, the carries and the drivers ahead of an unsized sampler, in a record that the sizer wrote."""
    assert result.code == 3, result.err
    marks = [f"Unit capacitor, {bits} bit", "Major carries", "Bottom-plate drivers", f"D{bits - 1} ",
             "Sampling switch", "unsized: the on-resistance needs at least"]
    places = [result.out.find(mark) for mark in marks]
    assert -1 not in places and places == sorted(places), list(zip(marks, places))
    assert "holds the sampler unsized" in result.err

    # keep the drivers and the two limits in the record, and the switch unsized
    switch = result.record["switch"]
    assert switch["sized"] is False and "fingers" not in switch
    assert switch["window_low_um"] > min(switch["window_high_leak_um"], switch["window_high_charge_um"])
    assert sorted(read_sizing(result.path)["drivers"]) == list(range(bits))
    print(f"{bits} bit: at least {switch['window_low_um']:.2f} um, at most {switch['window_high_leak_um']:.2f} um "
          f"for leakage and {switch['window_high_charge_um']:.2f} um for turn-off charge, "
          f"opened by {switch['opening_sample_ns']:.1f} ns")


def test_twelve_bits_print_the_bound_and_write_a_partial_record(twelve):
    check_partial(twelve, 12)


def test_fourteen_bits_at_margin_one_print_the_bound_and_write_a_partial_record(fourteen):
    check_partial(fourteen, 14)

    # the largest drivers, tapered through buffer stages, settle within their aim
    aim = BIT_NS * SETTLE_SHARE - LAYOUT_NS
    settle = {row["bit"]: row["settle_ns"] for row in fourteen.record["driver"]}
    assert "note: D" not in fourteen.out
    assert 0 < settle[13] <= aim and 0 < settle[12] <= aim
    print(f"14 bit: D13 settles in {settle[13]} ns and D12 in {settle[12]} ns, against the {aim:g} ns aim")


def test_documents_margin_two_example(documents_example):
    out = documents_example.out
    pair = float(re.search(r"pair sigma\s+([0-9.]+) %", out).group(1))
    cu = float(re.search(r"Cu\s+([0-9.]+) fF", out).group(1))
    assert round(pair, 3) == 0.184 and round(cu) == 59
    check_partial(documents_example, 12)
    print(f"--bits 12 --margin 2 --coefficient 1 --density 2: pair sigma {pair} %, Cu {cu} fF")


def test_opening_phase_by_hand(twelve):
    sampler, switch = twelve.record["sampler"], twelve.record["switch"]

    # scale the 160 ns of tracking by the least width over the most
    high = min(switch["window_high_leak_um"], switch["window_high_charge_um"])
    phase = 40 + (sampler["sample_ns"] - 40) * switch["window_low_um"] / high
    # the record keeps 9 significant digits
    assert switch["opening_sample_ns"] == pytest.approx(phase, rel=1e-7)
    assert switch["opening_rate_ksps"] == pytest.approx(1e6 / (phase + 800), rel=1e-7)
    assert opening_phase(twelve) == math.ceil(phase * 10) / 10
    print(f"opening phase {phase:.2f} ns by hand, {opening_phase(twelve)} ns printed, {1e6 / (phase + 800):.1f} kS/s")


def test_phase_just_over_the_opening_sizes_the_switch(twelve, just_over):
    assert just_over.code == 0, just_over.err
    switch = just_over.record["switch"]
    assert switch["sized"] is True
    assert read_switch(just_over.record, just_over.path) == (switch["fingers"], 750)
    assert switch["width_um"] >= switch["window_low_um"]

    # the least width falls with the longer tracking time, and nothing else moves
    phase = just_over.record["sampler"]["sample_ns"]
    assert switch["window_low_um"] == pytest.approx(twelve.record["switch"]["window_low_um"] * 160 / (phase - 40),
                                                    rel=1e-7)
    assert switch["window_high_charge_um"] == twelve.record["switch"]["window_high_charge_um"]
    print(f"{phase} ns: at least {switch['window_low_um']:.3f} um, at most {switch['window_high_charge_um']:.3f} um, "
          f"drawn {switch['fingers']} x 0.75 um")


def test_phase_just_under_the_opening_leaves_it_unsized(just_under):
    check_partial(just_under, 12)
    print(f"{just_under.record['sampler']['sample_ns']} ns: still unsized")


def test_generators_refuse_an_unsized_switch(twelve, tmp_path, capsys):
    for command in ("sampler", "sampler-sch", "cdac10"):
        code, error = run([command, "--record", str(twelve.path), "-o", str(tmp_path / "out")], capsys)
        assert code == 2
        assert "holds the sampling switch unsized" in error and "--sample-ns" in error
        print(f"{command}: {error}")

    # the unit and the drivers do not need the switch
    assert run(["unit", "--record", str(twelve.path), "-o", str(tmp_path / "unit.tcl")], capsys) == (0, "")
