# Comparator offset against its prediction

import shutil
from pathlib import Path

import numpy as np
import pytest

from plumb.agree import AgreeError
from plumb.cli import main
from plumb.comparator_agree import agree, predicted_sigma, read_offsets

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "records" / "sar_comparator.toml"
SAMPLES = 40


def predicted():
    from plumb.comparator import read_comparator
    return predicted_sigma(read_comparator(RECORD), RECORD, "tt")


def write_run(folder, sigma, corner="tt", samples=SAMPLES, mean=0.0):
    """Sample folders whose offsets have exactly the given sample sigma."""
    draws = np.random.default_rng(1).standard_normal(samples)
    draws = (draws - draws.mean()) / draws.std(ddof=1) * sigma + mean
    for index, value in enumerate(draws, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"offset_lsb = {value:.9g}\n")
    return folder


def test_prediction_is_the_records_sigma_at_tt():
    # 1.3985 mV at ss from the record, in LSB of 1.2 V / 1024
    assert predicted() == pytest.approx(1.3985128 / (1200 / 1024), rel=1e-6)


@pytest.mark.parametrize("ratio, within", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_band_edges(ratio, within, tmp_path, capsys):
    folder = write_run(tmp_path / "offset", predicted() * ratio)
    assert agree(folder, RECORD) is within
    print(capsys.readouterr().out)


def test_other_corners_are_passed_over(tmp_path):
    folder = write_run(tmp_path / "offset", predicted())
    write_run(folder, predicted() * 3, corner="ss")
    assert agree(folder, RECORD)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(AgreeError, match="no folder"):
        agree(tmp_path / "nothing", RECORD)


def test_missing_sample_fails(tmp_path):
    folder = write_run(tmp_path / "offset", predicted())
    shutil.rmtree(folder / "tt_sample_17")
    with pytest.raises(AgreeError, match="39 samples at tt"):
        read_offsets(folder, "tt", SAMPLES)


def test_garbled_log_fails(tmp_path):
    folder = write_run(tmp_path / "offset", predicted())
    (folder / "tt_sample_3" / "post.log").write_text("offset_lsb = 0.3x\n")
    with pytest.raises(AgreeError, match="not a number"):
        agree(folder, RECORD)


def test_log_without_offset_fails(tmp_path):
    folder = write_run(tmp_path / "offset", predicted())
    (folder / "tt_sample_3" / "post.log").write_text("residual_lsb = 0.3\n")
    with pytest.raises(AgreeError, match="no value offset_lsb"):
        agree(folder, RECORD)


def test_record_without_sigma_fails(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace("sigma_mv = ", "sigma_of_nothing = "))
    with pytest.raises(AgreeError, match="no sigma_mv"):
        agree(write_run(tmp_path / "offset", predicted()), record)


def test_command_exits_one_outside_the_band(tmp_path):
    folder = write_run(tmp_path / "offset", predicted() * 2)
    assert main(["agree", "--comparator", "--offsets", str(folder), "--comparator-record", str(RECORD)]) == 1
    assert main(["agree", "--comparator", "--offsets", str(tmp_path / "nothing"),
                 "--comparator-record", str(RECORD)]) == 2
