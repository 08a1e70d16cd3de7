# Error budget of the sign-off run

import json
import math
import re
from pathlib import Path

import pytest

from plumb import documents
from plumb.budget import BudgetError, budget, report
from plumb.cli import main

FIXTURES = Path(__file__).parent / "fixtures" / "budget"
COMPARATOR = FIXTURES / "sar_comparator_report.json"
ARRAY = FIXTURES / "cdac10_report.json"

# keep the run's figures as the fixtures give them
OFFSET = -4.141944629063931
MISMATCH = 0.05968454088892627
TRACK = 0.286455
NOISE = 0.12


def with_noise(tmp_path, noise=NOISE, text=None):
    """A copy of the comparator report with a measured noise row."""
    report = json.loads(COMPARATOR.read_text())
    report["figures"]["spec.noise"] = noise
    entry = next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == "noise")
    entry.pop("pending", None)
    entry.update(status="pass", text=text or f"{noise:.6g} LSB (at most 0.3) at ss; 3 values from 0.08 to {noise:.6g}")
    path = tmp_path / "sar_comparator_report.json"
    path.write_text(json.dumps(report))
    return path


def edited(tmp_path, source, change):
    report = json.loads(source.read_text())
    change(report)
    path = tmp_path / f"edited_{source.name}"
    path.write_text(json.dumps(report))
    return path


def run(capsys, comparator, array=ARRAY):
    status = main(["budget", "--comparator-report", str(comparator), "--array-report", str(array)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


def row(text, label):
    lines = [line for line in text.splitlines() if line.startswith(label)]
    assert len(lines) == 1
    return lines[0]


# refuse the fixture run, which has no noise row yet

def test_fixture_has_no_noise(capsys):
    status, out, err = run(capsys, COMPARATOR)
    assert status == 2
    assert out == ""
    assert err.strip() == f"plumb: {COMPARATOR} has no figure spec.noise"


# check the terms and their sources

def test_terms(tmp_path, capsys):
    comparator = with_noise(tmp_path)
    status, out, err = run(capsys, comparator)
    assert status == 0 and err == ""

    # print each term with its report, row and corner
    assert re.search(rf"^comparator offset +4\.1419 +0\.3 +{re.escape(str(comparator))}, row offset_3sigma "
                     r"at ss, 3sigma of 40 samples \(pass\)$", out, re.M)
    assert re.search(rf"^comparator noise +0\.1200 +0\.3 +{re.escape(str(comparator))}, row noise at ss \(pass\)$",
                     out, re.M)
    assert re.search(rf"^DAC mismatch +0\.0597 +0\.2 +{re.escape(str(ARRAY))}, row mid_sigma at tt, "
                     r"sigma of 40 samples \(pass\)$", out, re.M)
    assert re.search(rf"^sampling and charge injection +0\.2865 +0\.2 +{re.escape(str(ARRAY))}, row track at ff "
                     r"\(pass\)$", out, re.M)
    assert "VREF/1024" in out and "VREF/256" in out


def test_document_figures_are_read(tmp_path, capsys):
    terms, total = documents.budget_figures()
    _, out, _ = run(capsys, with_noise(tmp_path))
    labels = ("comparator offset", "comparator noise", "DAC mismatch", "sampling and charge injection")
    for label, value in zip(labels + ("root-sum-square",), terms + (total,)):
        assert re.match(rf"{label} +[0-9.]+ +{re.escape(f'{value:g}')} ", row(out, label))
    assert documents.WALKTHROUGH in out


# check the sum against a hand sum

def test_rss(tmp_path, capsys):
    figures = budget(with_noise(tmp_path), ARRAY)
    hand = math.sqrt(0.12 ** 2 + 0.0597 ** 2 + 0.2865 ** 2)
    assert figures.rss_lsb == pytest.approx(hand, abs=1e-4)
    assert figures.rss_lsb == pytest.approx(math.sqrt(NOISE ** 2 + MISMATCH ** 2 + TRACK ** 2), rel=1e-12)

    # leave the offset out of the sum
    assert figures.offset.lsb == pytest.approx(abs(OFFSET))
    assert all(term.label != "comparator offset" for term in figures.dynamic)
    assert figures.rss_lsb < abs(OFFSET)
    assert row(report(with_noise(tmp_path), ARRAY), "root-sum-square").split()[1] == f"{hand:.4f}"
    print(f"RSS {figures.rss_lsb:.6f} LSB against {hand:.6f} LSB by hand")


def test_offset_is_a_magnitude(tmp_path, capsys):
    _, out, _ = run(capsys, with_noise(tmp_path))
    assert row(out, "comparator offset").split()[2] == "4.1419"
    assert "-4.14" not in out


# check the verdict either side of the stated total

@pytest.mark.parametrize("total, within", [(0.5499, True), (0.5501, False)])
def test_verdict_edges(total, within, tmp_path, capsys):
    noise = math.sqrt(total ** 2 - MISMATCH ** 2 - TRACK ** 2)
    status, out, _ = run(capsys, with_noise(tmp_path, noise))
    assert status == 0
    assert budget(with_noise(tmp_path, noise), ARRAY).within is within
    line = row(out, "The root-sum-square")
    assert line.startswith(f"The root-sum-square of {total:.4f} LSB")
    if within:
        assert "lies within the document's total of 0.55 LSB" in line
    else:
        assert "exceeds the document's total of 0.55 LSB by 0.0001 LSB" in line


# refuse broken reports

def test_missing_report(tmp_path, capsys):
    missing = tmp_path / "report.json"
    status, out, err = run(capsys, with_noise(tmp_path), missing)
    assert status == 2 and out == ""
    assert err.strip() == f"plumb: cannot read {missing}: No such file or directory; the signoff run writes it"


def test_garbled_report(tmp_path, capsys):
    garbled = tmp_path / "report.json"
    garbled.write_text(ARRAY.read_text()[:500])
    status, out, err = run(capsys, with_noise(tmp_path), garbled)
    assert status == 2 and out == ""
    assert err.startswith(f"plumb: {garbled} is not JSON: ") and err.count("\n") == 1


def test_missing_figure(tmp_path, capsys):
    array = edited(tmp_path, ARRAY, lambda report: report["figures"].pop("spec.mid_sigma"))
    status, _, err = run(capsys, with_noise(tmp_path), array)
    assert status == 2
    assert err.strip() == f"plumb: {array} has no figure spec.mid_sigma"


@pytest.mark.parametrize("value, shown", [("0.28", '"0.28"'), (None, "null"), (True, "true"), (math.nan, "NaN")])
def test_figure_not_a_number(value, shown, tmp_path, capsys):
    array = edited(tmp_path, ARRAY, lambda report: report["figures"].update({"spec.track": value}))
    status, _, err = run(capsys, with_noise(tmp_path), array)
    assert status == 2
    assert err.strip() == f"plumb: {array} gives spec.track as {shown}, which is not a finite number"


def test_missing_text(tmp_path, capsys):
    def drop(report):
        entry = next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == "track")
        del entry["text"]
    array = edited(tmp_path, ARRAY, drop)
    status, _, err = run(capsys, with_noise(tmp_path), array)
    assert status == 2
    assert err.strip() == f"plumb: {array} has no text for the spec row track"


def test_text_without_corner(tmp_path):
    comparator = with_noise(tmp_path, text="0.12 LSB (at least 0, at most 0.3)")
    with pytest.raises(BudgetError, match="names no corner") as error:
        budget(comparator, ARRAY)
    print(error.value)
