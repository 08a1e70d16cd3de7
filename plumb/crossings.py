# Crossings report

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/crossings.toml"
BENCHES = ("settle", "track", "droop", "stress", "weights")


CORNER_ROWS = ("| ss_cold | ss | 1.08 V | -40 C | high |", "| ff_hot_low | ff | 1.08 V | 85 C | low |",
               "| ss_low_passives | ss | 1.08 V | 85 C | low |", "| ff_high_passives | ff | 1.32 V | -40 C | high |",
               "| ff_hot | ff | 1.32 V | 85 C | low |")


class CrossingsError(RuntimeError):
    pass


def read_limits(config):
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {config}: {error}") from None
    return {row["name"]: row for row in rows}


def read_values(path):
    """Rows of a signoff values table: row, where, value and unit."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise CrossingsError(f"{path} has no header row,where,value,unit")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 4:
            raise CrossingsError(f"{path} line {number} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise CrossingsError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        values.append((fields[0], fields[1], value, fields[3]))
    if not values:
        raise CrossingsError(f"{path} holds no value")
    return values


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def report(values, limits, command):
    lines = ["<!-- Written by python3 -m plumb.crossings (make crossings); run it again rather than editing this file -->",
             "", "# Crossings", "",
             "The locked corners move process, passives, temperature and supply together. The runs below",
             "cover the crossings that they leave out, on the extracted block, and one Monte Carlo of the",
             "weights at ff, 85 C and 1.32 V, where the split bench puts the code-low plate of D9 highest.",
             f"Every figure comes from one run of `{command}`, which `make crossings` starts.", "",
             "| Corner | Process | VDD | Temperature | Passives |", "|---|---|---|---|---|",
             *CORNER_ROWS, "",
             "| Row | Corner | Figure | Limit | Verdict |", "|---|---|---|---|---|"]
    # keep the worst sample of each row and corner
    worst = {}
    for name, where, value, unit in values:
        if name not in limits:
            raise CrossingsError(f"the values name a row {name} that {CONFIG} does not hold")
        corner, _, sample = where.partition(" sample ")
        low = "min" in limits[name] and "max" not in limits[name]
        key = (name, corner)
        if key not in worst or (value < worst[key][0] if low else value > worst[key][0]):
            worst[key] = (value, unit, worst.get(key, (0, 0, 0))[2] + (1 if sample else 0))
        elif sample:
            worst[key] = (worst[key][0], unit, worst[key][2] + 1)
    missed = []
    for (name, corner), (value, unit, samples) in worst.items():
        row = limits[name]
        state = verdict(row, value)
        if state == "missed":
            missed.append(f"{name} at {corner}")
        where = f"{corner}, worst of {samples} samples" if samples else corner
        lines.append(f"| {name} | {where} | {value:.4g} {unit} | {limit_text(row)} {unit} | {state} |")
    lines.append("")
    if missed:
        lines.append("The crossings that miss stand in `signoff/pending`: " + ", ".join(missed) + ".")
    else:
        lines.append("Every crossing meets its limit.")
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumb.crossings", description="Run and report the crossings.")
    parser.add_argument("--values", help="report a values table of an earlier run instead of running signoff")
    parser.add_argument("-o", "--output", default="doc/crossings.md")
    args = parser.parse_args(argv)
    command = f"signoff sim {CONFIG} {' '.join(BENCHES)}"
    try:
        values_path = args.values
        if values_path is None:
            print(f"crossings: running {command}")
            result = subprocess.run(command.split(), capture_output=True, text=True)
            sys.stdout.write(result.stdout)
            values_path = f"build/signoff/crossings.sim.{'+'.join(BENCHES)}/spec/values.csv"
            if "Not a sign-off" not in result.stdout:
                raise CrossingsError(f"signoff sim did not finish: {result.stderr.strip()[-500:]}")
        text, missed = report(read_values(values_path), read_limits(CONFIG), command)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    print(f"crossings: wrote {args.output}, {len(missed)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
