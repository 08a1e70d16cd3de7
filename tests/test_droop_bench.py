# Droop bench against the off-state current of the switch

import subprocess
from pathlib import Path

import pytest

from bench_runs import post_figures

from plumb.kit import corner_header, run_ngspice
from plumb.records import read_sizing, read_switch
from plumb.switches import table

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cdac10.sim.droop/spec/droop"
RECORD = ROOT / "build/records/cdac10.toml"
VREF = 1.32


@pytest.fixture(scope="module")
def fast_hot():
    print("running signoff sim droop at ff and 85 C")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "droop", "--corner", "ff"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return post_figures(RUNS / "ff_temp_85")


def test_droop_against_the_off_current(fast_hot):
    # VIN at 0 with TOP held near VREF/2: the off switch's current over 800 ns on the array at ff, cap low
    record = read_sizing(RECORD)
    fingers, finger_nm = read_switch(record, RECORD)
    deck = "\n".join([
        "* off switch fingers at ff, 85 C, TOP at VREF/2 and VIN at 0",
        corner_header("sky130A", "ff", "low", 85).rstrip(),
        f"vtop top 0 {VREF / 2}",
        *(f"x{index} 0 0 top 0 sky130_fd_pr__nfet_01v8_lvt w={finger_nm / 1000:g} l=0.15" for index in range(fingers)),
        ".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata leak.txt i(vtop)", ".endc", ".end"]) + "\n"
    current = abs(table(run_ngspice(deck, ["leak.txt"])["leak.txt"], ["i(vtop)"])["i(vtop)"])
    capacitance = (record["sampler"]["total_droop_pf"] + 0.23) * 1e-12
    hand = current * 800e-9 / capacitance / (VREF / 1024)
    print(f"off current {current * 1e9:.3f} nA on {capacitance * 1e12:.2f} pF: {hand:.4f} LSB by hand, "
          f"{abs(fast_hot['change_vref']):.4f} LSB in the bench")
    assert abs(fast_hot["change_vref"]) == pytest.approx(hand, rel=0.3)
