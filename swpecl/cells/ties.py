"""TIEHI, TIELO and DECAP: one cross-coupled NMOS/PMOS pair.

The PMOS gate is held by the NMOS drain and the NMOS gate by the PMOS drain, so the
pair settles with the NMOS drain at VSS and the PMOS drain at VDD and no gate sits on
a rail. TIEHI brings out the PMOS drain, TIELO the NMOS drain, DECAP neither (its
fingers are the capacitor). The left bar carries the output; the right bar the other
node, each from its drain strap across the mid legs to the gate pad of the other device.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import layout as L
from swpecl.cells.inverters import odd_site_at_or_after, stage_devices
from tech import row as T
from tech import rules as R


@gf.cell
def tie_pair(out: str = "HI", nf: int = 1, wn: float = T.WN_MAX, wp: float = T.WP_MAX) -> gf.Component:
    """out: "HI" (PMOS drain is the pin), "LO" (NMOS drain is the pin) or "" (DECAP)."""
    if out not in ("HI", "LO", ""):
        raise ValueError(f"tie_pair: out={out!r}; use 'HI', 'LO' or '' (decap)")
    c = gf.Component()
    ca = T.SITE_W
    dn, dp = stage_devices(c, ca, nf, wn, wp)
    cb = odd_site_at_or_after(dn.x1 + T.DEV_X_IN)
    pad = R.CNT_A / 2 + R.CNT_D
    # "HI" arrangement: NMOS gate pad under the left bar, PMOS gate pad under the right
    n_pad, p_pad = (cb, ca) if out == "LO" else (ca, cb)
    for side, d, x in (("n", dn, n_pad), ("p", dp, p_pad)):
        L.gate_pad(c, side, x)
        L.gate_bar(c, side, min(x - pad, d.gates[0]), max(x + pad, d.gates[-1] + d.length))
    # each drain strap runs to the bar above/below the other device's pad
    for side, d, x in (("n", dn, p_pad), ("p", dp, n_pad)):
        lo = min(d.drains[0] - R.CNT_A / 2, x - T.PIN_W / 2)
        hi = max(d.drains[-1] + R.CNT_A / 2, x + T.PIN_W / 2)
        L.wire_drains(c, side, d, lo, hi)
    n_node = (p_pad, T.N_STRAP_Y[0], T.PIN_Y[1])     # NMOS drain up to the PMOS gate pad
    p_node = (n_pad, T.PIN_Y[0], T.P_STRAP_Y[1])     # PMOS drain down to the NMOS gate pad
    for name, (x, y0, y1) in (("LO", n_node), ("HI", p_node)):
        if name == out:
            L.pin(c, name, "Metal1", x - T.PIN_W / 2, y0, x + T.PIN_W / 2, y1)
        else:
            L.bar(c, x, y0, y1)
    L.frame(c, L.cell_width(dn.x1 + L.activ_right_margin(), cb + T.PIN_W / 2 + L.metal_right_margin()))
    return c
