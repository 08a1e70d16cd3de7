# Mismatch fit of the comparator's input devices

import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from spicelib import RawRead

from plumb import devfit
from plumb.cli import main
from plumb.fit import FitError, library_path, simulate
from plumb.kit import KitError
from plumb.records import RecordError, need, read_generated

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "devfit"
KIT = "sky130A"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
RECORDS = {NFET: ROOT / "records" / "nfet_lvt_fit.toml", PFET: ROOT / "records" / "pfet_lvt_fit.toml"}
SHAPES = devfit.SHAPES_UM

# the small deck of the raw file cases
RAW_SHAPES = [(1.0, 1.0), (4.0, 1.0), (16.0, 1.0)]
RAW_PAIRS = 2

# the resistively loaded pair of the offset bench
OFFSET_W_UM = 16.0
OFFSET_L_UM = 1.0
OFFSET_COPIES = 200
OFFSET_SEED = 101
VDD_V = 1.2
COMMON_MODE_V = 0.8
LOAD_OHM = 20e3
STEP_MV = 1.0
OFFSET_LIMIT = 0.15


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.err.strip()


def synthetic(sigmas_mv, pairs=10, seeds=(1,), shapes=SHAPES):
    """A table whose pair differences have exactly the given sigma at each shape."""
    rows = []
    for seed in seeds:
        for (w, l), sigma in zip(shapes, sigmas_mv):
            # alternate signs, so the mean is zero and the sample deviation is sigma
            step = sigma * math.sqrt((pairs * len(seeds) - 1) / (pairs * len(seeds))) / 1000
            for pair in range(pairs):
                d = step if pair % 2 == 0 else -step
                rows.append((NFET, "tt_mm", seed, w, l, pair, 0.55 + d / 2, 0.55 - d / 2))
    return devfit.differences(pd.DataFrame(rows, columns=devfit.TABLE_COLUMNS))


def pelgrom(a_vt, shapes=SHAPES):
    return [a_vt / math.sqrt(w * l) for w, l in shapes]


def fit_synthetic(sigmas_mv, shapes=SHAPES):
    return devfit.fit_table(synthetic(sigmas_mv, shapes=shapes), NFET, 7.7)


# fit the line

def test_exact_pelgrom_table_gives_its_coefficient():
    result = fit_synthetic(pelgrom(7.5))
    assert result.a_vt_mv_um == pytest.approx(7.5, rel=1e-9)
    assert all(abs(shape.residual) < 1e-9 for shape in result.shapes)
    print(f"exact table: A_VT {result.a_vt_mv_um:.4f} mV.um")


def test_sigma_of_a_shape_by_hand():
    # sigma of dVgs of the 16/1 shape in the committed pairs, by numpy alone
    table = pd.read_csv(CASES / "nfet_pairs.csv", comment="#")
    shape = table[(table["w_um"] == 16) & (table["l_um"] == 1)]
    hand = float(np.std((shape["vgs_a_v"] - shape["vgs_b_v"]).to_numpy(), ddof=1)) * 1000
    result = devfit.fit_table(devfit.read_table(CASES / "nfet_pairs.csv", NFET), NFET, 7.7)
    fitted = [item for item in result.shapes if (item.w_um, item.l_um) == (16.0, 1.0)]
    assert len(fitted) == 1
    assert fitted[0].sigma_mv == pytest.approx(hand, rel=1e-9)
    print(f"16/1: sigma {hand:.4f} mV by hand, {fitted[0].sigma_mv:.4f} mV in the fit")


def worst_residual_case(residual, index):
    """Sigmas on the line but one, placed so that its residual after the fit is the given one."""
    x = np.array([1 / math.sqrt(w * l) for w, l in SHAPES])
    weight = x[index] ** 2 / (x @ x)
    error = residual / (1 - (1 + residual) * weight)
    sigmas = list(7.5 * x)
    sigmas[index] *= 1 + error
    return sigmas


@pytest.mark.parametrize("residual", [0.199, -0.199])
def test_residual_just_under_limit_passes(residual):
    result = fit_synthetic(worst_residual_case(residual, 3))
    worst = max(result.shapes, key=lambda shape: abs(shape.residual))
    assert (worst.w_um, worst.l_um) == (64.0, 1.0)
    assert worst.residual == pytest.approx(residual, abs=1e-9)
    print(f"residual {worst.residual:+.4f} at 64/1 passes")


@pytest.mark.parametrize("residual", [0.201, -0.201])
def test_residual_just_over_limit_fails(residual):
    with pytest.raises(FitError, match=r"residual at W/L 64/1 um is .*20.1%.*not of Pelgrom form"):
        fit_synthetic(worst_residual_case(residual, 3))
    print(f"residual {residual:+.3f} at 64/1 fails")


@pytest.mark.parametrize("first, second", [(0.25, 0.18), (0.18, 0.25)])
def test_worst_residual_is_found_in_both_orders(first, second):
    # two points off the line, the larger one named whichever comes first
    sigmas = pelgrom(7.5)
    sigmas[2] *= 1 + first
    sigmas[3] *= 1 + second
    with pytest.raises(FitError) as caught:
        fit_synthetic(sigmas)
    shape = "16/1" if first > second else "64/1"
    assert f"W/L {shape} um" in str(caught.value)
    print(f"off by {first} and {second}: {caught.value}")


@pytest.mark.parametrize("shapes", [[(1.0, 1.0), (4.0, 1.0)], [(1.0, 1.0), (4.0, 1.0), (2.0, 2.0)]],
                         ids=["two-shapes", "two-areas"])
def test_fewer_than_three_areas_fail(shapes):
    with pytest.raises(FitError, match="at least three areas, not 2"):
        fit_synthetic(pelgrom(7.5, shapes), shapes)
    with pytest.raises(FitError, match="at least three areas, not 2"):
        devfit.run_fit(NFET, KIT, shapes=shapes, pairs=4, samples=3, runner=fake_runner(lambda *args: 0.0))
    print(f"{shapes}: refused")


def test_shape_below_the_kit_minimum_fails():
    shapes = [(1.0, 0.15), (4.0, 1.0), (16.0, 1.0)]
    devfit.check_shapes(devfit.DEVICES[NFET], shapes)
    with pytest.raises(FitError, match=r"W/L 1/0.15 um is below the least 0.42/0.35 um of pfet_01v8_lvt"):
        devfit.check_shapes(devfit.DEVICES[PFET], shapes)


@pytest.mark.parametrize("w, l, passes", [(0.42, 0.35, True), (0.419, 0.35, False), (0.42, 0.349, False)])
def test_shape_at_the_kit_minimum(w, l, passes):
    shapes = [(w, l), (4.0, 1.0), (16.0, 1.0)]
    if passes:
        devfit.check_shapes(devfit.DEVICES[PFET], shapes)
    else:
        with pytest.raises(FitError, match="is below the least"):
            devfit.check_shapes(devfit.DEVICES[PFET], shapes)


@pytest.mark.parametrize("samples, pairs, message", [(1, 4, "at least two samples"), (3, 1, "at least two pairs")])
def test_too_few_samples_or_pairs_fail(samples, pairs, message):
    with pytest.raises(FitError, match=message):
        devfit.run_fit(NFET, KIT, pairs=pairs, samples=samples, runner=fake_runner(lambda *args: 0.0))


# refuse draws that do not behave

def fake_runner(values):
    """A runner that gives each run the differences that values(seed, call, shape, pair) picks."""
    calls = []

    def runner(kit, section, seed, shapes, pairs, device):
        calls.append(seed)
        rows = [(seed, w, l, pair, 0.55 + values(seed, len(calls), (w, l), pair), 0.55)
                for w, l in shapes for pair in range(pairs)]
        return pd.DataFrame(rows, columns=["seed", "w_um", "l_um", "pair", *devfit.HALVES])
    return runner


def test_seed_that_does_not_repeat_fails():
    runner = fake_runner(lambda seed, call, shape, pair: 0.001 * ((seed * 7 + call * 13 + pair) % 5 - 2))
    with pytest.raises(FitError, match="seed 1 run twice gave different draws"):
        devfit.run_fit(NFET, KIT, shapes=SHAPES[:3], pairs=4, samples=3, workers=1, runner=runner)


def test_two_seeds_with_equal_draws_fail():
    runner = fake_runner(lambda seed, call, shape, pair: 0.001 * ((min(seed, 2) * 7 + pair) % 5 - 2))
    with pytest.raises(FitError, match="seeds 2 and 3 gave equal draws"):
        devfit.run_fit(NFET, KIT, shapes=SHAPES[:3], pairs=4, samples=3, workers=1, runner=runner)


def test_seeds_that_differ_and_repeat_pass():
    runner = fake_runner(lambda seed, call, shape, pair: 0.001 * ((seed * 7 + pair) % 5 - 2))
    table, seeds = devfit.run_fit(NFET, KIT, shapes=SHAPES[:3], pairs=4, samples=3, workers=1, runner=runner)
    assert seeds == [1, 2, 3]
    assert len(table) == 3 * 3 * 4


def test_pairs_without_mismatch_fail():
    runner = fake_runner(lambda seed, call, shape, pair: 0.0)
    with pytest.raises(FitError, match="sky130_fd_pr__nfet_01v8_lvt shows no mismatch"):
        devfit.run_fit(NFET, KIT, shapes=SHAPES[:3], pairs=4, samples=3, workers=1, runner=runner)


@pytest.mark.parametrize("difference_mv, passes", [(1.1e-6, True), (0.9e-6, False)])
def test_mismatch_floor(difference_mv, passes):
    table = synthetic([difference_mv] * len(SHAPES))
    if passes:
        devfit.check_mismatch(table, NFET, devfit.FLOOR_MV)
    else:
        with pytest.raises(FitError, match="shows no mismatch"):
            devfit.check_mismatch(table, NFET, devfit.FLOOR_MV)


def test_plain_tt_section_has_no_mismatch():
    # one real run of the section without mismatch: its halves agree to the solver's rounding
    table = devfit.differences(devfit.run_sample(KIT, "tt", 1, SHAPES, 2, NFET))
    print(f"plain tt: largest pair difference {table['d'].abs().max():.3g} mV")
    with pytest.raises(FitError, match="shows no mismatch"):
        devfit.check_mismatch(table, "sky130_fd_pr__nfet_01v8_lvt", devfit.FLOOR_MV)


# refuse a kit, a device, a run or an output that cannot be used

def test_missing_kit_fails(tmp_path, capsys):
    code, error = run(["fit", "--device", NFET, "--kit", "nokit", "-o", str(tmp_path / "nokit.toml")], capsys)
    assert code == 2
    assert error.startswith("plumb: ") and "nokit is not on this machine" in error
    assert not (tmp_path / "nokit.toml").exists()
    with pytest.raises(KitError):
        devfit.run_fit(NFET, "nokit", runner=fake_runner(lambda *args: 0.0))
    print(f"fit --device --kit nokit: {error}")


@pytest.mark.parametrize("device", ["nofet", "nfet_01v8"])
def test_unknown_device_fails(tmp_path, capsys, device):
    code, error = run(["fit", "--device", device, "-o", str(tmp_path / "out.toml")], capsys)
    assert code == 2
    assert f"there is no fit of the device '{device}'" in error
    assert not (tmp_path / "out.toml").exists()
    print(f"fit --device {device}: {error}")


def test_device_fit_takes_no_sides(tmp_path, capsys):
    code, error = run(["fit", "--device", NFET, "--sides", "1,2,4", "-o", str(tmp_path / "out.toml")], capsys)
    assert code == 2
    assert "takes no --sides" in error


def test_ngspice_failure_fails():
    with pytest.raises(FitError, match="ngspice failed on seed 1.*nosection not found"):
        devfit.run_sample(KIT, "nosection", 1, RAW_SHAPES, RAW_PAIRS, NFET)


def test_run_past_its_limit_fails():
    with pytest.raises(FitError, match="did not finish seed 1 within the 0.01 s allowed to 12 devices"):
        devfit.run_sample(KIT, "tt_mm", 1, RAW_SHAPES, RAW_PAIRS, NFET, parse_seconds=0.01, device_seconds=0)


# read raw files

@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    # run the small deck once, because raw files are not committed, and damage copies of its raw file
    folder = tmp_path_factory.mktemp("raw")
    deck = devfit.fit_deck(KIT, devfit.DEVICES[NFET], "tt_mm", 1, RAW_SHAPES, RAW_PAIRS)
    data = simulate(KIT, deck, 1, 60, f"{2 * RAW_PAIRS * len(RAW_SHAPES)} devices", lambda raw: raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    (folder / "good.raw").write_bytes(data)
    (folder / "truncated.raw").write_bytes(data[:start + (len(data) - start) // 2])
    (folder / "garbled.raw").write_bytes(data[:start] + (b"garbled " * len(data))[:len(data) - start])
    print(f"wrote good.raw, truncated.raw and garbled.raw in {folder}")
    return folder


def test_good_raw_reads_the_drains(raws):
    table = devfit.read_pairs(raws / "good.raw", 1, RAW_SHAPES, RAW_PAIRS, devfit.DEVICES[NFET])
    assert len(table) == len(RAW_SHAPES) * RAW_PAIRS

    # the doubles after the header, in the order of the variables, by numpy alone
    data = (raws / "good.raw").read_bytes()
    values = np.frombuffer(data[data.index(b"Binary:\n") + len(b"Binary:\n"):], dtype="<f8")
    assert len(values) == 12
    assert np.array_equal(table[list(devfit.HALVES)].to_numpy().ravel(), values)
    assert np.all((values > 0.5) & (values < 0.6))
    print(f"|Vgs| {values.round(5)} V")


@pytest.mark.parametrize("name, message", [("truncated", "Not enough data"),
                                           ("garbled", "outside 0.1 to 1.5 V"),
                                           ("missing", "cannot read")])
def test_bad_raw_fails(raws, name, message):
    with pytest.raises(FitError, match=message):
        devfit.read_pairs(raws / f"{name}.raw", 1, RAW_SHAPES, RAW_PAIRS, devfit.DEVICES[NFET])


@pytest.mark.parametrize("value, passes", [(0.101, True), (0.099, False), (1.499, True), (1.501, False)])
def test_vgs_window_of_the_raw(raws, tmp_path, value, passes):
    # overwrite the first value of the good raw file
    data = bytearray((raws / "good.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start:start + 8] = np.array([value], dtype="<f8").tobytes()
    (tmp_path / "edge.raw").write_bytes(bytes(data))
    if passes:
        table = devfit.read_pairs(tmp_path / "edge.raw", 1, RAW_SHAPES, RAW_PAIRS, devfit.DEVICES[NFET])
        assert table["vgs_a_v"].iloc[0] == value
    else:
        with pytest.raises(FitError, match=r"v\(dw1l1p0a\) gives \|Vgs\|"):
            devfit.read_pairs(tmp_path / "edge.raw", 1, RAW_SHAPES, RAW_PAIRS, devfit.DEVICES[NFET])


def test_raw_without_a_shape_fails(raws):
    with pytest.raises(FitError, match=r"has no trace v\(dw64l1p0a\)"):
        devfit.read_pairs(raws / "good.raw", 1, [(1.0, 1.0), (64.0, 1.0)], RAW_PAIRS, devfit.DEVICES[NFET])


def test_raw_of_the_other_polarity_fails(raws):
    with pytest.raises(FitError, match=r"\|Vgs\| -0.5.* of pfet_01v8_lvt, outside"):
        devfit.read_pairs(raws / "good.raw", 1, RAW_SHAPES, RAW_PAIRS, devfit.DEVICES[PFET])


# refuse pairs tables that cannot be used

def edited_table(tmp_path, edit):
    path = tmp_path / "pairs.csv"
    path.write_text(edit((CASES / "nfet_pairs.csv").read_text()))
    return path


def first_row(text):
    return text.splitlines()[2]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("vgs_b_v", "vgs_x_v", 1), "has no column vgs_b_v"),
    (lambda text: text.replace(first_row(text), first_row(text).replace(",0.", ",x0.", 1)), "not a pair of numbers"),
    (lambda text: text.replace(first_row(text), first_row(text).replace(",0.", ",-0.", 1)),
     r"a \|Vgs\| that is not a finite number above zero"),
    (lambda text: text.replace(",tt_mm,2,", ",ss_mm,2,"), "mixes the sections"),
    (lambda text: text.replace("nfet_01v8_lvt,tt_mm,3,", "pfet_01v8_lvt,tt_mm,3,"),
     "holds pairs of nfet_01v8_lvt, pfet_01v8_lvt, not of nfet_01v8_lvt"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "cannot read the pairs table|not a pair of numbers"),
], ids=["column", "text", "negative", "sections", "devices", "empty"])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(FitError, match=message):
        devfit.refit(edited_table(tmp_path, edit), NFET, KIT)


def test_table_of_the_other_device_fails():
    with pytest.raises(FitError, match="holds pairs of pfet_01v8_lvt, not of nfet_01v8_lvt"):
        devfit.refit(CASES / "pfet_pairs.csv", NFET, KIT)


def test_table_without_mismatch_fails(tmp_path):
    table = pd.read_csv(CASES / "nfet_pairs.csv", comment="#")
    table["vgs_b_v"] = table["vgs_a_v"]
    path = tmp_path / "matched.csv"
    table.to_csv(path, index=False)
    with pytest.raises(FitError, match="shows no mismatch"):
        devfit.refit(path, NFET, KIT)


def test_missing_table_fails(tmp_path, capsys):
    code, error = run(["fit", "--device", NFET, "--from-table", str(tmp_path / "none.csv"),
                       "-o", str(tmp_path / "out.toml")], capsys)
    assert code == 2
    assert "there is no pairs table" in error
    assert not (tmp_path / "out.toml").exists()


# write and read the record

@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_pairs_refit_passes(device):
    record, result, report, _ = devfit.refit(CASES / f"{device[0]}fet_pairs.csv", device, KIT)
    assert record.startswith(f"# Generated by plumb fit --device {device}")
    assert result.low_mv_um < result.a_vt_mv_um < result.high_mv_um
    print(report)


def test_refit_record_is_read_back(tmp_path, capsys):
    record = tmp_path / "nfet.toml"
    code, _ = run(["fit", "--device", NFET, "--from-table", str(CASES / "nfet_pairs.csv"), "-o", str(record),
                   "--table", str(tmp_path / "again.csv")], capsys)
    assert code == 0
    assert record.read_text().startswith(f"# Generated by plumb fit --device {NFET} --from-table ")
    assert (tmp_path / "nfet.png").stat().st_size > 1000
    assert (tmp_path / "again.csv").read_text().startswith("# Generated by plumb fit --device ")
    read = read_generated(record, "fit", "device fit")
    assert read["inputs"]["device"] == NFET
    assert read["inputs"]["samples"] == 3 and read["inputs"]["pairs"] == 50
    again = devfit.refit(tmp_path / "again.csv", NFET, KIT)[1]
    assert again.a_vt_mv_um == pytest.approx(read["fit"]["a_vt_mv_um"], rel=1e-6)
    print(f"refit A_VT {read['fit']['a_vt_mv_um']:.4f} mV.um, the same from its own table")


def test_device_fit_writes_its_own_record(tmp_path, capsys, monkeypatch):
    # with no -o, a device fit writes under records/ by its device name and leaves the MIM record alone
    monkeypatch.chdir(tmp_path)
    code, _ = run(["fit", "--device", PFET, "--from-table", str(CASES / "pfet_pairs.csv")], capsys)
    assert code == 0
    assert (tmp_path / "records" / "pfet_lvt_fit.toml").is_file()
    assert (tmp_path / "records" / "pfet_lvt_fit.png").is_file()
    assert not (tmp_path / "records" / "mim_fit.toml").exists()


@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_record_is_the_full_fit(device):
    path = RECORDS[device]
    record = read_generated(path, "fit", f"{device} fit")
    assert path.read_text().startswith(f"# Generated by plumb fit --device {device}")
    inputs, fitted = record["inputs"], record["fit"]
    assert inputs["kit"] == KIT and inputs["device"] == device and inputs["section"] == "tt_mm"
    assert list(zip(inputs["w_um"], inputs["l_um"])) == list(SHAPES)
    assert inputs["pairs"] == 100 and inputs["samples"] == 8 and inputs["seeds"] == list(range(1, 9))
    assert inputs["current_ua_per_square"] == 1.0
    assert fitted["low_mv_um"] < fitted["a_vt_mv_um"] < fitted["high_mv_um"]
    assert fitted["residual_limit"] == 0.2
    for row in record["area"]:
        line = fitted["a_vt_mv_um"] / math.sqrt(row["w_um"] * row["l_um"])
        assert row["line_mv"] == pytest.approx(line, rel=1e-6)
        assert abs(row["residual"]) <= 0.2
        assert row["pairs"] == 800
    assert path.with_suffix(".png").stat().st_size > 1000
    print(f"{device}: A_VT {fitted['a_vt_mv_um']:.3f} mV.um, {fitted['low_mv_um']:.3f} to "
          f"{fitted['high_mv_um']:.3f}, worst residual {fitted['worst_residual']:+.1%}")


def test_make_fits_only_when_a_record_is_missing(tmp_path):
    # dry-run the Makefile in a folder with and without the device records
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "pyproject.toml").touch()
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".installed").touch()

    def dry_run(target):
        run = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return run.stdout

    for device, target in ((NFET, "fit-nfet"), (PFET, "fit-pfet")):
        missing = dry_run(target)
        assert f"-m plumb fit --device {device} -o {RECORDS[device].relative_to(ROOT)}" in missing
        (tmp_path / "records").mkdir(exist_ok=True)
        (tmp_path / RECORDS[device].relative_to(ROOT)).touch()
        assert "-m plumb fit" not in dry_run(target)
        print(f"{target} with no record:\n{missing}")
    check = dry_run("check-devfit")
    for device in (NFET, PFET):
        assert f"--device {device} --from-table tests/cases/devfit/{device[0]}fet_pairs.csv" in check


# offset of a resistively loaded pair against the fitted A_VT

def offset_deck(kit, copies, seed):
    """Copies of the pair, each side on its own ideal load, from one ideal tail at 1 uA a square a side."""
    current = devfit.CURRENT_UA_PER_SQUARE * 1e-6 * OFFSET_W_UM / OFFSET_L_UM
    device = devfit.DEVICES[NFET].subcircuit
    lines = [f"* offset of {copies} loaded {NFET} pairs, seed {seed}",
             f".lib {library_path(kit)} tt_mm",
             f".option seed={seed}",
             f"vdd vdd 0 {VDD_V:g}",
             f"vcm cm 0 {COMMON_MODE_V:g}",
             "vid id 0 0",
             "einp inp cm id 0 0.5",
             "einn inn cm id 0 -0.5"]
    for copy in range(copies):
        lines += [f"xa{copy} da{copy} inp t{copy} 0 {device} w={OFFSET_W_UM:g} l={OFFSET_L_UM:g} nf=1",
                  f"xb{copy} db{copy} inn t{copy} 0 {device} w={OFFSET_W_UM:g} l={OFFSET_L_UM:g} nf=1",
                  f"ra{copy} vdd da{copy} {LOAD_OHM:g}",
                  f"rb{copy} vdd db{copy} {LOAD_OHM:g}",
                  f"it{copy} t{copy} 0 {2 * current:g}",
                  f".save v(da{copy}) v(db{copy})"]
    lines += [f".dc vid {-STEP_MV:g}m {STEP_MV:g}m {STEP_MV:g}m", ".end"]
    return "\n".join(lines) + "\n"


def read_offsets(raw_path, copies):
    """Gain and input-referred offset in mV of every copy, from the output at -step, 0 and +step."""
    raw = RawRead(str(raw_path), verbose=False, dialect="ngspice")
    rows = []
    for copy in range(copies):
        output = np.real(raw.get_trace(f"v(db{copy})").get_wave(0) - raw.get_trace(f"v(da{copy})").get_wave(0))
        assert len(output) == 3, f"copy {copy} has {len(output)} points, not 3"
        gain = (output[2] - output[0]) / (2 * STEP_MV / 1000)
        assert gain > 1, f"copy {copy} has a gain of {gain:.3g}"
        rows.append((gain, -output[1] / gain * 1000))
    return np.array(rows)


def predicted_sigma(path, area_um2):
    """sigma of a pair's offset in mV at the given area, from A_VT of a fit record."""
    record = read_generated(Path(path), "fit", "device fit")
    a_vt = need(record.get("fit", {}), "a_vt_mv_um", float, f"{path} [fit]")
    if not a_vt > 0:
        raise RecordError(f"{path}: A_VT {a_vt} is not above zero")
    return a_vt / math.sqrt(area_um2)


def hold_offset(measured, predicted, limit=OFFSET_LIMIT):
    """The ratio of measured to predicted offset sigma, refused beyond the limit."""
    ratio = measured / predicted
    if abs(ratio - 1) > limit:
        raise AssertionError(f"offset sigma {measured:.4f} mV is {ratio:.3f} times the predicted "
                             f"{predicted:.4f} mV, beyond {limit:.0%}")
    return ratio


@pytest.fixture(scope="module")
def offsets():
    deck = offset_deck(KIT, OFFSET_COPIES, OFFSET_SEED)
    rows = simulate(KIT, deck, OFFSET_SEED, 120, f"{2 * OFFSET_COPIES} devices",
                    lambda raw: read_offsets(raw, OFFSET_COPIES))
    print(f"offset bench: {OFFSET_COPIES} pairs, gain {rows[:, 0].mean():.2f}, "
          f"sigma {np.std(rows[:, 1], ddof=1):.4f} mV")
    return rows


def test_pair_offset_follows_the_fit(offsets):
    measured = float(np.std(offsets[:, 1], ddof=1))
    predicted = predicted_sigma(RECORDS[NFET], OFFSET_W_UM * OFFSET_L_UM)
    ratio = hold_offset(measured, predicted)
    print(f"pair {OFFSET_W_UM:g}/{OFFSET_L_UM:g}: offset sigma {measured:.4f} mV against {predicted:.4f} mV "
          f"from A_VT, ratio {ratio:.3f}")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pair_offset_fails_on_a_factor_of_two(offsets, factor):
    measured = float(np.std(offsets[:, 1], ddof=1))
    predicted = predicted_sigma(RECORDS[NFET], OFFSET_W_UM * OFFSET_L_UM) * factor
    with pytest.raises(AssertionError, match="beyond 15%"):
        hold_offset(measured, predicted)
    print(f"{factor} times A_VT fails")


@pytest.mark.parametrize("ratio", [0.851, 1.149])
def test_offset_just_inside_passes(ratio):
    assert hold_offset(ratio * 2.0, 2.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.849, 1.151])
def test_offset_just_outside_fails(ratio):
    with pytest.raises(AssertionError, match=f"{ratio:.3f} times the predicted"):
        hold_offset(ratio * 2.0, 2.0)


@pytest.mark.parametrize("edit, message", [
    (None, "there is no device fit record"),
    (lambda text: text.replace("a_vt_mv_um = ", "a_vt_mv_um = = "), "not a readable record"),
    (lambda text: text.replace("a_vt_mv_um = ", "a_vt_mv_um = -"), "is not above zero"),
    (lambda text: text.replace("a_vt_mv_um = ", "old_a_vt_mv_um = "), "has no a_vt_mv_um"),
], ids=["missing", "garbled", "negative", "key"])
def test_bad_record_for_the_offset_fails(tmp_path, edit, message):
    path = tmp_path / "fit.toml"
    if edit is not None:
        path.write_text(edit(RECORDS[NFET].read_text()))
    with pytest.raises(RecordError, match=message):
        predicted_sigma(path, 16.0)
