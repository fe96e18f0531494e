"""The characterization corners, named and set as the kit's sg13g2_stdcell Liberty files are,
so our delay and power compare one to one with the kit's."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str          # section of cornerMOSlv.lib / cornerMOShv.lib
    vdd: float        # 1.2 V domain (VDD, VDDAO)
    vddh: float       # 3.3 V domain (VDDH)
    temp: float

    @property
    def supplies(self) -> dict[str, float]:
        """Every supply name a cell may carry, to its voltage (Liberty voltage_map)."""
        return {"VDD": self.vdd, "VSS": 0.0, "VPB": self.vdd, "VNB": 0.0,
                "VDDAO": self.vdd, "VDDH": self.vddh, "VSSAO": 0.0, "VDDH_SW": self.vddh}


CORNERS: dict[str, Corner] = {c.name: c for c in [
    Corner("typ_1p20V_25C", "tt", 1.20, 3.3, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 3.0, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, 3.6, -40),
]}


# `make pvt`: every MOS corner at its own supply, at -40, 25 and 125 C
SUPPLY_OF = {"tt": (1.20, 3.3), "ss": (1.08, 3.0), "ff": (1.32, 3.6)}
PVT: list[Corner] = [Corner(f"{m}_{SUPPLY_OF[m][0]:.2f}V_{'m' if t < 0 else ''}{abs(t)}C".replace(".", "p"),
                            m, *SUPPLY_OF[m], t)
                     for m in ("tt", "ss", "ff") for t in (-40, 25, 125)]


def get(name: str) -> Corner:
    known = CORNERS | {c.name: c for c in PVT}
    if name not in known:
        from swpecl.util import die
        die(f"unknown corner {name!r}; known corners: {', '.join(known)}")
    return known[name]
