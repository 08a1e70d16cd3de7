# Energy bench against ideal capacitors of the extracted weights

import subprocess
from pathlib import Path

import pytest

from bench_runs import post_figures

from plumb.energy import BITS, deck, ideal_energy, trial_codes
from plumb.sar import SarError
from plumb.switches import WIRING_FF

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cdac10.sim.energy+arraycap/spec"


def figures(bench):
    return post_figures(RUNS / bench / "tt")


def test_committed_deck_matches_the_generator():
    assert (ROOT / "benches" / "energy.sp").read_text() == deck()


@pytest.mark.parametrize("share, final", [(0.25, 776), (0.5, 512), (0.75, 247)])
def test_ideal_sar_finds_the_code_that_brings_top_to_mid_scale(share, final):
    codes, code = trial_codes(share)
    print(f"{share} VREF: trial codes {codes}, final {code}")
    assert codes[0] == 512 and code == final and len(codes) == BITS


def test_input_outside_the_range_fails():
    with pytest.raises(SarError):
        trial_codes(1.2)


def test_bench_against_ideal_capacitors():
    print("running signoff sim energy arraycap at tt")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "energy", "arraycap", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert "energy tt: charge1=" in result.stdout, result.stdout + result.stderr
    bench, array = figures("energy"), figures("arraycap")

    # The ideal model holds the array's capacitances and each plate's wiring to ground. It leaves out
    # the drivers' own gates and crossover current and the sampler, which the bench draws from VREF too.
    bits = [array[f"c_b{bit}_ff"] for bit in range(BITS)]
    hand = ideal_energy(bits, array["c_vss_ff"], 1.2, [WIRING_FF * 2 ** bit for bit in range(BITS)])
    print(f"conversion energy {bench['conversion_pj']:.3f} pJ in the bench, {hand:.3f} pJ on ideal capacitors")
    assert hand == pytest.approx(bench["conversion_pj"], rel=0.25)
