"""PECLRX layout: every device of cdl/PECLRX.cdl in a ringed tile, two rows, one channel.

    python -m swpecl.blocks.signoff PECLRX    (build/gds/PECLRX.gds, top cell PECLRX, signed off)

The hand CDL is the one source of the devices and their sizes; this module only places them.
A tile is one device (a kit MOS PCell, or a kit rppd/rhigh PCell turned on its side) with its
own tie ring (ptap for NMOS and resistors, ntap in an NWell for PMOS), so LU.a/LU.b hold
inside every tile. HV tiles are covered edge to edge by ThickGateOx, PMOS tiles by NWell, so
abutting tiles merge them; a change of NWell net (VDDH, the input pair's tD, VDD) leaves
WELL_GAP between tiles.

Every terminal (source strap, drain strap, gate pad, ring) is reached by one Via1 and a
Metal2 column straight to its net's Metal3 track in the channel between the NMOS row
(below) and the PMOS row (above, mirrored so that its straps face the channel too).
NMOS-row columns sit on x = k PITCH, PMOS-row columns on x = (k + 1/2) PITCH, and a tile
never uses a column twice, so no two Metal2 columns meet and no routing can short:
the layout is right by construction, and the kit DRC/LVS decks sign it off.
Pins: the Metal3 tracks of the pins run to a side edge (Y right, the rest left; supplies
across the block), where they carry Metal3 pins; INP and INN on adjacent tracks.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import gdsfactory as gf
import ihp
import kfactory as kf

from swpecl import ROOT
from swpecl import layout as L
from tech import rules as R

kdb = kf.kdb
CDL = ROOT / "cdl" / "PECLRX.cdl"
GRID = 0.005
MAX_W = 10.0                 # um: the widest device one kit MOS PCell draws
SEG_GAP = 0.7                # Activ gap between the PCells of one device (their pSD 0.31 apart)

# --- geometry (um) ----------------------------------------------------------------------
PITCH = 1.0                  # Metal2 column pitch in a row; the other row is offset by half
M2_W = 0.24                  # Metal2 column width (Via1/Via2 enclosed 0.025 on the sides)
VIA_END = R.V1_A / 2 + R.V1_C1   # a column runs this far beyond the centre of its end vias
M3_W = 0.30                  # Metal3 signal track
M3_SUPPLY_W = 1.0            # Metal3 supply track
M3_SPACE = 0.30
RING_W = R.CNT_A + 2 * R.CNT_C   # 0.30: tie-ring Activ
RING_CONT_PITCH = 0.50
PSD_OVER = 0.10              # pSD beyond a ptap ring
CLEAR = 0.70                 # ring inner edge to anything inside it
MARGIN = 0.70                # tile edge beyond the ring's outer edge (TGO, NWell reach it)
WELL_GAP = 2.0               # between tiles of NWells on different nets (NW.b1 1.8)
GATE_X = 0.45                # gate contact centre left of the Activ
GATE_PAD = (0.30, 0.36)      # Metal1 gate pad (area >= M1.d); poly pad 0.30 x 0.30
GATE_Y = -0.30               # gate contact centre below the Activ
BAR_Y = (-0.45, -0.15)       # poly bar joining the fingers below the Activ
STRAP_H = 0.30               # Metal1 source/drain straps
S_STRAP_TOP = GATE_Y - GATE_PAD[1] / 2 - R.M1_B - 0.02    # under the gate pad
D_STRAP_GAP = 0.30           # drain strap above the Activ
EDGE_X = 2.0                 # left edge to the first tile (the pins)
CHANNEL_GAP = 0.6            # tile edge to the first/last track
PIN_L = 1.0                  # Metal3 pin length at the edge
PIN_NETS = ("INP", "INN", "EN", "SE", "Y", "VDDH", "VDD", "VSS")
RIGHT_PINS = ("Y",)           # the output at the output stage's end; the rest on the left
SUPPLIES = ("VDDH", "VDD", "VSS")

# Row order, left to right ("|" = NWell change, "@" = both rows go on from the same x):
N_ROW = ["MGN", "MR1", "MR2", "R1", "R2", "MRC", "MEN1", "MEN2", "MSN1", "MSN2", "MEIN", "MSIN",
         "MBD", "MBS", "RB", "MB1", "MB2", "@",
         "MSB", "M6D", "M4D", "M3D", "M5D", "M8", "@",
         "MSX", "MH1N", "MTU", "M1U", "M2U", "@",
         "MH2N", "MDN", "MDU", "MYAN", "MYN"]
P_ROW = ["MEP1", "MEP2", "MSP1", "MSP2", "MGP", "|", "MEIP", "MSIP", "|", "MBU", "MB3", "@",
         "MTD", "|", "M1D", "M2D", "|", "@",
         "M7", "M5U", "M3U", "M4U", "M6U", "MSA", "MH1P", "@",
         "MH2P", "|", "MYAP", "MYP"]


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


# --- the devices, from the hand CDL --------------------------------------------------------
@dataclass(frozen=True)
class Dev:
    name: str                    # instance name without its M/R prefix (M1U, RB)
    model: str
    nets: dict = field(hash=False)   # d/g/s/b, or 1/2/b for a resistor
    w: float = 0.0
    l: float = 0.0
    ng: int = 1

    @property
    def is_res(self) -> bool:
        return self.model in ("rppd", "rhigh", "rsil")

    @property
    def kind(self) -> str:
        """ihp PCell name: nmos, pmos, nmos_hv, pmos_hv."""
        hv = "_hv" if "_hv_" in self.model else ""
        return ("pmos" if self.model.endswith("pmos") else "nmos") + hv

    @property
    def hv(self) -> bool:
        return "_hv_" in self.model


def _um(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(u?)", v)
    if not m:
        raise ValueError(f"{CDL.name}: cannot read the size {v!r}")
    return float(m.group(1)) * (1 if m.group(2) else 1e6)


def devices(path=CDL) -> dict[str, Dev]:
    """Every M and R line of the hand CDL, by instance name less its first letter."""
    out = {}
    for ln in path.read_text().splitlines():
        f = ln.split()
        if not f or f[0][0].upper() not in "MR" or f[0].startswith("*"):
            continue
        params = dict(p.split("=", 1) for p in f if "=" in p)
        if f[0][0].upper() == "M":
            nets = dict(zip("dgsb", f[1:5]))
            model = f[5]
        else:
            nets = dict(zip(("1", "2", "b"), f[1:4]))
            model = f[4]
        out[f[0][1:]] = Dev(f[0][1:], model, nets, _um(params.get("w", "0")), _um(params.get("l", "0")),
                            int(params.get("ng", 1)))
    return out


# --- a tile ----------------------------------------------------------------------------------
@dataclass
class Term:
    net: str
    xs: tuple[float, float]      # the x range its Via1 may take (tile coordinates)
    y: float                     # Via1 centre
    x: float | None = None       # the column it got


@dataclass
class Tile:
    dev: Dev
    comp: gf.Component
    box: tuple[float, float, float, float]     # tile edges (x0, y0, x1, y1), channel side = y1
    terms: list[Term]
    well: str = ""               # NWell net of a PMOS tile

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]


def ring(c: gf.Component, box: tuple[float, float, float, float], ntap: bool) -> tuple:
    """A closed tie ring whose inner edge is box; contacts all round under Metal1.
    Returns the outer edge."""
    x0, y0, x1, y1 = box
    w = RING_W
    X0, Y0, X1, Y1 = x0 - w, y0 - w, x1 + w, y1 + w
    legs = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, Y0, x0, Y1), (x1, Y0, X1, Y1)]
    for lx0, ly0, lx1, ly1 in legs:
        L.rect(c, "Activdrawing", lx0, ly0, lx1, ly1)
        L.rect(c, "Metal1drawing", lx0, ly0, lx1, ly1)
    if not ntap:
        o = PSD_OVER
        for lx0, ly0, lx1, ly1 in legs:
            L.rect(c, "pSDdrawing", lx0 - o, ly0 - o, lx1 + o, ly1 + o)
    # contacts on the ring's centre line
    xc0, yc0, xc1, yc1 = X0 + w / 2, Y0 + w / 2, X1 - w / 2, Y1 - w / 2
    for a, b, fixed, horiz in ((xc0, xc1, yc0, True), (xc0, xc1, yc1, True),
                               (yc0, yc1, xc0, False), (yc0, yc1, xc1, False)):
        n = max(1, int((b - a) / RING_CONT_PITCH))
        for k in range(n + 1):
            t = snap(a + (b - a) * k / n)
            L.cont(c, t if horiz else fixed, fixed if horiz else t)
    return X0, Y0, X1, Y1


def finish(c: gf.Component, dev: Dev, inner: tuple, terms: list[Term], well: str,
           ring_column: bool = True) -> Tile:
    """Ring around inner, tile edges, TGO/NWell over the tile; the ring's own column on its
    top leg unless the ring is tied inside the tile (ring_column False)."""
    pmos = dev.kind.startswith("pmos")
    X0, Y0, X1, Y1 = ring(c, inner, ntap=pmos)
    # x edges on the tile's column grid (a multiple of PITCH from the phase): tiles then abut
    phase = round(terms[0].xs[0] % PITCH, 3)
    box = (snap(math.floor((X0 - MARGIN - phase) / PITCH) * PITCH + phase), snap(Y0 - MARGIN),
           snap(math.ceil((X1 + MARGIN - phase) / PITCH) * PITCH + phase), snap(Y1 + MARGIN))
    if dev.hv:
        L.rect(c, "ThickGateOxdrawing", *box)
    if pmos:
        L.rect(c, "NWelldrawing", *box)
    if ring_column:
        terms.append(Term(dev.nets["b"], (inner[0], inner[2]), Y1 - RING_W / 2))
    return Tile(dev, c, box, terms, well if pmos else "")


def mos_tile(dev: Dev, phase: float) -> Tile:
    """A MOS device, Activ bottom at y = 0, gate pad on the column grid (x = k PITCH + phase).
    Drain strap above the Activ (channel side), gate bar and pad below, source strap lowest."""
    c = gf.Component()
    wf = snap(dev.w / dev.ng)
    gx = phase + PITCH                       # gate column: the first column of the tile
    ax = snap(gx + GATE_X)
    # the PCell takes at most MAX_W in all: wider devices are segments side by side
    k = next((k for k in range(1, dev.ng + 1) if dev.ng % k == 0 and dev.w / k <= MAX_W + 1e-9), 0)
    if not k:
        raise ValueError(f"PECLRX {dev.name}: w={dev.w} with ng={dev.ng} fingers does not split "
                         f"into PCells of at most {MAX_W} um; raise ng")
    segs, x = [], ax
    for _ in range(k):
        segs.append(L.mos(c, dev.kind, x, 0.0, wf, dev.ng // k, dev.l))
        x = snap(segs[-1].x1 + SEG_GAP)
    d = L.Device(cols=[], gates=[g for s in segs for g in s.gates], length=dev.l, y0=0.0, y1=wf,
                 x1=segs[-1].x1)
    sources = [x for s in segs for x in s.sources]
    drains = [x for s in segs for x in s.drains]
    # gate: poly bar below the Activ joining every finger, pad and contact on the gate column
    px, py = 0.15, 0.15
    L.rect(c, "GatPolydrawing", gx - px, BAR_Y[0], d.gates[-1] + d.length, BAR_Y[1])
    L.rect(c, "GatPolydrawing", gx - px, GATE_Y - py, gx + px, GATE_Y + py)
    L.cont(c, gx, GATE_Y)
    L.rect(c, "Metal1drawing", gx - GATE_PAD[0] / 2, GATE_Y - GATE_PAD[1] / 2,
           gx + GATE_PAD[0] / 2, GATE_Y + GATE_PAD[1] / 2)
    # straps, across the whole tile so that any column can take the via
    tied = dev.nets["b"] == dev.nets["s"]     # ring tied to the source strap: no ring column
    right = max(d.x1, gx + (2 if tied else 3) * PITCH + 0.3)
    left = gx - 0.3
    s0, s1 = S_STRAP_TOP - STRAP_H, S_STRAP_TOP
    d0, d1 = wf + D_STRAP_GAP, wf + D_STRAP_GAP + STRAP_H
    h = R.CNT_A / 2
    for x in sources:
        L.rect(c, "Metal1drawing", x - h, s1 - 0.01, x + h, 0.0)
    for x in drains:
        L.rect(c, "Metal1drawing", x - h, wf, x + h, d0 + 0.01)
    L.rect(c, "Metal1drawing", left, s0, right, s1)
    L.rect(c, "Metal1drawing", left, d0, right, d1)
    inner = (snap(left - CLEAR), snap(s0 - CLEAR), snap(right + CLEAR), snap(d1 + CLEAR))
    if tied:                                  # source strap down onto the ring's bottom leg
        L.rect(c, "Metal1drawing", left, inner[1] - RING_W / 2, right, s0)
    span = (left + 0.3, right - 0.3)
    terms = [Term(dev.nets["g"], (gx, gx), GATE_Y),
             Term(dev.nets["d"], span, (d0 + d1) / 2),
             Term(dev.nets["s"], span, (s0 + s1) / 2)]
    return finish(c, dev, inner, terms, dev.nets["b"], ring_column=not tied)


def res_tile(dev: Dev, phase: float) -> Tile:
    """A kit poly resistor on its side (body along x at y 0..w), end pads joined to columns."""
    c = gf.Component()
    pc = getattr(ihp.cells, dev.model)(dx=dev.w, dy=dev.l)
    x_body = phase + PITCH + 0.6                  # body start, right of the first column
    t = kdb.Trans(kdb.Trans.R270.rot, False, L.nm(x_body), L.nm(dev.w))
    keep = {(8, 2)}                               # its pin shapes stay behind
    for li in pc.kcl.layer_indexes():
        info = pc.kcl.get_info(li)
        if (info.layer, info.datatype) in keep:
            continue
        src = kdb.Region(pc.begin_shapes_rec(li))      # the PCell keeps shapes in sub-cells
        if not src.is_empty():
            c.shapes(c.kcl.layer(info.layer, info.datatype)).insert(src.transformed(t))
    # end pads (PCell Metal1 at 0.13..0.43 beyond each end) to a column each
    ends = (x_body - 0.28, x_body + dev.l + 0.28)
    cols = (math.floor((ends[0] - phase) / PITCH) * PITCH + phase,
            math.ceil((ends[1] - phase) / PITCH) * PITCH + phase)
    y0, y1 = 0.02, dev.w - 0.02
    L.rect(c, "Metal1drawing", cols[0] - 0.15, y0, ends[0] + 0.15, y1)
    L.rect(c, "Metal1drawing", ends[1] - 0.15, y0, cols[1] + 0.15, y1)
    bb = c.dbbox()
    inner = (snap(min(bb.left, cols[0] - 0.15) - CLEAR), snap(bb.bottom - CLEAR),
             snap(max(bb.right, cols[1] + 0.15) + CLEAR), snap(bb.top - 0.0 + CLEAR))
    ym = dev.w / 2
    terms = [Term(dev.nets["1"], (cols[0], cols[0]), ym), Term(dev.nets["2"], (cols[1], cols[1]), ym)]
    return finish(c, dev, inner, terms, "")


# --- placement and routing ------------------------------------------------------------------
@dataclass
class Placed:
    tile: Tile
    dx: float
    dy: float
    mirror: bool

    def x(self, x: float) -> float:
        return snap(x + self.dx)

    def y(self, y: float) -> float:
        return snap((-y if self.mirror else y) + self.dy)


def columns(tile: Tile, phase: float) -> None:
    """Give each terminal its own column: fixed ones first, then the first free grid x."""
    used: set[float] = set()
    for t in sorted(tile.terms, key=lambda t: t.xs[1] - t.xs[0]):
        k = math.ceil((t.xs[0] - phase) / PITCH - 1e-6)
        while True:
            x = snap(k * PITCH + phase)
            if x > t.xs[1] + 1e-6:
                raise ValueError(f"PECLRX {tile.dev.name}: no free column for {t.net}")
            if x not in used:
                t.x = x
                used.add(x)
                break
            k += 1


def segments(row: list[str]) -> list[list[str]]:
    """A row split at its "@" marks: segment k of both rows starts at the same x."""
    out = [[]]
    for name in row:
        if name == "@":
            out.append([])
        else:
            out[-1].append(name)
    return out


def place_rows(devs: dict[str, Dev], channel: float) -> list[Placed]:
    """Both rows from EDGE_X: the NMOS row below y = 0, the PMOS row (mirrored) above
    y = channel, both with their channel-side edges on the channel."""
    rows = [(segments(N_ROW), 0.0, False), (segments(P_ROW), PITCH / 2, True)]
    if len(rows[0][0]) != len(rows[1][0]):
        raise ValueError("PECLRX: the two rows have a different number of '@' marks")
    out, start, wells = [], EDGE_X, [None, None]
    for k in range(len(rows[0][0])):
        ends = []
        for r, (segs, phase, mirror) in enumerate(rows):
            x, prev_well = start, wells[r]
            for name in segs[k]:
                if name == "|":
                    x += WELL_GAP
                    prev_well = None
                    continue
                dev = devs[name]
                tile = (res_tile if dev.is_res else mos_tile)(dev, phase)
                columns(tile, phase)
                if prev_well is not None and tile.well != prev_well:
                    raise ValueError(f"PECLRX: NWell net changes at {name} without a '|' in the row")
                prev_well = tile.well
                dx = snap(math.ceil((x - tile.box[0]) / PITCH - 1e-6) * PITCH)
                dy = channel + tile.box[3] if mirror else -tile.box[3]
                out.append(Placed(tile, dx, snap(dy), mirror))
                x = tile.box[2] + dx
            ends.append(x)
            wells[r] = prev_well
        start = max(ends)
    return out


@gf.cell
def peclrx() -> gf.Component:
    """The PECLRX block: the NMOS row, the channel of Metal3 tracks, the PMOS row."""
    devs = devices()
    missing = set(devs) - set(N_ROW) - set(P_ROW)
    if missing:
        raise ValueError(f"PECLRX: devices {sorted(missing)} of {CDL.name} are in no row")
    c = gf.Component()
    # tracks, bottom up: VSS, the nets of the NMOS row only, those of both rows, of the PMOS
    # row only, VDD, VDDH; so that the Metal2 columns stay short
    rows = {n: {net for name in row if name in devs for net in devs[name].nets.values()}
            for n, row in (("n", N_ROW), ("p", P_ROW))}
    side = {net: (net in rows["p"]) - (net in rows["n"]) for net in rows["n"] | rows["p"]}
    order = ["VSS"] + sorted((n for n in side if n not in SUPPLIES),
                             key=lambda n: (side[n], n not in ("INN", "INP"), n)) + ["VDD", "VDDH"]
    track_y, y = {}, CHANNEL_GAP
    for n in order:
        w = M3_SUPPLY_W if n in SUPPLIES else M3_W
        track_y[n] = snap(y + w / 2)
        y += w + M3_SPACE
    top = snap(y - M3_SPACE + CHANNEL_GAP)
    placed = place_rows(devs, top)
    for p in placed:
        c.dcreate_inst(p.tile.comp, kdb.DCplxTrans(1, 0, p.mirror, p.dx, p.dy))
    # columns and vias
    span: dict[str, list[float]] = {n: [] for n in order}
    for p in placed:
        for t in p.tile.terms:
            x, yv, yt = p.x(t.x), p.y(t.y), track_y[t.net]
            lo, hi = sorted((yv, yt))
            L.rect(c, "Metal2drawing", x - M2_W / 2, lo - VIA_END, x + M2_W / 2, hi + VIA_END)
            h1, h2 = R.V1_A / 2, R.V2_A / 2
            L.rect(c, "Via1drawing", x - h1, yv - h1, x + h1, yv + h1)
            L.rect(c, "Via2drawing", x - h2, yt - h2, x + h2, yt + h2)
            span[t.net].append(x)
    # tracks; a pin's runs to its edge (supplies: across the block, pins on the left)
    x_end = snap(max(p.x(p.tile.box[2]) for p in placed) + EDGE_X)
    for n in order:
        w = (M3_SUPPLY_W if n in SUPPLIES else M3_W) / 2
        yt = track_y[n]
        x0, x1 = min(span[n]) - VIA_END, max(span[n]) + VIA_END
        if n in SUPPLIES:
            x0, x1, px = 0.0, x_end, 0.0
        elif n in PIN_NETS:
            x0, x1, px = (x0, x_end, x_end - PIN_L) if n in RIGHT_PINS else (0.0, x1, 0.0)
        L.rect(c, "Metal3drawing", x0, yt - w, x1, yt + w)
        if n in PIN_NETS:
            L.pin(c, n, "Metal3", px, yt - w, px + PIN_L, yt + w)
        else:                    # a name for the extracted netlist: text only, no pin
            c.add_label(n, position=(x0 + VIA_END, yt), layer="Metal3text")
    ys = [p.y(p.tile.box[1]) for p in placed] + [p.y(p.tile.box[3]) for p in placed]
    y_lo, y_hi = min(ys), max(ys)
    c.shapes(c.kcl.layer(*L.BOUNDARY)).insert(kdb.DBox(0, y_lo, x_end, y_hi))
    return c
