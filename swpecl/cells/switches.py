"""HEADER_LV_Xn and FOOTER_LV_Xn: coarse-grain power switches, gate-matrix cells.

A header's sg13_lv_pmos fingers run from VDDAO (the always-on Metal3 strap) to the row's Metal1
VDD, which they make the virtual supply; a footer's sg13_lv_nmos fingers from the row's Metal1
VSS (the virtual ground) to VSSAO (true ground, a Metal2 pin bar). Their drivers sit on the
supplies that stay on (header: VDDAO/VSS, footer: VDD/VSSAO) and ACK is taken from the switch
gate, so a header chain turns on one switch after the other.

Drive: one unit (X1) is FINGERS_PER_UNIT fingers, sized so that a header and a footer of the
same Xn have the same rated current (I_UNIT a unit) within the same on-resistance budget
(swpecl/signoff/switches.py measures it). The fingers stand in segments of at most SEGMENT,
parted by breaks where the frame puts its ribs across the tie rings (LU.d).
"""
from __future__ import annotations

import math

import gdsfactory as gf

from swpecl import matrix as M

# a finger measured alone (schematic, tt 25 C, |Vgs| 1.2 V, 50 mV across): PMOS W 0.80 um 2.44 kohm,
# NMOS W 0.48 um 1.61 kohm; so 4 PMOS (610 ohm) and 3 NMOS (540 ohm) make a unit
FINGERS_PER_UNIT = {"header": 4, "footer": 3}
I_UNIT = 80e-6          # A: rated current a unit of drive
SEGMENT = 8             # fingers between two breaks: 8 x 0.96 um, inside the rib pitch 9.6


def fingers(kind: str, units: int) -> int:
    return FINGERS_PER_UNIT[kind] * units


def switch_rows(kind: str, units: int):
    """The switch fingers, as (n, p) token rows: segments of shared diffusions, source and
    drain alternating, each segment starting on the source."""
    src, drn = ("VDDAO", "VDD") if kind == "header" else ("VSSAO", "VSS")
    total = fingers(kind, units)
    parts = math.ceil(total / SEGMENT)
    sizes = [total // parts + (i < total % parts) for i in range(parts)]
    row: list[str | None] = []
    for k, size in enumerate(sizes):
        if k:
            row.append(None)
        seg = [src]
        for f in range(size):
            seg += ["G", drn if f % 2 == 0 else src]
        row += seg
    empty = [None] * len(row)
    return (tuple(empty), tuple(row)) if kind == "header" else (tuple(row), tuple(empty))


def rows(kind: str, units: int):
    """Driver, switch fingers, ACK stages, left to right."""
    if kind == "header":
        drive = M.chain(M.inv("SLEEP", "sb", vp="VDDAO"), M.inv("sb", "G", vp="VDDAO"))
        ack = M.chain(M.inv("G", "gb", vp="VDDAO"), M.inv("gb", "ACK", vp="VDDAO"))
    else:
        drive = M.inv("SLEEP", "G", vp="VDD", vn="VSSAO")
        ack = M.inv("G", "ACK", vp="VDD", vn="VSSAO")
    sw = switch_rows(kind, units)
    n = drive[0] + (None,) + sw[0] + (None,) + ack[0]
    p = drive[1] + (None,) + sw[1] + (None,) + ack[1]
    return n, p


TIES = {"header": (("VNB", "VSS"), ("VPB", "VDDAO")), "footer": (("VNB", "VSSAO"), ("VPB", "VDD"))}


@gf.cell
def power_switch(kind: str = "header", units: int = 2) -> gf.Component:
    """kind: header (VDDAO -> VDD) or footer (VSS -> VSSAO); units: the drive Xn."""
    if kind not in FINGERS_PER_UNIT:
        raise ValueError(f"power_switch: kind {kind!r}; use header or footer")
    n, p = rows(kind, units)
    c = gf.Component()
    M.draw(c, M.Spec(n=n, p=p, pins=("SLEEP", "ACK"), ties=TIES[kind]), f"{kind} X{units}")
    return c
