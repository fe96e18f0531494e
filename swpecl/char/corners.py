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
                "VDDAO": self.vdd, "VDDH": self.vddh, "VSSAO": 0.0}


CORNERS: dict[str, Corner] = {c.name: c for c in [
    Corner("typ_1p20V_25C", "tt", 1.20, 3.3, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 3.0, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, 3.6, -40),
]}


def get(name: str) -> Corner:
    if name not in CORNERS:
        from swpecl.util import die
        die(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]
