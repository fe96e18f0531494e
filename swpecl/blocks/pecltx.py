"""PECLTX layout, and the analog-block placer that BIASREP shares: the devices of a hand CDL
in ringed tiles, two rows, one channel of Metal3 tracks between them.

    python -m swpecl.blocks.signoff PECLTX    (build/gds/PECLTX.gds, top cell PECLTX, signed off)

The scheme is PECLRX's (swpecl/blocks/peclrx.py, whose tie ring, resistor tile and grid it
reuses): every tile is one device (or one part of a wide one) inside its own tie ring, so
LU.a/LU.b hold inside each tile; Metal1 stays inside a tile; every terminal reaches its
net's Metal3 track by Metal2 columns on the tile's own grid (bottom row x = k PITCH, top row
x = (k + 1/2) PITCH), so no two columns meet and nothing can short by construction.

What this placer adds for the transmitter's wide devices:
- Shared diffusion: a row of fingers is kit nf=1 MOS PCells (ihp.cells.*_hv) placed one
  finger pitch apart, each PCell's source/drain column drawn on its neighbour's, so one Activ
  runs under the whole row. A tile holds up to ROWS_MAX_H of such rows (the ring then stays
  within 20 um of every Activ: LU.a/LU.b); a device with more fingers becomes several tiles.
  The CDL's m and ng both count fingers; the kit LVS adds parallel fingers up.
- Current: Metal1 straps, Metal2 columns and Metal3 tracks are sized by DESIGN_MA_PER_UM, a
  current-density rule of 1 mA per um of width for Metal1-Metal3 (the kit decks do not check
  electromigration; the figure is the design rule used here, stated in doc/pecltx_design.md).
  A terminal that carries I mA gets ceil(I / (rule x column width)) Metal2 columns, the tile
  widened (fingers spread in groups) until they fit, and its net's track is I_net / rule wide.
- Sub-layouts: R_TR from its own generator (swpecl/blocks/r_tr.py), pnpMPA from the kit
  PCell (ihp.cells.pnpMPA), both drawn into their tile, flattened when the GDS is written.
- Logic tiles: small CMOS logic placed by this same placer into a tile of its own (two rows
  round a narrow channel) at a row's start, so that its weak gates do not drive columns
  across the wide tracks; the block's columns reach its nets at feed columns beside it.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdsfactory as gf
import ihp
import kfactory as kf

from swpecl import ROOT
from swpecl import layout as L
from swpecl.blocks import peclrx as RX
from swpecl.util import die
from tech import rules as R

kdb = kf.kdb
snap = RX.snap
PITCH, M2_W, VIA_END, RING_W, CLEAR, MARGIN, WELL_GAP = (RX.PITCH, RX.M2_W, RX.VIA_END, RX.RING_W,
                                                          RX.CLEAR, RX.MARGIN, RX.WELL_GAP)
DESIGN_MA_PER_UM = 1.0        # mA per um of Metal1-Metal3 width: the current rule used
CGD = 0.11                    # the kit PCell's Cont-to-gate distance (ihp.tech.TECH.cont_gate_dist)
MAX_WF = 10.0                 # um: widest finger the kit MOS PCell draws
ROWS_MAX_H = 34.0             # um: tallest stack of rows inside one ring (LU.a/b: 20 um to a tie)
ROW_FINGERS_MAX = 32          # fingers in one row (the gate's poly bar stays short)
GROUP_GAP = 0.7               # Activ gap between spread finger groups (their pSD 0.34 apart)
STRAP_H = 0.30                # Metal1 source/drain strap, signal nets
ROW_SPACE = 0.30              # Metal1 strap of one row to the next row's
M3_W, M3_SPACE, M3_WIDE_SPACE = 0.30, 0.30, 1.0
RES_STAND = 10.0              # um: a longer rppd stands (body across the row), a shorter lies
SMALL_W = 30.0                # um: devices up to this long are placed with their neighbours in the CDL
CHAIN_PASSES = 2              # improvement passes of the small devices' order (chain)
SYNC_LAG = 10.0               # um: how far one row may run behind the other among those
TRACK_MAX = 20.0              # um: widest Metal3 strip (Slt.c: wider than 30 um needs slots)
CHANNEL_GAP = 0.6
PIN_L = 1.0
EDGE_X = 2.0
V2_PITCH = R.V2_A + 0.22      # Via2 pitch in a wide track


def ma_cols(ma: float) -> int:
    """Metal2 columns a terminal carrying ma needs under the current rule."""
    return max(1, math.ceil(ma / (DESIGN_MA_PER_UM * M2_W) - 1e-9))


def track_w(ma: float, supply: bool) -> float:
    return snap(max(1.0 if supply else M3_W, ma / DESIGN_MA_PER_UM))


# --- the devices of a hand CDL ---------------------------------------------------------------
@dataclass(frozen=True)
class Dev:
    name: str
    model: str
    nets: dict = field(hash=False)      # d/g/s/b, 1/2/b (resistor), c/b/e (pnp), or the subckt's pins
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    m: int = 1

    @property
    def kind(self) -> str:
        if self.model in ("rppd", "rhigh", "rsil"):
            return "res"
        if self.model == "pnpMPA":
            return "pnp"
        if self.model == "R_TR":
            return "rtr"
        return ("pmos" if self.model.endswith("pmos") else "nmos") + ("_hv" if "_hv_" in self.model else "")

    @property
    def hv(self) -> bool:
        return "_hv_" in self.model

    @property
    def fingers(self) -> int:
        return self.ng * self.m

    @property
    def wf(self) -> float:
        return snap(self.w / self.ng)


def _um(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([up]?)", v)
    if not m:
        die(f"cannot read the size {v!r} in a hand CDL: write it as 4u or 4e-6")
    return float(m.group(1)) * {"u": 1, "p": 1, "": 1e6}[m.group(2)]


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    out, cur = {}, None
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            cur = f[1]
            out[cur] = (f[2:], [])
        elif f[0].upper() == ".ENDS":
            cur = None
        elif cur:
            out[cur][1].append(f)
    return out


def devices(cdl: Path, top: str) -> tuple[list[str], list[Dev]]:
    """The top subcircuit's ports and its devices in CDL order, each named as its CDL line
    (M4A, RLA, XRTRH: the names the current keys "@<device>" use); a subcircuit of the same
    file that it calls is flattened in (instance X<n>: devices x<n>_<dev>, inner nets
    x<n>_<net>), a call of R_TR stays one device (its own generator draws it)."""
    subs = _subckts(cdl.read_text())
    if top not in subs:
        die(f"{cdl}: no .SUBCKT {top}")

    def walk(name: str, nets: dict[str, str], prefix: str) -> list[Dev]:
        out = []
        for f in subs[name][1]:
            p = dict(x.split("=", 1) for x in f if "=" in x)
            pos = [x for x in f[1:] if "=" not in x]
            net = lambda n: nets.get(n, f"{prefix}{n}".lower() if prefix else n)
            head = f[0][0].upper()
            if head == "M":
                out.append(Dev(prefix + f[0], pos[4], dict(zip("dgsb", map(net, pos[:4]))),
                               _um(p["w"]), _um(p["l"]), int(p.get("ng", 1)), int(p.get("m", 1))))
            elif head == "R":
                out.append(Dev(prefix + f[0], pos[3], dict(zip(("1", "2", "b"), map(net, pos[:3]))),
                               _um(p["w"]), _um(p["l"]), 1, int(p.get("m", 1))))
            elif head == "Q":
                out.append(Dev(prefix + f[0], pos[3], dict(zip("cbe", map(net, pos[:3]))),
                               _um(p["a"]), _um(p["p"])))
            elif head == "X" and pos[-1] == "R_TR":
                out.append(Dev(prefix + f[0], "R_TR", dict(zip(("A", "B", "VSS"), map(net, pos[:-1])))))
            elif head == "X" and pos[-1] in subs:
                inner = dict(zip(subs[pos[-1]][0], map(net, pos[:-1])))
                out += walk(pos[-1], inner, prefix + f[0].lower() + "_")
            else:
                die(f"{cdl}: cannot place {' '.join(f[:3])} ...: only M, R, Q and subcircuit calls")
        return out
    ports = subs[top][0]
    return ports, walk(top, {n: n for n in ports}, "")


# --- tiles -----------------------------------------------------------------------------------
@dataclass
class Term:
    net: str
    ys: list[float]              # via centres in the tile, one per strap (or track) of the net
    xs: tuple[float, float]      # x range its columns may take
    n: int = 1                   # columns wanted
    x: list[float] = field(default_factory=list)
    via: str = "Via1drawing"     # Via2drawing: the column lands on a Metal3 track (logic block)


@dataclass
class Tile:
    dev: Dev
    comp: gf.Component
    box: tuple[float, float, float, float]     # channel side = y1
    terms: list[Term]
    well: str = ""


def finish(c: gf.Component, dev: Dev, inner: tuple, terms: list[Term], well: str, phase: float,
           ntap: bool, ring_net: str | None) -> Tile:
    """Tie ring round inner, tile box on the column grid, ThickGateOx/NWell over HV/PMOS tiles;
    the ring's own column (ring_net) on its top leg unless it is tied inside the tile."""
    X0, Y0, X1, Y1 = RX.ring(c, inner, ntap=ntap)
    box = (snap(math.floor((X0 - MARGIN - phase) / PITCH) * PITCH + phase), snap(Y0 - MARGIN),
           snap(math.ceil((X1 + MARGIN - phase) / PITCH) * PITCH + phase), snap(Y1 + MARGIN))
    if dev.hv:
        L.rect(c, "ThickGateOxdrawing", *box)
    if ntap:
        L.rect(c, "NWelldrawing", *box)
    if ring_net:
        terms.append(Term(ring_net, [Y1 - RING_W / 2], (inner[0] + 0.3, inner[2] - 0.3)))
    return Tile(dev, c, box, terms, well if ntap else "")


MAX_L = 10.0                  # um: longest gate the kit MOS PCell draws


def mos(c: gf.Component, kind: str, x0: float, y0: float, wf: float, l: float) -> L.Device:
    """One finger; a gate longer than the PCell's MAX_L is the MAX_L PCell stretched at the
    middle of its gate (Activ, GatPoly and the implant/well layers across it grow by the
    difference, the drain side moves over)."""
    if l <= MAX_L + 1e-9:
        return L.mos(c, kind, x0, y0, wf, 1, l)
    tmp = gf.Component()
    d = L.mos(tmp, kind, 0.0, 0.0, wf, 1, MAX_L)
    xm, dl = L.nm(d.gates[0] + MAX_L / 2), L.nm(l - MAX_L)
    big = 10 ** 7
    for li in tmp.kcl.layer_indexes():
        reg = kdb.Region(tmp.shapes(li))
        if reg.is_empty():
            continue
        left = reg & kdb.Region(kdb.Box(-big, -big, xm, big))
        right = (reg & kdb.Region(kdb.Box(xm, -big, big, big))).moved(dl, 0)
        mid = kdb.Region([kdb.Box(xm, b.bottom, xm + dl, b.top) for b in
                          (p.bbox() for p in (reg & kdb.Region(kdb.Box(xm - 1, -big, xm + 1, big))).each())])
        c.shapes(li).insert((left + right + mid).merged().moved(L.nm(x0), L.nm(y0)))
    return L.Device(cols=[x0 + d.cols[0], x0 + d.cols[1] + l - MAX_L], gates=[x0 + d.gates[0]],
                    length=l, y0=y0, y1=y0 + wf, x1=x0 + d.x1 + l - MAX_L)


def mos_tile(dev: Dev, fingers: int, phase: float, ma: dict[str, float]) -> Tile:
    """fingers of dev in rows of shared diffusion, stacked away from the channel (row 0 on
    top); per row: source strap, gate bar and pad, Activ, drain strap (PECLRX's row)."""
    c = gf.Component()
    wf, l = dev.wf, dev.l
    if wf > MAX_WF + 1e-9:
        die(f"{dev.name}: finger width {wf} um over the PCell's {MAX_WF}: raise ng in the CDL")
    fpitch = snap(R.CNT_A + 2 * CGD + l)
    s_top = RX.S_STRAP_TOP
    hs = {k: 0.6 if ma.get(dev.nets[k], 0.0) > 5 else STRAP_H for k in "ds"}    # heavy nets
    row_h = (wf + RX.D_STRAP_GAP + hs["d"]) - (s_top - hs["s"])
    rows = max(1, min(math.ceil(fingers / 16), int((ROWS_MAX_H + ROW_SPACE) // (row_h + ROW_SPACE))))
    per_row = math.ceil(fingers / rows)
    if per_row > ROW_FINGERS_MAX:                  # caller splits into more tiles
        raise ValueError("too many fingers for one tile")
    rows = math.ceil(fingers / per_row)
    gx = phase + PITCH
    ax = snap(gx + RX.GATE_X)
    natural = ax + R.CNT_A + 2 * R.CNT_C + per_row * fpitch
    # columns: gate, ring, then S and D; each current-carrying one by the rule
    dev_ma = ma.get("@" + dev.name, 0.0) * fingers / dev.fingers     # this tile's share
    need = {k: ma_cols(dev_ma) for k in "ds"}
    tied = dev.nets["b"] == dev.nets["s"]
    slots = 1 + (0 if tied else 1) + 2 * max(need.values()) + 1
    right = max(natural, gx + slots * PITCH + 0.3, gx + (2 if tied else 3) * PITCH + 0.3)
    left = gx - 0.3
    # finger groups spread over the width when the columns need more room than the fingers,
    # as many (one each 6 um at most) as leave GROUP_GAP of field between their Activs
    def apart(n: int) -> bool:                    # GRID: each group's start is snapped
        gap = (right - 0.3 - ax) / n - (math.ceil(per_row / n) * fpitch + R.CNT_A + 2 * R.CNT_C)
        return gap >= GROUP_GAP + RX.GRID
    n_groups = 1
    if right > natural + PITCH:
        most = min(per_row, math.ceil((right - ax) / 6.0))
        n_groups = max(n for n in range(1, most + 1) if n == 1 or apart(n))
    sizes = [per_row // n_groups + (1 if i < per_row % n_groups else 0) for i in range(n_groups)]
    span_g = (right - 0.3 - ax) / n_groups
    rows_y = []
    y = 0.0
    remaining = fingers
    s_ys, d_ys, g_ys = [], [], []
    for r in range(rows):
        yr = y                                     # this row's Activ bottom
        n_row = min(per_row, remaining)
        remaining -= n_row
        placed = 0
        last_gate = ax
        for gi, gs in enumerate(sizes):
            gs = min(gs, n_row - placed)
            if gs <= 0:
                break
            x0 = snap(ax + gi * span_g) if n_groups > 1 else ax
            for j in range(gs):
                d = mos(c, dev.kind, snap(x0 + j * fpitch), yr, wf, l)
                h = R.CNT_A / 2
                for k, xcol in enumerate(d.cols):
                    src = ((j + k) % 2 == 0)
                    if src:
                        L.rect(c, "Metal1drawing", xcol - h, yr + s_top - 0.01, xcol + h, yr)
                    else:
                        L.rect(c, "Metal1drawing", xcol - h, yr + wf, xcol + h, yr + wf + RX.D_STRAP_GAP + 0.01)
                last_gate = d.gates[-1] + l
            placed += gs
        # gate bar, pad and contact
        L.rect(c, "GatPolydrawing", gx - 0.15, yr + RX.BAR_Y[0], last_gate, yr + RX.BAR_Y[1])
        L.rect(c, "GatPolydrawing", gx - 0.15, yr + RX.GATE_Y - 0.15, gx + 0.15, yr + RX.GATE_Y + 0.15)
        L.cont(c, gx, yr + RX.GATE_Y)
        L.rect(c, "Metal1drawing", gx - RX.GATE_PAD[0] / 2, yr + RX.GATE_Y - RX.GATE_PAD[1] / 2,
               gx + RX.GATE_PAD[0] / 2, yr + RX.GATE_Y + RX.GATE_PAD[1] / 2)
        s1 = yr + s_top
        s0 = s1 - hs["s"]
        d0 = yr + wf + RX.D_STRAP_GAP
        d1 = d0 + hs["d"]
        L.rect(c, "Metal1drawing", left, s0, right, s1)
        L.rect(c, "Metal1drawing", left, d0, right, d1)
        s_ys.append((s0 + s1) / 2)
        d_ys.append((d0 + d1) / 2)
        g_ys.append(yr + RX.GATE_Y)
        rows_y.append((s0, d1))
        # the next row below this one
        y = snap(yr - (d1 - s0) - ROW_SPACE)
    bottom, top = min(a for a, _ in rows_y), max(b for _, b in rows_y)
    inner = (snap(left - CLEAR), snap(bottom - CLEAR), snap(right + CLEAR), snap(top + CLEAR))
    if tied:                                       # lowest source strap down onto the ring
        low = min(rows_y)[0]
        L.rect(c, "Metal1drawing", left, inner[1] - RING_W / 2, right, low + 0.01)
    span = (gx + PITCH, right - 0.3)
    terms = [Term(dev.nets["g"], g_ys, (gx, gx), 1),
             Term(dev.nets["d"], d_ys, span, need["d"]),
             Term(dev.nets["s"], s_ys, span, need["s"])]
    ntap = dev.kind.startswith("pmos")
    return finish(c, dev, inner, terms, dev.nets["b"], phase, ntap, None if tied else dev.nets["b"])


def res_tile(dev: Dev, phase: float) -> Tile:
    """m copies of a kit poly resistor on their sides (body along x), stacked 1 um apart in
    y; the end pads of each side joined by a Metal1 bar to one column (PECLRX's resistor tile,
    stacked)."""
    c = gf.Component()
    pc = getattr(ihp.cells, dev.model)(dx=dev.w, dy=dev.l)
    x_body = phase + PITCH + 0.6
    ends = (x_body - 0.28, x_body + dev.l + 0.28)
    cols = (math.floor((ends[0] - phase) / PITCH) * PITCH + phase,
            math.ceil((ends[1] - phase) / PITCH) * PITCH + phase)
    pitch_y = snap(dev.w + 1.0)
    for k in range(dev.m):
        y = k * pitch_y
        t = kdb.Trans(kdb.Trans.R270.rot, False, L.nm(x_body), L.nm(y + dev.w))
        for li in pc.kcl.layer_indexes():
            info = pc.kcl.get_info(li)
            if (info.layer, info.datatype) == (8, 2):
                continue
            src = kdb.Region(pc.begin_shapes_rec(li))
            if not src.is_empty():
                c.shapes(c.kcl.layer(info.layer, info.datatype)).insert(src.transformed(t))
        L.rect(c, "Metal1drawing", cols[0] - 0.15, y + 0.02, ends[0] + 0.15, y + dev.w - 0.02)
        L.rect(c, "Metal1drawing", ends[1] - 0.15, y + 0.02, cols[1] + 0.15, y + dev.w - 0.02)
    top = (dev.m - 1) * pitch_y + dev.w
    for x in cols:
        L.rect(c, "Metal1drawing", x - 0.15, 0.02, x + 0.15, top - 0.02)
    bb = c.dbbox()
    inner = (snap(min(bb.left, cols[0] - 0.15) - CLEAR), snap(bb.bottom - CLEAR),
             snap(max(bb.right, cols[1] + 0.15) + CLEAR), snap(bb.top + CLEAR))
    ym = snap(top / 2) if dev.m > 1 else dev.w / 2
    if dev.m > 1:                       # the via on the bar between two copies: on a pad
        ym = snap(((dev.m - 1) // 2) * pitch_y + dev.w / 2)
    terms = [Term(dev.nets["1"], [ym], (cols[0], cols[0])), Term(dev.nets["2"], [ym], (cols[1], cols[1]))]
    return finish(c, dev, inner, terms, "", phase, False, dev.nets["b"])


def res_tile_v(dev: Dev, phase: float) -> Tile:
    """A long resistor standing (body along y, away from the channel): m copies side by side
    as R_TR/TERM50 draw them (swpecl.blocks.r_tr.rppd), heads joined by Metal1 buses; the
    top bus on the first column, the bottom bus out to a column right of the bodies."""
    from swpecl.blocks import r_tr
    c = gf.Component()
    xa = phase + PITCH
    x_body = snap(xa + 0.9)
    heads = [r_tr.rppd(c, snap(x_body + k * (dev.w + 1.0)), -dev.l, dev.w, dev.l) for k in range(dev.m)]
    top = [h[0] for h in heads]
    bot = [h[1] for h in heads]
    right = max(b.right for b in top)
    xb = math.ceil((right + 0.6 - phase) / PITCH) * PITCH + phase
    yt, yb = snap(top[0].center().y), snap(bot[0].center().y)
    L.rect(c, "Metal1drawing", xa - 0.15, top[0].bottom, right, top[0].top)
    L.rect(c, "Metal1drawing", x_body - 0.2, bot[0].bottom, xb + 0.15, bot[0].top)
    bb = c.dbbox()
    inner = (snap(bb.left - CLEAR), snap(bb.bottom - CLEAR), snap(bb.right + CLEAR), snap(bb.top + CLEAR))
    terms = [Term(dev.nets["1"], [yt], (xa, xa)), Term(dev.nets["2"], [yb], (xb, xb))]
    return finish(c, dev, inner, terms, "", phase, False, dev.nets["b"])


def copy_shapes(c: gf.Component, src_cell, trans, skip=((8, 2), (8, 25), (189, 4), (189, 0))) -> None:
    """Every shape of src_cell (through its sub-cells) into c, less pins, texts and boundary."""
    for li in src_cell.layout().layer_indexes():
        info = src_cell.layout().get_info(li)
        if (info.layer, info.datatype) in skip or info.datatype == 25:
            continue
        reg = kdb.Region(src_cell.begin_shapes_rec(li))
        if not reg.is_empty():
            c.shapes(c.kcl.layer(info.layer, info.datatype)).insert(reg.transformed(trans))


def pnp_tile(dev: Dev, phase: float) -> Tile:
    """A kit pnpMPA PCell (its own collector ring is the substrate tie); base tied to the
    collector ring in Metal1 (the only use here: both on VSS)."""
    if dev.nets["b"] != dev.nets["c"]:
        die(f"{dev.name}: pnpMPA with base and collector on different nets is not drawn; tie them")
    c = gf.Component()
    # a = length x width, p = 2 (length + width): the emitter's sides
    s = dev.l / 2
    wd = (s - math.sqrt(max(s * s - 4 * dev.w, 0))) / 2
    ln = dev.w / wd
    pc = ihp.cells.pnpMPA(length=round(ln, 3), width=round(wd, 3))
    cx, cy = phase + 4 * PITCH, 0.0
    copy_shapes(c, pc.kdb_cell, kdb.Trans(L.nm(cx), L.nm(cy)))
    bb = pc.dbbox()
    L.rect(c, "Metal1drawing", cx + bb.left + 0.2, cy - 0.2, cx - wd / 2 - 0.47, cy + 0.2)
    top_leg = cy + bb.top - 0.2 - 0.175               # collector ring's top Metal1 leg centre
    terms = [Term(dev.nets["e"], [cy], (cx, cx)), Term(dev.nets["c"], [top_leg], (cx - 2 * PITCH, cx - 2 * PITCH))]
    box = (snap(math.floor((cx + bb.left - MARGIN - phase) / PITCH) * PITCH + phase), snap(cy + bb.bottom - MARGIN),
           snap(math.ceil((cx + bb.right + MARGIN - phase) / PITCH) * PITCH + phase), snap(cy + bb.top + MARGIN))
    return Tile(dev, c, box, terms, "")


def rtr_tile(dev: Dev, phase: float) -> Tile:
    """R_TR as its own generator draws it (swpecl.blocks.r_tr.build), in a tie ring; Metal1
    stubs from its two heads to a column each."""
    from swpecl.blocks import r_tr
    src = r_tr.build()
    ly, cell = src.kcl.layout, src.kdb_cell
    labels = {s.text.string: s.text.position().to_dtype(ly.dbu)
              for s in cell.shapes(ly.layer(8, 25)).each() if s.is_text()}
    pins = [s.dbbox() for s in cell.shapes(ly.layer(8, 2)).each()]
    head = {n: next(b for b in pins if b.contains(labels[n])) for n in ("A", "B")}
    c = gf.Component()
    ox = phase + 2 * PITCH - min(b.left for b in pins) + 0.5
    ox = snap(ox)
    copy_shapes(c, cell, kdb.Trans(L.nm(ox), 0))
    bb = c.dbbox()
    xa = math.ceil((bb.right + 0.5 - phase) / PITCH) * PITCH + phase
    xb = xa + PITCH
    terms = []
    for n, x in (("A", xa), ("B", xb)):
        h = head[n].moved(ox, 0)
        yc = snap(h.center().y)
        L.rect(c, "Metal1drawing", h.left, yc - 0.15, x + 0.15, yc + 0.15)
        L.rect(c, "Metal1drawing", x - 0.15, yc - 0.2, x + 0.15, yc + 0.2)
        terms.append(Term(dev.nets[n], [yc], (x, x)))
    bb = c.dbbox()
    inner = (snap(bb.left - CLEAR), snap(bb.bottom - CLEAR), snap(bb.right + CLEAR), snap(bb.top + CLEAR))
    return finish(c, dev, inner, terms, "", phase, False, dev.nets["VSS"])


def tiles_of(dev: Dev, phase: float, ma: dict[str, float]) -> list[Tile]:
    """One device as one tile, or several when its fingers overflow one ring."""
    if dev.kind == "res":
        return [res_tile_v(dev, phase) if dev.l > RES_STAND and dev.model == "rppd" else res_tile(dev, phase)]
    if dev.kind == "pnp":
        return [pnp_tile(dev, phase)]
    if dev.kind == "rtr":
        return [rtr_tile(dev, phase)]
    row_h = dev.wf + RX.D_STRAP_GAP + 0.6 - RX.S_STRAP_TOP + 0.6
    rows_max = max(1, int((ROWS_MAX_H + ROW_SPACE) // (row_h + ROW_SPACE)))
    cap = rows_max * ROW_FINGERS_MAX
    n = math.ceil(dev.fingers / cap)
    sizes = [dev.fingers // n + (1 if i < dev.fingers % n else 0) for i in range(n)]
    return [mos_tile(dev, k, phase, ma) for k in sizes]


# --- placement and routing --------------------------------------------------------------------
Placed = RX.Placed               # a tile at (dx, dy), mirrored for the top row: PECLRX's


def assign_columns(tile: Tile, phase: float) -> None:
    """Each terminal its columns on the tile's grid: single-range ones first, then the rest
    in turn, one column each round, so that S and D alternate along the tile."""
    used: set[float] = set()

    def free(t: Term):
        k = math.ceil((t.xs[0] - phase) / PITCH - 1e-6)
        while True:
            x = snap(k * PITCH + phase)
            if x > t.xs[1] + 1e-6:
                return None
            if x not in used:
                return x
            k += 1
    for t in sorted(tile.terms, key=lambda t: t.xs[1] - t.xs[0]):
        t.x = []
    order = sorted(tile.terms, key=lambda t: t.xs[1] - t.xs[0])
    while any(len(t.x) < t.n for t in order):
        for t in order:
            if len(t.x) >= t.n:
                continue
            x = free(t)
            if x is None:
                raise ValueError(f"{tile.dev.name}: no free column for {t.net}")
            t.x.append(x)
            used.add(x)


def chain(devs: list[Dev], w: dict[str, float], supplies, ends: dict[str, int] | None = None,
          gates: bool = False) -> list[Dev]:
    """The devices in a line that keeps their signal nets short: from the CDL order, each
    device in turn moves to the place that most shortens the sum of the nets' spans (both
    rows count as one line of half the width), for CHAIN_PASSES passes. A net of ends leaves
    the line at its start (0) or its end (1), so its span reaches there. gates (CMOS logic):
    the two devices of a gate (same gate net, same drain net) move together."""
    nets = {d.name: {n for k, n in d.nets.items() if k != "b"} - set(supplies) for d in devs}
    total = sum(w[d.name] / 2 for d in devs)

    def cost(order: list[Dev]) -> float:
        span: dict[str, list[float]] = {}
        x = 0.0
        for d in order:
            for n in nets[d.name]:
                span.setdefault(n, [x, x])[1] = x
            x += w[d.name] / 2
        for n, e in (ends or {}).items():
            if n in span:
                span[n] = [min(span[n][0], e * total), max(span[n][1], e * total)]
        return sum(b - a for a, b in span.values())

    def unit(d: Dev):
        return (d.nets["g"], d.nets["d"]) if gates and "g" in d.nets else id(d)
    order = list(devs)
    for _ in range(CHAIN_PASSES):
        for k in dict.fromkeys(map(unit, order)):
            u = [d for d in order if unit(d) == k]
            rest = [d for d in order if unit(d) != k]
            order = min((rest[:i] + u + rest[i:] for i in range(len(rest) + 1)), key=cost)
    return order


def length(tiles: list[Tile]) -> float:
    return sum(t.box[2] - t.box[0] for t in tiles) + WELL_GAP * len(tiles)


def logic_tile(devs: list[Dev], others: list[Dev], ports: list[str], supplies, ma: float,
               phase: float) -> Tile:
    """Small logic as one tile: its own two rows round a channel of 0.3 um tracks and
    supplies sized for its mean current ma (route() on these devices alone), so that its
    columns cross no wide track and its tracks stay as short as the logic. Each net it shares
    with the rest of the block runs on its track to feed columns (on the grid of phase)
    beside its rows, where the block's columns land on it by Via2: the block's left-edge pins
    on the left, the nets to the other devices and the supplies on the right."""
    outside = {n for d in others for n in d.nets.values()}
    shared = sorted({n for d in devs for n in d.nets.values()} & (outside | set(ports) | set(supplies)))
    right = tuple(n for n in shared if n not in ports or n in supplies)
    c, box, feeds = route("LOGIC", shared, devs, {n: ma for n in supplies}, right, supplies, feed=phase)
    return Tile(Dev("LOGIC", "logic", {}), c, box, feeds)


def place(top_name: str, ports: list[str], devs: list[Dev], ma: dict[str, float],
          right_pins: tuple[str, ...], supplies=("VSS", "VDD"), logic: tuple = ()) -> gf.Component:
    """Both rows, the channel and its tracks, the columns, the pins and the boundary; logic:
    for the bottom row, then the top row, the names of devices drawn apart as one tile
    (logic_tile) at the row's start."""
    check_currents(top_name, ports, devs, ma, logic)
    return route(top_name, ports, devs, ma, right_pins, supplies, logic)[0]


def check_currents(top_name: str, ports: list[str], devs: list[Dev], ma: dict[str, float],
                   logic: tuple = ()) -> None:
    """Every key of ma names a net, or ("@<CDL name>", "@LOGIC" with logic tiles) a device:
    a key that names nothing would leave that metal at one column, and nothing else says so."""
    nets = set(ports) | {n for d in devs for n in d.nets.values()}
    names = {d.name for d in devs} | ({"LOGIC"} if logic else set())
    stray = [k for k in ma if (k[1:] not in names if k.startswith("@") else k not in nets)]
    if stray:
        die(f"{top_name}: current keys {stray} name no net or device (@<CDL name>) of the CDL")


def route(top_name: str, ports: list[str], devs: list[Dev], ma: dict[str, float],
          right_pins: tuple[str, ...], supplies, logic: tuple = (), feed: float | None = None):
    """place(); feed (the grid phase of its feed columns): a logic tile's inside (no pins, no
    boundary; each port's track runs to feed columns of its own, right_pins on the right, the
    rest on the left), returned with its box and its feed terminals."""
    # order: the small devices in CDL order (a gate's devices, and the gates of one stage,
    # stay together), NMOS and resistors in the bottom row, PMOS in the top one, the two rows
    # kept within SYNC_LAG of each other, so that the nets of the logic stay short; then the
    # wide devices, each into the row that is shorter at that point
    phases = (0.0, PITCH / 2)
    block = [logic_tile([d for d in devs if d.name in names], [d for d in devs if d.name not in names],
                        ports, supplies, ma.get("@LOGIC", 0.0), phases[r]) for r, names in enumerate(logic)]
    devs = [d for d in devs if not any(d.name in names for names in logic)]
    sub = feed is not None
    left_feeds = sum(ma_cols(ma.get(n, 0.0)) for n in ports if n not in right_pins) if sub else 0
    x_start = EDGE_X + left_feeds * PITCH
    # the nets of a logic tile (or of a feed) leave the line at its start (or its end)
    ends = ({t.net: 0 for b in block for t in b.terms} if block else
            {n: int(n in right_pins) for n in ports} if sub else {})
    w = {d.name: length(tiles_of(d, 0.0, ma)) for d in devs}
    est, plan = [x_start + length(block[r:r + 1]) for r in (0, 1)], []
    for d in chain([d for d in devs if w[d.name] <= SMALL_W], w, supplies, ends, sub):
            r = int(d.kind.startswith("pmos"))
            est[r] = max(est[r], est[1 - r] - SYNC_LAG) + w[d.name]
            plan.append((d, r, True))
    for d in devs:
        if w[d.name] > SMALL_W:
            r = 0 if est[0] <= est[1] else 1
            est[r] += w[d.name]
            plan.append((d, r, False))
    seq = [(t, r, False) for r, t in enumerate(block)] + [(t, r, sm) for d, r, sm in plan
                                                          for t in tiles_of(d, phases[r], ma)]
    for t, r, _ in seq:
        assign_columns(t, phases[r])
    built = [[t for t, r, _ in seq if r == k] for k in (0, 1)]
    # tracks, bottom up: VSS, nets of the bottom row only, of both, of the top row only, VDD
    nets_of = [{t.net for tile in tl for t in tile.terms} for tl in built]
    allnets = (nets_of[0] | nets_of[1] | set(ports))
    side = {n: (n in nets_of[1]) - (n in nets_of[0]) for n in allnets}
    order = [supplies[0]] + sorted((n for n in allnets if n not in supplies),
                                   key=lambda n: (side[n], n)) + [supplies[1]]
    # a wide net's track is split into strips of at most TRACK_MAX (Slt.c: no slots needed)
    width = {n: track_w(ma.get(n, 0.0), n in supplies) for n in order}
    tracks: dict[str, list[tuple[float, float]]] = {}
    y, prev = CHANNEL_GAP, None
    for n in order:
        k = math.ceil(width[n] / TRACK_MAX - 1e-9)
        for _ in range(k):
            w = snap(width[n] / k)
            if prev is not None:
                y += M3_WIDE_SPACE if max(w, prev) > 1.0 else M3_SPACE
            tracks.setdefault(n, []).append((snap(y + w / 2), w))
            y += w
            prev = w
    channel = snap(y + CHANNEL_GAP)
    c = gf.Component()
    placed: list[Placed] = []
    cursor, prev_well = [x_start, x_start], [None, None]
    for t, r, small in seq:
        x = max(cursor[r], cursor[1 - r] - SYNC_LAG) if small else cursor[r]
        if prev_well[r] is not None and t.well != prev_well[r]:
            x += WELL_GAP
        prev_well[r] = t.well
        dx = snap(math.ceil((x - t.box[0]) / PITCH - 1e-6) * PITCH)
        dy = channel + t.box[3] if r else -t.box[3]
        placed.append(Placed(t, dx, snap(dy), bool(r)))
        cursor[r] = t.box[2] + dx
    for p in placed:
        c.dcreate_inst(p.tile.comp, kdb.DCplxTrans(1, 0, p.mirror, p.dx, p.dy))
    span: dict[str, list[float]] = {n: [] for n in order}
    # a net between two resistors and nothing else gets no name: LVS joins such a series
    # pair into one resistor on both sides only when the middle net is no port
    touch: dict[str, list[str]] = {}
    for d in devs:
        for k, n in d.nets.items():
            if k != "b":
                touch.setdefault(n, []).append(d.kind)
    series = {n for n, ks in touch.items() if ks == ["res", "res"]}
    h1, h2 = R.V1_A / 2, R.V2_A / 2
    for p in placed:
        for t in p.tile.terms:
            v2s = []
            for yt, wt in tracks[t.net]:
                n_v2 = max(1, min(8, int((wt - 0.2) // V2_PITCH)))
                v2s += [snap(yt + (i - (n_v2 - 1) / 2) * V2_PITCH) for i in range(n_v2)]
            h = h2 if t.via == "Via2drawing" else h1
            for xl in t.x:
                x = p.x(xl)
                vys = [p.y(v) for v in t.ys]
                lo, hi = min(vys + v2s), max(vys + v2s)
                L.rect(c, "Metal2drawing", x - M2_W / 2, lo - VIA_END, x + M2_W / 2, hi + VIA_END)
                for yv in vys:
                    L.rect(c, t.via, x - h, yv - h, x + h, yv + h)
                for yv in v2s:
                    L.rect(c, "Via2drawing", x - h2, yv - h2, x + h2, yv + h2)
                span[t.net].append(x)
    x_end = snap(max(p.x(p.tile.box[2]) for p in placed) + EDGE_X)
    feeds, at = {}, [EDGE_X / 2 + (feed or 0.0), math.ceil(x_end) + (feed or 0.0)]   # next feed, left and right
    for n in ports if sub else ():
        k, r = ma_cols(ma.get(n, 0.0)), int(n in right_pins)
        feeds[n] = (snap(at[r]), snap(at[r] + (k - 1) * PITCH), k)
        at[r] += k * PITCH
    if sub:
        x_end = snap(at[1] + EDGE_X)
    for n, yt, hw in ((n, yt, w / 2) for n in order for yt, w in tracks[n]):
        if not span[n] and n not in ports:
            continue
        xs = span[n] or [EDGE_X]
        x0, x1 = min(xs) - VIA_END, max(xs) + VIA_END
        if n in supplies:
            x0, x1, px = 0.0, x_end, 0.0
        elif n in ports:
            x0, x1, px = (x0, x_end, x_end - PIN_L) if n in right_pins else (0.0, x1, 0.0)
        L.rect(c, "Metal3drawing", x0, yt - hw, x1, yt + hw)
        if n in ports and not sub:
            L.pin(c, n, "Metal3", px, yt - hw, px + PIN_L, yt + hw)
        elif n not in series and n not in ports:
            c.add_label(n, position=(x0 + VIA_END, yt), layer="Metal3text")
    ys = [p.y(p.tile.box[1]) for p in placed] + [p.y(p.tile.box[3]) for p in placed]
    box = (0.0, min(ys), x_end, max(ys))
    if not sub:
        c.shapes(c.kcl.layer(*L.BOUNDARY)).insert(kdb.DBox(*box))
    missing = [n for n in ports if n not in span or not span[n]]
    if missing:
        die(f"{top_name}: ports {missing} reach no device: check the CDL")
    return c, box, [Term(n, [tracks[n][0][0]], (x0, x1), k, via="Via2drawing")
                    for n, (x0, x1, k) in feeds.items()]


# --- PECLTX ------------------------------------------------------------------------------------
CDL = ROOT / "cdl" / "PECLTX.cdl"
# DC currents (mA) the metal is sized for. Nets: the track; "@<CDL name>": the device's drain/
# source current, spread over its tiles (place() refuses a key that names nothing). From
# doc/pecltx_design.md (I_OH, I3, I4, I1, I_S) and the schematic supply current (58 mA at tt,
# 3.6 V: reports/pecltx.md), rounded up; "@LOGIC": the supply of each logic tile (all its
# gates: 2.7 mA mean at 2 Gb/s PRBS7, tt, schematic).
PECLTX_MA = {"OUTP": 21.0, "OUTN": 21.0, "T7": 15.3, "VDD": 60.0, "VSS": 35.0, "H": 6.0,
             "@M4A": 9.1, "@M4B": 9.1, "@M9A": 14.8, "@M9B": 14.8, "@M7T": 15.3,
             "@M7A": 15.3, "@M7B": 15.3, "@M5": 2.0, "@M5D": 4.0, "@M6": 2.0, "@M10": 2.0, "@M8": 2.0,
             "@M1": 4.0, "@M2": 4.0, "@M3A": 2.0, "@M3B": 2.0, "@M11A": 2.0, "@M11B": 2.0,
             "@LOGIC": 4.0}


# the CMOS logic of each side, drawn apart (logic_tile) so that its 1-20 um gates drive gates,
# not the wide tracks: OUTP's (input buffer MI, delay line MDP, MBPA1-8, MBNA1-8, MENP) at
# the bottom row's start, OUTN's (MJ, MDN, MBPB1-8, MBNB1-8) at the top row's; the pulser
# switches MBPA/MBNA/MBPB/MBNB stay on OUTP/OUTN
PECLTX_LOGIC = (re.compile(r"M((I|DP|ENP)\d*[NP]|B[PN]A\d[NP]?)"), re.compile(r"M((J|DN)\d*[NP]|B[PN]B\d[NP]?)"))


def logic_names(devs: list[Dev]) -> tuple[frozenset, ...]:
    """The devices of each logic tile (PECLTX_LOGIC), bottom row first."""
    return tuple(frozenset(d.name for d in devs if rx.fullmatch(d.name)) for rx in PECLTX_LOGIC)


@gf.cell
def pecltx() -> gf.Component:
    ports, devs = devices(CDL, "PECLTX")
    return place("PECLTX", ports, devs, PECLTX_MA, right_pins=("OUTP", "OUTN"), logic=logic_names(devs))
