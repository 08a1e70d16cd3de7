# Reference document comparison

import math
import re

import pytest

from plumb import documents
from plumb.documents import DocumentsError

MONOTONICITY = documents.REFERENCES / documents.FILES[documents.MONOTONICITY]
WALKTHROUGH = documents.REFERENCES / documents.FILES[documents.WALKTHROUGH]


def table_row(bits):
    return rf"(?<![0-9.]){bits}[^0-9][0-9.]+%[^0-9][0-9.]+fF"


def edit_table(tmp_path, pattern, replacement):
    """Write a copy of the monotonicity text with one edit inside section 3.2."""
    text = MONOTONICITY.read_text(encoding="utf-8")
    part = documents.bound_section(text)
    edited, count = re.subn(pattern, replacement, part, count=1)
    assert count == 1
    path = tmp_path / "edited.txt"
    path.write_text(text.replace(part, edited), encoding="utf-8")
    return path


# check the bound against the 12-bit example

def test_twelve_bit_example():
    rows = {row.bits: row for row in documents.comparison()}
    table = {row.bits: row for row in documents.unit_table()}
    area = documents.worked_area()

    # compare Plumb's figures with the document's within 1%
    assert rows[12].pair_sigma_pct == pytest.approx(table[12].sigma_pct, rel=0.01)
    assert rows[12].area_um2 == pytest.approx(area, rel=0.01)
    assert rows[12].cu_ff == pytest.approx(table[12].cu_ff, rel=0.01)
    print(f"12 bits: pair sigma {rows[12].pair_sigma_pct:.4f}% against {table[12].sigma_pct}%, "
          f"area {rows[12].area_um2:.3f} against {area} um2, Cu {rows[12].cu_ff:.2f} against {table[12].cu_ff} fF")


# check the flag either side of the limit

@pytest.mark.parametrize("offset, flagged", [(0.099, False), (-0.099, False), (0.101, True), (-0.101, True)])
def test_flag_limit(offset, flagged):
    document_value = 1.0
    plumb_value = document_value * (1 + offset)
    assert documents.differs(plumb_value, document_value) is flagged
    print(f"{offset:+.1%}: flagged {flagged}")


# check which table rows are flagged

def test_rows_flagged():
    rows = documents.comparison()

    # read the table rows in order
    assert [row.bits for row in documents.unit_table()] == [8, 10, 12, 14]
    assert [row.bits for row in rows] == [8, 10, 12, 14]

    # flag only the two lowest resolutions
    assert [row.bits for row in rows if row.flagged] == [8, 10]
    for row in rows:
        print(f"N = {row.bits}: pair sigma {row.pair_sigma_pct:.3g}% against {row.document_sigma_pct}%, "
              f"Cu {row.cu_ff:.3g} against {row.document_cu_ff} fF, differing {row.differing}")


# check the 8-bit error budget

def test_budget():
    terms, total = documents.budget_figures()
    figures = documents.budget()

    # add the terms by hand
    hand = math.sqrt(sum(term * term for term in terms))
    assert len(terms) == 4
    assert figures.rss_lsb == pytest.approx(hand, rel=1e-12)
    assert round(figures.rss_lsb, 2) == round(hand, 2) == 0.51

    # take the stated total as the last LSB figure of section 3.1
    part = documents.section(WALKTHROUGH.read_text(encoding="utf-8"), "3.1", "3.2", documents.WALKTHROUGH)
    assert figures.stated_lsb == total == float(re.findall(r"([0-9.]+)LSB", part)[-1])
    assert figures.difference_lsb == pytest.approx(hand - total, rel=1e-12)
    print(f"terms {terms}: {figures.rss_lsb:.4f} LSB by RSS, {total} LSB stated, "
          f"difference {figures.difference_lsb:+.3f} LSB")


# refuse broken copies

@pytest.mark.parametrize("reader", [documents.unit_table, documents.budget_figures])
def test_missing_file(reader, tmp_path):
    with pytest.raises(DocumentsError, match="cannot read") as error:
        reader(tmp_path / "missing.txt")
    print(f"{reader.__name__}: {error.value}")


@pytest.mark.parametrize("source, heading, reader", [(MONOTONICITY, "3.2", documents.unit_table),
                                                    (WALKTHROUGH, "3.1", documents.budget_figures)])
def test_missing_section(source, heading, reader, tmp_path):
    # drop the heading that opens the section
    text = source.read_text(encoding="utf-8")
    edited, count = re.subn(rf"(?<![0-9.]){re.escape(heading)}\s", "", text)
    assert count == 1
    path = tmp_path / "edited.txt"
    path.write_text(edited, encoding="utf-8")

    with pytest.raises(DocumentsError, match=f"section {heading}") as error:
        reader(path)
    print(f"without {heading}: {error.value}")


@pytest.mark.parametrize("name, pattern, replacement, match", [
    ("missing row", table_row(10), "", "missing"),
    ("repeated row", f"({table_row(12)})", r"\1\1", "repeated"),
    ("garbled number", r"((?<![0-9.])12[^0-9][0-9]+)\.", r"\1..", "cannot read")])
def test_broken_table(name, pattern, replacement, match, tmp_path):
    path = edit_table(tmp_path, pattern, replacement)
    with pytest.raises(DocumentsError, match=match) as error:
        documents.unit_table(path)
    print(f"{name}: {error.value}")


# check the printed comparison

def test_report():
    text = documents.report()
    assert "pair sigma" in text
    assert "not used as pass marks" in text

    # find each row and its flag mark
    marked = []
    for bits in documents.BITS:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{bits}\s", line)]
        assert len(lines) == 1
        if "*" in lines[0]:
            marked.append(bits)
    assert marked == [8, 10]
    print(text)
