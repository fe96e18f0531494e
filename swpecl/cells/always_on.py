"""AOBUF_X2, ISOLO_X1, ISOHI_X1: gate-matrix cells on VDDAO for a switched row.

Every PMOS source is VDDAO (the Metal3 strap), so the cell works while the row's Metal1 VDD
(the switched supply) is off. The isolation cells take the enable into the gate that would
otherwise pass current from a floating input: ISOLO is NAND(A, !ISO) then an inverter, and
with ISO = 1 its NMOS stack is open whatever A does; ISOHI is NOR(A, ISO) then an inverter,
its PMOS stack open. So a collapsing source domain moves no current and no output.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import matrix as M

AO = dict(vp="VDDAO")
STAGES = {
    "aobuf": lambda: (M.inv("A", "AN", **AO), M.inv("AN", "Y", nf=2, **AO)),
    "isolo": lambda: (M.inv("ISO", "ISOB", **AO), M.nand2("A", "ISOB", "N1", "nd", **AO),
                      M.inv("N1", "Y", **AO)),
    "isohi": lambda: (M.nor2("A", "ISO", "N1", "nr", **AO), M.inv("N1", "Y", **AO)),
}


@gf.cell
def always_on(kind: str = "aobuf") -> gf.Component:
    """kind: aobuf (Y = A), isolo (Y = A & !ISO) or isohi (Y = A | ISO), all on VDDAO."""
    if kind not in STAGES:
        raise ValueError(f"always_on: kind {kind!r}; use {', '.join(STAGES)}")
    n, p = M.chain(*STAGES[kind]())
    pins = ("A", "Y") if kind == "aobuf" else ("A", "ISO", "Y")
    c = gf.Component()
    M.draw(c, M.Spec(n=n, p=p, pins=pins), kind)
    return c
