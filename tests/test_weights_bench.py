# Weights bench against the AC capacitance bench

import subprocess
from pathlib import Path

import pytest

from bench_runs import post_figures

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cdac10.sim.weights+arraycap/spec"

# the sampler's share of the span and of the mid step, measured against the block without it
SAMPLER_SPAN = 1.19
SAMPLER_MID = -0.0018


def figures(bench):
    return post_figures(RUNS / bench / "tt")


@pytest.fixture(scope="module")
def nominal():
    # run both benches once on the built block at tt without mismatch
    print("running signoff sim weights arraycap at tt without mismatch")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "weights", "arraycap", "--corner", "tt",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures("weights"), figures("arraycap")


def test_charge_sharing_mid_step_equals_the_ac_bench(nominal):
    # The sampler's junction on TOP moves with the TOP voltage, which took the nominal mid step from
    # -0.0477 to -0.0495 LSB in the run of the sampler with four bootstrap plates, so that shift is allowed beside the 0.005.
    weights, arraycap = nominal
    print(f"mid step: charge sharing {weights['mid_step']:+.5f} LSB, AC {arraycap['mid_step']:+.5f} LSB")
    assert weights["mid_step"] == pytest.approx(arraycap["mid_step"] + SAMPLER_MID, abs=0.005)


def test_span_equals_the_bit_capacitance_over_the_total(nominal):
    # TOP moves by VREF times the bit capacitance over all capacitance on TOP, here in VREF/1024.
    # The AC bench sees the array alone, so the sampler's capacitance on TOP, which took the span
    # from 991.48 to 990.29 in the run of the sampler with four bootstrap plates, is allowed beside the 0.5.
    weights, arraycap = nominal
    bits = sum(arraycap[f"c_b{bit}_ff"] for bit in range(10))
    hand = 1024 * bits / arraycap["c_total_ff"]
    print(f"span: charge sharing {weights['span_lsb']:.3f}, hand figure from the AC bench {hand:.3f}")
    assert weights["span_lsb"] == pytest.approx(hand - SAMPLER_SPAN, abs=0.5)
