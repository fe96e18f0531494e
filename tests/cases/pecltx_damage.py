"""The damaged copy of BIASREP for tests/test_pecltx.py: the only contact on an R_TR replica
terminal removed, as a GDS copy (tests/damage.py's Copy), never touching build/gds.

R_TR is the one resistor of BIASREP whose two GatPoly heads hold one Cont square each; the
other rppd heads hold several squares or one bar. The
layout places XRTRH (the high replica, 2.1 mA into V_T) before XRTRL in the bottom row, so
the leftmost such poly is XRTRH and its top contact is terminal A, the net VOHP."""
from __future__ import annotations

import klayout.db as kdb
from damage import CONT, Copy

POLY, POLYRES = (5, 0), (128, 0)
SQUARE = 160                    # nm: a Cont square


def r_tr_contacts(copy: Copy) -> list[tuple[kdb.Box, kdb.Box]]:
    """(bottom, top) contact of each R_TR, left to right: a PolyRes body whose two GatPoly
    heads hold one Cont square each."""
    conts, heads = copy.region(CONT), copy.region(POLY).merged()
    out = []
    for body in copy.region(POLYRES).merged().each():
        ends = heads.interacting(kdb.Region(body))
        inside = [c.bbox() for c in (conts & ends).each()]
        if (ends.count() == 2 and len(inside) == 2
                and all(b.width() == SQUARE and b.height() == SQUARE for b in inside)
                and all((conts & kdb.Region(h)).count() == 1 for h in ends.each())):
            out.append(tuple(sorted(inside, key=lambda b: b.center().y)))
    return sorted(out, key=lambda p: p[0].center().x)


def open_r_tr(tag: str = "rtr_open"):
    """build/damaged/<tag>/BIASREP.gds without XRTRH's terminal-A contact; the path."""
    copy = Copy("BIASREP")
    pairs = r_tr_contacts(copy)
    assert len(pairs) == 2, f"BIASREP: found {len(pairs)} R_TR resistors, want 2"
    top = pairs[0][1].center()
    copy.drop_at(CONT, top.x / 1000, top.y / 1000)
    assert len(r_tr_contacts(copy)) == 1
    return copy.save(tag)
