# Monotonicity bound

import math

import pytest

from plumb.bound import BoundError, carry_units, major_carries, monotonic_bound, round_up

# pair coefficient that the model states, sw_mm_cmim times sqrt(2)
STATED_PAIR = 0.47 * math.sqrt(2)


def pair_sigma_pct(bits, margin):
    return 100 * math.sqrt(2) * 0.5 / (3 * margin) / math.sqrt(2 ** bits - 1)


def coefficient_for(side_um, dw=0.15, bits=10, margin=2.0):
    """Pair coefficient at which the bound asks for the given drawn side."""
    return pair_sigma_pct(bits, margin) * (side_um + dw)


def ceil_to_grid(value_um, grid_nm):
    return math.ceil(round(value_um * 1000, 6) / grid_nm) * grid_nm / 1000


# check the 12-bit example of the monotonicity reference

def test_twelve_bit_worked_example():
    bound = monotonic_bound(12, 1, 1.0, density=2.0, dw=0.0, dnl=0.5, k=3, side_min=0.0, grid=None)

    # compare with section 3.2 of "SAR ADC capacitor DAC: how monotonicity bounds the minimum unit capacitor"
    assert bound.pair_sigma_pct == pytest.approx(0.37, rel=0.01)
    assert bound.area_eff_um2 == pytest.approx(7.3, rel=0.01)
    assert bound.cu_ff == pytest.approx(14.6, rel=0.01)
    print(f"12 bits: pair sigma {bound.pair_sigma_pct:.4f} %, area {bound.area_eff_um2:.3f} um2, "
          f"Cu {bound.cu_ff:.3f} fF against 0.37 %, 7.3 um2 and 14.6 fF")


# check the default 10-bit unit by hand

def test_ten_bit_unit_by_hand():
    sigma_target = 0.5 / (3 * 2)
    unit_sigma = sigma_target / math.sqrt(1023) * 100
    pair_sigma = math.sqrt(2) * unit_sigma
    area = (STATED_PAIR / pair_sigma) ** 2
    side = ceil_to_grid(math.sqrt(area) - 0.15, 5)
    cu = 2.0 * (side + 0.15) ** 2
    assert (area, side, cu) == pytest.approx((3.254, 1.655, 6.516), rel=1e-3)

    # compare the function with the hand figures
    bound = monotonic_bound(10, 2, STATED_PAIR, density=2.0, dw=0.15, grid=0.005)
    assert bound.sigma_target_lsb == pytest.approx(sigma_target, rel=1e-9)
    assert bound.pair_sigma_pct == pytest.approx(pair_sigma, rel=1e-9)
    assert bound.area_eff_um2 == pytest.approx(area, rel=1e-9)
    assert bound.side_drawn_um == pytest.approx(side, rel=1e-9)
    assert bound.cu_ff == pytest.approx(cu, rel=1e-9)
    print(f"10 bits at margin 2: area {bound.area_eff_um2:.4f} um2, side {bound.side_drawn_um} um "
          f"(asked {bound.side_asked_um:.5f}), Cu {bound.cu_ff:.4f} fF")


def test_ten_bit_unit_on_coarse_grid():
    bound = monotonic_bound(10, 2, STATED_PAIR, density=2.0, dw=0.15, grid=0.01)
    assert bound.side_drawn_um == pytest.approx(1.66, rel=1e-9)
    assert bound.cu_ff == pytest.approx(6.55, rel=0.001)
    assert bound.area_eff_um2 == pytest.approx(3.26, rel=0.005)
    print(f"10 bits on a 0.01 um grid: side {bound.side_drawn_um} um, Cu {bound.cu_ff:.4f} fF, "
          f"area {bound.area_eff_um2:.4f} um2")


# check how the area grows with resolution

def test_two_more_bits_give_four_times_the_area():
    ten = monotonic_bound(10, 2, STATED_PAIR, dw=0.0, grid=None)
    twelve = monotonic_bound(12, 2, STATED_PAIR, dw=0.0, grid=None)
    ratio = twelve.area_eff_um2 / ten.area_eff_um2
    assert 3.9 < ratio < 4.1
    assert ratio == pytest.approx(4095 / 1023, rel=1e-12)
    print(f"12 against 10 bits: area ratio {ratio:.5f}, Cu ratio {twelve.cu_ff / ten.cu_ff:.5f}")


# hold the side to the capm minimum

@pytest.mark.parametrize("asked", [0.99, 0.999])
def test_side_under_minimum_is_clamped(asked):
    bound = monotonic_bound(10, 2, coefficient_for(asked), density=2.0, dw=0.15, grid=0.005)
    assert bound.side_asked_um == pytest.approx(asked, abs=1e-9)
    print(f"asked {bound.side_asked_um:.6f} um: drawn {bound.side_drawn_um} um, clamped {bound.clamped}, "
          f"note {bound.note!r}")
    assert bound.side_drawn_um == 1.0
    assert bound.clamped
    assert "capm minimum width of 1 um" in bound.note


def test_side_over_minimum_is_not_clamped():
    bound = monotonic_bound(10, 2, coefficient_for(1.001), density=2.0, dw=0.15, grid=0.005)
    assert bound.side_drawn_um == pytest.approx(1.005, abs=1e-12)
    assert not bound.clamped
    assert bound.note == ""
    print(f"asked {bound.side_asked_um:.6f} um: drawn {bound.side_drawn_um} um, not clamped")


# round the side onto the grid

def test_side_off_grid_rounds_up():
    bound = monotonic_bound(10, 2, coefficient_for(1.6501), density=2.0, dw=0.15, grid=0.005)
    assert bound.side_drawn_um == pytest.approx(1.655, abs=1e-12)
    assert round_up(1.6501, 0.005) == pytest.approx(1.655, abs=1e-12)
    print(f"asked {bound.side_asked_um:.5f} um drawn {bound.side_drawn_um} um")


@pytest.mark.parametrize("side", [1.655, 1.0, 0.42, 12.345])
def test_side_on_grid_stays(side):
    assert round_up(side, 0.005) == pytest.approx(side, abs=1e-12)
    print(f"{side} um stays {round_up(side, 0.005)} um")


@pytest.mark.parametrize("grid", [0.0055, 0.0001, 0.0, -0.005])
def test_grid_off_whole_nm_fails(grid):
    with pytest.raises(BoundError, match="whole number of nm") as error:
        round_up(1.6501, grid)
    print(f"grid {grid} refused: {error.value}")


# refuse inputs the bound cannot use

@pytest.mark.parametrize("bits, margin, coefficient, message", [
    (0, 2, STATED_PAIR, "1 to 20 bits"),
    (-1, 2, STATED_PAIR, "1 to 20 bits"),
    (21, 2, STATED_PAIR, "1 to 20 bits"),
    ("ten", 2, STATED_PAIR, "whole number of bits"),
    (10.5, 2, STATED_PAIR, "whole number of bits"),
    (10, -1, STATED_PAIR, "margin must be above zero"),
    (10, 0, STATED_PAIR, "margin must be above zero"),
    (10, 2, float("nan"), "mismatch coefficient must be above zero"),
])
def test_bad_input_fails(bits, margin, coefficient, message):
    with pytest.raises(BoundError, match=message) as error:
        monotonic_bound(bits, margin, coefficient)
    print(f"bits {bits!r}, margin {margin!r}, coefficient {coefficient!r} refused: {error.value}")


# count the units of each carry

@pytest.mark.parametrize("code, units", [(512, 1023), (256, 511), (64, 127), (768, 511), (1, 1), (2, 3)])
def test_carry_units(code, units):
    assert carry_units(code) == units
    print(f"code {code}: {units} units change side")


def test_carries_of_the_default_unit():
    bound = monotonic_bound(10, 2, STATED_PAIR, density=2.0, dw=0.15, grid=0.005)
    codes = [carry.code for carry in bound.carries]
    assert codes == sorted(codes) == major_carries(10) == list(range(64, 1024, 64))

    # predict the half-array step from the drawn unit
    unit_sigma = STATED_PAIR / (math.sqrt(2) * (bound.side_drawn_um + 0.15)) / 100
    half = {carry.code: carry for carry in bound.carries}[512]
    assert half.units == 1023
    assert half.sigma_lsb == pytest.approx(math.sqrt(1023) * unit_sigma, rel=1e-12)
    assert bound.sigma_drawn_lsb == pytest.approx(half.sigma_lsb, rel=1e-12)
    print(f"{len(codes)} carries from {codes[0]} to {codes[-1]}, "
          f"code 512 sigma {half.sigma_lsb:.5f} LSB against the target {bound.sigma_target_lsb:.5f} LSB")
