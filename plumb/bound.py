# Monotonicity bound of a binary CDAC

import math
from dataclasses import dataclass, field


class BoundError(ValueError):
    pass


@dataclass(frozen=True)
class Carry:
    code: int
    units: int
    sigma_lsb: float


@dataclass(frozen=True)
class Bound:
    bits: int
    margin: float
    dnl_lsb: float
    k: float
    coefficient_pct_um: float
    density_ff_um2: float
    dw_um: float
    side_min_um: float
    grid_um: float
    sigma_target_lsb: float
    unit_sigma_pct: float
    pair_sigma_pct: float
    area_eff_um2: float
    side_asked_um: float
    side_drawn_um: float
    clamped: bool
    cu_ff: float
    core: tuple
    sigma_drawn_lsb: float
    carries: list = field(default_factory=list)

    @property
    def units(self):
        return 2 ** self.bits

    @property
    def note(self):
        if self.clamped:
            return (f"the bound asks for a {self.side_asked_um:.4f} um side, so the capm minimum "
                    f"width of {self.side_min_um:g} um sets the size")
        return ""


def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BoundError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise BoundError(f"{what} must be above zero, not {value!r}")
    return number


def resolution(bits):
    if isinstance(bits, bool) or not isinstance(bits, int):
        try:
            text = str(bits).strip()
            if not text.isdigit():
                raise ValueError
            bits = int(text)
        except ValueError:
            raise BoundError(f"the resolution must be a whole number of bits, not {bits!r}") from None
    if not 1 <= bits <= 20:
        raise BoundError(f"the resolution must be 1 to 20 bits, not {bits}")
    return bits


def core_shape(bits):
    """Rows and columns of the unit core, square where the resolution is even."""
    return 2 ** (bits // 2), 2 ** ((bits + 1) // 2)


def carry_units(code):
    """Units that change side at the step into code: the set bit and all below it."""
    low = (code & -code).bit_length() - 1
    return 2 ** (low + 1) - 1


def major_carries(bits):
    """Codes at every multiple of 2^(N-4), where the weights bench measures its carries."""
    step = 2 ** max(0, bits - 4)
    return list(range(step, 2 ** bits, step))


def round_up(value_um, grid_um):
    grid_nm = round(grid_um * 1000)
    if grid_nm <= 0 or abs(grid_um * 1000 - grid_nm) > 1e-9:
        raise BoundError(f"the grid must be a whole number of nm, not {grid_um} um")
    steps = math.ceil(value_um * 1000 / grid_nm - 1e-9)
    return steps * grid_nm / 1000


def monotonic_bound(bits, margin, coefficient, density=2.0, dw=0.15, dnl=0.5, k=3.0,
                    side_min=1.0, grid=0.005):
    """Smallest unit that keeps k sigma of the half-array step within dnl / margin.

    coefficient is the pair coefficient A_C in %um, so a pair of area A differs by
    A_C / sqrt(A) and one unit by A_C / sqrt(2 A). With grid = None the effective
    area is used as it stands, with no edge bias, grid or rule minimum.
    """
    bits = resolution(bits)
    margin = positive(margin, "the margin")
    coefficient = positive(coefficient, "the mismatch coefficient")
    density = positive(density, "the capacitance density")
    dnl = positive(dnl, "the DNL target")
    k = positive(k, "k")
    try:
        dw, side_min = float(dw), float(side_min)
    except (TypeError, ValueError):
        raise BoundError(f"the edge bias and the rule minimum must be numbers, not {dw!r} and {side_min!r}") from None
    if not (math.isfinite(dw) and dw >= 0 and math.isfinite(side_min) and side_min >= 0):
        raise BoundError(f"the edge bias and the rule minimum must not be negative: {dw}, {side_min}")

    # solve k sqrt(2^N - 1) s_u = dnl / margin for the unit area
    sigma_target = dnl / (k * margin)
    unit_sigma = sigma_target / math.sqrt(2 ** bits - 1) * 100
    pair_sigma = math.sqrt(2) * unit_sigma
    area = (coefficient / pair_sigma) ** 2
    side_asked = math.sqrt(area) - dw

    # draw the side on the grid, never under the rule minimum
    if grid is None:
        side_drawn, clamped = side_asked, False
    else:
        clamped = side_asked < side_min
        side_drawn = round_up(max(side_asked, side_min), grid)
    side_eff = side_drawn + dw
    if side_eff <= 0:
        raise BoundError(f"a side of {side_drawn} um with an edge bias of {dw} um has no area")
    cu = density * side_eff ** 2

    # predict the step sigma at the drawn size
    drawn_unit_sigma = coefficient / math.sqrt(2 * side_eff ** 2) / 100
    carries = [Carry(code, carry_units(code), math.sqrt(carry_units(code)) * drawn_unit_sigma)
               for code in major_carries(bits)]
    return Bound(bits=bits, margin=margin, dnl_lsb=dnl, k=k, coefficient_pct_um=coefficient,
                 density_ff_um2=density, dw_um=dw, side_min_um=side_min,
                 grid_um=grid if grid is not None else 0.0,
                 sigma_target_lsb=sigma_target, unit_sigma_pct=unit_sigma, pair_sigma_pct=pair_sigma,
                 area_eff_um2=area, side_asked_um=side_asked, side_drawn_um=side_drawn, clamped=clamped,
                 cu_ff=cu, core=core_shape(bits),
                 sigma_drawn_lsb=math.sqrt(2 ** bits - 1) * drawn_unit_sigma, carries=carries)
