# trnoise against trrandom at tt

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kit import DEFAULT_KIT, corner_header, run_ngspice
from .scurve import FitError, fit_normal

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "noise.sp"
RECORD = ROOT / "records" / "sar_comparator.toml"
EXTRACTED = ROOT / "build" / "extracted" / "sar_comparator.spice"
RUN_SECONDS = 3600
SOURCE = re.compile(r"^trnoise\(([0-9.]+)u ([0-9.]+)p 0 0\)$")
SIZED = ("let nt = $t_int / 20\n", "let na = sqrt(s_in / (2 * nt))\n")
TRRANDOM = "vnoise inp in trrandom(2 {nt} {td} {na} 0)\n"


class CheckError(RuntimeError):
    pass


def record_source(path=RECORD):
    try:
        text = tomllib.loads(Path(path).read_text())["noise"]["tt_source"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path} gives no noise source at tt: {error}") from None
    match = SOURCE.match(text)
    if not match:
        raise CheckError(f"{path}: {text!r} is not a trnoise(NA NT 0 0) source")
    return float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-12


# Both kinds run the S-curve with the clock edge at 20 ns rather than 220 ns, because trnoise has
# no delay and its steps would otherwise fill 200 ns of reset in every decision.
SHIFTS = (
    ("vclk clk 0 pulse({clklow} {vdd} 220n 0.1n 0.1n 40n 80n)\n",
     ".param edge = 220n\nvclk clk 0 pulse({clklow} {vdd} {edge} 0.1n 0.1n 40n 80n)\n"),
    ("alterparam td = 219.5n\n", "alterparam td = 19.5n\nalterparam edge = 20n\n"),
    ("let stop = 220.05e-9 + 2 * $t_slow + 3e-9\n", "let stop = 20.05e-9 + 2 * $t_slow + 3e-9\n"),
)


def bench_deck(title, replacements):
    """The noise bench at tt on the extracted cell, with each (old, new) line replaced."""
    body = BENCH.read_text().split("\n", 1)[1]
    for old, new in replacements:
        if old not in body:
            raise CheckError(f"{BENCH} has no line {old.strip()!r}")
        body = body.replace(old, new)
    if not EXTRACTED.is_file():
        raise CheckError(f"{EXTRACTED} is missing; make build/extracted/sar_comparator.spice writes it")
    return (f"* {title}\n" + corner_header(DEFAULT_KIT, "tt") + ".param vdd = 1.2\n" + EXTRACTED.read_text()
            + body)


def deck(kind, amplitude, step):
    """The noise bench with the record's source, as trrandom or as trnoise."""
    replacements = [(SIZED[0], f"let nt = {step:.6g}\n"), (SIZED[1], f"let na = {amplitude:.6g}\n"), *SHIFTS]

    # trnoise steps from the start of every run, so it waits with a step of 1 s until the S-curve
    if kind == "trnoise":
        replacements += [(TRRANDOM, "vnoise inp in trnoise({na} {nt} 0 0)\n"), (".param nt = 1n\n", ".param nt = 1\n")]
    return bench_deck(f"noise bench at tt with the record's {kind} source", replacements)


def fit_decisions(text):
    """Normal fit of the shares of OUTP above OUTN at each input of a noise bench's log."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "decision":
            counts.setdefault(float(words[1]), []).append(float(words[2]) > float(words[3]))
    return fit_normal([(units / 128, sum(found), len(found)) for units, found in counts.items()])


def sigma(kind, amplitude, step, seed):
    text = run_ngspice(deck(kind, amplitude, step), ["noise.txt"], settings=f"set rndseed={seed}",
                       seconds=RUN_SECONDS)["noise.txt"]
    try:
        fit = fit_decisions(text)
    except FitError as error:
        raise CheckError(f"{kind} run with seed {seed}: {error}") from None
    print(f"trnoise check: {kind} seed {seed}: {fit.sigma:.4f} +- {fit.sigma_error:.4f} LSB", flush=True)
    return fit.sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumb.trnoise_check",
                                     description="S-curve sigma of the record's trnoise source against trrandom")
    parser.add_argument("--runs", type=int, default=3, help="runs of each source (default: 3)")
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        amplitude, step = record_source()
        print(f"trnoise check: the record's source at tt is {amplitude * 1e6:.4g} uV in steps of {step * 1e12:.4g} ps")
        jobs = [(kind, seed) for kind in ("trrandom", "trnoise") for seed in range(1, args.runs + 1)]
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda job: sigma(job[0], amplitude, step, job[1]), jobs))
    except CheckError as error:
        print(f"trnoise check: {error}", file=sys.stderr)
        return 2
    for kind in ("trrandom", "trnoise"):
        values = [value for (name, _), value in zip(jobs, results) if name == kind]
        print(f"trnoise check: {kind}: mean {sum(values) / len(values):.4f} LSB over {len(values)} runs "
              f"({', '.join(f'{value:.4f}' for value in values)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
