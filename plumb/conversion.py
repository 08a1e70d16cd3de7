# Front-end conversion post and plot

import os
import sys

import numpy as np

from .comparator_posts import HIGH_SHARE, LOW_SHARE, bisected_trip, numbers, only, read_rows, supply
from .posts import PostError, serve
from .sar import SarError, convert

BITS = 10
INPUTS = 16
FOLDER = "build/conversion"
KNOWN = ("vdd", "vcm", "weight", "end", "step", "input")


def read_weights(rows, path):
    """Bit weights in volts, indexed by bit, from the 'weight BIT VOLTS' rows."""
    found = {}
    for row in rows:
        if row[0] != "weight":
            continue
        bit, volts = numbers(row, 2, path)
        if bit != int(bit) or not 0 <= bit < BITS or int(bit) in found:
            raise PostError(f"{path}: {' '.join(row)!r} names no new bit 0 to {BITS - 1}")
        if volts <= 0:
            raise PostError(f"{path}: D{int(bit)} moves the top plate by {volts * 1e3:.4g} mV, not against it")
        found[int(bit)] = volts
    if len(found) != BITS:
        raise PostError(f"{path} gives {len(found)} bit weights, {BITS} expected")
    return np.array([found[bit] for bit in range(BITS)])


def level(volts, vdd, where):
    if volts > HIGH_SHARE * vdd:
        return 1
    if volts < LOW_SHARE * vdd:
        return 0
    raise PostError(f"{where}: {volts:.4g} V is neither high nor low at {vdd:g} V")


def read_inputs(rows, vdd, path):
    """Input voltage and converted code of every 'input' row, in the order of the list."""
    inputs = [row for row in rows if row[0] == "input"]
    if len(inputs) != INPUTS:
        raise PostError(f"{path} gives {len(inputs)} converted inputs, {INPUTS} expected")
    converted = []
    for position, row in enumerate(inputs):
        values = numbers(row, BITS + 3, path)
        if values[0] != position:
            raise PostError(f"{path}: input {values[0]:g} where input {position} comes next")
        where = f"{path} input {position}"
        if not level(values[-1], vdd, f"{where}, the register's finish flag"):
            raise PostError(f"{where}: the register had not finished ten bit cycles at the read")
        bits = [level(volts, vdd, f"{where}, D{BITS - 1 - index}") for index, volts in enumerate(values[2:-1])]
        converted.append((values[1], int("".join(str(bit) for bit in bits), 2)))
    return converted


def expected_codes(weights, trip_v, inputs_v):
    """Codes of Plumb's SAR loop for inputs sampled against the top plate's trip point.

    The input is sampled with the mid-scale code, and a bit is kept where the top plate stays at or
    below the trip point with it set, so the loop converts the trip point plus the MSB's weight
    less the input.
    """
    try:
        return convert(weights, trip_v + weights[-1] - np.asarray(inputs_v, dtype=float))
    except SarError as error:
        raise PostError(str(error)) from None


def conversion(folder):
    path = os.path.join(folder, "conversion.txt")
    rows = read_rows(path, "conversion")
    unknown = [row for row in rows if row[0] not in KNOWN]
    if unknown:
        raise PostError(f"{path}: unread line {' '.join(unknown[0])!r}")
    vdd = supply(rows, path)
    vcm = only(rows, "vcm", 1, path)[0]
    if abs(vcm - vdd / 2) > 1e-6 * vdd:
        raise PostError(f"{path}: VCM of {vcm:g} V is not half of VREF {vdd:g} V")
    lsb = vdd / 2 ** BITS

    # replay the bisection, then convert the list on the weights of the same run
    weights = read_weights(rows, path)
    offset = bisected_trip(rows, vdd, path)
    converted = read_inputs(rows, vdd, path)
    inputs = [volts for volts, _ in converted]
    expected = expected_codes(weights, vcm + offset * lsb, inputs)
    errors = [abs(code - int(want)) for (_, code), want in zip(converted, expected)]

    # keep each input's codes and the conversion's trace for plumb conversion
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise PostError("SIGNOFF_CORNER must be set to file the codes")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not temperature:
        raise PostError("SIGNOFF_TEMP must be set to file the codes")
    name = run_name(corner, temperature)
    os.makedirs(FOLDER, exist_ok=True)
    with open(os.path.join(FOLDER, f"{name}.csv"), "w") as handle:
        handle.write(f"# sar_frontend codes at {name}, written by python3 -m plumb.conversion\n")
        handle.write("input,vin_v,expected,converted\n")
        for index, ((volts, code), want) in enumerate(zip(converted, expected)):
            handle.write(f"{index},{volts:.9f},{int(want)},{code}\n")
    trace = os.path.join(folder, "trace.txt")
    if os.path.isfile(trace):
        with open(trace) as source, open(os.path.join(FOLDER, f"{name}-trace.txt"), "w") as target:
            target.write(source.read())
    return {"offset_lsb": offset, "code_error": max(errors), "span_lsb": weights.sum() / lsb}


def run_name(corner, temperature):
    """File name of a corner's codes and trace, such as tt_27C."""
    try:
        return f"{corner}_{float(temperature):g}C"
    except ValueError:
        raise PostError(f"a temperature of {temperature!r} is not a number") from None


def read_trace(path):
    """Time, top plate and code of a conversion's trace."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise PostError(f"cannot read the trace {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != BITS + 2 or len(table) < 2:
        raise PostError(f"{path} holds no table of time, top plate and {BITS} bits")
    return table[:, 0], table[:, 1], table[:, 2:]


def plot(trace, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, top, levels = read_trace(trace)
    high = levels.max()
    codes = ((levels > high / 2) * (2 ** np.arange(BITS - 1, -1, -1))).sum(axis=1)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5), dpi=100)
    upper.plot(times * 1e9, top, linewidth=0.8)
    upper.set_ylabel("TOP (V)")
    upper.set_title(title)
    lower.step(times * 1e9, codes, where="post", linewidth=0.8)
    lower.set_ylabel("code on D9 to D0")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["conversion"]:
        print("usage: python3 -m plumb.conversion conversion", file=sys.stderr)
        return 2
    return serve("plumb.conversion", "conversion", conversion)


if __name__ == "__main__":
    sys.exit(main())
