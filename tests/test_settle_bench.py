# Settle bench against the driver's resistance and load

import math
import subprocess
from pathlib import Path

import pytest

from bench_runs import post_figures

from plumb.records import read_sizing

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cdac10.sim.settle+drive/spec"
RECORD = ROOT / "build/records/cdac10.toml"


def figures(bench):
    return post_figures(RUNS / bench / "ss")


@pytest.fixture(scope="module")
def slow():
    # run both benches once on the built block at ss
    print("running signoff sim settle drive at ss")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "settle", "drive", "--corner", "ss"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures("settle"), figures("drive"), read_sizing(RECORD)["drivers"][9]


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as plumb:settle:hand_check: the output stage "
                                       "starts in saturation, which the resistance at 50 mV does not see")
def test_msb_settling_against_delay_and_time_constants(slow):
    # the sizer's delay to the output gate, then ln(1024) time constants of the extracted driver on its load
    settle, drive, driver = slow
    resistance = max(drive["r_down_d9_ohm"], drive["r_up_d9_ohm"])
    hand = driver["gate_ns"] + math.log(1024) * resistance * driver["load_pf"] * 1e-3
    print(f"msb_ns {settle['msb_ns']:.2f} ns, hand figure {driver['gate_ns']:.2f} ns + 6.93 x {resistance:.0f} ohm "
          f"x {driver['load_pf']:.3f} pF = {hand:.2f} ns")
    assert settle["msb_ns"] == pytest.approx(hand, rel=0.2)


def test_msb_settling_within_a_factor_of_two_of_the_hand_figure(slow):
    settle, drive, driver = slow
    resistance = max(drive["r_down_d9_ohm"], drive["r_up_d9_ohm"])
    hand = driver["gate_ns"] + math.log(1024) * resistance * driver["load_pf"] * 1e-3
    print(f"msb_ns over the hand figure: {settle['msb_ns'] / hand:.3f}")
    assert 0.5 < settle["msb_ns"] / hand < 2


def test_block_meets_the_sizer_aim(slow):
    # the sizer aims every driver at half of the 20 ns limit
    settle, _, driver = slow
    print(f"msb_ns {settle['msb_ns']:.2f} ns in the block, {driver['settle_ns']:.2f} ns in the sizer's transient")
    assert settle["msb_ns"] <= 10


def test_sizer_wiring_matches_the_extracted_block(slow):
    # sum the extracted capacitance of the D9 bottom plate to every net but TOP
    from plumb.switches import WIRING_FF
    cells = (RUNS / "settle" / "ss" / "cells.spice").read_text().splitlines()
    start = cells.index(next(line for line in cells if line.startswith(".subckt cdac10 ")))
    wiring = 0.0
    for line in cells[start + 1:]:
        if line.startswith(".ends"):
            break
        fields = line.split()
        if line.startswith("C") and "b9" in fields[1:3] and "TOP" not in fields[1:3]:
            wiring += float(fields[3])
    per_unit = wiring * 1e15 / 512
    print(f"D9 bottom-plate wiring {wiring * 1e15:.1f} fF, {per_unit:.3f} fF a unit, sizer {WIRING_FF} fF")
    assert per_unit == pytest.approx(WIRING_FF, rel=0.15)
