"""Layout primitives every swpecl cell is drawn from.

MOS devices come from the ihp-gdsfactory PCells (`ihp.cells.nmos/pmos/nmos_hv/pmos_hv`),
copied in without their netlisting markers (pin shapes, labels, HeatTrans, Substrate),
so that the only pins and labels in a cell are the cell's own. Everything else (the
tie rings, rails, supply straps, pads, bars, vias, pins) is drawn here from
`tech.row`, in integer nanometres on the kit grid.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdsfactory as gf
import ihp
import kfactory as kf

from tech import row as T
from tech import rules as R

ihp.PDK.activate()
kdb = kf.kdb

# Layers a device PCell may bring in; its pin, text and marker layers stay behind.
DEVICE_LAYERS = ("Activdrawing", "GatPolydrawing", "Contdrawing", "Metal1drawing",
                 "pSDdrawing", "NWelldrawing", "ThickGateOxdrawing")
BOUNDARY = (189, 4)          # prBoundary as the kit's standard cells carry it
nm = T.nm


def layer(name: str) -> int:
    return gf.get_layer(name)


def rect(c: gf.Component, lay: str, x0: float, y0: float, x1: float, y1: float) -> None:
    c.shapes(layer(lay)).insert(kdb.Box(nm(min(x0, x1)), nm(min(y0, y1)),
                                        nm(max(x0, x1)), nm(max(y0, y1))))


def cont(c: gf.Component, xc: float, yc: float) -> None:
    h = R.CNT_A / 2
    rect(c, "Contdrawing", xc - h, yc - h, xc + h, yc + h)


def landing(c: gf.Component, lay: str, xc: float, yc: float, w: float, area: float) -> None:
    """A pad w wide, tall enough to meet the layer's minimum area alone (centred on the grid)."""
    step = 2 * T.GRID
    h = max(w, math.ceil(round(area / w / step, 6)) * step)
    rect(c, lay, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def via1(c: gf.Component, xc: float, yc: float) -> None:
    """Via1 with Metal1 and Metal2 pads that are legal on their own (end caps in y)."""
    h = R.V1_A / 2
    rect(c, "Via1drawing", xc - h, yc - h, xc + h, yc + h)
    landing(c, "Metal1drawing", xc, yc, R.V1_A + 2 * R.V1_C, R.M1_D)
    landing(c, "Metal2drawing", xc, yc, R.M2_A, R.M2_D)


def via2(c: gf.Component, xc: float, yc: float) -> None:
    """Via2 with a Metal2 pad legal on its own, onto a Metal3 strap."""
    h = R.V2_A / 2
    rect(c, "Via2drawing", xc - h, yc - h, xc + h, yc + h)
    landing(c, "Metal2drawing", xc, yc, R.M2_A, R.M2_D)


def pin(c: gf.Component, name: str, metal: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape and label on the kit's pin and text purposes of `metal` (Metal1..Metal3)."""
    rect(c, f"{metal}drawing", x0, y0, x1, y1)
    rect(c, f"{metal}pin", x0, y0, x1, y1)
    c.add_label(name, position=((x0 + x1) / 2, (y0 + y1) / 2), layer=f"{metal}text")


def m3_strap(c: gf.Component, net: str, width: float, y: float) -> None:
    """A Metal3 supply strap across the cell on a template track (VDDAO or VDDH)."""
    h = T.M3_STRAP_W / 2
    pin(c, net, "Metal3", 0, y - h, width, y + h)


def mos(c: gf.Component, kind: str, x0: float, y0: float, w: float, nf: int,
        l: float | None = None) -> "Device":
    """A kit MOS PCell (nmos, pmos, nmos_hv, pmos_hv) with its Activ corner at (x0, y0).

    l defaults to the kit's minimum for the kind (0.13 LV; 0.45 HV NMOS, 0.40 HV PMOS, with
    ThickGateOx from the PCell). Returns where the PCell put its columns and gates.
    """
    if kind not in ("nmos", "pmos", "nmos_hv", "pmos_hv"):
        raise ValueError(f"mos: kind {kind!r}; use nmos, pmos, nmos_hv or pmos_hv")
    length = l if l is not None else getattr(ihp.tech.TECH, f"{kind}_min_length")
    dev = getattr(ihp.cells, kind)(width=round(w * nf, 3), length=length, nf=nf)
    shift = kdb.Trans(nm(x0), nm(y0))
    for name in DEVICE_LAYERS:
        src = dev.shapes(layer(name))
        if src.size():
            c.shapes(layer(name)).insert(src, shift)
    gap = ihp.tech.TECH.cont_gate_dist           # the PCell's Cont-to-gate distance
    pitch = R.CNT_A + 2 * gap + length
    cols = [x0 + R.CNT_C + R.CNT_A / 2 + j * pitch for j in range(nf + 1)]
    gates = [x0 + R.CNT_C + R.CNT_A + gap + j * pitch for j in range(nf)]
    return Device(cols=cols, gates=gates, length=length, y0=y0, y1=y0 + w,
                  x1=cols[-1] + R.CNT_A / 2 + R.CNT_C)


@dataclass
class Device:
    cols: list[float]        # source/drain contact column centres, sources at even index
    gates: list[float]       # left edge of each gate finger
    length: float
    y0: float
    y1: float
    x1: float                # right edge of the Activ

    @property
    def sources(self) -> list[float]:
        return self.cols[0::2]

    @property
    def drains(self) -> list[float]:
        return self.cols[1::2]


# --- the row frame: boundary, rails, tie rings, wells -------------------------------


def frame(c: gf.Component, width: float, *, devices: bool = True, solid: bool = False,
          rail_ties: tuple[str, ...] = (), tied: tuple[str, ...] = (),
          ribs: tuple[float, ...] = ()) -> None:
    """Boundary, Metal1 rails, both tie rings with contacts and Metal1, NWell, pSD.

    devices: the cell has MOS inside the rings (pSD over the PMOS area, a pSD hole over
        the NMOS area); without, pSD covers the whole NMOS half.
    solid: fill the inside of both rings with tie Activ (cells too narrow for a hole).
    rail_ties: rings contacted to their own rail ("VNB" to VSS, "VPB" to VDD): TAP, and cells
        that tie a switched row's bodies.
    tied: rings the cell ties to another supply itself; a ring in neither list is a body pin.
    ribs: x of extra legs across both rings, drawn as the edge legs are: a wide cell needs
        them every RIB_PITCH, or its uncontacted rail legs reach too far from a contact (LU.d).
    """
    W, H, hw = width, T.ROW_H, T.RING_W / 2
    c.shapes(c.kcl.layer(*BOUNDARY)).insert(kdb.Box(0, 0, nm(W), nm(H)))
    for net, y in (("VSS", 0.0), ("VDD", H)):
        pin(c, net, "Metal1", 0, y - T.RAIL_W / 2, W, y + T.RAIL_W / 2)

    # Activ of both rings (rail leg, mid leg, two edge legs each)
    for ylo, yhi in ((0.0, T.PTAP_MID_Y), (T.NTAP_MID_Y, H)):
        if solid:
            rect(c, "Activdrawing", -hw, ylo - hw, W + hw, yhi + hw)
            continue
        rect(c, "Activdrawing", -hw, ylo - hw, W + hw, ylo + hw)
        rect(c, "Activdrawing", -hw, yhi - hw, W + hw, yhi + hw)
        for x in (0.0, *ribs, W):
            rect(c, "Activdrawing", x - hw, ylo - hw, x + hw, yhi + hw)

    # pSD over the ptap ring (solid over the NMOS half when no NMOS can sit there)
    o = hw + T.PSD_RING_OVER
    if solid or not devices:
        rect(c, "pSDdrawing", -o, -o, W + o, T.PTAP_MID_Y + o)
    else:
        rect(c, "pSDdrawing", -o, -o, W + o, o)
        rect(c, "pSDdrawing", -o, T.PTAP_MID_Y - o, W + o, T.PTAP_MID_Y + o)
        for x in (0.0, *ribs, W):
            rect(c, "pSDdrawing", x - o, -o, x + o, T.PTAP_MID_Y + o)
    if devices:      # pSD over the PMOS, clear of the ntap legs
        legs = (0.0, *ribs, W)
        for a, b in zip(legs, legs[1:]):
            rect(c, "pSDdrawing", a + T.PSD_X_IN, T.PSD_PMOS_Y[0], b - T.PSD_X_IN, T.PSD_PMOS_Y[1])
    rect(c, "NWelldrawing", -T.NWELL_X_OVER, T.NWELL_Y0, W + T.NWELL_X_OVER, T.nwell_y1())

    # mid-leg contacts with Metal1 islands
    for net, y in (("VNB", T.PTAP_MID_Y), ("VPB", T.NTAP_MID_Y)):
        for x in T.mid_cont_xs(W):
            cont(c, x, y)
            rect(c, "Metal1drawing", x - T.ISLAND_W / 2, y - T.ISLAND_H / 2,
                 x + T.ISLAND_W / 2, y + T.ISLAND_H / 2)
    # edge-leg contacts under a Metal1 strip that stops short of the rails
    ys_n, ys_p = T.edge_cont_ys()
    e = T.EDGE_M1_W / 2
    for x in (0.0, *ribs, W):
        for y in ys_n[:-1] + ys_p[1:]:
            cont(c, x, y)
        rect(c, "Metal1drawing", x - e, T.PIN_Y[0], x + e, T.PTAP_MID_Y)
        rect(c, "Metal1drawing", x - e, T.NTAP_MID_Y, x + e, T.PIN_Y[1])
    for ring, y in (("VNB", 0.0), ("VPB", H)):
        if ring in rail_ties:        # the body is the rail: contacts under it
            for k in range(round(W / T.SITE_W)):
                cont(c, (k + 0.5) * T.SITE_W, y)
    # body pins of the rings left free: the left edge strips, clipped to the cell
    if "VNB" not in rail_ties + tied:
        pin(c, "VNB", "Metal1", 0, T.PIN_Y[0], e, T.PTAP_MID_Y)
    if "VPB" not in rail_ties + tied:
        pin(c, "VPB", "Metal1", 0, T.NTAP_MID_Y, e, T.PIN_Y[1])


# --- gates, bars and straps --------------------------------------------------------------


def bar(c: gf.Component, xc: float, y0: float, y1: float) -> None:
    """A vertical Metal1 bar of pin width centred on xc."""
    rect(c, "Metal1drawing", xc - T.PIN_W / 2, y0, xc + T.PIN_W / 2, y1)


def gate_pad(c: gf.Component, side: str, xc: float) -> None:
    """Poly pad and contact under a bar at xc, at the rail side of the N or P devices."""
    h = R.CNT_A / 2 + R.CNT_D
    ylo, yhi = T.N_PAD_Y if side == "n" else T.P_PAD_Y
    yc = T.N_PAD_CONT_Y if side == "n" else T.P_PAD_CONT_Y
    rect(c, "GatPolydrawing", xc - h, ylo, xc + h, yhi)
    cont(c, xc, yc)


def gate_bar(c: gf.Component, side: str, x0: float, x1: float) -> None:
    """Poly bar joining gate fingers (and a pad) beyond the rail-side end of the device."""
    ylo, yhi = T.N_GATE_BAR_Y if side == "n" else T.P_GATE_BAR_Y
    rect(c, "GatPolydrawing", x0, ylo, x1, yhi)


def wire_sources(c: gf.Component, side: str, dev: Device) -> None:
    """Metal1 from every source column to its rail."""
    for x in dev.sources:
        y = 0.0 if side == "n" else T.ROW_H
        rect(c, "Metal1drawing", x - R.CNT_A / 2, y, x + R.CNT_A / 2,
             dev.y0 if side == "n" else dev.y1)


def wire_drains(c: gf.Component, side: str, dev: Device, x_lo: float, x_hi: float) -> None:
    """Metal1 from every drain column to the drain strap, and the strap from x_lo to x_hi."""
    s0, s1 = T.N_STRAP_Y if side == "n" else T.P_STRAP_Y
    for x in dev.drains:
        y = dev.y1 if side == "n" else dev.y0
        rect(c, "Metal1drawing", x - R.CNT_A / 2, y, x + R.CNT_A / 2, s1 if side == "n" else s0)
    rect(c, "Metal1drawing", x_lo, s0, x_hi, s1)


def cell_width(*rights: float) -> float:
    """Smallest width on the site grid that keeps Activ and Metal1 clear of the edge legs."""
    need = max(rights)
    n = -(-nm(need) // nm(T.SITE_W))
    return round(n * T.SITE_W, 3)


def activ_right_margin() -> float:
    return T.RING_W / 2 + T.PSD_RING_OVER + R.PSD_D       # 0.36 from the cell edge


def metal_right_margin() -> float:
    return T.EDGE_M1_W / 2 + R.M1_B                          # 0.26 from the cell edge
