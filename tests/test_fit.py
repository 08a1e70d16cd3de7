# MIM mismatch fit

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from plumb import fit
from plumb.cli import main
from plumb.fit import FitError
from plumb.kit import KitError

import raw_cases

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "fit"
FAULTS = Path(__file__).parent / "faults"
FIT_RECORD = ROOT / "records" / "mim_fit.toml"
KIT = "sky130A"
DW_UM = 0.15
STATED = 0.47 * math.sqrt(2)

RAW_SIDES = raw_cases.SIDES
RAW_PAIRS = raw_cases.PAIRS


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.err.strip()


def synthetic(sigmas, pairs=10, seeds=(1,), sides=(1.0, 2.0, 4.0, 8.0)):
    """A table whose pair differences have exactly the given sigma at each side."""
    rows = []
    for seed in seeds:
        for side, sigma in zip(sides, sigmas):
            # alternate signs, so the mean is zero and the sample deviation is sigma
            step = sigma * math.sqrt((pairs * len(seeds) - 1) / (pairs * len(seeds)))
            for pair in range(pairs):
                d = step if pair % 2 == 0 else -step
                rows.append(("tt_mm", seed, side, pair, 10 * (1 + d / 2), 10 * (1 - d / 2)))
    table = pd.DataFrame(rows, columns=fit.TABLE_COLUMNS)
    return fit.differences(table)


def pelgrom(coefficient_pct, sides=(1.0, 2.0, 4.0, 8.0)):
    return [coefficient_pct / 100 / (side + DW_UM) for side in sides]


# fit the line

def test_exact_pelgrom_table_gives_its_coefficient():
    result = fit.fit_table(synthetic(pelgrom(0.66)), DW_UM)
    assert result.coefficient_pct_um == pytest.approx(0.66, rel=1e-9)
    assert all(abs(area.residual) < 1e-9 for area in result.areas)
    print(f"exact table: A_C {result.coefficient_pct_um:.4f} %um")


def test_sigma_of_a_side_by_hand():
    # sigma of dC/C of side 1 in the committed pairs, by numpy alone
    table = pd.read_csv(CASES / "pairs.csv", comment="#")
    side = table[table["side_um"] == 1.0]
    d = (side["c_a_ff"] - side["c_b_ff"]) / ((side["c_a_ff"] + side["c_b_ff"]) / 2)
    hand = float(np.std(d.to_numpy(), ddof=1)) * 100
    result = fit.fit_table(fit.read_table(CASES / "pairs.csv"), DW_UM)
    assert result.areas[0].side_um == 1.0
    assert result.areas[0].sigma_pct == pytest.approx(hand, rel=1e-9)
    print(f"side 1: sigma {hand:.4f} % by hand, {result.areas[0].sigma_pct:.4f} % in the fit")


def worst_residual_case(residual, index):
    """Sigmas on the line but one, placed so that its residual after the fit is the given one."""
    x = np.array([1 / (side + DW_UM) for side in (1.0, 2.0, 4.0, 8.0)])
    weight = x[index] ** 2 / (x @ x)
    error = residual / (1 - (1 + residual) * weight)
    sigmas = list(0.0066 * x)
    sigmas[index] *= 1 + error
    return sigmas


@pytest.mark.parametrize("residual", [0.199, -0.199])
def test_residual_just_under_limit_passes(residual):
    result = fit.fit_table(synthetic(worst_residual_case(residual, 3)), DW_UM)
    worst = max(result.areas, key=lambda area: abs(area.residual))
    assert worst.side_um == 8.0
    assert worst.residual == pytest.approx(residual, abs=1e-9)
    print(f"residual {worst.residual:+.4f} at 8 um passes")


@pytest.mark.parametrize("residual", [0.201, -0.201])
def test_residual_just_over_limit_fails(residual):
    with pytest.raises(FitError, match=r"residual at the 8 um side is .*20.1%.*not of Pelgrom form"):
        fit.fit_table(synthetic(worst_residual_case(residual, 3)), DW_UM)
    print(f"residual {residual:+.3f} at 8 um fails")


@pytest.mark.parametrize("first, second", [(0.25, 0.18), (0.18, 0.25)])
def test_worst_residual_is_found_in_both_orders(first, second):
    # two points off the line, the larger one named whichever comes first
    x = np.array([1 / (side + DW_UM) for side in (1.0, 2.0, 4.0, 8.0)])
    sigmas = list(0.0066 * x)
    sigmas[2] *= 1 + first
    sigmas[3] *= 1 + second
    with pytest.raises(FitError) as caught:
        fit.fit_table(synthetic(sigmas), DW_UM)
    side = 4 if first > second else 8
    assert f"the {side} um side" in str(caught.value)
    print(f"off by {first} and {second}: {caught.value}")


def test_fewer_than_three_areas_fail():
    with pytest.raises(FitError, match="at least three areas"):
        fit.fit_table(synthetic(pelgrom(0.66, (1.0, 2.0)), sides=(1.0, 2.0)), DW_UM)


# hold the fit to the model's stated term

@pytest.mark.parametrize("ratio", [0.901, 1.099])
def test_stated_comparison_just_inside_passes(ratio):
    assert fit.hold_to_stated(STATED * ratio, STATED) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.899, 1.101, 2.0, 0.5])
def test_stated_comparison_outside_fails(ratio):
    with pytest.raises(FitError, match=f"{ratio:.3f} times the stated"):
        fit.hold_to_stated(STATED * ratio, STATED)
    print(f"{ratio} times the stated term fails")


def test_table_of_twice_the_mismatch_fails(tmp_path):
    table = pd.read_csv(CASES / "pairs.csv", comment="#")
    middle = (table["c_a_ff"] + table["c_b_ff"]) / 2
    table["c_a_ff"] = middle + 2 * (table["c_a_ff"] - middle)
    table["c_b_ff"] = middle + 2 * (table["c_b_ff"] - middle)
    path = tmp_path / "doubled.csv"
    table.to_csv(path, index=False)
    with pytest.raises(FitError, match=r"1\.98. times the stated"):
        fit.refit(path, KIT)
    print("twice the mismatch fails the stated comparison")


def test_committed_pairs_refit_passes():
    record, result, report, _ = fit.refit(CASES / "pairs.csv", KIT)
    assert record.startswith("# Generated by plumb fit")
    assert 0.9 < result.coefficient_pct_um / STATED < 1.1
    assert result.low_pct_um < result.coefficient_pct_um < result.high_pct_um
    print(report)


def test_fit_without_square_root_fails(tmp_path):
    # apply the deliberate test bug to a copy of the package and refit the committed pairs
    shutil.copytree(ROOT / "plumb", tmp_path / "plumb")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "fit_drop_sqrt.patch")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    refit = subprocess.run([sys.executable, "-m", "plumb", "fit", "--from-table", str(CASES / "pairs.csv"),
                            "-o", str(tmp_path / "fit.toml")], cwd=tmp_path, capture_output=True, text=True)
    assert refit.returncode == 2
    assert "not of Pelgrom form" in refit.stderr
    assert not (tmp_path / "fit.toml").exists()
    print(f"patched copy: {refit.stderr.strip()}")


# refuse draws that do not behave

def fake_runner(values):
    """A runner that gives each run the differences that values(seed, call) picks."""
    calls = []

    def runner(kit, section, seed, sides, pairs):
        calls.append(seed)
        rows = [(seed, side, pair, 10.0 + values(seed, len(calls), side, pair), 10.0)
                for side in sides for pair in range(pairs)]
        return pd.DataFrame(rows, columns=["seed", "side_um", "pair", "c_a_ff", "c_b_ff"])
    return runner


def test_seed_that_does_not_repeat_fails():
    runner = fake_runner(lambda seed, call, side, pair: 0.01 * ((seed * 7 + call * 13 + pair) % 5 - 2))
    with pytest.raises(FitError, match="seed 1 run twice gave different draws"):
        fit.run_fit(KIT, sides=(1.0, 2.0, 4.0), pairs=4, samples=3, workers=1, runner=runner, progress=print)


def test_two_seeds_with_equal_draws_fail():
    runner = fake_runner(lambda seed, call, side, pair: 0.01 * ((min(seed, 2) * 7 + pair) % 5 - 2))
    with pytest.raises(FitError, match="seeds 2 and 3 gave equal draws"):
        fit.run_fit(KIT, sides=(1.0, 2.0, 4.0), pairs=4, samples=3, workers=1, runner=runner, progress=print)


def test_seeds_that_differ_and_repeat_pass():
    runner = fake_runner(lambda seed, call, side, pair: 0.01 * ((seed * 7 + pair) % 5 - 2))
    table, seeds = fit.run_fit(KIT, sides=(1.0, 2.0, 4.0), pairs=4, samples=3, workers=1, runner=runner,
                               progress=print)
    assert seeds == [1, 2, 3]
    assert len(table) == 3 * 3 * 4


def test_plain_tt_section_has_no_mismatch(tmp_path, capsys):
    code, error = run(["fit", "--section", "tt", "--sides", "1,2,4", "--pairs", "2", "--samples", "2",
                       "-o", str(tmp_path / "tt.toml")], capsys)
    assert code == 2
    assert "shows no mismatch" in error
    assert not (tmp_path / "tt.toml").exists()
    print(f"plain tt: {error}")


# refuse a kit, a run or an output that cannot be used

def test_missing_kit_fails(tmp_path, capsys):
    code, error = run(["fit", "--kit", "nokit", "-o", str(tmp_path / "nokit.toml")], capsys)
    assert code == 2
    assert error.startswith("plumb: ") and "nokit is not on this machine" in error
    assert not (tmp_path / "nokit.toml").exists()
    with pytest.raises(KitError):
        fit.run_fit("nokit", runner=fake_runner(lambda *args: 0.0))
    print(f"fit --kit nokit: {error}")


def test_ngspice_failure_fails():
    with pytest.raises(FitError, match="ngspice failed on seed 1.*nosection not found"):
        fit.run_sample(KIT, "nosection", 1, RAW_SIDES, RAW_PAIRS)


def test_run_past_its_limit_fails():
    with pytest.raises(FitError, match="did not finish seed 1 within the 0.01 s allowed to 12 capacitors"):
        fit.run_sample(KIT, "tt_mm", 1, RAW_SIDES, RAW_PAIRS, parse_seconds=0.01, device_seconds=0)


def test_run_limit_follows_the_count():
    assert fit.run_limit([1.0, 2.0, 4.0, 8.0], 100) == pytest.approx(60 + 0.05 * 800)
    assert fit.run_limit([1.0, 2.0, 4.0], 2) == pytest.approx(60 + 0.05 * 12)


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    # run the tiny deck once for every raw case, because raw files are not committed
    return raw_cases.write_raw_cases(tmp_path_factory.mktemp("raw"))


def test_good_raw_reads_at_the_drawn_area(raws):
    table = fit.read_pairs(raws / "good.raw", 1, RAW_SIDES, RAW_PAIRS, KIT)
    assert len(table) == len(RAW_SIDES) * RAW_PAIRS

    # 2 fF/um2 on (side + 0.15 um) squared, the model's area term
    for side in RAW_SIDES:
        hand = 2.0 * (side + DW_UM) ** 2
        measured = table.loc[table["side_um"] == side, ["c_a_ff", "c_b_ff"]].to_numpy()
        assert np.all(np.abs(measured / hand - 1) < 0.01), f"side {side}: {measured} against {hand}"
        print(f"side {side}: {measured.ravel()} fF against {hand:.4f} fF by hand")


@pytest.mark.parametrize("name, message", [("truncated", "Not enough data"),
                                           ("garbled", "not within a factor of 2"),
                                           ("missing", "cannot read")])
def test_bad_raw_fails(raws, name, message):
    with pytest.raises(FitError, match=message):
        fit.read_pairs(raws / f"{name}.raw", 1, RAW_SIDES, RAW_PAIRS, KIT)


def test_raw_without_a_pair_fails(raws):
    with pytest.raises(FitError, match=r"has no trace i\(vs8p0a\)"):
        fit.read_pairs(raws / "good.raw", 1, [1.0, 2.0, 8.0], RAW_PAIRS, KIT)


# refuse pairs tables that cannot be used

def edited_table(tmp_path, edit):
    path = tmp_path / "pairs.csv"
    path.write_text(edit((CASES / "pairs.csv").read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("c_b_ff", "c_x_ff", 1), "has no column c_b_ff"),
    (lambda text: text.replace("tt_mm,1,1,0,2.6", "tt_mm,1,1,0,x2.6", 1), "not a pair of numbers"),
    (lambda text: text.replace("tt_mm,1,1,0,2.6", "tt_mm,1,1,0,-2.6", 1), "not a finite number above zero"),
    (lambda text: text.replace("tt_mm,2,", "ss_mm,2,"), "mixes the sections"),
    (lambda text: text.split("\n", 1)[0] + "\n", "cannot read the pairs table|not a pair of numbers"),
], ids=["column", "text", "negative", "sections", "empty"])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(FitError, match=message):
        fit.refit(edited_table(tmp_path, edit), KIT)


def test_missing_table_fails(tmp_path, capsys):
    code, error = run(["fit", "--from-table", str(tmp_path / "none.csv"), "-o", str(tmp_path / "out.toml")],
                      capsys)
    assert code == 2
    assert "there is no pairs table" in error
    assert not (tmp_path / "out.toml").exists()


# write and read the record

def test_refit_record_is_read_by_size(tmp_path, capsys):
    record = tmp_path / "fit.toml"
    code, _ = run(["fit", "--from-table", str(CASES / "pairs.csv"), "-o", str(record),
                   "--table", str(tmp_path / "again.csv")], capsys)
    assert code == 0
    assert record.read_text().startswith("# Generated by plumb fit --from-table ")
    assert (tmp_path / "fit.png").stat().st_size > 1000
    assert (tmp_path / "again.csv").read_text().startswith("# Generated by plumb fit --from-table ")
    fitted = tomllib.loads(record.read_text())["fit"]["coefficient_pct_um"]

    code, _ = run(["size", "--fit", str(record), "-o", str(tmp_path / "size.toml")], capsys)
    assert code == 0
    sizing = tomllib.loads((tmp_path / "size.toml").read_text())
    assert sizing["inputs"]["coefficient_pct_um"] == pytest.approx(fitted)
    assert sizing["inputs"]["coefficient_source"].startswith("fitted: ")
    print(f"size took {fitted:.4f} %um from {record.name}")


def test_committed_record_is_the_default_fit():
    record = tomllib.loads(FIT_RECORD.read_text())
    assert FIT_RECORD.read_text().startswith("# Generated by plumb fit with no arguments")
    assert record["inputs"]["samples"] == 8 and record["inputs"]["pairs"] == 100
    assert record["inputs"]["sides_um"] == [1.0, 2.0, 4.0, 8.0]
    assert record["inputs"]["section"] == "tt_mm"
    assert record["fit"]["low_pct_um"] < record["fit"]["coefficient_pct_um"] < record["fit"]["high_pct_um"]


@pytest.mark.parametrize("edit, message", [
    (None, "there is no fit record"),
    (lambda text: text.replace("coefficient_pct_um = ", "coefficient_pct_um = = "), "not a readable record"),
    (lambda text: "# Fitted by hand\n" + text.split("\n", 1)[1], "does not begin with the line"),
    (lambda text: text.replace('kit = "sky130A"', 'kit = "nokit"'), "was fitted on nokit"),
    (lambda text: text.replace("coefficient_pct_um = 0.", "coefficient_pct_um = -0."), "must be above zero"),
], ids=["missing", "garbled", "title", "kit", "negative"])
def test_size_refuses_bad_fit_record(tmp_path, capsys, edit, message):
    path = tmp_path / "fit.toml"
    if edit is not None:
        path.write_text(edit(FIT_RECORD.read_text()))
    code, error = run(["size", "--fit", str(path), "-o", str(tmp_path / "size.toml")], capsys)
    assert code == 2
    assert message in error
    assert not (tmp_path / "size.toml").exists()
    print(f"size --fit: {error}")


def test_make_fits_first_only_when_the_record_is_missing(tmp_path):
    # dry-run the Makefile in a folder with and without the fit record
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "plumb", tmp_path / "plumb")
    (tmp_path / "pyproject.toml").touch()
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".installed").touch()

    def dry_run():
        run = subprocess.run(["make", "-n", "size"], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return run.stdout

    missing = dry_run()
    assert "-m plumb fit -o records/mim_fit.toml" in missing
    assert missing.index("-m plumb fit") < missing.index("-m plumb size")
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "mim_fit.toml").touch()
    present = dry_run()
    assert "-m plumb fit" not in present and "-m plumb size" in present
    print(f"no record:\n{missing}\nwith a record:\n{present}")
