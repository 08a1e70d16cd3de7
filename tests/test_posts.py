# Bench post scripts

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from plumb import posts
from plumb.posts import PostError
from plumb.sar import read_weights

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "posts"
VDS = 0.05
MHZ = 1e6

# name each post's data file and a column it needs
FILES = {"unitcap": ("unitcap.txt", "i_bot_imag"),
         "drive": ("drive.txt", "i(vup0)"),
         "split": ("split.txt", "v(vref)"),
         "drvsettle": ("drvsettle.txt", "up_ns"),
         "arraycap": ("arraycap.txt", "i_b9")}

# list the project's rows these posts feed
ROWS = ["unit_cap", "msb_pull_down", "msb_pull_up", "sizer_low", "sizer_high", "driver_budget",
        "msb_driver_settle", "msb_driver_settle_vref_high", "msb_driver_settle_vref_low",
        "split_vref_high", "split_vref_low"]
with open(ROOT / "signoff" / "cdac10.toml", "rb") as handle:
    SPECS = {row["name"]: row for row in tomllib.load(handle)["spec"]}

# rows of the array bench, as signoff/cdac10.toml holds them
ARRAY_ROWS = {name: {key: SPECS[name][key] for key in ("figure", "min", "max") if key in SPECS[name]}
              for name in ("array_dnl_low", "array_dnl_high", "array_d9_ratio")}

# ideal array of the arraycap case and its stand-in cells
UNIT_FF = 6.4
WIRE_FF = 120.0
ARRAY_COLUMNS = [f"i_b{bit}" for bit in range(9, -1, -1)] + ["i_vss", "i_unit"]


def run_post(post, folder):
    """Run a post on a case folder, with the folder's own record where the post reads one."""
    if post in posts.RECORD_POSTS:
        return posts.POSTS[post](folder, folder / "record.toml")
    return posts.POSTS[post](folder)


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def record_drivers(folder):
    with open(folder / "record.toml", "rb") as handle:
        return {driver["bit"]: driver for driver in tomllib.load(handle)["driver"]}


def predicted(driver, sense):
    if sense == "down":
        return driver["rw_n_ohm_um"] / driver["wn_um"]
    return driver["rw_p_ohm_um"] / driver["wp_um"]


def set_resistances(folder, resistances):
    """Write every driver of the drive case at the sizer's resistance, except those given."""
    changes = {}
    for bit, driver in record_drivers(folder).items():
        for sense, way, sign in (("down", "dn", -1), ("up", "up", 1)):
            resistance = resistances.get((sense, bit), predicted(driver, sense))
            changes[f"i(v{way}{bit})"] = sign * VDS / resistance
    set_columns(folder / "drive.txt", changes)


def read_rows(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def write_rows(path, rows):
    path.write_text("".join(" " + "  ".join(f"{field:>17}" for field in row) + "\n" for row in rows))


def set_columns(path, changes):
    """Overwrite columns of the single data row of an ngspice wrdata file."""
    header, row = read_rows(path)
    for name, value in changes.items():
        row[header.index(name)] = f"{value:.10e}"
    write_rows(path, [header, row])


def column_values(path):
    header, row = read_rows(path)
    return {name: float(value) for name, value in zip(header, row)}


def set_values(path, changes):
    """Overwrite 'name = value' lines."""
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        values[name.strip()] = value.strip()
    values.update({name: f"{value:.10e}" for name, value in changes.items()})
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def inside(value, row):
    # judge a figure against the row's bounds
    above_min = "min" not in row or value >= row["min"]
    below_max = "max" not in row or value <= row["max"]
    return above_min and below_max


# check each post against a hand calculation

def test_unitcap_good_case():
    figures = posts.unitcap(CASES / "unitcap")

    # compute C = I / (2 pi f) at 1 MHz and 1 V
    current = 4.1155e-08
    expected = current / (2 * math.pi * MHZ) * 1e15
    assert figures == {"c_ff": pytest.approx(expected, rel=1e-12)}
    assert figures["c_ff"] == pytest.approx(6.55, rel=1e-4)
    print(f"c_ff = {figures['c_ff']:.4f} fF, hand {expected:.4f} fF")


def test_drive_good_case():
    figures = run_post("drive", CASES / "drive")

    # take D9 pull-down and D0 pull-up from the case and the record's R.W over its width
    r_down_d9 = VDS / 7.1433276134e-05
    r_up_d0 = VDS / 1.6878206113e-06
    ratio_down_d9 = r_down_d9 / (2094.95 / 2.995)
    ratio_up_d0 = r_up_d0 / (12441.8 / 0.42)
    assert len(figures) == 23
    assert figures["r_down_d9_ohm"] == pytest.approx(r_down_d9, rel=1e-9)
    assert figures["r_up_d0_ohm"] == pytest.approx(r_up_d0, rel=1e-9)
    assert figures["sizer_ratio_min"] <= min(ratio_down_d9, ratio_up_d0) * (1 + 1e-5)
    assert figures["sizer_ratio_max"] >= max(ratio_down_d9, ratio_up_d0) * (1 - 1e-5)
    assert figures["budget_ratio_max"] >= r_down_d9 / 1400.08 * (1 - 1e-5)
    print(f"D9 down {r_down_d9:.2f} ohm, ratio {ratio_down_d9:.5f}; D0 up {r_up_d0:.0f} ohm, "
          f"ratio {ratio_up_d0:.5f}; budget D9 {r_down_d9 / 1400.08:.5f}")

    # compare the least and greatest ratio with a second reading of all twenty
    header, row = read_rows(CASES / "drive" / "drive.txt")
    currents = dict(zip(header, map(float, row)))
    drivers = record_drivers(CASES / "drive")
    ratios = [VDS / abs(currents[f"i(v{way}{bit})"]) / predicted(driver, sense)
              for bit, driver in drivers.items() for sense, way in (("down", "dn"), ("up", "up"))]
    assert figures["sizer_ratio_min"] == pytest.approx(min(ratios), rel=1e-6)
    assert figures["sizer_ratio_max"] == pytest.approx(max(ratios), rel=1e-6)
    print(f"sizer ratios {min(ratios):.5f} to {max(ratios):.5f} over {len(ratios)} devices")


@pytest.mark.parametrize("case", ["drive_d9_half", "drive_d9_half_nfet"])
def test_half_width_d9_fails_the_sizer_row(case):
    # D9 drawn at --wn 1.5 (and --wp 7.61 in the first case) against a record of 2.995 and 15.22 um
    figures = run_post("drive", CASES / case)
    ratio = figures["sizer_ratio_max"]
    assert not inside(ratio, SPECS["sizer_high"])
    assert 1.9 < ratio < 2.3
    assert ratio == pytest.approx(figures["r_down_d9_ohm"] / (2094.95 / 2.995), rel=1e-5)
    print(f"{case}: D9 down {figures['r_down_d9_ohm']:.0f} ohm, sizer ratio {ratio:.3f}, outside")


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_drive_takes_least_and_greatest_ratio(first, second, tmp_path):
    folder = copy_case("drive", tmp_path)
    drivers = record_drivers(folder)
    set_resistances(folder, {("down", 9): first * predicted(drivers[9], "down"),
                             ("up", 0): second * predicted(drivers[0], "up")})
    figures = run_post("drive", folder)
    assert figures["sizer_ratio_min"] == pytest.approx(0.9, rel=1e-6)
    assert figures["sizer_ratio_max"] == pytest.approx(1.1, rel=1e-6)
    print(f"D9 down {first}, D0 up {second}: ratios {figures['sizer_ratio_min']:.4f} "
          f"to {figures['sizer_ratio_max']:.4f}")


@pytest.mark.parametrize("first, second", [(0.9, 0.95), (0.95, 0.9)])
def test_drive_takes_greatest_budget_ratio(first, second, tmp_path):
    folder = copy_case("drive", tmp_path)
    drivers = record_drivers(folder)
    set_resistances(folder, {("down", 9): first * drivers[9]["r_limit_ohm"],
                             ("up", 5): second * drivers[5]["r_limit_ohm"]})
    figures = run_post("drive", folder)
    assert figures["budget_ratio_max"] == pytest.approx(0.95, rel=1e-6)
    print(f"D9 down {first}, D5 up {second} of the limit: budget {figures['budget_ratio_max']:.4f}")


# refuse a missing or garbled sizing record

def test_drive_without_record_fails(tmp_path):
    folder = copy_case("drive", tmp_path)
    (folder / "record.toml").unlink()
    with pytest.raises(PostError, match="no sizing record") as error:
        run_post("drive", folder)
    print(error.value)


def drop_driver(text, bit):
    blocks = text.split("\n[[driver]]\n")
    kept = [block for block in blocks if not block.startswith(f"bit = {bit}\n")]
    assert len(kept) == len(blocks) - 1
    return "\n[[driver]]\n".join(kept)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text[:len(text) // 2] + "= =\n", "not a readable record"),
    (lambda text: "# written by hand\n" + text, "does not begin"),
    (lambda text: drop_driver(text, 3), "not D0 to D9"),
    (lambda text: text.replace("wn_um = 2.995", "wn_um = 0.0"), "above zero"),
    (lambda text: text.replace("rw_p_ohm_um = 10644.9", "rw_p_ohm_um = \"wide\""), "not a float"),
], ids=["cut", "first_line", "no_d3", "zero_width", "text_rw"])
def test_drive_garbled_record_fails(edit, match, tmp_path):
    folder = copy_case("drive", tmp_path)
    path = folder / "record.toml"
    path.write_text(edit(path.read_text()))
    with pytest.raises(PostError, match=match) as error:
        run_post("drive", folder)
    print(error.value)


def test_split_good_case():
    figures = posts.split(CASES / "split")

    # compute |bs - be| in LSB of VREF / 1024, the larger of D9 and D0
    lsb = 1.32 / 1024
    shift_d9 = abs(6.71e-04 - 6.70e-04) / lsb
    shift_d0 = abs(7.43e-04 - 7.432e-04) / lsb
    assert figures["shift_lsb"] == pytest.approx(max(shift_d9, shift_d0), rel=1e-9)
    assert figures["low_lsb_d9"] == pytest.approx(6.71e-04 / lsb, rel=1e-12)
    assert figures["vref_pair_ua"] == pytest.approx(9.1e-06 / 2 * 1e6, rel=1e-12)
    print(f"shift {figures['shift_lsb']:.3g} LSB (D9 {shift_d9:.3g}, D0 {shift_d0:.3g}), "
          f"low {figures['low_lsb_d9']:.4f} LSB, {figures['vref_pair_ua']:.3g} uA a pair")


def test_drvsettle_good_case():
    figures = posts.drvsettle(CASES / "drvsettle")
    assert figures == {"settle_ns": pytest.approx(max(5.76, 5.58), rel=1e-12)}
    print(f"settle_ns = {figures['settle_ns']}")


# refuse missing files

@pytest.mark.parametrize("post, missing", [(post, file) for post, (file, _) in FILES.items()])
def test_missing_file_fails(post, missing, tmp_path):
    folder = copy_case(post, tmp_path)
    (folder / missing).unlink()
    with pytest.raises(PostError, match="cannot read") as error:
        run_post(post, folder)
    print(f"{post} without {missing}: {error.value}")


# refuse garbled lines

def garble_table(path, column, kind):
    header, row = read_rows(path)
    index = header.index(column)
    if kind == "text":
        row[index] = "abc"
    elif kind == "nan":
        row[index] = "nan"
    elif kind == "short":
        row = row[:-1]
    elif kind == "column":
        header[index] = "v(nothing)"
    elif kind == "header":
        row = None
    write_rows(path, [header] + ([row] if row else []))
    if kind == "empty":
        path.write_text("")


def garble_values(path, name, kind):
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split("=")[0].strip() == name)
    if kind == "text":
        lines[index] = f"{name} = abc"
    elif kind == "nan":
        lines[index] = f"{name} = nan"
    elif kind == "short":
        lines[index] = name
    elif kind == "column":
        del lines[index]
    elif kind == "empty":
        lines = []
    elif kind == "twice":
        lines.append(f"{name} = 1.0")
    path.write_text("".join(line + "\n" for line in lines))


TABLE_KINDS = ["text", "nan", "short", "column", "header", "empty"]
VALUE_KINDS = ["text", "nan", "short", "column", "empty", "twice"]
GARBLES = [(post, kind) for post in ("unitcap", "drive", "split", "arraycap") for kind in TABLE_KINDS]
GARBLES += [("drvsettle", kind) for kind in VALUE_KINDS]


@pytest.mark.parametrize("post, kind", GARBLES)
def test_garbled_line_fails(post, kind, tmp_path):
    folder = copy_case(post, tmp_path)
    file, column = FILES[post]
    if post == "drvsettle":
        garble_values(folder / file, column, kind)
    else:
        garble_table(folder / file, column, kind)
    with pytest.raises(PostError) as error:
        run_post(post, folder)
    print(f"{post}, {kind} in {file}: {error.value}")


# pick the worst of two values in either order

@pytest.mark.parametrize("shift_d9, shift_d0", [(0.03, 0.01), (0.01, 0.03), (-0.03, 0.01), (0.01, -0.03)])
def test_split_takes_larger_shift(shift_d9, shift_d0, tmp_path):
    folder = copy_case("split", tmp_path)
    path = folder / "split.txt"
    values = column_values(path)
    lsb = values["v(vref)"] / 1024
    set_columns(path, {"v(bs9)": values["v(be9)"] + shift_d9 * lsb,
                       "v(bs0)": values["v(be0)"] + shift_d0 * lsb})
    figures = posts.split(folder)
    assert figures["shift_lsb"] == pytest.approx(0.03, rel=1e-6)
    print(f"D9 {shift_d9}, D0 {shift_d0} LSB: shift {figures['shift_lsb']:.4f} LSB")


@pytest.mark.parametrize("up, down", [(12.0, 7.0), (7.0, 12.0)])
def test_drvsettle_takes_longer_edge(up, down, tmp_path):
    folder = copy_case("drvsettle", tmp_path)
    set_values(folder / "drvsettle.txt", {"up_ns": up, "down_ns": down})
    figures = posts.drvsettle(folder)
    assert figures == {"settle_ns": pytest.approx(12.0, rel=1e-12)}
    print(f"up {up} ns, down {down} ns: settle {figures['settle_ns']} ns")


# refuse figures of the wrong sense

def test_unitcap_negative_current_fails(tmp_path):
    folder = copy_case("unitcap", tmp_path)
    set_columns(folder / "unitcap.txt", {"i_bot_imag": -4.1155e-08})
    with pytest.raises(PostError, match="not capacitive") as error:
        posts.unitcap(folder)
    print(error.value)


@pytest.mark.parametrize("column", ["i(vdn9)", "i(vup9)", "i(vdn0)", "i(vup0)"])
def test_drive_wrong_sense_current_fails(column, tmp_path):
    folder = copy_case("drive", tmp_path)
    path = folder / "drive.txt"
    set_columns(path, {column: -column_values(path)[column]})
    with pytest.raises(PostError, match="wrong sense") as error:
        run_post("drive", folder)
    print(f"{column} turned: {error.value}")


@pytest.mark.parametrize("up, down", [(-1.0, 5.0), (5.0, -1.0)])
def test_drvsettle_negative_time_fails(up, down, tmp_path):
    folder = copy_case("drvsettle", tmp_path)
    set_values(folder / "drvsettle.txt", {"up_ns": up, "down_ns": down})
    with pytest.raises(PostError, match="before its edge") as error:
        posts.drvsettle(folder)
    print(f"up {up} ns, down {down} ns: {error.value}")


@pytest.mark.parametrize("column, value, reason", [("v(vref)", 0.0, "no LSB"),
                                                   ("i(vref)", 9.1e-06, "supplies are crossed")])
def test_split_wrong_sense_fails(column, value, reason, tmp_path):
    folder = copy_case("split", tmp_path)
    set_columns(folder / "split.txt", {column: value})
    with pytest.raises(PostError, match=reason) as error:
        posts.split(folder)
    print(f"{column} = {value}: {error.value}")


# land figures just inside and outside the project's rows

def build_unitcap(folder, key, value):
    set_columns(folder / "unitcap.txt", {"i_bot_imag": value * 1e-15 * 2 * math.pi * MHZ})


def build_drive(folder, key, value):
    drivers = record_drivers(folder)
    match = re.match(r"^r_(down|up)_d(\d)_ohm$", key)
    if match:
        set_resistances(folder, {(match.group(1), int(match.group(2))): value})
    elif key.startswith("sizer_ratio_"):
        set_resistances(folder, {("up", 5): value * predicted(drivers[5], "up")})
    else:
        set_resistances(folder, {("up", 5): value * drivers[5]["r_limit_ohm"]})


def build_split(folder, key, value):
    path = folder / "split.txt"
    values = column_values(path)
    lsb = values["v(vref)"] / 1024
    set_columns(path, {"v(bs9)": values["v(be9)"] + value * lsb,
                       "v(bs0)": values["v(be0)"] + value / 2 * lsb})


def build_drvsettle(folder, key, value):
    set_values(folder / "drvsettle.txt", {"up_ns": value / 2, "down_ns": value})


BUILDERS = {"unitcap": build_unitcap, "drive": build_drive, "split": build_split, "drvsettle": build_drvsettle}


def land(row_name, value, tmp_path):
    post, key = SPECS[row_name]["figure"].split(".")
    folder = copy_case(post, tmp_path)
    BUILDERS[post](folder, key, value)
    figure = run_post(post, folder)[key]
    assert figure == pytest.approx(value, rel=1e-6)
    return figure


def test_rows_are_in_the_signoff_file():
    for name in ROWS:
        row = SPECS[name]
        assert row["figure"].split(".")[0] in posts.POSTS
        assert "min" in row or "max" in row
        print(f"{name}: {row['figure']} min {row.get('min')} max {row.get('max')}")


LIMITS = [(name, bound, side) for name in ROWS for bound in ("min", "max") if bound in SPECS[name]
          for side in ("inside", "outside")]


@pytest.mark.parametrize("row_name, bound, side", LIMITS)
def test_figure_lands_by_the_limit(row_name, bound, side, tmp_path):
    row = SPECS[row_name]
    limit = row[bound]

    # step a thousandth of the limit inward or outward
    step = 1e-3 * abs(limit)
    outward = -1 if bound == "min" else 1
    value = limit + (outward if side == "outside" else -outward) * step
    figure = land(row_name, value, tmp_path)
    assert inside(figure, row) == (side == "inside")
    print(f"{row_name}: {row['figure']} = {figure:.6g} against {bound} {limit}, {side}")


# run the command line

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["unitcap"]) == 2
    error = capsys.readouterr().err
    assert "SIGNOFF_DIR is not set" in error
    print(error.strip())


def test_main_unknown_post(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "unitcap"))
    assert posts.main(["nothing"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("usage:")
    print(error.strip())


def test_main_failing_input(monkeypatch, capsys, tmp_path):
    folder = copy_case("unitcap", tmp_path)
    set_columns(folder / "unitcap.txt", {"i_bot_imag": -4.1155e-08})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert posts.main(["unitcap"]) == 1

    # check the reason is on stderr and nothing on stdout
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("plumb.posts unitcap: ") and "not capacitive" in output.err
    print(output.err.strip())


def test_main_drive_without_record(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "drive"))
    assert posts.main(["drive"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("usage:")
    print(error.strip())


@pytest.mark.parametrize("post", list(FILES))
def test_main_prints_figures(post, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / post))
    record = [str(CASES / post / "record.toml")] if post in posts.RECORD_POSTS else []
    assert posts.main([post, *record]) == 0

    # read back 'name = value' lines
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert output.err == ""
    assert printed == pytest.approx(run_post(post, CASES / post), rel=1e-5)
    print(output.out.strip())


# check the array weights against hand figures

def ideal_weights():
    return [UNIT_FF * 2 ** bit for bit in range(10)]


def current(capacitance_ff):
    return capacitance_ff * 1e-15 * 2 * math.pi * MHZ


def write_array(folder, weights, unit=UNIT_FF):
    """Write the array case from capacitances in fF, weights[k] on Bk."""
    changes = {f"i_b{bit}": current(weight) for bit, weight in enumerate(weights)}
    changes["i_vss"] = current(UNIT_FF + WIRE_FF)
    changes["i_unit"] = current(unit)
    set_columns(folder / "arraycap.txt", changes)


def hand_dnl(steps, weights):
    """DNL of major-carry steps given in fF, against the endpoint LSB of the weights."""
    lsb = sum(weights) / 1023
    return {code: step / lsb - 1 for code, step in steps.items()}


def assert_ideal_array(figures):
    """Figures of the ideal stand-in array: its own weight on each net, no DNL beyond rounding."""
    for bit, weight in enumerate(ideal_weights()):
        assert figures[f"c_b{bit}_ff"] == pytest.approx(weight, rel=1e-7)
    assert figures["c_vss_ff"] == pytest.approx(UNIT_FF + WIRE_FF, rel=1e-7)
    assert figures["c_unit_ff"] == pytest.approx(UNIT_FF, rel=1e-7)

    # ideal binary weights leave only the rounding of the printed currents
    assert abs(figures["dnl_min"]) < 1e-6 and abs(figures["dnl_max"]) < 1e-6
    assert figures["d9_unit_ratio"] == pytest.approx(1, rel=1e-7)


def test_arraycap_good_case():
    figures = posts.arraycap(CASES / "arraycap")
    assert_ideal_array(figures)
    print(f"B9 {figures['c_b9_ff']:.4f} fF, B0 {figures['c_b0_ff']:.4f} fF, DNL {figures['dnl_min']:.2g} "
          f"to {figures['dnl_max']:.2g} LSB, D9 ratio {figures['d9_unit_ratio']:.7f}")


def test_arraycap_carries_are_the_records():
    with open(ROOT / "records" / "cdac10.toml", "rb") as handle:
        codes = [carry["code"] for carry in tomllib.load(handle)["carry"]]
    assert list(posts.CARRY_CODES) == codes
    print(f"{len(codes)} carries, {codes[0]} to {codes[-1]}")


@pytest.mark.parametrize("extra", [0.5, -0.5])
def test_arraycap_extra_on_b9(extra, tmp_path):
    folder = copy_case("arraycap", tmp_path)
    weights = ideal_weights()
    weights[9] += extra
    write_array(folder, weights)
    figures = posts.arraycap(folder)

    # at 512 B9 rises by 512 units plus the extra, B8 to B0 fall by 511
    lsb = (1023 * UNIT_FF + extra) / 1023
    mid = (512 * UNIT_FF + extra - 511 * UNIT_FF) / lsb - 1
    other = UNIT_FF / lsb - 1
    assert mid == pytest.approx(extra / UNIT_FF, abs=2e-4)
    assert figures["dnl_worst_code"] == 512
    assert figures["dnl_max"] == pytest.approx(max(mid, other), abs=1e-7)
    assert figures["dnl_min"] == pytest.approx(min(mid, other), abs=1e-7)
    assert figures["d9_unit_ratio"] == pytest.approx((3276.8 + extra) / (512 * UNIT_FF), rel=1e-8)
    print(f"{extra:+} fF on B9: DNL at 512 {mid:+.6f} LSB by hand, post {figures['dnl_min']:+.6f} "
          f"to {figures['dnl_max']:+.6f} LSB")


# six pairs of carry errors in fF: both rising, both falling and mixed, each in both orders
CARRY_PAIRS = [(0.4, 0.2), (0.2, 0.4), (-0.4, -0.2), (-0.2, -0.4), (0.4, -0.2), (-0.2, 0.4)]


@pytest.mark.parametrize("error_512, error_256", CARRY_PAIRS)
def test_arraycap_takes_worst_carry(error_512, error_256, tmp_path):
    folder = copy_case("arraycap", tmp_path)

    # put the 256 error on B8, and add it to B9 as well, since B8 falls at 512
    weights = ideal_weights()
    weights[8] += error_256
    weights[9] += error_512 + error_256
    write_array(folder, weights)
    figures = posts.arraycap(folder)

    dnl = hand_dnl({512: UNIT_FF + error_512, 256: UNIT_FF + error_256, 64: UNIT_FF}, weights)
    assert figures["dnl_max"] == pytest.approx(max(dnl.values()), abs=1e-7)
    assert figures["dnl_min"] == pytest.approx(min(dnl.values()), abs=1e-7)

    # 256 and 768 take the same step, so rounding decides between them
    worst = {512} if abs(error_512) > abs(error_256) else {256, 768}
    assert figures["dnl_worst_code"] in worst
    print(f"512 {dnl[512]:+.5f}, 256 {dnl[256]:+.5f} LSB: post {figures['dnl_min']:+.5f} "
          f"to {figures['dnl_max']:+.5f}, worst at {figures['dnl_worst_code']:.0f}")


@pytest.mark.parametrize("column", ARRAY_COLUMNS)
def test_arraycap_missing_column_fails(column, tmp_path):
    folder = copy_case("arraycap", tmp_path)
    path = folder / "arraycap.txt"
    header, row = read_rows(path)
    index = header.index(column)
    write_rows(path, [header[:index] + header[index + 1:], row[:index] + row[index + 1:]])
    with pytest.raises(PostError, match=f"no single column {re.escape(column)}") as error:
        posts.arraycap(folder)
    print(error.value)


@pytest.mark.parametrize("column, value", [("i_b9", -2.0588741615e-05), ("i_b0", 0.0),
                                           ("i_vss", -7.9419462283e-07), ("i_unit", 0.0)])
def test_arraycap_capacitance_not_above_zero_fails(column, value, tmp_path):
    folder = copy_case("arraycap", tmp_path)
    set_columns(folder / "arraycap.txt", {column: value})
    with pytest.raises(PostError, match="not above zero") as error:
        posts.arraycap(folder)
    print(f"{column} = {value}: {error.value}")


# land the array figures just inside and outside their rows

def build_arraycap(folder, key, value):
    weights = ideal_weights()
    if key == "d9_unit_ratio":
        write_array(folder, weights, unit=weights[9] / (512 * value))
        return

    # solve (Cu + x) / ((1023 Cu + x) / 1023) - 1 = value for the extra x on B9
    weights[9] += 1023 * UNIT_FF * value / (1022 - value)
    write_array(folder, weights)


ARRAY_LIMITS = [(name, bound, side) for name, row in ARRAY_ROWS.items() for bound in ("min", "max")
                if bound in row for side in ("inside", "outside")]


@pytest.mark.parametrize("row_name, bound, side", ARRAY_LIMITS)
def test_array_figure_lands_by_the_limit(row_name, bound, side, tmp_path):
    row = ARRAY_ROWS[row_name]
    limit = row[bound]
    step = 1e-3 * abs(limit)
    outward = -1 if bound == "min" else 1
    value = limit + (outward if side == "outside" else -outward) * step

    # build the case and read the figure back
    post, key = row["figure"].split(".")
    folder = copy_case(post, tmp_path)
    build_arraycap(folder, key, value)
    figure = posts.arraycap(folder)[key]
    assert figure == pytest.approx(value, rel=1e-6)
    assert inside(figure, row) == (side == "inside")
    print(f"{row_name}: {row['figure']} = {figure:.6g} against {bound} {limit}, {side}")


def test_array_rows_hold_the_plan_limits():
    assert ARRAY_ROWS == {"array_dnl_low": {"figure": "arraycap.dnl_min", "min": -0.1},
                          "array_dnl_high": {"figure": "arraycap.dnl_max", "max": 0.1},
                          "array_d9_ratio": {"figure": "arraycap.d9_unit_ratio", "min": 0.95, "max": 1.05}}
    print(f"array rows: {ARRAY_ROWS}")


# run the bench deck on ideal stand-in cells

def test_arraycap_deck_on_standins(tmp_path):
    deck = (ROOT / "benches" / "arraycap.sp").read_text().rstrip()
    assert deck.endswith("\n.end")
    standins = (CASES / "arraycap" / "standin.sp").read_text()
    (tmp_path / "arraycap.sp").write_text(deck[:-len(".end")] + standins + ".end\n")

    # run ngspice on one thread
    result = subprocess.run(["ngspice", "-b", "arraycap.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower() + result.stderr.lower()
    print(f"ngspice ran {result.stdout.count('No. of Data Rows')} AC runs")

    # check each B net sees its own weight alone, and VSS the terminating unit and the wiring
    figures = posts.arraycap(tmp_path)
    assert_ideal_array(figures)
    print(f"B9 {figures['c_b9_ff']:.4f} fF, VSS {figures['c_vss_ff']:.4f} fF, unit {figures['c_unit_ff']:.4f} fF")

    # check the committed case is what the deck writes
    header, row = read_rows(tmp_path / "arraycap.txt")
    assert header == read_rows(CASES / "arraycap" / "arraycap.txt")[0]
    assert column_values(tmp_path / "arraycap.txt") == pytest.approx(column_values(CASES / "arraycap" / "arraycap.txt"),
                                                                     rel=1e-8)
    print(f"the run matches tests/cases/posts/arraycap/arraycap.txt in all {len(header)} columns")


# check the weights post on reads built from chosen bit weights

VREF = 1.8
TOP = VREF / 2
CORNER, SEED = "ss", "7"
FILED = Path("build") / "weights" / f"{CORNER}-seed{SEED}.csv"
CODES = range(64, 1024, 64)
STEPS = 51
LINEARITY = ("dnl_min", "dnl_max", "inl_min", "inl_max")

# take a tenth of the swing off for the parasitic on TOP
UNIT_V = 0.9 * VREF / 1024

# the SAR model places each transition within a thousandth of an LSB
SAR_TOLERANCE = 0.002


def ideal_bits():
    return [UNIT_V * 2 ** bit for bit in range(10)]


def dac_level(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def weights_reads(weights, carries=None, top=TOP, drift=0.0):
    """Top-plate reads of the weights bench in V, step 0 first, from bit weights in V with D0 first."""
    carries = carries or {}
    reads = [top] * STEPS

    # raise each bit alone, D9 at step 1 and D0 at step 19
    for bit, weight in enumerate(weights):
        reads[2 * (9 - bit) + 1] += weight

    # hold codes c - 1 and c from step 21 on, with the carry step planted or as the weights give it
    for index, code in enumerate(CODES):
        below = top + dac_level(weights, code - 1)
        reads[21 + 2 * index] = below
        reads[22 + 2 * index] = below + carries.get(code, dac_level(weights, code) - dac_level(weights, code - 1))
    return [read + drift * step for step, read in enumerate(reads)]


def write_weights(folder, weights, carries=None, vref=VREF, top=TOP, drift=0.0):
    # Write 17 digits where ngspice writes nine, so that steps of a micro-LSB survive the text.
    rows = [["step", "top_v", "vref_v"]]
    rows += [[f"{value: .16e}" for value in (step, read, vref)]
             for step, read in enumerate(weights_reads(weights, carries, top, drift))]
    write_rows(folder / "weights.txt", rows)


def hand_linearity(weights):
    """DNL and INL extremes from the levels, which are the SAR transitions while each bit outweighs those below."""
    transitions = [dac_level(weights, code) for code in range(1, 1024)]
    lsb = (transitions[-1] - transitions[0]) / 1022
    dnl = [(high - low) / lsb - 1 for low, high in zip(transitions, transitions[1:])]
    inl = [(level - transitions[0]) / lsb - index for index, level in enumerate(transitions)]
    return {"dnl_min": min(dnl), "dnl_max": max(dnl), "inl_min": min(inl), "inl_max": max(inl)}


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    """Run folder of the weights bench, with the weights filed under tmp_path."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_SEED", SEED)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_weights_steps_match_the_deck():
    deck = (ROOT / "benches" / "weights.sp").read_text()
    ups = re.findall(r"^vd(\d) d\d e\d pulse\(0 \{vdd\} \{start \+ (\d+) \* step\}", deck, re.MULTILINE)
    assert {int(bit): int(step) for bit, step in ups} == posts.BIT_UP == {bit: 2 * (9 - bit) + 1 for bit in range(10)}
    carries = re.search(r"^\.param carries = \{start \+ (\d+) \* step\}", deck, re.MULTILINE)
    assert carries.group(1) == str(posts.CARRY_FIRST)
    assert deck.count(f"vector({STEPS})") == 2 and posts.READS == STEPS
    print(f"D9 up at step {posts.BIT_UP[9]}, D0 at {posts.BIT_UP[0]}, carries from step {posts.CARRY_FIRST}, "
          f"{posts.READS} reads")


def test_weights_ideal_binary(bench_folder):
    weights = ideal_bits()
    write_weights(bench_folder, weights)
    figures = posts.weights(bench_folder)
    for name in LINEARITY:
        assert abs(figures[name]) < SAR_TOLERANCE, name
    assert figures["carry_wrong"] == 0
    assert figures["carry_min"] == pytest.approx(1, abs=1e-9)
    assert figures["mid_step"] == pytest.approx(0, abs=1e-9)

    # each bit moves TOP by nine tenths of its share of VREF
    assert figures["span_lsb"] == pytest.approx(sum(weights) / (VREF / 1024), abs=1e-6)
    assert figures["span_lsb"] == pytest.approx(0.9 * 1023, abs=1e-6)
    print(f"DNL {figures['dnl_min']:+.5f} to {figures['dnl_max']:+.5f}, INL {figures['inl_min']:+.5f} to "
          f"{figures['inl_max']:+.5f} LSB, span {figures['span_lsb']:.4f} LSB")

    # read the filed weights back as plumb sar does
    lines = FILED.read_text().splitlines()
    assert f"corner {CORNER}, seed {SEED}" in lines[0] and lines[1] == "name,volts"
    names = ["vref"] + [f"d{bit}" for bit in range(10)] + [f"carry_{code}" for code in CODES]
    assert [line.split(",")[0] for line in lines[2:]] == names
    filed, extras = read_weights(FILED)
    assert list(filed) == pytest.approx(weights, rel=1e-9)
    assert extras == pytest.approx({"vref": VREF, **{f"carry_{code}": UNIT_V for code in CODES}}, rel=1e-9)
    print(f"{FILED}: {len(lines) - 2} rows, d9 {filed[9]:.6e} V")


# Each step from code c to c + 1 is set by the count of trailing ones in c alone, so binary weights
# cannot single out one step. The step into 1023 raises D0 alone, as at every even code, and the step
# from 1 to 2 recurs at every code 4k + 1.
@pytest.mark.parametrize("bit, error_lsb", [(1, -0.25), (1, 0.25), (0, 0.25), (0, -0.25)])
def test_weights_worst_step_at_first_or_last_code(bit, error_lsb, bench_folder):
    weights = ideal_bits()
    weights[bit] += error_lsb * UNIT_V
    write_weights(bench_folder, weights)
    figures = posts.weights(bench_folder)

    # take D1 on the step from 1 to 2, D0 on the step into 1023, against the endpoint LSB
    low = 1 if bit == 1 else 1022
    lsb = (dac_level(weights, 1023) - dac_level(weights, 1)) / 1022
    hand = (dac_level(weights, low + 1) - dac_level(weights, low)) / lsb - 1
    extreme = "dnl_max" if error_lsb > 0 else "dnl_min"
    assert abs(hand) == pytest.approx(0.25, abs=1e-3)
    assert figures[extreme] == pytest.approx(hand, abs=SAR_TOLERANCE)
    print(f"D{bit} {error_lsb:+} LSB: step from {low} by hand {hand:+.5f}, {extreme} {figures[extreme]:+.5f} LSB")


# the carry into 256 takes both errors, the carry into 64 the D6 error alone
@pytest.mark.parametrize("error_d8, error_d6, dnl_max, dnl_min", [(0.3, -0.2, 0.5, -0.2), (-0.2, 0.3, 0.3, -0.5)])
def test_weights_two_errors_in_either_order(error_d8, error_d6, dnl_max, dnl_min, bench_folder):
    weights = ideal_bits()
    weights[8] += error_d8 * UNIT_V
    weights[6] += error_d6 * UNIT_V
    write_weights(bench_folder, weights)
    figures = posts.weights(bench_folder)

    hand = hand_linearity(weights)
    for name in LINEARITY:
        assert figures[name] == pytest.approx(hand[name], abs=SAR_TOLERANCE), name
    assert figures["dnl_max"] == pytest.approx(dnl_max, abs=0.005)
    assert figures["dnl_min"] == pytest.approx(dnl_min, abs=0.005)
    print(f"D8 {error_d8:+}, D6 {error_d6:+} LSB: " +
          ", ".join(f"{name} {figures[name]:+.4f} (hand {hand[name]:+.4f})" for name in LINEARITY))


@pytest.mark.parametrize("step_lsb, wrong", [(1e-6, 0), (-1e-6, 1), (0.0, 1)])
def test_weights_counts_carries_not_above_zero(step_lsb, wrong, bench_folder):
    weights = ideal_bits()
    write_weights(bench_folder, weights, carries={320: step_lsb * sum(weights) / 1023})
    figures = posts.weights(bench_folder)
    assert figures["carry_wrong"] == wrong
    assert figures["carry_min"] == pytest.approx(step_lsb, abs=1e-9)
    assert figures["step_320"] == pytest.approx(step_lsb - 1, abs=1e-9)
    print(f"carry into 320 of {step_lsb:g} LSB: {figures['carry_wrong']} wrong, least {figures['carry_min']:.3g} LSB")


@pytest.mark.parametrize("step_lsb", [0.9, 1.2])
def test_weights_mid_step_follows_the_carry_into_512(step_lsb, bench_folder):
    weights = ideal_bits()
    write_weights(bench_folder, weights, carries={512: step_lsb * sum(weights) / 1023})
    figures = posts.weights(bench_folder)
    assert figures["mid_step"] == pytest.approx(step_lsb - 1, abs=1e-9)
    assert figures["step_512"] == figures["mid_step"]
    assert figures["carry_min"] == pytest.approx(min(step_lsb, 1), abs=1e-9)
    print(f"carry into 512 of {step_lsb} LSB: mid_step {figures['mid_step']:+.6f}")


def test_weights_drift_cancels_in_the_bits(bench_folder):
    # start TOP low and let it creep 20 uV a step, about an LSB over the bit steps
    weights = ideal_bits()
    write_weights(bench_folder, weights, top=0.3, drift=20e-6)
    figures = posts.weights(bench_folder)
    filed, _ = read_weights(FILED)
    assert list(filed) == pytest.approx(weights, abs=1e-12)
    assert abs(figures["dnl_min"]) < SAR_TOLERANCE and abs(figures["dnl_max"]) < SAR_TOLERANCE
    print(f"drift of 20 uV a step: d0 {filed[0]:.9e} V against {weights[0]:.9e} V")


# refuse missing, garbled and implausible reads

def garble_weights(path, kind):
    header, *rows = read_rows(path)
    if kind == "text":
        rows[5][1] = "abc"
    elif kind == "short":
        rows[5] = rows[5][:-1]
    elif kind == "column":
        header, rows = header[:-1], [row[:-1] for row in rows]
    elif kind == "rows":
        rows = rows[:-1]
    elif kind == "numbering":
        rows = [[f"{number + 1:.8e}"] + row[1:] for number, row in enumerate(rows)]
    elif kind == "order":
        rows[3], rows[4] = rows[4], rows[3]
    write_rows(path, [header] + rows)
    if kind == "empty":
        path.write_text("")
    elif kind == "missing":
        path.unlink()


@pytest.mark.parametrize("kind, match", [
    ("missing", "cannot read .*weights.txt"),
    ("empty", "weights.txt has no data row"),
    ("text", "line 7: 'abc' is not a number"),
    ("short", "line 7 has 2 fields, the header 3"),
    ("column", "no single column vref_v"),
    ("rows", "holds 50 reads, 51 numbered 0 to 50 expected"),
    ("numbering", "holds 51 reads, 51 numbered 0 to 50 expected"),
    ("order", "holds 51 reads, 51 numbered 0 to 50 expected"),
])
def test_weights_garbled_file_fails(kind, match, bench_folder):
    write_weights(bench_folder, ideal_bits())
    garble_weights(bench_folder / "weights.txt", kind)
    with pytest.raises(PostError, match=match) as error:
        posts.weights(bench_folder)
    assert not FILED.exists()
    print(f"{kind}: {error.value}")


@pytest.mark.parametrize("bit, factor", [(9, -1.0), (0, 0.0)])
def test_weights_bit_not_moving_up_fails(bit, factor, bench_folder):
    weights = ideal_bits()
    weights[bit] *= factor
    write_weights(bench_folder, weights)
    with pytest.raises(PostError, match=f"D{bit} moves the top plate by .* mV, not up") as error:
        posts.weights(bench_folder)
    print(f"D{bit} times {factor}: {error.value}")


@pytest.mark.parametrize("vref", [0.0, -VREF])
def test_weights_vref_not_above_zero_fails(vref, bench_folder):
    write_weights(bench_folder, ideal_bits(), vref=vref)
    with pytest.raises(PostError, match=f"VREF of {vref:g} V gives no LSB") as error:
        posts.weights(bench_folder)
    print(error.value)


@pytest.mark.parametrize("corner", [None, ""], ids=["unset", "empty"])
def test_weights_without_corner_fails(corner, bench_folder, monkeypatch):
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER")
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    write_weights(bench_folder, ideal_bits())
    with pytest.raises(PostError, match="SIGNOFF_CORNER must be set") as error:
        posts.weights(bench_folder)
    assert not Path("build").exists()
    print(error.value)


@pytest.mark.parametrize("seed", [None, ""], ids=["unset", "empty"])
def test_weights_without_seed_filed_as_nominal(seed, bench_folder, monkeypatch):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED")
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    write_weights(bench_folder, ideal_bits())
    posts.weights(bench_folder)
    filed = sorted(path.name for path in (Path("build") / "weights").iterdir())
    assert filed == [f"{CORNER}-seednominal.csv"]
    assert "seed nominal" in (Path("build") / "weights" / filed[0]).read_text().splitlines()[0]
    print(f"filed as {filed[0]}")


# run the weights post from the command line

def test_main_prints_weights(bench_folder, monkeypatch, capsys):
    write_weights(bench_folder, ideal_bits())
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder))
    assert posts.main(["weights"]) == 0

    # read back 'name = value' lines
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert output.err == ""
    names = ["dnl_min", "dnl_max", "inl_min", "inl_max", "mid_step", "carry_wrong", "carry_min", "span_lsb"]
    assert list(printed) == names + [f"step_{code}" for code in CODES]
    assert printed == pytest.approx(posts.weights(bench_folder), rel=1e-5, abs=1e-12)
    assert FILED.exists()
    print(output.out.strip())


def test_main_garbled_weights(bench_folder, monkeypatch, capsys):
    write_weights(bench_folder, ideal_bits())
    garble_weights(bench_folder / "weights.txt", "text")
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder))
    assert posts.main(["weights"]) == 1

    # check the reason is on stderr and nothing on stdout
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("plumb.posts weights: ") and "is not a number" in output.err
    print(output.err.strip())


# check the settle post on top-plate waveforms built by hand

LSB = VREF / 1024
BAND_LSB = 0.5
RAMP_NS = 0.1
UP_NS, DOWN_NS, END_NS = 210.0, 410.0, 600.0
HALF_UP_NS, HALF_DOWN_NS = UP_NS + RAMP_NS / 2, DOWN_NS + RAMP_NS / 2
SETTLE_COLUMNS = ["time", "v(top)", "v(d9)", "v(vref)"]

# take nine tenths of 512 units as the D9 step on TOP
STEP_LSB = 0.9 * 512


@dataclass
class Edge:
    """Response of TOP to one D9 edge in LSB, against ns after the input's 50% point."""
    step_lsb: float = STEP_LSB
    delay_ns: float = 0.5
    tau_ns: float = 1.0
    bumps: tuple = ()

    def lsb(self, time_ns):
        value = 0.0
        if time_ns > self.delay_ns:
            value = self.step_lsb * -math.expm1(-(time_ns - self.delay_ns) / self.tau_ns)

        # add triangular bumps given as (centre_ns, height_lsb, half_width_ns)
        for centre, height, width in self.bumps:
            value += height * max(0.0, 1 - abs(time_ns - centre) / width)
        return value

    def hand_ns(self):
        return self.delay_ns + self.tau_ns * math.log(self.step_lsb / BAND_LSB)


def d9_ramps(time_ns):
    """D9 input of the deck, 0 to VDD at 10 ns and back at 210 ns."""
    rise = (time_ns - UP_NS) / RAMP_NS
    fall = (time_ns - DOWN_NS) / RAMP_NS
    return VREF * min(max(rise, 0.0), 1.0) * (1 - min(max(fall, 0.0), 1.0))


def bump_exit_ns(centre, height, width):
    # leave the band on the trailing side of a triangle
    return centre + width * (1 - BAND_LSB / abs(height))


def write_settle(folder, up=None, down=None, step_ns=0.05, d9=d9_ramps, vref=VREF):
    """Write settle.txt as the deck's wrdata does, with TOP rising on the up edge and falling on the down edge."""
    up, down = up or Edge(), down or Edge()
    rows = [SETTLE_COLUMNS]
    for index in range(round(END_NS / step_ns) + 1):
        time_ns = index * step_ns
        top = TOP + LSB * (up.lsb(time_ns - HALF_UP_NS) - down.lsb(time_ns - HALF_DOWN_NS))
        rows.append([f"{value: .10e}" for value in (time_ns * 1e-9, top, d9(time_ns), vref)])
    write_rows(folder / "settle.txt", rows)


def test_settle_timing_matches_the_deck():
    deck = (ROOT / "benches" / "settle.sp").read_text()
    pulse = re.search(r"^vd9 d9 0 pulse\(0 \{vdd\} (\S+)n (\S+)n (\S+)n (\S+)n 1\)$", deck, re.MULTILINE)
    delay, rise, fall, width = map(float, pulse.groups())
    assert (delay, rise, fall) == (UP_NS, RAMP_NS, RAMP_NS)
    assert delay + rise + width == pytest.approx(DOWN_NS, abs=1e-9)
    assert re.search(r"^tran \S+ (\S+)n", deck, re.MULTILINE).group(1) == f"{END_NS:g}"
    assert ".param vref = {vdd}" in deck
    assert re.search(r"^wrdata settle.txt (.*)$", deck, re.MULTILINE).group(1).split() == SETTLE_COLUMNS[1:]
    print(f"D9 up at {delay:g} ns and down at {delay + rise + width:g} ns with {rise:g} ns ramps, run to {END_NS:g} ns")


def test_settle_exponential_edges(tmp_path):
    up, down = Edge(delay_ns=0.6, tau_ns=1.2), Edge(delay_ns=0.4, tau_ns=0.9)
    write_settle(tmp_path, up, down, step_ns=0.01)
    figures = posts.settle(tmp_path)

    # settle by delay + tau ln(step / 0.5 LSB) from the 50% point
    assert figures["up_ns"] == pytest.approx(up.hand_ns(), abs=0.05)
    assert figures["down_ns"] == pytest.approx(down.hand_ns(), abs=0.05)
    assert figures["msb_ns"] == max(figures["up_ns"], figures["down_ns"])
    assert figures["step_lsb"] == pytest.approx(STEP_LSB, abs=1e-3)
    print(f"up {figures['up_ns']:.4f} ns (hand {up.hand_ns():.4f}), down {figures['down_ns']:.4f} ns "
          f"(hand {down.hand_ns():.4f}), step {figures['step_lsb']:.3f} LSB")


@pytest.mark.parametrize("tau_up, tau_down", [(3.0, 1.0), (1.0, 3.0)], ids=["slow_rise", "slow_fall"])
def test_settle_takes_slower_edge(tau_up, tau_down, tmp_path):
    up, down = Edge(tau_ns=tau_up), Edge(tau_ns=tau_down)
    write_settle(tmp_path, up, down)
    figures = posts.settle(tmp_path)
    slower = max(up.hand_ns(), down.hand_ns())
    assert figures["up_ns"] == pytest.approx(up.hand_ns(), abs=0.05)
    assert figures["down_ns"] == pytest.approx(down.hand_ns(), abs=0.05)
    assert figures["msb_ns"] == pytest.approx(slower, abs=0.05)
    print(f"tau up {tau_up:g}, down {tau_down:g} ns: msb {figures['msb_ns']:.3f} ns, hand {slower:.3f} ns")


@pytest.mark.parametrize("height", [2.0, -2.0], ids=["overshoot", "undershoot"])
def test_settle_counts_the_last_exit(height, tmp_path):
    # ring out of the band well after the first entry
    bump = (20.0, height, 2.0)
    up = Edge(bumps=(bump,))
    write_settle(tmp_path, up)
    figures = posts.settle(tmp_path)
    assert up.hand_ns() < 10
    assert figures["up_ns"] == pytest.approx(bump_exit_ns(*bump), abs=0.05)
    print(f"{height:+g} LSB bump at 20 ns: up {figures['up_ns']:.3f} ns, first entry {up.hand_ns():.3f} ns")


@pytest.mark.parametrize("edge", ["up", "down"])
def test_settle_within_band_at_the_edge(edge, tmp_path):
    other = "down" if edge == "up" else "up"
    moving = Edge()
    write_settle(tmp_path, **{edge: Edge(step_lsb=0.4), other: moving})
    figures = posts.settle(tmp_path)
    assert figures[f"{edge}_ns"] == 0.0
    assert figures[f"{other}_ns"] == pytest.approx(moving.hand_ns(), abs=0.05)
    print(f"0.4 LSB step on the {edge} edge: {figures[f'{edge}_ns']} ns, {other} {figures[f'{other}_ns']:.3f} ns")


@pytest.mark.parametrize("edge", ["up", "down"])
def test_settle_unsettled_edge_fails(edge, tmp_path):
    # leave TOP tens of LSB short of its step at the next edge or the end of the run
    write_settle(tmp_path, **{edge: Edge(tau_ns=100.0)})
    with pytest.raises(PostError, match="has not settled") as error:
        figures = posts.settle(tmp_path)
        print(f"tau 100 ns on the {edge} edge: {edge}_ns = {figures[f'{edge}_ns']:.3f} ns, no error")
    print(error.value)


@pytest.mark.parametrize("height", [0.49, 0.51, -0.49, -0.51])
def test_settle_band_edge(height, tmp_path):
    bump = (100.0, height, 5.0)
    down = Edge(bumps=(bump,))
    write_settle(tmp_path, down=down)
    figures = posts.settle(tmp_path)
    expected = bump_exit_ns(*bump) if abs(height) > BAND_LSB else down.hand_ns()
    assert figures["down_ns"] == pytest.approx(expected, abs=0.05)
    print(f"{height:+g} LSB at 100 ns after the down edge: {figures['down_ns']:.3f} ns, hand {expected:.3f} ns")


# refuse missing, garbled and implausible waveforms

def garble_settle(path, kind):
    header, *rows = read_rows(path)
    if kind == "text":
        rows[5][1] = "abc"
    elif kind == "short":
        rows[5] = rows[5][:-1]
    elif kind == "column":
        header, rows = header[:-1], [row[:-1] for row in rows]
    elif kind == "order":
        rows[3], rows[4] = rows[4], rows[3]
    elif kind == "repeat":
        rows[4][0] = rows[3][0]
    write_rows(path, [header] + rows)
    if kind == "empty":
        path.write_text("")
    elif kind == "missing":
        path.unlink()


@pytest.mark.parametrize("kind, match", [
    ("missing", "cannot read .*settle.txt"),
    ("empty", "settle.txt has no data row"),
    ("text", "line 7: 'abc' is not a number"),
    ("short", "line 7 has 3 fields, the header 4"),
    ("column", r"no single column v\(vref\)"),
    ("order", "times that do not rise"),
    ("repeat", "times that do not rise"),
])
def test_settle_garbled_file_fails(kind, match, tmp_path):
    write_settle(tmp_path, step_ns=0.5)
    garble_settle(tmp_path / "settle.txt", kind)
    with pytest.raises(PostError, match=match) as error:
        posts.settle(tmp_path)
    print(f"{kind}: {error.value}")


@pytest.mark.parametrize("level", [0.0, VREF], ids=["low", "high"])
def test_settle_d9_never_rising_fails(level, tmp_path):
    write_settle(tmp_path, step_ns=0.5, d9=lambda time_ns: level)
    with pytest.raises(PostError, match="D9 input never rises") as error:
        posts.settle(tmp_path)
    print(f"D9 held at {level:g} V: {error.value}")


def test_settle_vref_zero_fails(tmp_path):
    write_settle(tmp_path, step_ns=0.5, vref=0.0)
    with pytest.raises(PostError, match="VREF of 0 V gives no LSB") as error:
        posts.settle(tmp_path)
    print(error.value)


# run the settle post from the command line

def test_main_prints_settle(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert posts.main(["settle"]) == 0

    # read back 'name = value' lines
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert output.err == ""
    assert list(printed) == ["msb_ns", "up_ns", "down_ns", "step_lsb"]
    assert printed == pytest.approx(posts.settle(tmp_path), rel=1e-5)
    print(output.out.strip())


def test_main_garbled_settle(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, step_ns=0.5)
    garble_settle(tmp_path / "settle.txt", "text")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert posts.main(["settle"]) == 1

    # check the reason is on stderr and nothing on stdout
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("plumb.posts settle: ") and "is not a number" in output.err
    print(output.err.strip())


# track and droop posts

def write_case_rows(folder, name, columns, rows):
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    (folder / name).write_text(text)


TRACK_COLUMNS = ["case", "top_read", "top_before", "vin_edge", "gate_edge", "vref_v"]


def write_track(folder, errors, tracking=(0.0, 0.0, 0.0, 0.0), boosts=(0.93, 0.93, 0.93, 0.93), vref=1.2):
    lsb = vref / 1024
    inputs = (0.0, vref, vref / 2, vref / 2)
    rows = [(index, vin + error * lsb, vin + left * lsb, vin, vin + boost * vref, vref)
            for index, (vin, error, left, boost) in enumerate(zip(inputs, errors, tracking, boosts))]
    write_case_rows(folder, "track.txt", TRACK_COLUMNS, rows)


@pytest.mark.parametrize("errors, worst", [((0.1, -0.3, 0.2, 0.0), 0.3), ((-0.1, 0.3, -0.2, 0.0), 0.3),
                                           ((0.49, 0.0, 0.0, 0.0), 0.49), ((0.0, 0.0, 0.0, -0.51), 0.51)])
def test_track_takes_the_largest_magnitude(tmp_path, errors, worst):
    write_track(tmp_path, errors)
    figures = posts.track(tmp_path)
    print(f"errors {errors}: error_lsb {figures['error_lsb']:.4f}")
    assert figures["error_lsb"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("tracking, steps", [((0.02, -0.3, 0.1, 0.0), (-0.1, -0.2, -0.15, -0.12)),
                                             ((0.0, 0.1, -0.3, 0.02), (-0.12, -0.15, -0.2, -0.1))])
def test_track_splits_the_error_at_the_falling_edge(tmp_path, tracking, steps):
    # the part left as SAMPLE falls, and the turn-off step after it, each with its worst in either order
    errors = [left + step for left, step in zip(tracking, steps)]
    write_track(tmp_path, errors, tracking)
    figures = posts.track(tmp_path)
    print(f"tracking {tracking}, steps {steps}: tracking_lsb {figures['tracking_lsb']:.4f}, "
          f"turn_off_lsb {figures['turn_off_lsb']:.4f}, error_lsb {figures['error_lsb']:.4f}")
    assert figures["tracking_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["turn_off_lsb"] == pytest.approx(0.2, abs=1e-9)
    for name, left, step in zip(posts.TRACK_NAMES, tracking, steps):
        assert figures[f"tracking_{name}"] == pytest.approx(left, abs=1e-9)
        assert figures[f"turn_off_{name}"] == pytest.approx(step, abs=1e-9)
        assert figures[f"error_{name}"] == pytest.approx(left + step, abs=1e-9)


def test_track_turn_off_keeps_its_sign(tmp_path):
    # TOP pulled down by the switch's channel charge is a negative step, up a positive one
    write_track(tmp_path, (-0.2, 0.1, 0.0, 0.0), (0.0, 0.2, 0.0, 0.0))
    figures = posts.track(tmp_path)
    print(f"turn-off steps {[round(figures['turn_off_' + name], 3) for name in posts.TRACK_NAMES]}")
    assert figures["turn_off_zero_after_vref"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["turn_off_vref_after_zero"] == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("boosts", [(0.95, 0.914, 0.93, 0.94), (0.94, 0.93, 0.914, 0.95)])
def test_track_takes_the_least_boost(tmp_path, boosts):
    write_track(tmp_path, (0.0, 0.0, 0.0, 0.0), boosts=boosts, vref=1.08)
    figures = posts.track(tmp_path)
    print(f"boosts {boosts}: boost_share {figures['boost_share']:.4f}")
    assert figures["boost_share"] == pytest.approx(0.914, abs=1e-9)


def test_track_boost_against_the_sizer_row(tmp_path):
    # just under the boost that plumb size assumes, the own row must miss, and just over it pass
    from plumb.switches import BOOST_SHARE
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/cdac10.toml").read_text())["spec"]}
    for name in ("boost_share", "boost_share_cold"):
        assert rows[name]["min"] == BOOST_SHARE and rows[name]["figure"] == "track.boost_share"
    for boost, met in ((BOOST_SHARE - 0.001, False), (BOOST_SHARE + 0.001, True)):
        write_track(tmp_path, (0.0, 0.0, 0.0, 0.0), boosts=(0.95, boost, 0.95, 0.95), vref=1.08)
        share = posts.track(tmp_path)["boost_share"]
        print(f"gate at VIN + {boost:.3f} VREF: boost_share {share:.4f}, row met: {share >= BOOST_SHARE}")
        assert (share >= BOOST_SHARE) is met


def test_track_refuses_a_missing_gate_column(tmp_path):
    write_case_rows(tmp_path, "track.txt", ["case", "top_read", "top_before", "vin_edge", "vref_v"],
                    [(index, 0.6, 0.6, 0.6, 1.2) for index in range(4)])
    with pytest.raises(PostError, match="gate_edge"):
        posts.track(tmp_path)
    print("track.txt without gate_edge refused")


@pytest.mark.parametrize("changes, worst", [((0.01, -0.2, 0.1), 0.2), ((-0.01, 0.2, -0.1), 0.2),
                                            ((0.249, 0.0, 0.0), 0.249), ((0.0, 0.0, -0.251), 0.251)])
def test_droop_takes_the_largest_magnitude(tmp_path, changes, worst):
    lsb = 1.32 / 1024
    rows = [(index, 0.66, 0.66 + change * lsb, 1.32) for index, change in enumerate(changes)]
    write_case_rows(tmp_path, "droop.txt", ["case", "top_settled", "top_ended", "vref_v"], rows)
    figures = posts.droop(tmp_path)
    print(f"changes {changes}: droop_lsb {figures['droop_lsb']:.4f}")
    assert figures["droop_lsb"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("post, name, columns", [
    ("track", "track.txt", TRACK_COLUMNS),
    ("droop", "droop.txt", ["case", "top_settled", "top_ended", "vref_v"])])
def test_track_and_droop_refuse_bad_files(tmp_path, post, name, columns):
    function = getattr(posts, post)
    with pytest.raises(PostError, match="cannot read"):
        function(tmp_path)
    (tmp_path / name).write_text("")
    with pytest.raises(PostError):
        function(tmp_path)
    voltages = (0.6,) * (len(columns) - 2)
    write_case_rows(tmp_path, name, columns, [(0, *voltages, 1.2)])
    with pytest.raises(PostError, match="cases"):
        function(tmp_path)
    (tmp_path / name).write_text(" ".join(columns) + "\n0 " + " ".join(["x"] * (len(columns) - 2)) + " 1.2\n")
    with pytest.raises(PostError, match="not a number"):
        function(tmp_path)
    write_case_rows(tmp_path, name, columns, [(index, *voltages, 0.0) for index in range(4 if post == "track" else 3)])
    with pytest.raises(PostError, match="no LSB"):
        function(tmp_path)
    print(f"{post}: missing, empty, short, garbled and zero-VREF files refused")
