# Behavioural SAR loop

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

POINTS_PER_LSB = 64
TOLERANCE_LSB = 0.001
MAX_BITS = 16
MISSING_SHOWN = 20

HEADER = ["name", "volts"]
NAME = re.compile(r"[A-Za-z0-9_]+")
BIT = re.compile(r"d(0|[1-9][0-9]*)")
EXTREMES = ("dnl_min", "dnl_max", "inl_min", "inl_max")


class SarError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    """DNL and INL in LSB of the endpoint fit.

    The arrays are indexed by code and hold NaN where a code has no figure (code 0 for both,
    the top code for DNL). Ties in an extreme go to the lowest code.
    """
    dnl_min: float
    dnl_min_code: int
    dnl_max: float
    dnl_max_code: int
    inl_min: float
    inl_min_code: int
    inl_max: float
    inl_max_code: int
    dnl: np.ndarray
    inl: np.ndarray
    transitions: np.ndarray
    missing: tuple


def checked(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or not 2 <= weights.size <= MAX_BITS:
        raise SarError(f"the SAR model takes 2 to {MAX_BITS} bit weights, not {weights.size}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise SarError(f"every bit weight must be a finite number above zero: {weights.tolist()}")
    return weights


def levels(weights):
    """DAC level of every code, code 0 first."""
    weights = checked(weights)
    codes = np.arange(2 ** weights.size)
    return ((codes[:, None] >> np.arange(weights.size)) & 1) @ weights


def convert(weights, inputs):
    """SAR output code of each input."""
    weights = checked(weights)
    inputs = np.asarray(inputs, dtype=float)
    codes = np.zeros(inputs.shape, dtype=np.int64)
    held = np.zeros(inputs.shape)

    # try each bit from the MSB down and keep it where the input reaches the trial level
    for bit in range(weights.size - 1, -1, -1):
        trial = held + weights[bit]
        keep = inputs >= trial
        codes[keep] |= 1 << bit
        held = np.where(keep, trial, held)
    return codes


def transitions(weights):
    """Input at which the SAR output first reaches each code 1 to 2^N - 1."""
    weights = checked(weights)
    top = 2 ** weights.size - 1
    lsb = weights.sum() / top

    # sweep a ramp from one LSB below zero to one LSB above full scale
    step = lsb / POINTS_PER_LSB
    count = math.ceil((weights.sum() + 2 * lsb) / step) + 1
    ramp = -lsb + step * np.arange(count)
    ramp_codes = convert(weights, ramp)

    # The output never falls as the input rises, for any positive weights, so the ramp codes are
    # sorted and a search finds the first crossing of each code.
    targets = np.arange(1, top + 1)
    above = np.searchsorted(ramp_codes, targets)
    low, high = ramp[above - 1], ramp[above]

    # bisect every bracket at once
    while np.max(high - low) >= TOLERANCE_LSB * lsb:
        middle = (low + high) / 2
        reached = convert(weights, middle) >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return (low + high) / 2


def linearity(transitions):
    """DNL and INL from the transitions T_1 to T_(2^N - 1), with the endpoint fit."""
    transitions = np.asarray(transitions, dtype=float)
    top = transitions.size
    if transitions.ndim != 1 or top < 3 or top & (top + 1):
        raise SarError(f"{top} transitions are not 2^N - 1 for N of two or more")
    if not np.all(np.isfinite(transitions)):
        raise SarError("a transition is not a finite number")
    lsb = (transitions[-1] - transitions[0]) / (top - 1)
    if not lsb > 0:
        raise SarError(f"the first and last transitions {transitions[0]:g} and {transitions[-1]:g} give no LSB")

    # place each figure at its own code
    steps = np.diff(transitions)
    dnl = np.full(top + 1, np.nan)
    inl = np.full(top + 1, np.nan)
    dnl[1:top] = steps / lsb - 1
    inl[1:] = (transitions - transitions[0]) / lsb - np.arange(top)

    # find the extremes and the codes no input reaches
    extremes = {}
    for name, values in (("dnl", dnl), ("inl", inl)):
        low, high = int(np.nanargmin(values)), int(np.nanargmax(values))
        extremes.update({f"{name}_min": float(values[low]), f"{name}_min_code": low,
                         f"{name}_max": float(values[high]), f"{name}_max_code": high})
    missing = tuple(int(code) for code in np.flatnonzero(steps <= 0) + 1)
    return Linearity(dnl=dnl, inl=inl, transitions=transitions, missing=missing, **extremes)


def sar_linearity(weights):
    return linearity(transitions(weights))


def level_linearity(weights):
    """DNL and INL straight from the DAC levels, which holds for a monotonic DAC only."""
    return linearity(levels(weights)[1:])


def read_weights(path):
    """Bit weights d0 to dN-1 and the other named values of a weights CSV."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SarError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise SarError(f"{path} is empty")

    # skip comments and blank lines, then take the header
    rows = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or [field.strip() for field in rows[0][1].split(",")] != HEADER:
        raise SarError(f"{path} has no header line {','.join(HEADER)}")

    # read the named values
    values = {}
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2:
            raise SarError(f"{path} line {number} is not two fields: {line.strip()!r}")
        name, raw = fields
        if not NAME.fullmatch(name):
            raise SarError(f"{path} line {number}: {name!r} is not a name of letters, digits and underscores")
        try:
            value = float(raw)
        except ValueError:
            raise SarError(f"{path} line {number}: {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SarError(f"{path} line {number}: {name} is {raw}")
        if name in values:
            raise SarError(f"{path} gives {name} twice")
        values[name] = value

    # split the bit weights from the rest
    bits = sorted(int(match[1]) for name in values if (match := BIT.fullmatch(name)))
    if bits != list(range(len(bits))):
        gap = min(set(range(bits[-1])) - set(bits))
        raise SarError(f"{path} has bit weights up to d{bits[-1]} but no d{gap}")
    if len(bits) < 2:
        raise SarError(f"{path} has {len(bits)} bit weights, at least d0 and d1 are needed")
    for bit in bits:
        if values[f"d{bit}"] <= 0:
            raise SarError(f"{path}: d{bit} is {values[f'd{bit}']:g} V, not above zero")
    weights = np.array([values[f"d{bit}"] for bit in bits])
    extras = {name: value for name, value in values.items() if not BIT.fullmatch(name)}
    return weights, extras


def report(result):
    lines = [f"{name} = {getattr(result, name):.4f} at code {getattr(result, name + '_code')}" for name in EXTREMES]
    if result.missing:
        shown = ", ".join(str(code) for code in result.missing[:MISSING_SHOWN])
        more = len(result.missing) - MISSING_SHOWN
        lines.append(f"missing codes: {shown}" + (f" and {more} more" if more > 0 else ""))
    return "".join(line + "\n" for line in lines)


def plot(result, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(result.dnl.size)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for axes, values, name in ((upper, result.dnl, "DNL"), (lower, result.inl, "INL")):
        axes.plot(codes, values, linewidth=0.6)
        axes.axhline(0, color="gray", linewidth=0.5)
        low, high = getattr(result, f"{name.lower()}_min"), getattr(result, f"{name.lower()}_max")
        axes.set_ylabel(f"{name}  (LSB)")
        axes.set_title(f"{name} from {low:.4f} to {high:.4f} LSB", fontsize=9)
        axes.grid(True, alpha=0.3)
    lower.set_xlabel("code")
    lower.set_xlim(0, codes[-1])
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
