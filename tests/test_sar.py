# Behavioural SAR loop

import re

import numpy as np
import pytest

from plumb import sar
from plumb.cli import main
from plumb.sar import SarError

BITS = 10
TOP = 2 ** BITS - 1
UNIT_V = 1.2 / 1024
BINARY = 2.0 ** np.arange(BITS)


def binary_with(errors):
    """Binary weights in volts, with errors in units added to the bits given."""
    weights = BINARY.copy()
    for bit, error in errors.items():
        weights[bit] += error
    return weights * UNIT_V


def weights_text(weights, extras=None):
    extras = {"vref": 1.2, "carry_64": 0.001129, "span_lsb": 989.4} if extras is None else extras
    lines = ["# cdac10 weights at corner tt, seed 3, written by tests/test_sar.py", "name,volts"]
    lines += [f"d{bit},{float(weight)!r}" for bit, weight in enumerate(weights)]
    lines += [f"{name},{float(value)!r}" for name, value in extras.items()]
    return "\n".join(lines) + "\n"


def ideal_transitions():
    return np.arange(1, TOP + 1) * UNIT_V


def largest_difference(first, second):
    return max(np.nanmax(np.abs(first.dnl - second.dnl)), np.nanmax(np.abs(first.inl - second.inl)))


# compare the SAR loop with the DAC levels

def test_sar_loop_matches_the_levels_with_planted_errors():
    weights = binary_with({9: 0.3, 6: -0.2, 3: 0.1})
    loop = sar.sar_linearity(weights)
    direct = sar.level_linearity(weights)
    difference = largest_difference(loop, direct)
    assert difference < 0.002
    for name in sar.EXTREMES:
        assert getattr(loop, name) == pytest.approx(getattr(direct, name), abs=0.002)
    assert loop.dnl_max_code == direct.dnl_max_code == 511
    assert loop.missing == direct.missing == ()
    print(f"planted errors: loop and levels within {difference:.5f} LSB, "
          f"dnl_max {loop.dnl_max:.4f} at code {loop.dnl_max_code}")


def test_msb_one_unit_short_gives_dnl_minus_one_at_511():
    result = sar.sar_linearity(binary_with({9: -1.0}))

    # step into 512 is w9 - (w0 + ... + w8) = 511 - 511 = 0 units, so DNL(511) = 0 / LSB_fit - 1 = -1.0
    assert result.dnl[511] == pytest.approx(-1.0, abs=0.01)
    assert (result.dnl_min, result.dnl_min_code) == (pytest.approx(-1.0, abs=0.01), 511)
    print(f"MSB one unit short: DNL {result.dnl[511]:.4f} at code 511")


@pytest.mark.parametrize("short, missing", [(2.0, (510, 511)), (1.5, (511,))])
def test_non_monotonic_msb_gives_missing_codes_held_at_minus_one(short, missing):
    weights = binary_with({9: -short})
    result = sar.sar_linearity(weights)

    # the MSB level 512 - short sits below the level of 511, so codes whose level reaches it are skipped
    assert result.missing == missing
    for code in missing:
        assert result.dnl[code] == pytest.approx(-1.0, abs=0.002)
    assert (result.dnl_min, result.dnl_min_code) == (pytest.approx(-1.0, abs=0.002), missing[0])
    direct = sar.level_linearity(weights)
    print(f"MSB {short} units short: missing {result.missing}, loop DNL(511) {result.dnl[511]:.4f}, "
          f"levels alone {direct.dnl[511]:.4f}")


# take the extremes at either end, whichever error is larger

@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
@pytest.mark.parametrize("sense", [1, -1], ids=["wide", "narrow"])
def test_dnl_extremes_at_first_and_last_code_in_both_orders(sense, first, second):
    # move T_2 and T_(2^N - 2), so the steps of codes 1 and 2^N - 2 change and their neighbours take the rest
    transitions = ideal_transitions()
    transitions[1] += sense * first * UNIT_V
    transitions[TOP - 2] -= sense * second * UNIT_V
    result = sar.linearity(transitions)

    larger = max(first, second)
    end, neighbour = (1, 2) if first > second else (TOP - 1, TOP - 2)
    planted = {"dnl_max": (larger, end), "dnl_min": (-larger, neighbour)}
    if sense < 0:
        planted = {"dnl_min": (-larger, end), "dnl_max": (larger, neighbour)}
    for name, (value, code) in planted.items():
        assert getattr(result, name) == pytest.approx(value, abs=1e-9)
        assert getattr(result, f"{name}_code") == code
    print(f"steps {sense * first:+} at code 1 and {sense * second:+} at code {TOP - 1}: "
          f"dnl_min {result.dnl_min:+.3f} at {result.dnl_min_code}, dnl_max {result.dnl_max:+.3f} at {result.dnl_max_code}")


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
@pytest.mark.parametrize("sense", [1, -1], ids=["high", "low"])
def test_inl_extremes_at_first_and_last_free_code_in_both_orders(sense, first, second):
    # the endpoint fit holds INL at codes 1 and 2^N - 1 to zero, so plant at codes 2 and 2^N - 2
    transitions = ideal_transitions()
    transitions[1] += sense * first * UNIT_V
    transitions[TOP - 2] += sense * second * UNIT_V
    result = sar.linearity(transitions)

    name = "inl_max" if sense > 0 else "inl_min"
    other = "inl_min" if sense > 0 else "inl_max"
    assert getattr(result, name) == pytest.approx(sense * max(first, second), abs=1e-9)
    assert getattr(result, f"{name}_code") == (2 if first > second else TOP - 1)
    assert getattr(result, other) == pytest.approx(0.0, abs=1e-9)
    print(f"INL {sense * first:+} at code 2 and {sense * second:+} at code {TOP - 1}: "
          f"{name} {getattr(result, name):+.3f} at {getattr(result, f'{name}_code')}")


# read the weights file

def test_good_weights_file_round_trips(tmp_path):
    weights = binary_with({9: 0.3, 6: -0.2})
    path = tmp_path / "weights.csv"
    path.write_text(weights_text(weights))
    read, extras = sar.read_weights(path)
    assert np.array_equal(read, weights)
    assert extras == {"vref": 1.2, "carry_64": 0.001129, "span_lsb": 989.4}
    print(f"read {read.size} bits and {', '.join(extras)}")


GOOD = weights_text(binary_with({}))


def without(name):
    return "".join(line for line in GOOD.splitlines(keepends=True) if not line.startswith(f"{name},"))


@pytest.mark.parametrize("text, match", [
    (None, "cannot read"),
    ("", "is empty"),
    (GOOD.replace("name,volts\n", ""), "no header"),
    (GOOD.splitlines()[0] + "\n", "no header"),
    (GOOD.replace("vref,1.2", "vref,1.2,V"), "not two fields"),
    (GOOD.replace("vref,1.2", "vref 1.2"), "not two fields"),
    (GOOD.replace("vref,1.2", "vref,high"), "not a number"),
    (GOOD.replace("vref,1.2", "vref,nan"), "vref is nan"),
    (GOOD.replace("vref,1.2", "vref,inf"), "vref is inf"),
    (GOOD + "d3,0.0093\n", "d3 twice"),
    (without("d2"), "no d2"),
    (without("d0"), "no d0"),
    ("name,volts\nd0,0.001\nvref,1.2\n", "1 bit weights"),
    ("name,volts\nvref,1.2\n", "0 bit weights"),
    (GOOD.replace("d4,", "d4,-"), "d4 is -0.01875 V, not above zero"),
    (re.sub(r"d4,.*", "d4,0", GOOD), "d4 is 0 V, not above zero"),
    (GOOD.replace("carry_64", "carry 64"), "not a name"),
], ids=["missing", "empty", "no_header", "comment_only", "three_fields", "one_field", "text", "nan", "inf",
        "duplicate", "gap", "no_d0", "one_bit", "no_bits", "negative", "zero", "name"])
def test_missing_empty_or_garbled_weights_file_fails(text, match, tmp_path):
    path = tmp_path / "weights.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SarError, match=match) as error:
        sar.read_weights(path)
    print(error.value)


# run the command

def test_cli_prints_the_extremes_and_writes_the_plot(tmp_path, capsys):
    path = tmp_path / "weights.csv"
    path.write_text(weights_text(binary_with({9: -1.0, 3: 0.2})))
    assert main(["sar", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines[:4]:
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d{4}) at code (\d+)", line)
        assert match, line
        figures[match[1]] = (float(match[2]), int(match[3]))
    assert list(figures) == list(sar.EXTREMES)
    assert figures["dnl_min"] == (pytest.approx(-1.0, abs=0.01), 511)
    assert lines[4:] == ["missing codes: 511", f"plumb: wrote {path.with_suffix('.png')}"]
    assert path.with_suffix(".png").read_bytes().startswith(b"\x89PNG")

    # write the plot where --plot says
    picture = tmp_path / "plots" / "linearity.png"
    assert main(["sar", str(path), "--plot", str(picture)]) == 0
    assert picture.read_bytes().startswith(b"\x89PNG")
    print("\n".join(lines))


def test_cli_returns_2_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "weights.csv"
    path.write_text(GOOD.replace("d5,", "d5,x"))
    assert main(["sar", str(path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("plumb: ") and "not a number" in error
    assert not path.with_suffix(".png").exists()
    print(error)
