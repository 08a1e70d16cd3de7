# Crossings report

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = "<!-- Written by python3 -m plumb.crossings (make crossings); run it again rather than editing this file -->"
SAMPLE = re.compile(r"(?P<point>.+) sample (?P<sample>\d+)")
STATISTIC = re.compile(r"(?P<point>.+), (?P<statistic>\S+) of (?P<count>\d+) samples")

# signoff lists a 3sigma as its two ends, mean minus and plus three sigma
STATISTIC_VALUES = {"3sigma": 2}


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    title: str
    config: str
    benches: tuple
    about: str

    @property
    def command(self):
        return f"signoff sim {self.config} {' '.join(self.benches)}"

    @property
    def values_path(self):
        return f"build/signoff/{Path(self.config).stem}.sim.{'+'.join(self.benches)}/spec/values.csv"


CDAC = Part("cdac10", "signoff/crossings.toml", ("settle", "track", "droop", "stress", "weights"),
            "The block is run at the four crossings, and the weights get one Monte Carlo at ff, 85 C and\n"
            "1.32 V, where the split bench puts the code-low plate of D9 highest.")
COMPARATOR = Part("sar_comparator", "signoff/crossings_comparator.toml", ("offset", "decision"),
                  "The offset gets a Monte Carlo of 40 samples at ff, 85 C and 1.08 V, and offset_3sigma is the\n"
                  "mean minus and plus three sigma of those samples as signoff computes them. The decision time and\n"
                  "the wrong decisions are run at the four crossings. The cell holds no kit resistor or capacitor,\n"
                  "so a crossing that differs from a locked corner only in its passives repeats that corner's figures.")
PARTS = (CDAC, COMPARATOR)


def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None


def read_limits(path):
    return limits_of(read_config(path))


def limits_of(config):
    return {row["name"]: row for row in config.get("spec", [])}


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
        if value != value:
            raise CrossingsError(f"{path} line {number}: {fields[0]} is not a number")

        # keep the crossings on the extracted blocks
        if len(fields) > 4 and fields[4] not in ("layout", ""):
            raise CrossingsError(f"{path} line {number}: {fields[0]} was simulated on the {fields[4]}")
        values.append((fields[0], fields[1], value, fields[3]))
    if not values:
        raise CrossingsError(f"{path} holds no value")
    return values


def margin(row, value):
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars)


def verdict(row, value):
    return "missed" if margin(row, value) < 0 else "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def judge(values, config, name):
    """Table lines and misses of one run's values against the rows of its configuration."""
    limits = limits_of(config)
    corners = {corner["name"] for corner in config.get("corner", [])}

    # group the values by row and point
    groups = {}
    for row_name, where, value, unit in values:
        if row_name not in limits:
            raise CrossingsError(f"the values name a row {row_name} that {name} does not hold")
        row = limits[row_name]
        statistic, sample = STATISTIC.fullmatch(where), SAMPLE.fullmatch(where)
        point = (statistic or sample)["point"] if statistic or sample else where
        if point.split()[0] not in corners:
            raise CrossingsError(f"{row_name} is given at {where!r}, which names no corner of {name}")
        wanted = row.get("statistic", "worst")
        if statistic:
            if statistic["statistic"] != wanted or int(statistic["count"]) != row.get("samples"):
                raise CrossingsError(f"{row_name} is given as the {statistic['statistic']} of {statistic['count']} "
                                     f"samples, and {name} asks for the {wanted} of {row.get('samples')}")
        elif wanted != "worst":
            raise CrossingsError(f"{row_name} is given at {where!r}, and {name} asks for its {wanted}")
        group = groups.setdefault((row_name, point), {"values": [], "samples": set(), "unit": unit, "statistic": statistic})
        group["values"].append(value)
        if sample:
            group["samples"].add(int(sample["sample"]))

    # check that every row has a limit and came back at each of its corners
    for row_name, row in limits.items():
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"the row {row_name} of {name} has no limit")
        found = {point.split()[0] for name_found, point in groups if name_found == row_name}
        lost = [corner for corner in row.get("corners", []) if corner not in found]
        if not found or lost:
            raise CrossingsError(f"the values give no {row_name}" + f" at {', '.join(lost)}" * bool(lost))

    lines = ["| Row | Corner | Figure | Limit | Verdict |", "|---|---|---|---|---|"]
    missed = []
    for (row_name, point), group in groups.items():
        row, numbers, unit = limits[row_name], group["values"], group["unit"]
        wanted = row.get("samples", 0)
        if not group["statistic"] and len(group["samples"]) != wanted:
            raise CrossingsError(f"{row_name} at {point} has {len(group['samples'])} samples, and {name} asks for {wanted}")
        if group["statistic"] and len(numbers) != STATISTIC_VALUES.get(row["statistic"], 1):
            raise CrossingsError(f"{row_name} at {point} gives its {row['statistic']} as {len(numbers)} values")

        # judge the point by its value nearest to a limit, or past one
        worst = min(numbers, key=lambda value: margin(row, value))
        state = verdict(row, worst)
        if state == "missed":
            missed.append(f"{row_name} at {point}")
        if group["statistic"]:
            where = f"{point}, {row['statistic']} of {wanted} samples"
            figure = " to ".join(f"{value:.4g}" for value in sorted(numbers))
        else:
            where = f"{point}, worst of {wanted} samples" if wanted else point
            figure = f"{worst:.4g}"
        lines.append(f"| {row_name} | {where} | {figure} {unit} | {limit_text(row)} {unit} | {state} |")
    return lines, missed


def corner_table(configs):
    used = {}
    for config in configs:
        known = {corner["name"]: corner for corner in config.get("corner", [])}
        for row in config.get("spec", []):
            for name in row.get("corners", known):
                used.setdefault(name, known[name])
    lines = ["| Corner | Process | VDD | Temperature | Passives |", "|---|---|---|---|---|"]
    for name, corner in used.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")
    return lines


def report(sections):
    """The document from the (part, config, table lines, misses) of each run."""
    lines = [HEADER, "", "# Crossings", "",
             "The locked corners move process, passives, temperature and supply together. The runs below",
             "cover the crossings that they leave out, on the extracted blocks. `make crossings` starts them",
             "outside CI, once per release, and writes this file. To write it again from earlier runs without",
             "simulating, give the values.csv of each run to `--values` (cdac10) and `--comparator-values`",
             "(sar_comparator).", "",
             *corner_table([config for _, config, _, _ in sections])]
    missed = []
    for part, _, table, misses in sections:
        lines += ["", f"## {part.title}", "", part.about,
                  f"Every figure in this table comes from one run of `{part.command}`.", "", *table]
        missed += misses
    lines.append("")
    if missed:
        lines.append("The crossings that miss stand in `signoff/pending`: " + ", ".join(missed) + ".")
    else:
        lines.append("Every crossing meets its limit.")
    return "\n".join(lines) + "\n", missed


def simulate(part):
    print(f"crossings: running {part.command}", flush=True)
    try:
        process = subprocess.Popen(part.command.split(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CrossingsError(f"cannot start signoff: {error.strerror}") from None

    # echo the run as it goes, and keep its last line
    last = ""
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        last = line.strip() or last
    process.wait()

    # A missed row exits 1 and still ends in the sim's closing line, so only that line shows a finished run.
    if not last.startswith("Not a sign-off"):
        raise CrossingsError(f"{part.command} did not finish (exit {process.returncode}); its output is above")
    return part.values_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumb.crossings", description="Run and report the crossings.")
    parser.add_argument("--values", help="report this values table of an earlier cdac10 run instead of running it")
    parser.add_argument("--comparator-values",
                        help="report this values table of an earlier sar_comparator run instead of running it")
    parser.add_argument("-o", "--output", default="doc/crossings.md")
    args = parser.parse_args(argv)
    given = {CDAC: args.values, COMPARATOR: args.comparator_values}
    try:
        # judge the tables given before any long run starts
        sections = {}
        for part in sorted(PARTS, key=lambda part: given[part] is None):
            config = read_config(part.config)
            path = given[part] or simulate(part)
            print(f"crossings: judging {path} against {part.config}")
            table, misses = judge(read_values(path), config, part.config)
            sections[part] = (part, config, table, misses)
        text, missed = report([sections[part] for part in PARTS])
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    print(f"crossings: wrote {args.output}, {len(missed)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
