"""TERM50 layout: on-chip 50 ohm to VDD-2 V, the fingers of cdl/TERM50.cdl side by side.

    python -m swpecl.blocks.term50

Writes build/gds/TERM50.gds (top cell TERM50) and a damaged twin whose first finger has lost
the contacts of its P head (build/blocks/TERM50_open.gds); kit DRC (--no_density) and LVS
against cdl/TERM50.cdl on both (the cell must pass, the twin must fail LVS), verdicts in
build/blocks/TERM50/. Finger w, l and count come from the CDL.

Each finger is a kit rppd PCell (R_TR's drawing, swpecl.blocks.r_tr.rppd); Metal1 buses join
the P heads above and the VT heads below; a p+ tie gives the resistors' bulk its pin VSS.
"""
from __future__ import annotations

import sys

import gdsfactory as gf

from swpecl.blocks.r_tr import TIE, TIE_GAP, boundary, cdl_resistors, frame_box, make, ptap, rppd
from swpecl.layout import layer, pin, rect
from swpecl.util import die

FINGER_GAP = 1.0         # um between the bodies of two fingers (their pSD/SalBlock frames merge)
BUS_H = 4.0              # um, Metal1 bus height: 21 mA of a high level over 4 um


def build(open_first: bool = False) -> gf.Component:
    res = cdl_resistors("TERM50")
    nets = {(a, b) for _, a, b, _, _ in res}
    sizes = {(w, l) for *_, w, l in res}
    if len(nets) != 1 or len(sizes) != 1:
        die("cdl/TERM50.cdl: the fingers must be equal and in parallel (one net pair, one w/l)")
    (p, vt), (w, l) = nets.pop(), sizes.pop()
    c = gf.Component()
    heads = [rppd(c, i * (w + FINGER_GAP), 0.0, w, l) for i in range(len(res))]
    if open_first:
        top = heads[0][0]
        conts = c.shapes(layer("Contdrawing"))
        for s in list(conts.each()):
            if top.contains(s.dbbox().center()):
                conts.erase(s)
    x0, x1 = heads[0][0].left, heads[-1][0].right
    top_y, bot_y = heads[0][0].top, heads[0][1].bottom
    pin(c, p, "Metal1", x0, top_y - 0.1, x1, top_y - 0.1 + BUS_H)
    pin(c, vt, "Metal1", x0, bot_y + 0.1 - BUS_H, x1, bot_y + 0.1)
    for t, b in heads:                      # each head into its bus, the head's full width
        rect(c, "Metal1drawing", t.left, t.bottom, t.right, top_y)
        rect(c, "Metal1drawing", b.left, bot_y, b.right, b.top)
    f = frame_box(c)
    tie = ptap(c, f.left - TIE_GAP - TIE, f.center().y - TIE / 2)
    pin(c, "VSS", "Metal1", tie.left, tie.bottom, tie.right, tie.top)
    boundary(c)
    return c


def main(argv: list[str]) -> int:
    return make("TERM50", build, "open")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
