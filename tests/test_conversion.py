# Front-end conversion post

import math

import numpy as np
import pytest

from plumb import conversion
from plumb.posts import PostError

VDD = 1.2
VCM = VDD / 2
LSB = VDD / 1024
STEP = 0.95 * LSB
WEIGHTS = [STEP * 2 ** bit for bit in range(10)]
TRIP_UNITS = 1787.5


def bisection_rows(trip_units):
    """The 'end' and 'step' rows of a bisection whose output turns high above trip_units."""
    def row(kind, units):
        high = units > trip_units
        return f"{kind} {units} {VDD if high else 0} {0 if high else VDD}"

    rows = [row("end", -4096), row("end", 4096)]
    low, high = -4096, 4096
    for _ in range(13):
        middle = math.floor((low + high) / 2)
        rows.append(row("step", middle))
        if middle > trip_units:
            high = middle
        else:
            low = middle
    return rows


def trip_volts():
    return VCM + TRIP_UNITS / 128 * LSB


def binary_code(vin):
    """Hand conversion on the binary weights above: the count of steps below the input."""
    x = trip_volts() + WEIGHTS[-1] - vin
    return min(max(math.floor(x / STEP), 0), 1023)


def list_inputs():
    """Sixteen inputs half a step off the levels of chosen codes, as the bench places them."""
    codes = [0, 1, 127, 128, 255, 256, 341, 511, 512, 682, 767, 768, 895, 896, 1022, 1023]
    return [trip_volts() + WEIGHTS[-1] - (code + 0.5) * STEP for code in codes]


def synthetic_log(inputs, codes, finished=None):
    finished = finished or [VDD] * len(inputs)
    lines = ["conversion", f"vdd {VDD}", f"vcm {VCM}"]
    lines += [f"weight {bit} {WEIGHTS[bit]:.9e}" for bit in range(9, -1, -1)]
    lines += bisection_rows(TRIP_UNITS)
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        bits = " ".join(str(VDD if code >> bit & 1 else 0) for bit in range(9, -1, -1))
        lines.append(f"input {index} {vin:.9f} {bits} {finished[index]}")
    return "\n".join(lines + ["done"]) + "\n"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Write a log, run the post on it from a project folder of its own, and return the figures."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def post(text):
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        (folder / "conversion.txt").write_text(text)
        return conversion.conversion(str(folder))
    return post


# expected codes

def test_expected_codes_match_a_hand_conversion_on_binary_weights():
    weights = np.array([1e-3 * 2 ** bit for bit in range(10)])

    # 0.6 + 0.512 - 0.4995 = 0.6125 V is 612.5 steps, and 1.1115 V leaves 0.5 mV, under one step
    codes = conversion.expected_codes(weights, 0.6, [0.4995, 1.1115])
    print(f"codes {codes.tolist()}")
    assert codes.tolist() == [612, 0]


def test_a_clean_run_gives_no_error_and_the_planted_offset(run):
    inputs = list_inputs()
    figures = run(synthetic_log(inputs, [binary_code(vin) for vin in inputs]))
    print(figures)
    assert figures["code_error"] == 0
    assert figures["offset_lsb"] == pytest.approx(TRIP_UNITS / 128)
    assert figures["span_lsb"] == pytest.approx(1023 * 0.95)


def test_the_codes_are_filed_by_corner(run, tmp_path):
    inputs = list_inputs()
    run(synthetic_log(inputs, [binary_code(vin) for vin in inputs]))
    lines = (tmp_path / "build" / "conversion" / "tt_27C.csv").read_text().splitlines()
    assert lines[1] == "input,vin_v,expected,converted"
    assert lines[2].endswith(",0,0") and lines[-1].endswith(",1023,1023")


@pytest.mark.parametrize("bit,error", [(9, 512), (0, 1)], ids=["msb", "lsb"])
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_a_planted_wrong_bit_is_the_error(run, bit, error, order):
    inputs = list_inputs()
    if order == "reversed":
        inputs.reverse()
    codes = [binary_code(vin) for vin in inputs]

    # flip the bit in the input at mid-scale, wherever the order puts it
    position = min(range(len(inputs)), key=lambda index: abs(codes[index] - 511))
    codes[position] ^= 1 << bit
    figures = run(synthetic_log(inputs, codes))
    print(f"{order}, D{bit} wrong at input {position}: {figures}")
    assert figures["code_error"] == error


# logs that the post refuses

def refuse(run, text, message):
    with pytest.raises(PostError, match=message):
        run(text)


def clean_log():
    inputs = list_inputs()
    return synthetic_log(inputs, [binary_code(vin) for vin in inputs])


def test_a_register_that_never_finishes_fails(run):
    inputs = list_inputs()
    finished = [VDD] * 16
    finished[5] = 0
    refuse(run, synthetic_log(inputs, [binary_code(vin) for vin in inputs], finished), "had not finished")


def test_a_missing_code_line_fails(run):
    text = clean_log()
    line = next(line for line in text.splitlines() if line.startswith("input 7 "))
    refuse(run, text.replace(line + "\n", ""), "15 converted inputs")


def edit_word(text, start, index, word):
    """The log with one word of the line that begins with start replaced."""
    lines = text.splitlines()
    position = next(number for number, line in enumerate(lines) if line.startswith(start))
    words = lines[position].split()
    words[index] = word
    lines[position] = " ".join(words)
    return "\n".join(lines) + "\n"


GARBLED = [
    ("no done", lambda text: text.replace("done\n", ""), "done"),
    ("a word for a number", lambda text: text.replace("vcm 0.6", "vcm half"), "not a number"),
    ("an unread line", lambda text: text.replace("done\n", "extra 1\ndone\n"), "unread line"),
    ("a missing weight", lambda text: "\n".join(line for line in text.splitlines()
                                                if not line.startswith("weight 3 ")) + "\n", "9 bit weights"),
    ("a weight of the wrong sense", lambda text: text.replace(f"weight 4 {WEIGHTS[4]:.9e}",
                                                              f"weight 4 -{WEIGHTS[4]:.9e}"), "not against"),
    ("an undecided bit", lambda text: edit_word(text, "input 3 ", 3, "0.6"), "neither high nor low"),
    ("inputs out of order", lambda text: text.replace("input 2 ", "input 9 ", 1), "where input 2"),
    ("a VCM off half of VREF", lambda text: text.replace("vcm 0.6", "vcm 0.5"), "not half"),
    ("no bisection", lambda text: "\n".join(line for line in text.splitlines()
                                            if not line.startswith(("end ", "step "))) + "\n", "both ends"),
]


@pytest.mark.parametrize("name,edit,message", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_garbled_log_fails(run, name, edit, message):
    refuse(run, edit(clean_log()), message)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(PostError):
        conversion.conversion(str(tmp_path))


def test_a_run_without_a_corner_fails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    refuse(run, clean_log(), "SIGNOFF_CORNER")


# trace of one conversion

def test_a_garbled_trace_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("time v(xdut.top) d9\n1e-9 0.6 1.2\n2e-9 0.6 1.2\n")
    with pytest.raises(PostError, match="no table"):
        conversion.read_trace(trace)


def test_the_plot_is_written(tmp_path):
    trace = tmp_path / "trace.txt"
    rows = [" ".join(["time", "v(xdut.top)"] + [f"d{bit}" for bit in range(9, -1, -1)])]
    for index in range(20):
        rows.append(" ".join([f"{index * 1e-9:.3e}", f"{0.6 - index * 1e-3:.4f}"] + ["1.2" if index > 10 else "0"] * 10))
    trace.write_text("\n".join(rows) + "\n")
    output = tmp_path / "conversion.png"
    conversion.plot(trace, output, "test")
    assert output.stat().st_size > 1000


def test_the_plot_command_fails_without_a_trace(tmp_path, monkeypatch):
    from plumb.cli import main
    monkeypatch.chdir(tmp_path)
    assert main(["conversion", "--corner", "tt"]) == 2


def test_a_garbled_temperature_fails(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    refuse(run, clean_log(), "not a number")


# the front end's offset against the comparator's edge charge

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_offset_follows_the_edge_charge_of_the_sizing_run(run, corner):
    """The conversion logs come from a signoff run of the front end before the kickback
    canceller was added. The charge that the pair draws from an ideal INP at the clock edge, over
    the corner's LSB of charge on the array, is the sizer's hand figure for the offset without
    it. Both must have the same sense, so that TOP falls and the trip point lies above VCM."""
    import tomllib
    from pathlib import Path

    root = Path(__file__).parent
    record = tomllib.loads((root.parent / "records" / "sar_comparator.toml").read_text())["kickback"]
    figures = run((root / "fixtures" / "conversion" / f"{corner}.txt").read_text())
    ratio = figures["offset_lsb"] / record[f"{corner}_edge_lsb"]
    print(f"{corner}: offset {figures['offset_lsb']:.2f} LSB, edge charge {record[f'{corner}_edge_lsb']:.2f} LSB, "
          f"ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.4
