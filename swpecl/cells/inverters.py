"""INV_Xn and BUF_Xn: one generator for every chain of inverting stages.

A stage is an input bar (Metal1, full height) with gate pads at both rail sides, then
NMOS and PMOS with nf fingers under it. Gates join in poly bars at the rail side;
drains join in Metal1 straps at the ring side and cross the mid legs once, at an
odd-site centre: into the next stage's input bar, or as the output pin.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import layout as L
from tech import row as T
from tech import rules as R


def odd_site_at_or_after(x: float) -> float:
    """The first crossing centre 0.48 (2k+1) at or right of x."""
    k = -(-L.nm(x - T.SITE_W) // L.nm(2 * T.SITE_W))
    return round(T.SITE_W + 2 * T.SITE_W * max(k, 0), 3)


def stage_devices(c: gf.Component, ca: float, nf: int, wn: float, wp: float):
    """Input bar at ca with both gate pads; NMOS/PMOS with nf fingers; gates joined."""
    x0 = ca + T.DEV_X_IN
    dn = L.mos(c, "nmos", x0, T.NMOS_Y0, wn, nf)
    dp = L.mos(c, "pmos", x0, T.PMOS_Y1 - wp, wp, nf)
    for side, d in (("n", dn), ("p", dp)):
        L.wire_sources(c, side, d)
    return dn, dp


@gf.cell
def inv_chain(stages: tuple[int, ...] = (1,), wn: float = T.WN_MAX, wp: float = T.WP_MAX) -> gf.Component:
    """Inverting stages in series; stages[i] is the finger count of stage i.

    One stage is INV_Xn (n = fingers), two are BUF_Xn (n = fingers of the output stage).
    """
    c = gf.Component()
    ca = T.SITE_W
    L.pin(c, "A", "Metal1", ca - T.PIN_W / 2, T.PIN_Y[0], ca + T.PIN_W / 2, T.PIN_Y[1])
    pad = R.CNT_A / 2 + R.CNT_D
    rights = []
    for i, nf in enumerate(stages):
        dn, dp = stage_devices(c, ca, nf, wn, wp)
        for side, d in (("n", dn), ("p", dp)):
            L.gate_pad(c, side, ca)
            L.gate_bar(c, side, ca - pad, d.gates[-1] + d.length)
        if i < len(stages) - 1:                      # into the next stage's input bar
            out = odd_site_at_or_after(dn.x1 + T.DEV_X_IN)
            L.bar(c, out, T.PIN_Y[0], T.PIN_Y[1])
        else:                                        # the output pin
            out = odd_site_at_or_after(dn.drains[0] - T.SITE_W / 2)
            L.pin(c, "Y", "Metal1", out - T.PIN_W / 2, T.N_STRAP_Y[0], out + T.PIN_W / 2, T.P_STRAP_Y[1])
        lo = min(dn.drains[0] - R.CNT_A / 2, out - T.PIN_W / 2)
        hi = max(dn.drains[-1] + R.CNT_A / 2, out + T.PIN_W / 2)
        for side, d in (("n", dn), ("p", dp)):
            L.wire_drains(c, side, d, lo, hi)
        rights += [dn.x1 + L.activ_right_margin(), hi + L.metal_right_margin()]
        ca = out
    L.frame(c, L.cell_width(*rights))
    return c
