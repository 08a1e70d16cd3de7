# Bench post scripts

import math
import os
import re
import sys

VDS = 0.05


class PostError(RuntimeError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise PostError(f"{path} has no data row")
    header, rows = lines[0], lines[1:]
    columns = {}
    for name in names:
        if header.count(name) != 1:
            raise PostError(f"{path} has no single column {name}")
        columns[name] = header.index(name)
    values = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise PostError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        for name, column in columns.items():
            try:
                value = float(row[column])
            except ValueError:
                raise PostError(f"{path} line {number}: {row[column]!r} is not a number") from None
            if not math.isfinite(value):
                raise PostError(f"{path} line {number}: {name} is {row[column]}")
            values[name].append(value)
    return values


def read_values(path, names):
    """Scalars that ngspice printed as 'name = value' lines."""
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise PostError(f"{path} line {number} is not 'name = value': {line.strip()!r}")
        name, raw = parts[0].strip(), parts[1].strip()
        try:
            value = float(raw)
        except ValueError:
            raise PostError(f"{path} line {number}: {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{path} line {number}: {name} is {raw}")
        if name in values:
            raise PostError(f"{path} gives {name} twice")
        values[name] = [value]
    for name in names:
        if name not in values:
            raise PostError(f"{path} has no value {name}")
    return values


def single(values, name):
    if len(values[name]) != 1:
        raise PostError(f"{name} has {len(values[name])} values where one was expected")
    return values[name][0]


def unitcap(folder):
    values = read_table(os.path.join(folder, "unitcap.txt"), ["i_bot_imag"])
    current = single(values, "i_bot_imag")
    if current <= 0:
        raise PostError(f"the plate current {current:g} A is not capacitive")
    return {"c_ff": current / (2 * math.pi * 1e6) * 1e15}


SPICE_NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    match = SPICE_NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise PostError(f"{text!r} is not a SPICE number")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise PostError(f"{text!r} is not a SPICE number") from None


def device_params(fields):
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    return params


def output_width(netlist, cell, kind):
    """Total drawn width of the output devices (gate a, one end on BOT) of one kind in a cell."""
    model = f"sky130_fd_pr__{kind}fet_01v8_lvt"
    inside, total, seen = False, 0.0, False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        # extraction names either end of a finger its drain
        if fields[5] != model or "BOT" not in (fields[1], fields[3]) or fields[2].lower() != "a":
            continue
        params = device_params(fields[6:])
        if "w" not in params:
            raise PostError(f"{cell}: output device {fields[0]} has no width")
        total += spice_value(params["w"]) * spice_value(params.get("m", "1"))
    if not seen:
        raise PostError(f"cells.spice holds no subcircuit {cell}")
    if total <= 0:
        raise PostError(f"{cell} has no {kind}fet output device")
    return total


def lone_width(deck, name):
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            params = device_params(fields[5:])
            if "w" in params:
                return spice_value(params["w"])
    raise PostError(f"the deck has no device {name} with a width")


def hand_resistance(finger_current, fingers):
    """Output resistance from one finger's drain current at VDS."""
    if finger_current <= 0 or fingers <= 0:
        raise PostError(f"no hand figure from a current of {finger_current:g} A and {fingers:g} fingers")
    return VDS / (finger_current * fingers)


def finger_count(total, finger):
    if finger <= 0:
        raise PostError(f"a lone finger of {finger:g} um has no width")
    count = total / finger
    if abs(count - round(count)) > 1e-6:
        raise PostError(f"the output width {total:g} um is not a whole number of {finger:g} um fingers")
    return round(count)


def drive(folder):
    columns = ["i(vdn9)", "i(vup9)", "i(vdn0)", "i(vup0)", "i(vln9)", "i(vlp9)", "i(vln0)", "i(vlp0)"]
    values = read_table(os.path.join(folder, "drive.txt"), columns)
    netlist = read_text(os.path.join(folder, "cells.spice"))
    deck = read_text(os.path.join(folder, "run.sp"))
    figures = {}
    for bit, cell in (("9", "cdac_drv_d9"), ("0", "cdac_drv_d0")):
        # pull-down sinks current from its source, pull-up feeds current into its source
        for sense, kind, sign in (("down", "n", -1), ("up", "p", 1)):
            source = f"i(v{'dn' if sense == 'down' else 'up'}{bit})"
            lone = f"i(vl{kind}{bit})"
            current = sign * single(values, source)
            finger = sign * single(values, lone)
            if current <= 0:
                raise PostError(f"{cell} pull-{sense} current {current:g} A has the wrong sense")
            fingers = finger_count(output_width(netlist, cell, kind), lone_width(deck, f"xlone_{kind}{bit}"))
            resistance = VDS / current
            figures[f"r_{sense}_d{bit}_ohm"] = resistance
            figures[f"hand_{sense}_d{bit}"] = resistance / hand_resistance(finger, fingers)
    return figures


def split(folder):
    values = read_table(os.path.join(folder, "split.txt"),
                        ["v(bs9)", "v(bs0)", "v(be9)", "v(be0)", "v(vref)", "i(vref)"])
    lsb = single(values, "v(vref)") / 1024
    if lsb <= 0:
        raise PostError(f"VREF of {lsb * 1024:g} V gives no LSB")
    shifts = [abs(single(values, f"v(bs{bit})") - single(values, f"v(be{bit})")) / lsb for bit in "90"]
    # VREF feeds two D9 and D0 pairs, all with the code low
    pair_ua = -single(values, "i(vref)") / 2 * 1e6
    if pair_ua < 0:
        raise PostError(f"VREF takes {-pair_ua:g} uA back, so the supplies are crossed")
    return {"shift_lsb": max(shifts), "low_lsb_d9": single(values, "v(bs9)") / lsb, "vref_pair_ua": pair_ua}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None


def drvsettle(folder):
    values = read_values(os.path.join(folder, "drvsettle.txt"), ["up_ns", "down_ns"])
    times = [single(values, "up_ns"), single(values, "down_ns")]
    if min(times) <= 0:
        raise PostError(f"a settling time of {min(times):g} ns comes before its edge")
    return {"settle_ns": max(times)}


POSTS = {"unitcap": unitcap, "drive": drive, "split": split, "drvsettle": drvsettle}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m plumb.posts {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("plumb.posts: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = POSTS[argv[0]](folder)
    except PostError as error:
        print(f"plumb.posts {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
