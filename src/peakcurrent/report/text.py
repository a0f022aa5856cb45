"""Small text helpers for the Markdown reports: tables, percentages, histograms."""
from __future__ import annotations

import math

import numpy as np


def pct(x: float) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{100 * x:.1f} %"


def md_table(head: list[str], rows: list[list]) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def histogram_text(values: np.ndarray, bins: list[float], width: int = 40, as_pct: bool = True) -> str:
    """One line per bin: range, count and a bar."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0:
        return "(no values)"
    counts, _ = np.histogram(v, bins=bins)
    top = max(counts.max(), 1)
    lines = []
    for lo, hi, n in zip(bins[:-1], bins[1:], counts):
        if as_pct:
            label = f"{100 * lo:5.0f}-{'inf' if np.isinf(hi) else f'{100 * hi:.0f}'} %"
        else:
            label = f"{lo:g}..{hi:g}"
        lines.append(f"{label:>12} {n:6d} {'#' * int(round(width * n / top))}")
    return "\n".join(lines)
