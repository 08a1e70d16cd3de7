# Normal fit of an S-curve

import math
from dataclasses import dataclass

ITERATIONS = 100
SHARE_FLOOR = 1e-12


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class NormalFit:
    mean: float
    sigma: float
    sigma_error: float


def check_counts(levels):
    """Levels of (input, high count, decisions), sorted by input, with every count within 0 to N."""
    if len(levels) < 3:
        raise FitError(f"{len(levels)} inputs, at least 3 needed")
    for value, high, total in levels:
        if not all(map(math.isfinite, (value, high, total))):
            raise FitError(f"the input {value} holds a value that is not a number")
        if total <= 0 or total != int(total) or high != int(high):
            raise FitError(f"the input {value:g} has {high:g} high of {total:g} decisions, not whole counts")
        if not 0 <= high <= total:
            raise FitError(f"the input {value:g} has {high:g} high decisions of {total:g}")
    inputs = [value for value, _, _ in levels]
    if len(set(inputs)) != len(inputs):
        raise FitError("two levels share one input")
    mixed = [value for value, high, total in levels if 0 < high < total]
    if len(mixed) < 2:
        raise FitError(f"only {len(mixed)} inputs have both decisions, so the share never changes enough "
                       "to fit a width")
    return sorted(levels)


def share(eta):
    return min(max(0.5 * math.erfc(-eta / math.sqrt(2)), SHARE_FLOOR), 1 - SHARE_FLOOR)


def likelihood(levels, a, b):
    total = 0.0
    for x, high, count in levels:
        p = share(a + b * x)
        total += high * math.log(p) + (count - high) * math.log(1 - p)
    return total


def fit_normal(levels):
    """Mean and sigma of a normal distribution fitted to the shares of high decisions.

    Maximum likelihood of P(high) = Phi((x - mean) / sigma), by Fisher scoring on Phi(a + b x) with the
    step halved until the likelihood rises."""
    levels = check_counts(levels)
    centre = sum(value for value, _, _ in levels) / len(levels)
    span = max(value for value, _, _ in levels) - min(value for value, _, _ in levels)
    levels = [(value - centre, high, total) for value, high, total in levels]
    a, b = 0.0, 2.0 / span
    best = likelihood(levels, a, b)
    for _ in range(ITERATIONS):
        score_a = score_b = info_aa = info_ab = info_bb = 0.0
        for x, high, total in levels:
            eta = a + b * x
            p = share(eta)
            density = math.exp(-eta * eta / 2) / math.sqrt(2 * math.pi)
            weight = density / (p * (1 - p))
            residual = (high - total * p) * weight
            score_a += residual
            score_b += residual * x
            fisher = total * density * weight
            info_aa += fisher
            info_ab += fisher * x
            info_bb += fisher * x * x
        determinant = info_aa * info_bb - info_ab ** 2
        if determinant <= 0:
            raise FitError("the fit's information matrix is singular")
        step_a = (info_bb * score_a - info_ab * score_b) / determinant
        step_b = (info_aa * score_b - info_ab * score_a) / determinant

        # halve the step until the likelihood rises
        for _ in range(60):
            trial = likelihood(levels, a + step_a, b + step_b)
            if trial >= best:
                break
            step_a, step_b = step_a / 2, step_b / 2
        a, b, best = a + step_a, b + step_b, max(best, trial)
        if abs(step_a) < 1e-12 and abs(step_b) < 1e-12 * max(abs(b), 1.0):
            break
    else:
        raise FitError(f"the fit did not settle in {ITERATIONS} steps")
    if b <= 0:
        raise FitError("the share of high decisions falls as the input rises")
    return NormalFit(centre - a / b, 1 / b, math.sqrt(info_aa / determinant) / b ** 2)
