"""Strict reading of configuration values.

TOML gives strings, integers, floats, booleans, lists and tables; a run
configuration that puts one where another belongs (``reltol = "small"``,
``list = "sg13g2_inv_1"``, ``pick_slews = [0.5]``) must stop before any deck is
rendered, with one line that names the section, the key, the value and what is
expected.  Every check here raises a numbered ``ConfigError`` subclass; nothing is
coerced silently (a boolean is not a number, a float is not an index).
"""
from __future__ import annotations

import math

from .errors import CellListError, ConfigRangeError, ConfigTypeError, UnknownKeyError


def _where(section: str, key: str) -> str:
    return f"[{section}] {key}" if section else key


def known_keys(section: str, table, known) -> dict:
    """``table`` as a dict, refusing keys outside ``known``."""
    if not isinstance(table, dict):
        raise ConfigTypeError(f"[{section}] must be a table, not {_kind(table)} {table!r}")
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise UnknownKeyError(f"unknown key(s) {', '.join(unknown)} in [{section}]; known: {', '.join(sorted(known))}")
    return table


def _kind(v) -> str:
    return {bool: "a boolean", int: "an integer", float: "a number", str: "a string", list: "a list",
            dict: "a table"}.get(type(v), type(v).__name__)


def number(section: str, key: str, v, *, positive: bool = False, minimum: float | None = None,
           below: float | None = None) -> float:
    """A finite real number (TOML integer or float, never a boolean or a string)."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ConfigTypeError(f"{_where(section, key)} = {v!r} is {_kind(v)}; it must be a number")
    x = float(v)
    if not math.isfinite(x):
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be finite")
    if positive and not x > 0:
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be positive")
    if minimum is not None and x < minimum:
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be at least {minimum:g}")
    if below is not None and not x < below:
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be below {below:g}")
    return x


def integer(section: str, key: str, v, *, minimum: int | None = None) -> int:
    """A TOML integer (a float such as 0.5 or 1.0 is refused: it is an index or a count)."""
    if isinstance(v, bool) or not isinstance(v, int):
        raise ConfigTypeError(f"{_where(section, key)} = {v!r} is {_kind(v)}; it must be an integer")
    if minimum is not None and v < minimum:
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be at least {minimum}")
    return v


def string(section: str, key: str, v, *, empty: bool = False) -> str:
    if not isinstance(v, str):
        raise ConfigTypeError(f"{_where(section, key)} = {v!r} is {_kind(v)}; it must be a string")
    if not empty and not v.strip():
        raise ConfigRangeError(f"{_where(section, key)} is empty")
    return v


def listing(section: str, key: str, v) -> list:
    """A TOML list (a lone string is refused, not read as a list of characters)."""
    if not isinstance(v, list):
        hint = f' (write {key} = ["{v}"])' if isinstance(v, str) else ""
        raise ConfigTypeError(f"{_where(section, key)} = {v!r} is {_kind(v)}; it must be a list{hint}")
    return v


def fractions(section: str, key: str, v) -> tuple[float, ...]:
    """Fractions of an index interval, each strictly between 0 and 1, none twice."""
    out = []
    for i, x in enumerate(listing(section, key, v)):
        f = number(section, f"{key}[{i}]", x)
        if not 0 < f < 1:
            raise ConfigRangeError(f"{_where(section, key)}[{i}] = {x!r} must lie strictly between 0 and 1 "
                                   f"(a fraction of an index interval)")
        out.append(f)
    if len(set(out)) != len(out):
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} names a fraction twice")
    return tuple(out)


def indices(section: str, key: str, v) -> tuple[int, ...]:
    """Positions in a kit index: integers >= 0, increasing, none twice."""
    out = tuple(integer(section, f"{key}[{i}]", x, minimum=0) for i, x in enumerate(listing(section, key, v)))
    if list(out) != sorted(set(out)):
        raise ConfigRangeError(f"{_where(section, key)} = {v!r} must be increasing positions with none twice")
    return out


def cell_names(section: str, key: str, v) -> tuple[str, ...]:
    """A non-empty list of distinct sg13g2 cell names."""
    cells = listing(section, key, v)
    if not cells:
        raise CellListError(f"{_where(section, key)} is empty; name at least one cell")
    for i, c in enumerate(cells):
        if not isinstance(c, str) or not c.startswith("sg13g2_"):
            raise ConfigTypeError(f"{_where(section, key)}[{i}] = {c!r} is not an sg13g2 cell name")
    dup = sorted({c for c in cells if cells.count(c) > 1})
    if dup:
        raise CellListError(f"{_where(section, key)} names {', '.join(dup)} more than once")
    return tuple(cells)
