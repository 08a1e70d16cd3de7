# Bound against the reference documents

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from plumb.bound import BoundError, monotonic_bound

REFERENCES = Path(__file__).parent / "references"
MONOTONICITY = "SAR ADC capacitor DAC: how monotonicity bounds the minimum unit capacitor"
WALKTHROUGH = "An 8-bit SAR ADC from specification to layout"
FILES = {MONOTONICITY: "cdac-unit-capacitor-monotonicity.zh.txt",
         WALKTHROUGH: "sar-adc-8bit-design-walkthrough.zh.txt"}

# list the resolutions of the section 3.2 table
BITS = (8, 10, 12, 14)

# keep Plumb's own targets, which the documents share
K = 3.0
DNL_LSB = 0.5
MARGIN = 1.0

# flag a relative difference above this
LIMIT = 0.10

# match figures in ASCII digits
NUMBER = r"([0-9.]+)"
ROW = re.compile(r"(?<![0-9.])([0-9]+)[^0-9]" + NUMBER + r"%[^0-9]" + NUMBER + "fF", re.ASCII)
COEFFICIENT = re.compile(NUMBER + "%\u00b7", re.ASCII)
DENSITY = re.compile(NUMBER + "fF/", re.ASCII)
WORKED_AREA = re.compile(r"\(1/[0-9.]+\)\u00b2\s*\u2248\s*" + NUMBER + "\u03bcm\u00b2", re.ASCII)
LSB = re.compile(NUMBER + r"\s*LSB", re.ASCII)


class DocumentsError(ValueError):
    pass


@dataclass(frozen=True)
class TableRow:
    bits: int
    sigma_pct: float
    cu_ff: float


@dataclass(frozen=True)
class Row:
    bits: int
    pair_sigma_pct: float
    area_um2: float
    cu_ff: float
    document_sigma_pct: float
    document_cu_ff: float
    differing: tuple

    @property
    def flagged(self):
        return bool(self.differing)


@dataclass(frozen=True)
class Budget:
    terms_lsb: tuple
    rss_lsb: float
    stated_lsb: float

    @property
    def difference_lsb(self):
        return self.rss_lsb - self.stated_lsb


def read(source, title):
    """Text of a document: None for the packaged copy, a path for a file, a str for the text itself."""
    if source is None:
        source = REFERENCES / FILES[title]
    if not isinstance(source, os.PathLike):
        return source
    try:
        return Path(source).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise DocumentsError(f"cannot read the copy of {title!r} at {source}: {reason}") from None


def section(text, start, end, title):
    """Text between the headings numbered start and end, such as 3.2 and 3.3."""
    heading = r"(?<![0-9.]){}\s"
    opening = re.search(heading.format(re.escape(start)), text)
    closing = None
    if opening:
        closing = re.search(heading.format(re.escape(end)), text[opening.end():])
    if not closing:
        raise DocumentsError(f"section {start} of {title!r} is missing or has no section {end} after it")
    return text[opening.end():opening.end() + closing.start()]


def number(text, what, title):
    try:
        value = float(text)
    except ValueError:
        raise DocumentsError(f"cannot read {what} {text!r} in {title!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise DocumentsError(f"{what} in {title!r} must be above zero, not {text!r}")
    return value


def stated(pattern, part, what, title):
    # take a figure that the section states one way only
    values = {number(found, what, title) for found in pattern.findall(part)}
    if len(values) != 1:
        raise DocumentsError(f"section 3.2 of {title!r} must state exactly one {what}, found {sorted(values)}")
    return values.pop()


def bound_section(source=None):
    return section(read(source, MONOTONICITY), "3.2", "3.3", MONOTONICITY)


def unit_table(source=None):
    """Rows of the table in section 3.2 as (N, sigma in %, minimum Cu in fF)."""
    part = bound_section(source)
    rows = [TableRow(int(bits), number(sigma, f"the sigma of the {bits}-bit row", MONOTONICITY),
                     number(cu, f"the Cu of the {bits}-bit row", MONOTONICITY))
            for bits, sigma, cu in ROW.findall(part)]

    # refuse anything but one row for each resolution, in order
    found = [row.bits for row in rows]
    missing = [bits for bits in BITS if bits not in found]
    repeated = sorted({bits for bits in found if found.count(bits) > 1})
    extra = [bits for bits in found if bits not in BITS]
    if missing or repeated or extra:
        raise DocumentsError(f"the table in section 3.2 of {MONOTONICITY!r} reads as N = {found}: "
                             f"missing {missing}, repeated {repeated}, unexpected {extra}")
    if found != list(BITS):
        raise DocumentsError(f"the table in section 3.2 of {MONOTONICITY!r} is out of order: N = {found}")
    return rows


def worked_area(source=None):
    """Unit area of the 12-bit example in section 3.2, in um^2."""
    found = WORKED_AREA.findall(bound_section(source))
    if len(found) != 1:
        raise DocumentsError(f"section 3.2 of {MONOTONICITY!r} must give the 12-bit unit area once, "
                             f"found it {len(found)} times")
    return number(found[0], "the 12-bit unit area", MONOTONICITY)


def stated_coefficient(source=None):
    """Mismatch coefficient A_C of section 3.2, in %um."""
    return stated(COEFFICIENT, bound_section(source), "mismatch coefficient", MONOTONICITY)


def stated_density(source=None):
    """Capacitance density of section 3.2, in fF/um^2."""
    return stated(DENSITY, bound_section(source), "capacitance density", MONOTONICITY)


def budget_figures(source=None):
    """Four error terms and the stated total of section 3.1 of the walkthrough, in LSB."""
    part = section(read(source, WALKTHROUGH), "3.1", "3.2", WALKTHROUGH)
    paragraphs = [line for line in part.splitlines() if LSB.search(line)]
    if len(paragraphs) != 1:
        raise DocumentsError(f"section 3.1 of {WALKTHROUGH!r} must hold one paragraph of LSB figures, "
                             f"found {len(paragraphs)}")
    found = LSB.findall(paragraphs[0])
    if len(found) != 5:
        raise DocumentsError(f"the error budget in section 3.1 of {WALKTHROUGH!r} must give four terms "
                             f"and a total, found {len(found)} LSB figures")
    figures = [number(text, "an error budget figure", WALKTHROUGH) for text in found]
    return tuple(figures[:4]), figures[4]


def differs(plumb_value, document_value, limit=LIMIT):
    return abs(plumb_value - document_value) / document_value > limit


def comparison(source=None):
    text = read(source, MONOTONICITY)
    coefficient, density = stated_coefficient(text), stated_density(text)

    # size the unit with no edge bias, grid or rule minimum, as the documents do
    rows = []
    for entry in unit_table(text):
        try:
            bound = monotonic_bound(entry.bits, MARGIN, coefficient, density=density, dw=0.0, dnl=DNL_LSB,
                                    k=K, side_min=0.0, grid=None)
        except BoundError as error:
            raise DocumentsError(f"cannot size the {entry.bits}-bit unit: {error}") from None
        differing = tuple(name for name, plumb_value, document_value in
                          [("pair sigma", bound.pair_sigma_pct, entry.sigma_pct), ("Cu", bound.cu_ff, entry.cu_ff)]
                          if differs(plumb_value, document_value))
        rows.append(Row(entry.bits, bound.pair_sigma_pct, bound.area_eff_um2, bound.cu_ff,
                        entry.sigma_pct, entry.cu_ff, differing))
    return rows


def budget(source=None):
    terms, total = budget_figures(source)
    return Budget(terms, math.sqrt(sum(term ** 2 for term in terms)), total)


def report(monotonicity=None, walkthrough=None):
    text = read(monotonicity, MONOTONICITY)
    coefficient, density = stated_coefficient(text), stated_density(text)
    lines = [f'Unit capacitor against "{MONOTONICITY}", section 3.2',
             f"A_C {coefficient:g} %um, {density:g} fF/um2, k {K:g}, DNL {DNL_LSB:g} LSB, margin {MARGIN:g}, "
             "no edge bias or grid",
             "",
             f"{'N':>3}  {'pair sigma %':>17}  {'area um2':>8}  {'Cu fF':>15}",
             f"{'':>3}  {'Plumb':>8} {'document':>8}  {'Plumb':>8}  {'Plumb':>7} {'document':>7}"]

    # print a row, marked where either column is off by more than the limit
    for row in comparison(text):
        mark = f"  * {' and '.join(row.differing)}" if row.flagged else ""
        lines.append(f"{row.bits:>3}  {row.pair_sigma_pct:>8.3g} {row.document_sigma_pct:>8g}  "
                     f"{row.area_um2:>8.3g}  {row.cu_ff:>7.3g} {row.document_cu_ff:>7g}{mark}")

    lines += ["",
              "The document gives the relative sigma of a unit pair (A_C / sqrt(A)), which is sqrt(2) times",
              f"the single-unit sigma, so the pair sigma is compared. * marks a difference above {LIMIT:.0%}",
              "of the document's figure. These rows are printed for reference and are not used as pass marks.",
              ""]

    # add the 8-bit error budget in root-sum-square
    figures = budget(walkthrough)
    terms = ", ".join(f"{term:g}" for term in figures.terms_lsb)
    lines += [f'Error budget of "{WALKTHROUGH}", section 3.1',
              f"The terms {terms} LSB add in root-sum-square to {figures.rss_lsb:.2f} LSB, where the document "
              f"states {figures.stated_lsb:g} LSB (difference {figures.difference_lsb:+.2f} LSB)."]
    return "\n".join(lines) + "\n"
