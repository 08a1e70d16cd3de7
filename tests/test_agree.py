# Bound against Monte Carlo

import math
from pathlib import Path

import numpy as np
import pytest

from plumb import agree
from plumb.cli import main
from plumb.records import read_sizing

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "records/cdac10.toml"
BITS = 10
TOP = 2 ** BITS - 1
MIDDLE = 2 ** (BITS - 1)
SAMPLES = 40
UNIT_V = 1.2 / 1024
UNIT_FF = 6.8


@pytest.fixture(scope="module")
def record():
    return read_sizing(RECORD)


def share(record):
    return record["unit"]["cu_ff"] / UNIT_FF


def predicted(record):
    """Predicted sigma in LSB of every line, keyed by its label."""
    lines = {f"DNL at {row['code']}": row["sigma_lsb"] * share(record) for row in record["carry"]}
    unit_sigma = record["unit"]["unit_sigma_pct"] / 100
    lines[f"INL at {MIDDLE}"] = math.sqrt(agree.inl_units(BITS)) * unit_sigma * share(record)
    return lines


def codes(record):
    return [row["code"] for row in record["carry"]]


def write_arraycap(path):
    lines = [f"c_b{bit}_ff = {2 ** bit * UNIT_FF:.6g}" for bit in range(BITS - 1, -1, -1)]
    lines += ["c_vss_ff = 227.9", f"c_unit_ff = {UNIT_FF}", "mid_step = -0.05"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sample(folder, corner, seed, weights, steps, carry_codes, title_corner=None):
    """One weights file as the weights post writes it, values in units of the nominal LSB."""
    lines = [f"# cdac10 weights at corner {title_corner or corner}, seed {seed}, written by tests/test_agree.py",
             "name,volts", f"vref,{1.2:.10e}"]
    lines += [f"d{bit},{weight * UNIT_V:.10e}" for bit, weight in enumerate(weights)]
    lines += [f"carry_{code},{step * UNIT_V:.10e}" for code, step in zip(carry_codes, steps)]
    path = folder / f"{corner}-seed{seed}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, weights, steps, carry_codes):
    folder.mkdir(exist_ok=True)
    for seed, (sample, sample_steps) in enumerate(zip(weights, steps), start=1):
        write_sample(folder, "tt", seed, sample, sample_steps, carry_codes)


def standard(generator, count):
    """Zero-mean values with a sample sigma of exactly one."""
    values = generator.standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def exact_run(record, ratios, seed=5):
    """Weights and steps whose sample sigma is exactly the ratio times the prediction on every line."""
    generator = np.random.default_rng(seed)
    targets = predicted(record)

    # choose the mid-scale INL, then the MSB that gives it with the lower bits ideal
    label = f"INL at {MIDDLE}"
    inl = standard(generator, SAMPLES) * targets[label] * ratios.get(label, 1.0)
    error = TOP * inl / (MIDDLE - 1 - inl)
    weights = np.tile(2.0 ** np.arange(BITS), (SAMPLES, 1))
    weights[:, -1] += error
    lsb = weights.sum(axis=1) / TOP

    # set each carry step against the sample's own LSB
    steps = np.empty((SAMPLES, len(record["carry"])))
    for index, code in enumerate(codes(record)):
        label = f"DNL at {code}"
        dnl = standard(generator, SAMPLES) * targets[label] * ratios.get(label, 1.0)
        steps[:, index] = (1 + dnl) * lsb
    return weights, steps


def unit_run(unit_sigma, count, seed):
    """Binary weights from independent unit errors, the unit sigma in LSB."""
    generator = np.random.default_rng(seed)
    units = 1 + unit_sigma * generator.standard_normal((count, TOP))
    starts = 2 ** np.arange(BITS) - 1
    return np.add.reduceat(units, starts, axis=1)


def carry_steps(weights, carry_codes):
    return np.stack([agree.level(weights, code) - agree.level(weights, code - 1) for code in carry_codes], axis=1)


def run(tmp_path, *options):
    arguments = ["agree", "--weights", str(tmp_path / "weights"), "--record", str(RECORD),
                 "--arraycap", str(tmp_path / "post.log"), "--plot", str(tmp_path / "agree.png")]
    return main(arguments + list(options))


# check the formulas against a plain Monte Carlo

def test_inl_formula_matches_a_monte_carlo_of_unit_errors(record):
    unit_sigma = 0.01
    weights = unit_run(unit_sigma, 4000, seed=11)
    carry_codes = codes(record)
    dnl, inl = agree.measure(weights, carry_steps(weights, carry_codes), carry_codes)

    expected = math.sqrt(agree.inl_units(BITS)) * unit_sigma
    assert math.sqrt(agree.inl_units(BITS)) == pytest.approx(16.0, abs=0.01)
    assert inl == pytest.approx(expected, rel=0.05)
    units = np.array([row["units"] for row in record["carry"]])
    worst = np.max(np.abs(dnl / (np.sqrt(units) * unit_sigma) - 1))
    assert worst < 0.05
    print(f"4000 samples: INL sigma {inl:.5f} LSB against {expected:.5f}, carries within {worst:.1%}")


# hold the ratios to the band

@pytest.mark.parametrize("label", ["DNL at 320", f"INL at {MIDDLE}"])
@pytest.mark.parametrize("ratio, status", [(1.5 * 1.001, 1), (1.5 / 1.001, 0),
                                           (1 / 1.5 / 1.001, 1), (1 / 1.5 * 1.001, 0)])
def test_band_edges(tmp_path, capsys, record, label, ratio, status):
    write_arraycap(tmp_path / "post.log")
    write_run(tmp_path / "weights", *exact_run(record, {label: ratio}), codes(record))
    assert run(tmp_path) == status
    out = capsys.readouterr().out
    assert (f"{label} (" in out) == bool(status)
    assert ("every ratio lies within" in out) == (not status)
    assert (tmp_path / "agree.png").is_file()
    print(f"{label} at ratio {ratio:.5f}: exit {status}")


@pytest.mark.parametrize("order", [(1.7, 2.3), (2.3, 1.7)])
def test_two_lines_out_of_band_named_in_either_order(tmp_path, capsys, record, order):
    labels = ("DNL at 192", f"INL at {MIDDLE}")
    ratios = dict(zip(labels, order))
    write_arraycap(tmp_path / "post.log")
    write_run(tmp_path / "weights", *exact_run(record, ratios), codes(record))
    assert run(tmp_path) == 1
    out = capsys.readouterr().out
    for label, ratio in ratios.items():
        assert f"{label} ({ratio:.3f})" in out
    worst = max(ratios, key=ratios.get)
    assert f"the worst is {worst}\n" in out
    print(f"ratios {ratios}: both named, worst {worst}")


def test_run_at_the_predicted_unit_sigma_passes(tmp_path, capsys, record):
    unit_sigma = record["unit"]["unit_sigma_pct"] / 100 * share(record)
    weights = unit_run(unit_sigma, SAMPLES, seed=3)
    write_arraycap(tmp_path / "post.log")
    write_run(tmp_path / "weights", weights, carry_steps(weights, codes(record)), codes(record))

    # leave a nominal sample and another corner beside the run
    write_sample(tmp_path / "weights", "tt", "nominal", 2.0 ** np.arange(BITS), np.ones(15), codes(record))
    write_sample(tmp_path / "weights", "ss", 1, 2.0 ** np.arange(BITS), np.ones(15), codes(record))

    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "ignored 2 files: 1 at ss, tt-seednominal.csv" in out
    assert f"share {share(record):.4f}" in out
    ratios = [float(line.split()[5]) for line in out.splitlines() if line.startswith(("DNL ", "INL "))]
    assert len(ratios) == 16 and 0.75 < min(ratios) and max(ratios) < 1.33
    print(f"unit sigma {unit_sigma:.5f} LSB: ratios {min(ratios):.3f} to {max(ratios):.3f}, exit 0")


# refuse a wrong set of inputs

@pytest.fixture
def good_run(tmp_path, record):
    write_arraycap(tmp_path / "post.log")
    write_run(tmp_path / "weights", *exact_run(record, {}), codes(record))
    return tmp_path


def refused(tmp_path, capsys, *phrases):
    assert run(tmp_path) == 2
    err = capsys.readouterr().err
    assert err.startswith("plumb: ")
    for phrase in phrases:
        assert phrase in err
    assert not (tmp_path / "agree.png").exists()
    return err.strip()


@pytest.mark.parametrize("count", [39, 41])
def test_wrong_number_of_files_fails(good_run, capsys, record, count):
    folder = good_run / "weights"
    if count < SAMPLES:
        (folder / "tt-seed40.csv").unlink()
    else:
        (folder / "tt-seed41.csv").write_text((folder / "tt-seed1.csv").read_text().replace("seed 1,", "seed 41,"))
    print(refused(good_run, capsys, f"holds {count} weight files", "40 expected"))


def test_file_of_another_corner_fails(good_run, capsys):
    path = good_run / "weights/tt-seed5.csv"
    path.write_text(path.read_text().replace("at corner tt,", "at corner ss,"))
    print(refused(good_run, capsys, "tt-seed5.csv", "corner ss"))


def test_garbled_file_fails(good_run, capsys):
    path = good_run / "weights/tt-seed7.csv"
    path.write_text(path.read_text().replace("d3,", "d3,1.2.3e-3,"))
    print(refused(good_run, capsys, "tt-seed7.csv", "line"))


def test_missing_arraycap_log_fails(good_run, capsys):
    (good_run / "post.log").unlink()
    print(refused(good_run, capsys, "post.log"))
