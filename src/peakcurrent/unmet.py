"""The one list of figures not yet met (``UNMET.toml`` at the repository root).

Every bound the project states -- a mission bound or its own aim -- is checked by a
test on data the test suite produces, through :func:`check_figure`.  A figure that
misses its bound must have a row here, with its last measured value, the measured
reason and the command that re-measures it; a row whose figure is met is stale and
fails the suite as well.  Nothing else may exempt, skip or narrow a check.  Figures
too expensive to measure on every landing (full-grid solver accuracy, the whole
bench) name the committed ``report`` of their command, and the suite checks that the
row's value is the one printed there.

The list is printed at the end of every test run (``peakcurrent unmet``), and
``make release`` refuses while it holds a row.

Row keys (all required unless marked optional)::

    id        stable id, the one the measuring test passes to check_figure
    figure    what is measured
    bound     the bound, in ``unit``
    unit      "fraction" (printed as %), "rel" (a fraction printed as a bare number), "x" (a ratio),
              "min", or an SI unit
    source    "mission" or "aim" (the project's own stated aim)
    measured  the last measured value, in ``unit``
    reason    the measured reason it is not met
    command   the command that re-measures it
    report    optional: the committed report that command writes
    sense     optional: "at_most" (default, met when |measured| <= bound) or
              "at_least" (met when measured >= bound, e.g. a speed ratio)
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .errors import BenchError
from .gates import format_gates, mission_class

ROOT = Path(__file__).resolve().parents[2]
FILENAME = "UNMET.toml"
SOURCES = ("mission", "aim")
SENSES = ("at_most", "at_least")
REQUIRED = ("id", "figure", "bound", "unit", "source", "measured", "reason", "command")
OPTIONAL = ("report", "sense")
# how a value of each unit is printed in a report: (scale to the printed number, unit token)
PRINTED = {"fraction": (100, r"\s*%"), "x": (1, r"\s*[x×]"), "min": (1, r"\s*min\b"), "rel": (1, r"(?![\d.e])")}


class UnmetListError(BenchError):
    """UNMET.toml cannot be read: an unknown key, a missing field, a duplicate id, a wrong type."""

    code = "PC-701"


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    bound: float
    unit: str
    source: str
    measured: float
    reason: str
    command: str
    report: str | None = None
    sense: str = "at_most"

    def met(self, value: float) -> bool:
        return figure_met(value, self.bound, self.sense == "at_least")

    def fmt(self, value: float) -> str:
        if self.unit == "fraction":
            return f"{100 * value:.2f} %"
        if self.unit == "x":
            return f"{value:g}x"
        if self.unit == "rel":  # a relative figure printed as a bare number (a tolerance)
            return f"{value:g}"
        return f"{value:g} {self.unit}"

    def line(self, fresh: float | None = None) -> str:
        rel = ">=" if self.sense == "at_least" else "<="
        now = f"; this run {self.fmt(fresh)}" if fresh is not None else ""
        return (f"{self.id}: {self.figure}: {self.fmt(self.measured)} (bound {rel} {self.fmt(self.bound)}, "
                f"{self.source}){now}")


def figure_met(value: float, bound: float, at_least: bool = False) -> bool:
    return value >= bound if at_least else abs(value) <= bound


def unmet_path(root: Path | None = None) -> Path:
    return Path(root if root is not None else ROOT) / FILENAME


def load_unmet(root: Path | None = None) -> dict[str, Row]:
    """The rows of ``<root>/UNMET.toml`` by id, in file order, strictly validated.
    A missing file is an empty list."""
    path = unmet_path(root)
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise UnmetListError(f"{path}: not TOML ({e})")
    extra = set(data) - {"unmet"}
    if extra:
        raise UnmetListError(f"{path}: unknown top-level key(s) {sorted(extra)}; only [[unmet]] rows belong here")
    raw = data.get("unmet", [])
    if not isinstance(raw, list):
        raise UnmetListError(f"{path}: 'unmet' must be an array of tables ([[unmet]])")
    rows: dict[str, Row] = {}
    for n, r in enumerate(raw, 1):
        where = f"{path} row {n} ({r.get('id', 'no id')})"
        unknown = set(r) - set(REQUIRED) - set(OPTIONAL)
        if unknown:
            raise UnmetListError(f"{where}: unknown key(s) {sorted(unknown)}")
        missing = [k for k in REQUIRED if k not in r]
        if missing:
            raise UnmetListError(f"{where}: missing field(s) {missing}")
        for k in ("id", "figure", "unit", "source", "reason", "command", "report", "sense"):
            if k in r and (not isinstance(r[k], str) or not r[k].strip()):
                raise UnmetListError(f"{where}: '{k}' must be a non-empty string")
        for k in ("bound", "measured"):
            if isinstance(r[k], bool) or not isinstance(r[k], (int, float)):
                raise UnmetListError(f"{where}: '{k}' must be a number")
        if not re.fullmatch(r"[a-z0-9][a-z0-9-]*", r["id"]):
            raise UnmetListError(f"{where}: id must be lower-case words joined by '-'")
        if r["source"] not in SOURCES:
            raise UnmetListError(f"{where}: source must be one of {SOURCES}")
        if r.get("sense", "at_most") not in SENSES:
            raise UnmetListError(f"{where}: sense must be one of {SENSES}")
        if r["id"] in rows:
            raise UnmetListError(f"{path}: duplicate id {r['id']!r}")
        row = Row(**{k: (float(v) if k in ("bound", "measured") else v) for k, v in r.items()})
        if row.met(row.measured):
            raise UnmetListError(f"{where}: its recorded value {row.fmt(row.measured)} meets its bound "
                                 f"{row.fmt(row.bound)}: delete the row")
        _check_source(row, where)
        rows[row.id] = row
    return rows


def _check_source(row: Row, where: str) -> None:
    """A row's source agrees with ``gates``: a mission figure is listed as "mission" with the
    mission's bound, and its recorded value is inside its class's gate (a wider bound, where
    the class states one); a figure no mission class holds is an aim."""
    cls = mission_class(row.id)
    if cls is None:
        if row.source == "mission":
            raise UnmetListError(f"{where}: source \"mission\" but no mission class in gates.py holds this figure")
        return
    if row.source != "mission":
        raise UnmetListError(f"{where}: the mission bounds this figure ({cls.name}): its source is \"mission\"")
    if row.bound != cls.bound or row.sense != "at_most":
        raise UnmetListError(f"{where}: the mission's bound for {cls.name} is <= {cls.bound:g}, the row states "
                             f"{row.sense} {row.bound:g}")
    if not figure_met(row.measured, cls.gate):
        raise UnmetListError(f"{where}: its recorded value {row.fmt(row.measured)} is past the gate of {cls.name} "
                             f"({row.fmt(cls.gate)}): a mission bound this list does not open")


# (row, fresh value) of every check_figure call of this process that missed its bound:
# printed beside the recorded value at the end of the test run
MEASURED: dict[str, float] = {}
CHECKED: set[str] = set()  # every id checked in this process, met or not


def check_figure(fig_id: str, measured: float, bound: float, what: str, *, at_least: bool = False,
                 root: Path | None = None) -> None:
    """Check a stated bound on a freshly measured value, against the list.

    Met and listed -> AssertionError (stale row: delete it).  Missed and not listed ->
    AssertionError naming ``what``.  Missed and listed -> passes for an aim; the fresh value
    is kept for the end-of-run print.  A listed row whose bound or sense differs from the
    code's is out of date and fails too.

    A figure the mission bounds (``gates.mission_class``; also any figure whose row says
    source "mission") is a gate the list never opens: past its class's gate -- the mission's
    bound, or the one wider bound the class states with its measured reason -- it fails
    whatever the list says; between the mission's bound and the wider bound it passes only
    with its row.  Its check must use the mission's own bound.
    """
    rows = load_unmet(root)
    row = rows.get(fig_id)
    met = figure_met(measured, bound, at_least)
    CHECKED.add(fig_id)
    rel = ">=" if at_least else "<="
    cls = mission_class(fig_id)
    if cls is not None and (bound != cls.bound or at_least):
        raise AssertionError(f"{fig_id}: the mission bounds this figure at {rel} {cls.bound:g} ({cls.name}); "
                             f"the check uses {rel} {bound:g}")
    if not met and (cls is not None or (row is not None and row.source == "mission")):
        gate = cls.gate if cls is not None else bound
        if not figure_met(measured, gate, at_least):
            past = (f"the mission's bound {bound:g} and its class's wider bound {gate:g}"
                    if gate != bound else f"the mission's bound {bound:g} (no wider bound stated for its class)")
            raise AssertionError(f"{what}: {measured:.6g} is past {past}: a mission gate, which no row of "
                                 f"UNMET.toml opens")
    if row is not None:
        if row.bound != bound or (row.sense == "at_least") != at_least:
            raise AssertionError(f"{fig_id}: UNMET.toml states bound {row.sense} {row.bound:g}, the check "
                                 f"uses {rel} {bound:g}: bring the row up to date")
        if met:
            raise AssertionError(f"{fig_id}: {what} is now met ({measured:.6g} {rel} {bound:g}): "
                                 f"delete its row from UNMET.toml")
        MEASURED[fig_id] = measured
        return
    if not met:
        raise AssertionError(f"{what}: {measured:.6g} misses its bound ({rel} {bound:g}) and UNMET.toml has no "
                             f"row {fig_id!r}: fix it, or add the row with its measured reason")


def printed_in(row: Row, text: str) -> bool:
    """Whether ``row.measured`` appears in ``text`` as a report prints it (its digits,
    trailing zeros allowed, then the unit)."""
    if row.unit not in PRINTED:
        return False
    scale, unit_re = PRINTED[row.unit]
    num = (Decimal(repr(abs(row.measured))) * scale).normalize()
    digits = format(num, "f")
    if "." not in digits:
        pat = re.escape(digits) + r"(?:\.0+)?"
    else:
        pat = re.escape(digits) + "0*"
    return re.search(r"(?<![\d.])[-+]?" + pat + r"(?![\d])" + unit_re, text) is not None


def format_list(rows: dict[str, Row], fresh: dict[str, float] | None = None,
                checked: set[str] | None = None) -> list[str]:
    """The list, a row and its command per figure; with ``checked`` (the ids a test run
    checked), the rows without a report that this run did not measure are named."""
    fresh = fresh or {}
    if not rows:
        return ["Figures not yet met (UNMET.toml): none.", *format_gates()]
    lines = [f"Figures not yet met (UNMET.toml): {len(rows)}"]
    for r in rows.values():
        lines.append("  " + r.line(fresh.get(r.id)))
        lines.append(f"      re-measure: {r.command}" + (f"  (report: {r.report})" if r.report else ""))
    if checked is not None:
        unmeasured = [r.id for r in rows.values() if not r.report and r.id not in checked]
        if unmeasured:
            lines.append(f"  not measured by this run (no report to stand for them): {', '.join(unmeasured)}")
    return lines + format_gates()


class ReleaseRefused(BenchError):
    """A release is asked for while UNMET.toml holds rows."""

    code = "PC-702"


def refuse_release_if_unmet(root: Path | None = None) -> None:
    rows = load_unmet(root)
    if rows:
        raise ReleaseRefused(f"no release while UNMET.toml lists {len(rows)} figure(s) not yet met: "
                             f"{', '.join(rows)}")
