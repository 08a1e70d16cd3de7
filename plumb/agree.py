# Bound against Monte Carlo

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .posts import PostError, read_values
from .records import need, read_sizing
from .sar import SarError, read_weights

BAND = 1.5
CONFIDENCE = 0.90
IGNORED_SHOWN = 4

SAMPLE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)-seed(?P<seed>[0-9]+)\.csv")
OTHER = re.compile(r"(?P<corner>[A-Za-z0-9_]+)-seed[^.]*\.csv")
TITLE = re.compile(r"#.*\bat corner (?P<corner>[^\s,]+), seed (?P<seed>[^\s,]+)")


class AgreeError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    """One predicted sigma against the sample sigma of the run, both in LSB."""
    figure: str
    code: int
    units: float
    predicted: float
    measured: float
    low: float
    high: float

    @property
    def label(self):
        return f"{self.figure} at {self.code}"

    @property
    def ratio(self):
        return self.measured / self.predicted

    @property
    def within(self):
        return 1 / BAND <= self.ratio <= BAND

    @property
    def departure(self):
        return abs(math.log(self.ratio)) if self.ratio > 0 else math.inf


def inl_units(bits):
    """Variance of the mid-scale INL of the endpoint fit, in unit variances."""
    half = 2 ** (bits - 1)
    return half * (half - 1) / (2 ** bits - 1)


def level(weights, code):
    """DAC level of one code for every sample, weights in rows of bit 0 first."""
    chosen = [bit for bit in range(weights.shape[1]) if code >> bit & 1]
    return weights[:, chosen].sum(axis=1)


def extracted_unit_ff(path, bits):
    """Mean extracted unit of the array: every bit's capacitance to TOP over 2^N - 1."""
    names = [f"c_b{bit}_ff" for bit in range(bits)]
    try:
        values = read_values(path, names)
    except PostError as error:
        raise AgreeError(f"{error}; the arraycap post of the signoff run leaves this log") from None
    total = sum(values[name][0] for name in names)
    if any(values[name][0] <= 0 for name in names):
        raise AgreeError(f"{path} gives a bit capacitance that is not above zero")
    return total / (2 ** bits - 1)


def carries(record, path):
    """Code, units and predicted sigma in LSB of each [[carry]] row of the record."""
    rows = record.get("carry")
    if not isinstance(rows, list) or not rows:
        raise AgreeError(f"{path} has no [[carry]] table")
    found = []
    for number, row in enumerate(rows, start=1):
        where = f"{path} carry {number}"
        code = need(row, "code", int, where)
        units = need(row, "units", int, where)
        sigma = need(row, "sigma_lsb", float, where)
        if not 0 < code < 2 ** record["inputs"]["bits"] or units <= 0 or sigma <= 0:
            raise AgreeError(f"{where}: code {code}, units {units} and sigma {sigma} are not a carry")
        found.append((code, units, sigma))
    codes = [code for code, _, _ in found]
    if len(set(codes)) != len(codes):
        raise AgreeError(f"{path} gives a carry code twice")
    return found


def read_run(folder, corner, samples, bits, codes):
    """Bit weights and carry steps in volts of the run's samples at one corner, and the files passed over."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AgreeError(f"there is no folder {folder}; the weights bench of the signoff run writes it")

    # take the seeded files of the corner by name
    chosen, ignored = {}, []
    for path in sorted(folder.iterdir()):
        match = SAMPLE.fullmatch(path.name)
        if match and match["corner"] == corner and path.is_file():
            seed = int(match["seed"])
            if seed in chosen:
                raise AgreeError(f"{folder} holds seed {seed} at {corner} twice: "
                                 f"{chosen[seed].name} and {path.name}")
            chosen[seed] = path
        else:
            ignored.append(path.name)
    if len(chosen) != samples:
        raise AgreeError(f"{folder} holds {len(chosen)} weight files named {corner}-seed<N>.csv, "
                         f"{samples} expected, one for each seed")

    # read each sample and hold its title to its name
    weights, steps = [], []
    for seed in sorted(chosen):
        path = chosen[seed]
        title = next((line for line in read_text(path).splitlines() if line.strip()), "")
        match = TITLE.match(title.strip())
        if not match:
            raise AgreeError(f"{path} does not name its corner and seed in its first line")
        if match["corner"] != corner or match["seed"] != str(seed):
            raise AgreeError(f"{path} was written at corner {match['corner']}, seed {match['seed']}, "
                             f"against its name")
        try:
            bit_v, extras = read_weights(path)
        except SarError as error:
            raise AgreeError(str(error)) from None
        if bit_v.size != bits:
            raise AgreeError(f"{path} has {bit_v.size} bit weights, the record {bits}")
        missing = [f"carry_{code}" for code in codes if f"carry_{code}" not in extras]
        if missing:
            raise AgreeError(f"{path} has no {', '.join(missing)}")
        weights.append(bit_v)
        steps.append([extras[f"carry_{code}"] for code in codes])
    return np.array(weights), np.array(steps), ignored


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AgreeError(f"cannot read {path}: {error.strerror}") from None


def ignored_text(names, corner):
    """One line on the files passed over, other corners counted and the rest named."""
    if not names:
        return ""
    corners, named = {}, []
    for name in names:
        match = OTHER.fullmatch(name)
        if match and match["corner"] != corner:
            corners[match["corner"]] = corners.get(match["corner"], 0) + 1
        else:
            named.append(name)
    parts = [f"{count} at {other}" for other, count in sorted(corners.items())]
    parts += named[:IGNORED_SHOWN]
    if len(named) > IGNORED_SHOWN:
        parts.append(f"{len(named) - IGNORED_SHOWN} more")
    return f"ignored {len(names)} files: {', '.join(parts)}\n"


def measure(weights, steps, codes):
    """Sample sigma in LSB of the DNL of each carry and of the mid-scale INL."""
    bits = weights.shape[1]
    top = 2 ** bits - 1
    middle = 2 ** (bits - 1)
    lsb = weights.sum(axis=1) / top
    dnl = steps / lsb[:, None] - 1
    inl = (level(weights, middle) - middle / top * level(weights, top)) / lsb
    return dnl.std(axis=0, ddof=1), float(inl.std(ddof=1))


def interval(sigma, samples):
    """Confidence interval of the true sigma from a sample sigma of normal values."""
    from scipy.stats import chi2

    tail = (1 - CONFIDENCE) / 2
    freedom = samples - 1
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


def compare(record, path, unit_ff, weights, steps):
    """Every carry and the mid-scale INL, the prediction scaled by the share of the kit unit."""
    bits = record["inputs"]["bits"]
    share = record["unit"]["cu_ff"] / unit_ff
    unit_sigma = record["unit"]["unit_sigma_pct"] / 100
    rows = carries(record, path)
    codes = [code for code, _, _ in rows]
    dnl, inl = measure(weights, steps, codes)
    samples = weights.shape[0]

    lines = []
    for (code, units, sigma), measured in zip(rows, dnl):
        lines.append(Line("DNL", code, units, sigma * share, float(measured), *interval(measured, samples)))
    units = inl_units(bits)
    lines.append(Line("INL", 2 ** (bits - 1), units, math.sqrt(units) * unit_sigma * share, inl,
                      *interval(inl, samples)))
    return lines, share


def report(lines, share, unit_ff, cu_ff, samples, corner):
    percent = round(CONFIDENCE * 100)
    text = [f"{samples} samples at {corner}; kit unit {cu_ff:.4f} fF of {unit_ff:.4f} fF extracted, "
            f"so the predictions are scaled by the share {share:.4f}",
            f"{'line':<5} {'code':>5} {'units':>7} {'predicted':>10} {'measured':>10} {'ratio':>7} "
            f"{f'{percent}% low':>9} {f'{percent}% high':>9}"]
    for line in lines:
        units = f"{line.units:.0f}" if float(line.units).is_integer() else f"{line.units:.2f}"
        text.append(f"{line.figure:<5} {line.code:>5} {units:>7} {line.predicted:>10.5f} {line.measured:>10.5f} "
                    f"{line.ratio:>7.3f} {line.low:>9.5f} {line.high:>9.5f}")
    outside = [line for line in lines if not line.within]
    band = f"{1 / BAND:.3f} to {BAND:g}"
    if outside:
        worst = max(outside, key=lambda line: line.departure)
        named = ", ".join(f"{line.label} ({line.ratio:.3f})" for line in outside)
        text.append(f"{len(outside)} of {len(lines)} ratios lie outside {band}: {named}; "
                    f"the worst is {worst.label}")
    else:
        text.append(f"every ratio lies within {band}")
    return "".join(line + "\n" for line in text)


def plot(lines, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter

    figure, axes = plt.subplots(figsize=(5.5, 5), dpi=100)
    for name, marker in (("DNL", "o"), ("INL", "s")):
        chosen = [line for line in lines if line.figure == name]
        predicted = np.array([line.predicted for line in chosen])
        measured = np.array([line.measured for line in chosen])
        bars = np.array([[line.measured - line.low for line in chosen], [line.high - line.measured for line in chosen]])
        label = "major-carry DNL" if name == "DNL" else "mid-scale INL"
        axes.errorbar(predicted, measured, yerr=bars, fmt=marker, markersize=4, capsize=2, linewidth=0.8, label=label)

    # draw the agreement line and the band
    values = [value for line in lines for value in (line.predicted, line.low, line.high) if value > 0]
    span = np.array([min(values) / BAND / 1.2, max(values) * BAND * 1.2])
    axes.plot(span, span, color="gray", linewidth=0.8, label="measured = predicted")
    for factor, label in ((1 / BAND, f"ratio {1 / BAND:.3f} and {BAND:g}"), (BAND, None)):
        axes.plot(span, span * factor, color="gray", linewidth=0.8, linestyle="--", label=label)

    # label the log axes in plain numbers at 1, 2 and 5 of each decade
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlim(*span)
    axes.set_ylim(*span)
    axes.set_xlabel("predicted sigma  (LSB)")
    axes.set_ylabel(f"measured sigma, {round(CONFIDENCE * 100)}% interval  (LSB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def agree(weights_folder, record_path, arraycap, corner, samples, picture):
    """Print the table and write the plot; True when every ratio lies in the band."""
    record = read_sizing(record_path)
    if samples < 2:
        raise AgreeError(f"a sample sigma takes two samples or more, not {samples}")
    for key in ("unit_sigma_pct", "cu_ff"):
        if need(record["unit"], key, float, f"{record_path} [unit]") <= 0:
            raise AgreeError(f"{record_path} [unit]: {key} must be above zero")
    bits = record["inputs"]["bits"]
    codes = [code for code, _, _ in carries(record, record_path)]

    unit_ff = extracted_unit_ff(arraycap, bits)
    weights, steps, ignored = read_run(weights_folder, corner, samples, bits, codes)
    print(ignored_text(ignored, corner), end="")
    lines, share = compare(record, record_path, unit_ff, weights, steps)
    print(report(lines, share, unit_ff, record["unit"]["cu_ff"], samples, corner), end="")

    plot(lines, picture, f"cdac10 at {corner}, {samples} samples, share {share:.3f}")
    print(f"plumb: wrote {picture}")
    return all(line.within for line in lines)
