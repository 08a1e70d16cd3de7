# Comparator bench posts

import math
import os
import sys
from dataclasses import dataclass

from .posts import PostError, read_text, serve
from .scurve import FitError, fit_normal

# bisection steps of the offset and decision benches
UNITS_PER_LSB = 128
SPAN_UNITS = 4096
STEPS = 13

# an output counts as decided above 0.8 VDD with its complement below 0.2 VDD
HIGH_SHARE = 0.8
LOW_SHARE = 0.2

# Thermal noise factor of nfet_01v8_lvt at the pair's bias (L 0.35 um, gm/I near 20 /V), from a
# one-device .noise at tt. The kit's model gives 1.5 times 2qI there, so the long-channel 2/3
# would put the hand figure 2.2 times low.
GAMMA = 1.46
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SENSE_OHMS = 1e3
WHITE_SHARE = 0.1
NOISE_STEPS_PER_INTEGRATION = 20
NOISE_INPUTS = 9
NOISE_DECISIONS = 100
CLOCK_EDGE = 220.05e-9
WINDOW_MARGIN = 3e-9

DECISION_PRES = (-4, 4)
LIST_CYCLES = 8
STARTS = 11


def read_rows(path, first):
    """The rows of a bench's log after its title line, split into words, with the closing 'done' checked."""
    return split_rows(read_text(path), path, first)


def split_rows(text, path, first):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != [first]:
        raise PostError(f"{path} does not begin with the line {first!r}")
    if lines[-1] != ["done"]:
        raise PostError(f"{path} does not end with 'done', so the bench stopped early")
    return lines[1:-1]


def number(word, path, row):
    try:
        value = float(word)
    except ValueError:
        raise PostError(f"{path}: {word!r} in {' '.join(row)!r} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{path}: {' '.join(row)!r} holds {word}")
    return value


def numbers(row, count, path):
    if len(row) != count + 1:
        raise PostError(f"{path}: {' '.join(row)!r} has {len(row) - 1} values, {count} expected")
    return [number(word, path, row) for word in row[1:]]


def supply(rows, path):
    found = [row for row in rows if row[0] == "vdd"]
    if len(found) != 1:
        raise PostError(f"{path} gives the supply {len(found)} times, once expected")
    vdd = numbers(found[0], 1, path)[0]
    if not 0.5 < vdd < 2.0:
        raise PostError(f"{path}: a supply of {vdd} V is not the comparator's")
    return vdd


def decided(outp, outn, vdd, where):
    """True for OUTP high, False for OUTN high; an output between the levels fails."""
    if outp > HIGH_SHARE * vdd and outn < LOW_SHARE * vdd:
        return True
    if outn > HIGH_SHARE * vdd and outp < LOW_SHARE * vdd:
        return False
    raise PostError(f"{where}: OUTP {outp:.4g} V and OUTN {outn:.4g} V are not a decision at {vdd:g} V")


def trip_point(ends, steps, vdd, where):
    """Trip point in LSB of a bisection, replayed from its log rows of (units, outp, outn)."""
    if len(ends) != 2 or [units for units, _, _ in ends] != [-SPAN_UNITS, SPAN_UNITS]:
        raise PostError(f"{where}: the span was not decided at both ends")
    low_high = decided(*ends[0][1:], vdd, f"{where} at {-SPAN_UNITS / UNITS_PER_LSB:g} LSB")
    high_high = decided(*ends[1][1:], vdd, f"{where} at {SPAN_UNITS / UNITS_PER_LSB:g} LSB")
    if low_high or not high_high:
        state = "high" if low_high else "low"
        other = "high" if high_high else "low"
        raise PostError(f"{where}: the output is {state} at -32 LSB and {other} at +32 LSB, so it never "
                        "changes the right way across the span")
    if len(steps) != STEPS:
        raise PostError(f"{where}: {len(steps)} bisection steps, {STEPS} expected")
    low, high = -SPAN_UNITS, SPAN_UNITS
    for units, outp, outn in steps:
        middle = math.floor((low + high) / 2)
        if units != middle:
            raise PostError(f"{where}: a step at {units:g} units where the bracket {low} to {high} gives {middle}")
        if decided(outp, outn, vdd, f"{where} at {units / UNITS_PER_LSB:g} LSB"):
            high = middle
        else:
            low = middle
    if high - low != 1:
        raise PostError(f"{where}: the bracket ends {high - low} units wide, not one")
    return (low + high) / 2 / UNITS_PER_LSB


def offset(folder):
    path = os.path.join(folder, "offset.txt")
    rows = read_rows(path, "offset")
    vdd = supply(rows, path)
    unknown = [row for row in rows if row[0] not in ("vdd", "end", "step")]
    if unknown:
        raise PostError(f"{path}: unread line {' '.join(unknown[0])!r}")
    return {"offset_lsb": bisected_trip(rows, vdd, path)}


def bisected_trip(rows, vdd, path):
    """Trip point in LSB of a bench's 'end' and 'step' rows of (units, outp, outn)."""
    ends = [tuple(numbers(row, 3, path)) for row in rows if row[0] == "end"]
    steps = [tuple(numbers(row, 3, path)) for row in rows if row[0] == "step"]
    return trip_point(ends, steps, vdd, path)


def decision(folder):
    path = os.path.join(folder, "decision.txt")
    rows = read_rows(path, "decision")
    vdd = supply(rows, path)
    unknown = [row for row in rows if row[0] not in ("vdd", "end", "step", "time", "list")]
    if unknown:
        raise PostError(f"{path}: unread line {' '.join(unknown[0])!r}")
    figures = {}
    times, energies = [], []

    # trip point and timed decision after each sign of the first cycle
    for pre in DECISION_PRES:
        side = "up" if pre < 0 else "down"
        mine = [row for row in rows if row[0] in ("end", "step", "time") and number(row[1], path, row) == pre]
        ends = [tuple(numbers(row, 4, path)[1:]) for row in mine if row[0] == "end"]
        steps = [tuple(numbers(row, 4, path)[1:]) for row in mine if row[0] == "step"]
        timed = [numbers(row, 6, path) for row in mine if row[0] == "time"]
        where = f"{path} after {pre:+d} LSB"
        trip = trip_point(ends, steps, vdd, where)
        if len(timed) != 1:
            raise PostError(f"{where}: {len(timed)} timed decisions, one expected")
        _, units, seconds, charge, outp, outn = timed[0]
        edge = trip + (0.5 if pre < 0 else -0.5) / UNITS_PER_LSB
        if abs(units / UNITS_PER_LSB - edge) > 1e-9:
            raise PostError(f"{where}: the timed input {units / UNITS_PER_LSB:g} LSB is not the end of the "
                            f"bracket beyond the trip point {trip:g} LSB")
        if decided(outp, outn, vdd, f"{where}, timed") != (pre < 0):
            raise PostError(f"{where}: the decision at the end of the bracket went the other way from "
                            "the bisection's own run")
        if not 0 < seconds < 40e-9:
            raise PostError(f"{where}: a decision time of {seconds:g} s is not within the 40 ns of CLK high")
        if charge >= 0:
            raise PostError(f"{where}: the supply delivered {-charge:g} C, so its current is read with the wrong sense")
        figures[f"trip_{side}_lsb"] = trip
        figures[f"decide_{side}_ns"] = seconds * 1e9
        times.append(seconds * 1e9)
        energies.append(-charge * vdd * 1e15)
    figures["hysteresis_lsb"] = figures["trip_down_lsb"] - figures["trip_up_lsb"]
    figures["decide_ns"] = max(times)
    figures["energy_fj"] = max(energies)

    # wrong decisions of the fixed list
    listed = [numbers(row, 4, path) for row in rows if row[0] == "list"]
    if [int(row[0]) for row in listed] != list(range(LIST_CYCLES)):
        raise PostError(f"{path}: the list holds cycles {[row[0] for row in listed]}, not 0 to {LIST_CYCLES - 1}")
    wrong = 0
    for cycle, volts, outp, outn in listed:
        if volts == 0:
            raise PostError(f"{path}: list cycle {cycle:g} has no input")
        try:
            high = decided(outp, outn, vdd, f"{path} list cycle {cycle:g}")
        except PostError as error:
            print(f"plumb.comparator_posts decision: {error}", file=sys.stderr)
            wrong += 1
            continue
        if high != (volts > 0):
            print(f"plumb.comparator_posts decision: cycle {cycle:g} at {volts * 1e3:+.4g} mV went the wrong way",
                  file=sys.stderr)
            wrong += 1
    figures["wrong"] = wrong
    return figures


def kickback(folder):
    path = os.path.join(folder, "kickback.txt")
    rows = read_rows(path, "kickback")
    supply(rows, path)
    unknown = [row for row in rows if row[0] not in ("vdd", "start")]
    if unknown:
        raise PostError(f"{path}: unread line {' '.join(unknown[0])!r}")
    starts = [numbers(row, 4, path) for row in rows if row[0] == "start"]
    if [int(row[0]) for row in starts] != list(range(STARTS)):
        raise PostError(f"{path}: the top plate was read at starts {[row[0] for row in starts]}, "
                        f"not 0 to {STARTS - 1}")
    levels = [row[1] for row in starts]
    changes = [later - earlier for earlier, later in zip(levels, levels[1:])]
    worst = max(range(len(changes)), key=lambda index: abs(changes[index]))
    print(f"plumb.comparator_posts kickback: the largest change is {changes[worst]:+.3g} LSB, over decision "
          f"{worst + 1}", file=sys.stderr)
    return {"residual_lsb": abs(changes[worst]), "drift_lsb": levels[-1] - levels[0]}


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise PostError("SIGNOFF_TEMP is not set, so the hand figure has no temperature")
    try:
        return float(text) + 273.15
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP {text!r} is not a number") from None


def only(rows, name, count, path):
    found = [row for row in rows if row[0] == name]
    if len(found) != 1:
        raise PostError(f"{path} gives {name} {len(found)} times, once expected")
    return numbers(found[0], count, path)


def close(value, expected, share=1e-3):
    return abs(value - expected) <= share * abs(expected)


@dataclass(frozen=True)
class Integration:
    t_int: float
    density: float
    gm: float
    hand_ratio: float
    amplitude: float
    step: float

    @property
    def s_in(self):
        return self.density ** 2

    @property
    def sigma(self):
        return math.sqrt(self.s_in / (2 * self.t_int))


def integration(rows, path, vdd, kelvin):
    """t_int, the input density and the sized source of the first part of the noise bench."""
    vth, t_int, v_mid = only(rows, "integration", 3, path)
    if not 0 < t_int < 40e-9:
        raise PostError(f"{path}: an integration time of {t_int:g} s is not within the 40 ns of CLK high")
    if not 0 < vth < vdd or not close(v_mid, vdd - vth / 2):
        raise PostError(f"{path}: the drains are held at {v_mid:g} V, not halfway through a fall of the "
                        f"latch nfet's threshold {vth:g} V from VDD")
    pair_p, pair_n, latch_p, latch_n = only(rows, "held", 4, path)
    if pair_p >= 0 or pair_n >= 0:
        raise PostError(f"{path}: the drain sources carry {pair_p:g} A and {pair_n:g} A, so the pair's "
                        "current is read with the wrong sense")

    # white density at 100 MHz, and the pair's gm from the same analysis
    densities = {}
    for row in (row for row in rows if row[0] == "density"):
        frequency, referred, output = numbers(row, 3, path)
        if referred <= 0 or output <= 0:
            raise PostError(f"{path}: a density of {referred:g} at {frequency:g} Hz is not positive")
        densities[frequency] = (referred, output)
    if sorted(densities) != [1e7, 1e8, 1e9]:
        raise PostError(f"{path}: densities at {sorted(densities)} Hz, not at 10, 100 and 1,000 MHz")
    referred, output = densities[1e8]
    if abs(densities[1e7][0] / referred - 1) > WHITE_SHARE:
        raise PostError(f"{path}: the input density moves from {densities[1e7][0]:.3g} to {referred:.3g} "
                        "V/sqrt(Hz) between 10 and 100 MHz, so it is not white")
    s_in = referred ** 2
    gm = output / referred / SENSE_OHMS

    # hand figure: both pair devices, and the latch nfets' shot noise in weak inversion
    loads = 2 * CHARGE * (abs(latch_p) + abs(latch_n))
    hand = (2 * 4 * BOLTZMANN * kelvin * GAMMA * gm + loads) / gm ** 2

    # the sized source
    amplitude, step = only(rows, "source", 2, path)
    if not close(step, t_int / NOISE_STEPS_PER_INTEGRATION) or not close(amplitude, math.sqrt(s_in / (2 * step))):
        raise PostError(f"{path}: the source of {amplitude:g} V in steps of {step:g} s is not the one that "
                        f"S_in {s_in:.4g} V2/Hz and t_int {t_int:g} s give")
    return Integration(t_int, referred, gm, s_in / hand, amplitude, step)


def noise(folder, kelvin=None):
    path = os.path.join(folder, "noise.txt")
    rows = read_rows(path, "noise")
    vdd = supply(rows, path)
    known = ("vdd", "integration", "held", "density", "source", "end", "step", "timed", "window", "spacing",
             "decision")
    unknown = [row for row in rows if row[0] not in known]
    if unknown:
        raise PostError(f"{path}: unread line {' '.join(unknown[0])!r}")
    point = integration(rows, path, vdd, temperature() if kelvin is None else kelvin)
    lsb = vdd / 1024

    # trip point of the bisection and the window of the S-curve
    trip = bisected_trip(rows, vdd, path)
    timed = [numbers(row, 2, path)[1] for row in rows if row[0] == "timed"]
    if len(timed) != STEPS or min(timed) <= 0:
        raise PostError(f"{path}: {len(timed)} timed bisection steps, {STEPS} with positive times expected")
    slowest, stop, read = only(rows, "window", 3, path)
    if not close(slowest, max(timed)) or not close(stop, CLOCK_EDGE + 2 * slowest + WINDOW_MARGIN):
        raise PostError(f"{path}: the S-curve stops at {stop:g} s, where the slowest split of "
                        f"{max(timed):g} s gives {CLOCK_EDGE + 2 * max(timed) + WINDOW_MARGIN:g} s")
    spacing = only(rows, "spacing", 1, path)[0]
    if spacing < 1 or spacing != int(spacing):
        raise PostError(f"{path}: a spacing of {spacing:g} units is not a whole positive count")

    # count the high decisions at each input
    counts = {}
    for row in (row for row in rows if row[0] == "decision"):
        units, outp, outn = numbers(row, 3, path)
        high = decided(outp, outn, vdd, f"{path} decision at {units / UNITS_PER_LSB:g} LSB")
        counts.setdefault(units, []).append(high)
    expected = [trip * UNITS_PER_LSB + k * spacing for k in range(-(NOISE_INPUTS // 2), NOISE_INPUTS // 2 + 1)]
    found_inputs = sorted(counts)
    if len(found_inputs) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found_inputs, expected)):
        raise PostError(f"{path}: decisions at {found_inputs} units, not at {expected}")
    short = [units for units, found in counts.items() if len(found) != NOISE_DECISIONS]
    if short:
        raise PostError(f"{path}: the input at {short[0]:g} units has {len(counts[short[0]])} decisions, "
                        f"not {NOISE_DECISIONS}")
    levels = [(units / UNITS_PER_LSB, sum(found), len(found)) for units, found in counts.items()]
    print("plumb.comparator_posts noise: high decisions " +
          ", ".join(f"{high} at {value - trip:+.3f}" for value, high, _ in sorted(levels)) + " LSB from the trip point",
          file=sys.stderr)
    try:
        fit = fit_normal(levels)
    except FitError as error:
        raise PostError(f"{path}: {error}") from None
    return {"noise_lsb": fit.sigma, "noise_error_lsb": fit.sigma_error, "sigma_hand_lsb": point.sigma / lsb,
            "fit_ratio": fit.sigma / (point.sigma / lsb), "scurve_mid_lsb": fit.mean - trip,
            "t_int_ns": point.t_int * 1e9, "density_nv": point.density * 1e9, "gm_ms": point.gm * 1e3,
            "hand_ratio": point.hand_ratio}


POSTS = {"offset": offset, "decision": decision, "kickback": kickback, "noise": noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m plumb.comparator_posts {{{','.join(sorted(POSTS))}}}", file=sys.stderr)
        return 2
    return serve("plumb.comparator_posts", argv[0], POSTS[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
