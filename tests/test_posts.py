# Bench post scripts

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from plumb import posts
from plumb.layout.driver import driver_devices
from plumb.posts import PostError

from makefile import make_variable

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "posts"
VDS = 0.05
MHZ = 1e6

# name each post's data file and a column it needs
FILES = {"unitcap": ("unitcap.txt", "i_bot_imag"),
         "drive": ("drive.txt", "i(vlp0)"),
         "split": ("split.txt", "v(vref)"),
         "drvsettle": ("drvsettle.txt", "up_ns")}

# count the drive case's output fingers by hand
FINGERS = {("down", "9"): 2, ("up", "9"): 5, ("down", "0"): 1, ("up", "0"): 1}

# list the project's rows these posts feed
ROWS = ["unit_cap", "msb_pull_down", "msb_pull_up", "hand_down_d9", "hand_up_d9",
        "hand_down_d0", "hand_up_d0", "msb_driver_settle", "split_vref_high"]
with open(ROOT / "signoff" / "cdac10.toml", "rb") as handle:
    SPECS = {row["name"]: row for row in tomllib.load(handle)["spec"]}


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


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
    figures = posts.drive(CASES / "drive")

    # take the case's currents and the lone finger currents
    source = {("down", "9"): -1.43e-04, ("up", "9"): 9.44e-05, ("down", "0"): -7.07e-06, ("up", "0"): 1.688e-06}
    lone = {("down", "9"): -7.15e-05, ("up", "9"): 1.889e-05, ("down", "0"): -7.072e-06, ("up", "0"): 1.688e-06}
    assert len(figures) == 8
    for (sense, bit), fingers in FINGERS.items():
        current, finger = abs(source[sense, bit]), abs(lone[sense, bit])
        resistance = VDS / current
        ratio = resistance / (VDS / (fingers * finger))
        assert figures[f"r_{sense}_d{bit}_ohm"] == pytest.approx(resistance, rel=1e-12)
        assert figures[f"hand_{sense}_d{bit}"] == pytest.approx(ratio, rel=1e-12)
        print(f"D{bit} pull-{sense}: {resistance:.1f} ohm, {fingers} fingers, hand ratio {ratio:.5f}")


def test_drive_case_has_fingers_both_ways():
    # find output fingers with BOT as drain and as source
    ways = {}
    cell = None
    for fields in read_rows(CASES / "drive" / "cells.spice"):
        if fields[0] == ".subckt":
            cell = fields[1]
        elif fields[0].startswith("X") and fields[2] == "a" and "BOT" in (fields[1], fields[3]):
            kind = "n" if "nfet" in fields[5] else "p"
            way = "drain" if fields[1] == "BOT" else "source"
            ways.setdefault((cell, kind), []).append(way)
    assert sorted(ways[("cdac_drv_d9", "n")]) == ["drain", "source"]
    assert sorted(ways[("cdac_drv_d9", "p")]) == ["drain", "drain", "source", "source", "source"]
    assert {way for (cell, _), found in ways.items() if cell == "cdac_drv_d0" for way in found} == {"drain", "source"}
    print(f"output fingers: {ways}")


def test_drive_counts_fingers_either_way(tmp_path):
    folder = copy_case("drive", tmp_path)

    # turn every output finger so that BOT is its drain
    lines = []
    for line in (folder / "cells.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[2] == "a" and fields[3] == "BOT":
            fields[1], fields[3] = fields[3], fields[1]
        lines.append(" ".join(fields))
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")

    # compare with the mixed case
    assert posts.drive(folder) == pytest.approx(posts.drive(CASES / "drive"), rel=1e-12)
    print("same figures with every finger turned to BOT as drain")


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


# check the bench lone fingers against the drawn fingers

@pytest.mark.parametrize("bit", ["9", "0"])
def test_bench_lone_fingers_match_drawn_fingers(bit):
    tokens = make_variable(f"DRIVE_cdac_drv_d{bit}").split()
    sizes = dict(zip(tokens[::2], tokens[1::2]))
    nmos, pmos = driver_devices(sizes["--wn"], sizes["--wp"], sizes.get("--finger-max", "4"))[-1]
    deck = (ROOT / "benches" / "drive.sp").read_text()
    assert posts.lone_width(deck, f"xlone_n{bit}") == pytest.approx(nmos.w / 1000, rel=1e-12)
    assert posts.lone_width(deck, f"xlone_p{bit}") == pytest.approx(pmos.w / 1000, rel=1e-12)
    print(f"D{bit}: lone fingers {nmos.w / 1000} and {pmos.w / 1000} um as drawn")


# refuse missing files

@pytest.mark.parametrize("post, missing", [(post, file) for post, (file, _) in FILES.items()]
                         + [("drive", "cells.spice"), ("drive", "run.sp")])
def test_missing_file_fails(post, missing, tmp_path):
    folder = copy_case(post, tmp_path)
    (folder / missing).unlink()
    with pytest.raises(PostError, match="cannot read") as error:
        posts.POSTS[post](folder)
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
GARBLES = [(post, kind) for post in ("unitcap", "drive", "split") for kind in TABLE_KINDS]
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
        posts.POSTS[post](folder)
    print(f"{post}, {kind} in {file}: {error.value}")


@pytest.mark.parametrize("cell", ["cdac_drv_d9", "cdac_drv_d0"])
def test_drive_netlist_without_cell_fails(cell, tmp_path):
    folder = copy_case("drive", tmp_path)
    path = folder / "cells.spice"
    path.write_text(path.read_text().replace(f" {cell} ", f" {cell}_other "))
    with pytest.raises(PostError, match=f"no subcircuit {cell}") as error:
        posts.drive(folder)
    print(f"{cell} missing: {error.value}")


# edit one line of the drive case: a lone finger of another width, a garbled width, a zero width

@pytest.mark.parametrize("file, old, new, match", [
    ("run.sp", "nfet_01v8_lvt w=3 ", "nfet_01v8_lvt w=4 ", "whole number"),
    ("cells.spice", "w=3 l=0.15", "w=3.0.0 l=0.15", None),
    ("run.sp", "nfet_01v8_lvt w=3 ", "nfet_01v8_lvt w=0 ", None),
], ids=["other_width", "garbled_width", "zero_width"])
def test_drive_edited_case_fails(file, old, new, match, tmp_path):
    folder = copy_case("drive", tmp_path)
    path = folder / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(PostError, match=match) as error:
        posts.drive(folder)
    print(f"{file}: {new.strip()}: {error.value}")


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
        posts.drive(folder)
    print(f"{column} turned: {error.value}")


@pytest.mark.parametrize("column", ["i(vln9)", "i(vlp9)", "i(vln0)", "i(vlp0)"])
def test_drive_wrong_sense_lone_current_fails(column, tmp_path):
    folder = copy_case("drive", tmp_path)
    path = folder / "drive.txt"
    set_columns(path, {column: -column_values(path)[column]})
    with pytest.raises(PostError, match="no hand figure") as error:
        posts.drive(folder)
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
    _, sense, bit = re.match(r"^(r|hand)_(down|up)_d(\d)", key).groups()
    path = folder / "drive.txt"
    sign = -1 if sense == "down" else 1
    source = f"i(v{'dn' if sense == 'down' else 'up'}{bit})"
    lone = f"i(vl{'n' if sense == 'down' else 'p'}{bit})"
    fingers = FINGERS[sense, bit]

    # set the resistance with a hand ratio of 1, or the ratio at the case's current
    if key.startswith("r_"):
        current, ratio = VDS / value, 1.0
    else:
        current, ratio = abs(column_values(path)[source]), value
    set_columns(path, {source: sign * current, lone: sign * ratio * current / fingers})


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
    figure = posts.POSTS[post](folder)[key]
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


@pytest.mark.parametrize("ratio", [2.0, 0.5])
@pytest.mark.parametrize("row_name", [name for name in ROWS if name.startswith("hand_")])
def test_hand_ratio_far_off_is_outside(row_name, ratio, tmp_path):
    figure = land(row_name, ratio, tmp_path)
    assert not inside(figure, SPECS[row_name])
    print(f"{row_name}: ratio {figure:.3g} outside")


# run the command line

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["unitcap"]) == 2
    error = capsys.readouterr().err
    assert "SIGNOFF_DIR is not set" in error
    print(error.strip())


def test_main_unknown_post(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "unitcap"))
    assert posts.main(["weights"]) == 2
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


@pytest.mark.parametrize("post", list(FILES))
def test_main_prints_figures(post, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / post))
    assert posts.main([post]) == 0

    # read back 'name = value' lines
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert output.err == ""
    assert printed == pytest.approx(posts.POSTS[post](CASES / post), rel=1e-5)
    print(output.out.strip())
