# Track bench against the exponential of the switch resistance and the block's capacitance

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from plumb.kit import corner_header, run_ngspice
from plumb.records import read_sizing, read_switch
from plumb.switches import table

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/cdac10.sim.track/spec/track/ss"
RECORD = ROOT / "build/records/cdac10.toml"
VREF = 1.08

# the case of VREF after 0 samples from 600 ns to 800 ns
EARLY_NS, LATE_NS = 700, 750


@pytest.fixture(scope="module")
def tail(tmp_path_factory):
    print("running signoff sim track at ss, then its deck again with reads of the settling tail")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "track", "--corner", "ss"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    # the row misses today, so signoff sim exits non-zero; the run itself must have finished
    assert "track ss: error_lsb=" in result.stdout, result.stdout + result.stderr
    folder = tmp_path_factory.mktemp("track")
    shutil.copy(RUN / "cells.spice", folder)
    deck = (RUN / "run.sp").read_text()
    reads = "\n".join([f"meas tran early find v(top) at={EARLY_NS}n", f"meas tran late find v(top) at={LATE_NS}n",
                       f"meas tran gate find v(xdut.xs_gate) at={LATE_NS}n"])
    deck = re.sub(r"^(tran .*)$", lambda match: match.group(1) + "\n" + reads, deck, count=1, flags=re.MULTILINE)
    (folder / "probe.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600).stdout
    values = {name: float(value) for name, value in re.findall(r"^(early|late|gate)\s+=\s+(\S+)", log, re.MULTILINE)}
    assert set(values) == {"early", "late", "gate"}, log[-2000:]
    return values


def test_tracking_tail_follows_the_switch_time_constant(tail):
    record = read_sizing(RECORD)
    fingers, finger_nm = read_switch(record, RECORD)

    # measure the switch 50 mV below VIN at the gate voltage of the run
    deck = "\n".join([
        "* sampling switch at the tail of the track case, ss, 85 C",
        corner_header("sky130A", "ss", "high", 85).rstrip(),
        f"vin vin 0 {VREF}", f"vtop top 0 {VREF - 0.05}", f"vg g 0 {tail['gate']}",
        *(f"x{index} vin g top 0 sky130_fd_pr__nfet_01v8_lvt w={finger_nm / 1000:g} l=0.15" for index in range(fingers)),
        ".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata r.txt i(vtop)", ".endc", ".end"]) + "\n"
    resistance = 0.05 / abs(table(run_ngspice(deck, ["r.txt"])["r.txt"], ["i(vtop)"])["i(vtop)"])

    # take the block's capacitance on TOP from the sizing record at the settling corner, with the parasitic
    capacitance = (record["sampler"]["total_settle_pf"] + 0.23) * 1e-12
    hand_ns = resistance * capacitance * 1e9
    measured_ns = (LATE_NS - EARLY_NS) / math.log((VREF - tail["early"]) / (VREF - tail["late"]))
    print(f"tail from {(VREF - tail['early']) * 1e3:.2f} mV to {(VREF - tail['late']) * 1e3:.2f} mV: "
          f"time constant {measured_ns:.1f} ns, by hand {resistance:.0f} ohm x {capacitance * 1e12:.2f} pF = "
          f"{hand_ns:.1f} ns")
    assert measured_ns == pytest.approx(hand_ns, rel=0.3)
