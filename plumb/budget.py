# Error budget of the sign-off run

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .documents import WALKTHROUGH, budget_figures

COMPARATOR_REPORT = "build/signoff/sar_comparator/report.json"
ARRAY_REPORT = "build/signoff/cdac10/report.json"

# name each term as the document orders them
LABELS = ("comparator offset", "comparator noise", "DAC mismatch", "sampling and charge injection")

LIMITS = re.compile(r"\([^()]*\)")
UNIT = re.compile(r"\s*\S+\s+LSB\b")


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    label: str
    lsb: float
    path: str
    row: str
    where: str
    status: str

    @property
    def source(self):
        return f"{self.path}, row {self.row} at {self.where} ({self.status})"


@dataclass(frozen=True)
class Budget:
    offset: Term
    dynamic: tuple
    document_terms: tuple
    document_total: float

    @property
    def rss_lsb(self):
        return math.sqrt(sum(term.lsb ** 2 for term in self.dynamic))

    @property
    def within(self):
        return self.rss_lsb <= self.document_total


def load(path):
    """The parsed report.json of a sign-off run."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}; the signoff run writes it") from None
    except UnicodeDecodeError:
        raise BudgetError(f"{path} is not JSON: it is not UTF-8 text") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise BudgetError(f"{path} is JSON but not a sign-off report, which is an object")
    return report


def figure(report, path, row):
    """The value of spec.ROW in the report's figures, in LSB."""
    name = f"spec.{row}"
    figures = report.get("figures")
    if not isinstance(figures, dict) or name not in figures:
        raise BudgetError(f"{path} has no figure {name}")
    value = figures[name]

    # refuse a bool, which JSON true would pass as an int
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{path} gives {name} as {json.dumps(value)}, which is not a finite number")
    return float(value)


def item(report, path, row):
    """Corner and samples of a spec row, from the text after its limits, and the row's status."""
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise BudgetError(f"{path} has no list checks.spec.items")
    found = [entry for entry in items if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        raise BudgetError(f"{path} gives the spec row {row} {len(found)} times in checks.spec.items, not once")
    text, status = found[0].get("text"), found[0].get("status")
    if not isinstance(text, str) or not text.strip():
        raise BudgetError(f"{path} has no text for the spec row {row}")

    # hold the row to LSB, so that no other unit enters the sum
    if not UNIT.match(text):
        raise BudgetError(f"{path} does not give the spec row {row} in LSB: {text!r}")

    # drop the limits first, because they hold ", at most"
    _, mark, rest = LIMITS.sub("", text).partition(" at ")
    where = rest.partition(";")[0].strip()
    if not mark or not where:
        raise BudgetError(f"{path} names no corner in the text of the spec row {row}: {text!r}")
    return where, status if isinstance(status, str) else "no status"


def term(report, path, row, label, magnitude=False):
    value = figure(report, path, row)
    where, status = item(report, path, row)
    return Term(label, abs(value) if magnitude else value, str(path), row, where, status)


def budget(comparator=COMPARATOR_REPORT, array=ARRAY_REPORT, walkthrough=None):
    """The run's terms beside the figures of section 3.1 of the walkthrough."""
    document_terms, document_total = budget_figures(walkthrough)
    comparator_report, array_report = load(comparator), load(array)

    # print the offset as a magnitude, because the run gives it signed
    offset = term(comparator_report, comparator, "offset_3sigma", LABELS[0], magnitude=True)
    dynamic = (term(comparator_report, comparator, "noise", LABELS[1]),
               term(array_report, array, "mid_sigma", LABELS[2]),
               term(array_report, array, "track", LABELS[3]))
    return Budget(offset, dynamic, tuple(document_terms), document_total)


def report(comparator=COMPARATOR_REPORT, array=ARRAY_REPORT, walkthrough=None):
    figures = budget(comparator, array, walkthrough)
    width = max(len(label) for label in LABELS + ("root-sum-square",))
    lines = [f'Error budget against "{WALKTHROUGH}", section 3.1',
             "",
             f"{'term':<{width}}  {'Plumb':>8}  {'document':>8}  measured in",
             f"{'':<{width}}  {'LSB':>8}  {'LSB':>8}"]

    # list the offset beside the document's term, then the summed terms
    for entry, document_value in zip((figures.offset,) + figures.dynamic, figures.document_terms):
        lines.append(f"{entry.label:<{width}}  {entry.lsb:>8.4f}  {document_value:>8g}  {entry.source}")
    lines.append(f"{'root-sum-square':<{width}}  {figures.rss_lsb:>8.4f}  {figures.document_total:>8g}  "
                 "noise, mismatch and tracking")

    # state the comparison and how the columns differ
    if figures.within:
        verdict = f"lies within the document's total of {figures.document_total:g} LSB"
    else:
        verdict = (f"exceeds the document's total of {figures.document_total:g} LSB by "
                   f"{figures.rss_lsb - figures.document_total:.4f} LSB")
    lines += ["",
              f"The root-sum-square of {figures.rss_lsb:.4f} LSB {verdict}.",
              "The offset is a static shift, so it is left out of Plumb's sum, and its magnitude is printed.",
              "The document's total includes its own offset term.",
              "Plumb's terms are in LSB of VREF/1024, and the document's in LSB of VREF/256 of its 8-bit",
              "converter. The two columns are set side by side as printed, without rescaling."]
    return "\n".join(lines) + "\n"
