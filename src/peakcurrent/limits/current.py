"""From the Metal1 rule and a pin width to the RMS output-current limit; the
``[limits]`` configuration section.

Conversion (SG13G2_os_process_spec.pdf section 2.15, Metal1 rows):

* w below the narrow range's lower end: not a legal Metal1 line -> error;
* narrow_min <= w <= narrow_max: the fixed current IMAXM1;
* w > narrow_max: JMAXM1 x w.

Applied to the RMS output current over the arc window (as the measurement core
records it), times ``scale`` (1 by default; < 1 derates).

``[limits]`` keys (all optional), each also a command-line option of
``python -m peakcurrent.limits``:

    current_limit_ma    a fixed limit (mA) for every output, instead of the document
    metal1_width_um     a fixed Metal1 width (um) instead of each pin's LEF width
    scale               factor applied to the document's limit (default 1)
    max_transition      slew limit in library time units (default: the header's)
    maxcap_rtol         playback tolerance of the binding criterion at max_capacitance
    em_rtol             playback tolerance of the RMS current at the tabulated toggle rate
    em_points           table points played back per output pin
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, fields, replace

from ..errors import ConfigError
from .density import Metal1Rule


@dataclass(frozen=True)
class LimitConfig:
    current_limit_ma: float | None = None
    metal1_width_um: float | None = None
    scale: float = 1.0
    max_transition: float | None = None
    maxcap_rtol: float = 0.01
    em_rtol: float = 0.02
    em_points: int = 3

    def __post_init__(self):
        for name in ("current_limit_ma", "metal1_width_um", "max_transition"):
            v = getattr(self, name)
            if v is not None and not (isinstance(v, (int, float)) and v > 0):
                raise ConfigError(f"[limits] {name} = {v!r} must be a positive number")
        if not self.scale > 0:
            raise ConfigError(f"[limits] scale = {self.scale!r} must be positive")
        for name in ("maxcap_rtol", "em_rtol"):
            if not 0 < getattr(self, name) < 0.5:
                raise ConfigError(f"[limits] {name} = {getattr(self, name)!r} must lie in (0, 0.5)")
        if int(self.em_points) < 1:
            raise ConfigError(f"[limits] em_points = {self.em_points!r} must be at least 1")

    @classmethod
    def from_raw(cls, raw: dict | None) -> "LimitConfig":
        d = dict((raw or {}).get("limits", {}))
        known = {f.name for f in fields(cls)}
        unknown = set(d) - known
        if unknown:
            raise ConfigError(f"unknown [limits] key(s) {', '.join(sorted(unknown))}; known: {', '.join(sorted(known))}")
        try:
            return cls(**d)
        except TypeError as e:
            raise ConfigError(f"[limits]: {e}") from None

    def with_(self, **kw) -> "LimitConfig":
        return replace(self, **{k: v for k, v in kw.items() if v is not None})

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class PinLimit:
    """The current limit of one output pin and how it was obtained."""

    cell: str
    pin: str
    width_um: float | None
    width_source: str  # "LEF narrowest Metal1 rectangle", "configured", or "" for a fixed limit
    limit_a: float
    rule: str  # which row / override gave it

    def to_dict(self) -> dict:
        return asdict(self)


def width_to_current(rule: Metal1Rule, width_um: float) -> tuple[float, str]:
    """The Metal1 current limit (A) of a line of ``width_um`` and the row used."""
    if width_um < rule.narrow_min_um - 1e-9:
        raise ConfigError(f"Metal1 width {width_um:g} um is below the rule's minimum {rule.narrow_min_um:g} um")
    if width_um <= rule.narrow_max_um + 1e-9:
        return rule.imax_a, (f"IMAXM1 = {rule.imax_a * 1e3:g} mA (w = {rule.narrow_min_um:g} ... "
                             f"{rule.narrow_max_um:g} um)")
    return rule.jmax_a_per_um * width_um, (f"JMAXM1 x w = {rule.jmax_a_per_um * 1e3:g} mA/um x {width_um:g} um "
                                           f"(w > {rule.narrow_max_um:g} um)")


def pin_limit(cfg: LimitConfig, rule: Metal1Rule | None, cell: str, pin: str, lef_width_um: float | None) -> PinLimit:
    if cfg.current_limit_ma is not None:
        return PinLimit(cell, pin, None, "", cfg.current_limit_ma * 1e-3, f"configured {cfg.current_limit_ma:g} mA")
    if rule is None:
        raise ConfigError("no current-density rule: the process specification was not read and no "
                          "[limits] current_limit_ma is set")
    if cfg.metal1_width_um is not None:
        width, source = cfg.metal1_width_um, "configured"
    elif lef_width_um is not None:
        width, source = lef_width_um, "LEF narrowest Metal1 rectangle"
    else:
        raise ConfigError(f"{cell}/{pin}: no Metal1 width (LEF) and no [limits] metal1_width_um")
    amps, row = width_to_current(rule, width)
    if cfg.scale != 1.0:
        row += f" x scale {cfg.scale:g}"
    return PinLimit(cell, pin, width, source, amps * cfg.scale, row)
