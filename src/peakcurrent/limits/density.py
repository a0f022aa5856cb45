"""The Metal1 current-density limit, read from the kit's process specification.

SG13G2_os_process_spec.pdf, section 2.15 "Maximum Current Densities", gives for
Metal1 a fixed current for narrow lines (IMAXM1, mA, for w = 0.16 ... 0.36 um) and
a current per width for wider ones (JMAXM1, mA/um, for w > 0.36 um), under the
conditions stated in the section heading (lifetime @ temperature) and in the
measurement note A.v it refers to.  The text is taken from the PDF with the
standard library only (``pdftext``); every number used is parsed from it, and the
page it was found on is kept so that the report can cite it.
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass
from pathlib import Path

from ..errors import KitError
from .pdftext import Page, pdf_pages

SPEC_NAME = "SG13G2_os_process_spec.pdf"
SECTION = "2.15"
SECTION_TITLE = "Maximum Current Densities"

_NUM = r"(\d+(?:[.,]\d+)?)"
_DOTS = r"\s*(?:\.\.\.|…)\s*"


@dataclass(frozen=True)
class Metal1Rule:
    """Metal1 rows of section 2.15 (currents in A, widths in um)."""

    imax_a: float  # IMAXM1: the current of a narrow line
    narrow_min_um: float
    narrow_max_um: float
    jmax_a_per_um: float  # JMAXM1: current per width above narrow_max_um
    lifetime_years: float
    temperature_c: float
    note: str  # the measurement note's condition sentence (A.v)
    document: str
    revision: str
    section: str
    title: str
    page: int
    rows: tuple[str, ...]  # the two table rows as read

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Metal1Rule":
        d = dict(d)
        d["rows"] = tuple(d["rows"])
        return cls(**d)


def _f(text: str) -> float:
    return float(text.replace(",", "."))


def _ma(text: str) -> float:
    """mA as written -> A (rounded to the digits written, without binary noise)."""
    return float(f"{_f(text) * 1e-3:.12g}")


def section_page(pages: list[Page], section: str = SECTION, title: str = SECTION_TITLE) -> Page:
    """The page whose body starts the section (not the table of contents)."""
    head = re.compile(rf"^\s*{re.escape(section)}\s+{re.escape(title)}\s*$")
    for p in pages:
        if any(head.match(ln) for ln in p.lines):
            return p
    raise KitError(f"section {section} '{title}' not found in the process specification")


def parse_metal1(pages: list[Page], document: str = SPEC_NAME) -> Metal1Rule:
    """Metal1 IMAX/JMAX rows, their width ranges and the stated conditions."""
    page = section_page(pages)
    text = page.text
    # the rows as written: "Metal1 IMAXM1 mA 0.36 A.v w = 0.16 ... 0.36 µm"
    narrow = re.search(rf"^Metal1\s+IMAXM1\s+mA\s+{_NUM}\s+(A\.\w+)\s+w\s*=\s*{_NUM}{_DOTS}{_NUM}\s*µm\s*$", text, re.M)
    wide = re.search(rf"^Metal1\s+JMAXM1\s+mA/µm\s+{_NUM}\s+(A\.\w+)\s+w\s*>\s*{_NUM}\s*µm\s*$", text, re.M)
    if not narrow or not wide:
        raise KitError(f"{document} page {page.number}: Metal1 rows (IMAXM1, JMAXM1) of section {SECTION} not readable")
    cond = re.search(rf"\(\s*{_NUM}\s*years\s*@\s*{_NUM}\s*°C\s*\)", text)
    if not cond:
        raise KitError(f"{document} page {page.number}: lifetime/temperature condition of section {SECTION} not found")
    note_id = narrow.group(2)
    note = ""
    for p in pages:
        m = re.search(rf"^{re.escape(note_id)}\s+Maximum Current Density.*?$\n(.*?)(?=^A\.\w+\s)", p.text, re.M | re.S)
        if m:
            note = " ".join(m.group(1).split())
            break
    rev = re.search(r"Process Specification\s+(Rev\.\s*[\d.]+)", pages[0].text if pages else "")
    return Metal1Rule(
        imax_a=_ma(narrow.group(1)), narrow_min_um=_f(narrow.group(3)), narrow_max_um=_f(narrow.group(4)),
        jmax_a_per_um=_ma(wide.group(1)), lifetime_years=_f(cond.group(1)), temperature_c=_f(cond.group(2)),
        note=note, document=document, revision=rev.group(1) if rev else "unknown", section=SECTION,
        title=SECTION_TITLE, page=page.number, rows=(narrow.group(0).strip(), wide.group(0).strip()))


def read_metal1_rule(doc_dir: Path) -> Metal1Rule:
    """Read the rule from the kit's documentation folder (where the kit lies)."""
    path = Path(doc_dir) / SPEC_NAME
    if not path.exists():
        raise KitError(f"the kit's process specification {path} is missing; set [limits] current_limit_ma instead")
    return parse_metal1(pdf_pages(path), SPEC_NAME)
