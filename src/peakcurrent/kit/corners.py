"""Process corners: a MOS section of cornerMOSlv.lib, a RES section of cornerRES.lib,
a temperature and a supply.

The three corners the kit ships Liberty for are predefined (tt/25 C/1.2 V against
typ_1p20V_25C, ss/125 C/1.08 V against slow_1p08V_125C, ff/-40 C/1.32 V against
fast_1p32V_m40C).  ``mos_lib`` may point at another model library (a model-card
update under test); by default the kit's own cornerMOSlv.lib is used where it lies.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, replace

from ..errors import ConfigError

MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str = "mos_tt"
    res: str = "res_typ"
    temperature: float = 25.0
    vdd: float = 1.2
    reference: str | None = "typ"  # which kit Liberty to compare against, if any
    mos_lib: str | None = None  # override path to a cornerMOSlv-like library

    def __post_init__(self):
        if self.mos not in MOS_SECTIONS:
            raise ConfigError(f"corner {self.name}: MOS section '{self.mos}' is not one of {', '.join(MOS_SECTIONS)}")
        if self.res not in RES_SECTIONS:
            raise ConfigError(f"corner {self.name}: RES section '{self.res}' is not one of {', '.join(RES_SECTIONS)}")
        if not (0.0 < self.vdd < 2.0):
            raise ConfigError(f"corner {self.name}: supply {self.vdd} V is outside 0..2 V")

    @property
    def library_name(self) -> str:
        """Unique Liberty library name, e.g. peakcurrent_sg13g2_tt_1p20V_25C."""
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temperature:g}".replace("-", "m").replace(".", "p")
        return f"peakcurrent_sg13g2_{self.name}_{v}V_{t}C"

    def to_dict(self) -> dict:
        return asdict(self)

    def with_(self, **kw) -> "Corner":
        return replace(self, **kw)


CORNERS: dict[str, Corner] = {
    "tt": Corner("tt", "mos_tt", "res_typ", 25.0, 1.2, "typ"),
    "ss": Corner("ss", "mos_ss", "res_wcs", 125.0, 1.08, "slow"),
    "ff": Corner("ff", "mos_ff", "res_bcs", -40.0, 1.32, "fast"),
}


def get_corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ConfigError(f"unknown corner '{name}'; known corners: {', '.join(CORNERS)}") from None
