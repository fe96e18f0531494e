"""R_TR layout: the 500 ohm replica resistor, one kit rppd PCell with one contact a terminal.

    python -m swpecl.blocks.r_tr

Writes build/gds/R_TR.gds (top cell R_TR) and a damaged twin without the top terminal's only
contact (build/blocks/R_TR_open.gds), then runs the kit DRC (--no_density) and LVS against
cdl/R_TR.cdl on both: the cell must pass, the twin must fail LVS. Verdicts and logs in
build/blocks/R_TR/. The resistor's w and l come from the CDL (one source of truth).

The rppd body, its GatPoly heads, pSD, SalBlock and EXTBlock come from ihp.cells.rppd; its
contact is redrawn as kit-size squares (the PCell draws one bar as wide as the head), its pin
shapes are replaced by the cell's own, and a p+ substrate tie gives the resistor's bulk net
(the kit extracts it from the PWell under the body) its pin VSS.
"""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdsfactory as gf
import ihp

from swpecl import BUILD, ROOT
from swpecl.build import flat_layout, write_gds
from swpecl.layout import BOUNDARY, cont, kdb, layer, nm, pin, rect
from swpecl.signoff.drc import kit_drc
from swpecl.signoff.lvs import kit_lvs
from swpecl.util import die, write_atomic
from tech import rules as R

WORK = BUILD / "blocks"
TIE_GAP = 1.0            # um from the resistor's implant/blocking frame to the substrate tie
TIE = 1.0                # um, square p+ tie (Activ) with a 2 x 2 contact array
MARGIN = 0.5             # um of boundary around the drawing
PCELL_LAYERS = ("PolyResdrawing", "HeatResdrawing", "GatPolydrawing", "Metal1drawing",
                "pSDdrawing", "EXTBlockdrawing", "SalBlockdrawing")


def cdl_resistors(name: str) -> list[tuple[str, str, str, float, float]]:
    """(name, node 1, node 2, w um, l um) of every rppd line of cdl/<name>.cdl."""
    out = []
    for ln in (ROOT / "cdl" / f"{name}.cdl").read_text().splitlines():
        f = ln.split()
        if ln[:1].upper() == "R" and len(f) >= 5 and f[4] == "rppd":
            p = dict(kv.split("=") for kv in f[5:] if "=" in kv)
            out.append((f[0], f[1], f[2], float(p["w"].rstrip("u")), float(p["l"].rstrip("u"))))
    if not out:
        die(f"cdl/{name}.cdl has no rppd line: write the hand CDL first")
    return out


def rppd(c: gf.Component, x0: float, y0: float, w: float, l: float) -> tuple[kdb.DBox, kdb.DBox]:
    """A kit rppd with its body's lower-left corner at (x0, y0); the top and bottom Metal1
    heads as boxes (um). Contacts: squares spread along each head, as many as fit."""
    dev = ihp.cells.rppd(dx=w, dy=l)
    shift = kdb.Trans(nm(x0), nm(y0))

    def shapes(name: str) -> kdb.Region:      # the PCell draws through sub-cells
        return kdb.Region(dev.kdb_cell.begin_shapes_rec(layer(name))).transformed(shift)

    for name in PCELL_LAYERS:
        c.shapes(layer(name)).insert(shapes(name))
    pitch = R.CNT_A + R.CNT_B
    for poly in shapes("Contdrawing").each():
        b = poly.bbox().to_dtype(c.kcl.dbu)
        n = max(1, math.floor((b.width() + R.CNT_B) / pitch + 1e-9))
        first = b.center().x - (n - 1) * pitch / 2
        for i in range(n):
            cont(c, round(first + i * pitch, 3), b.center().y)
    m1 = sorted((p.bbox().to_dtype(c.kcl.dbu) for p in shapes("Metal1drawing").each()),
                key=lambda b: b.center().y)
    return m1[-1], m1[0]


def ptap(c: gf.Component, x0: float, y0: float) -> kdb.DBox:
    """A TIE x TIE p+ substrate tie (Activ, pSD, 2 x 2 contacts, Metal1); its Metal1 box."""
    rect(c, "Activdrawing", x0, y0, x0 + TIE, y0 + TIE)
    rect(c, "pSDdrawing", x0 - R.PSD_C1, y0 - R.PSD_C1, x0 + TIE + R.PSD_C1, y0 + TIE + R.PSD_C1)
    pitch = R.CNT_A + R.CNT_B
    for i in (-0.5, 0.5):
        for j in (-0.5, 0.5):
            cont(c, x0 + TIE / 2 + i * pitch, y0 + TIE / 2 + j * pitch)
    rect(c, "Metal1drawing", x0, y0, x0 + TIE, y0 + TIE)
    return kdb.DBox(x0, y0, x0 + TIE, y0 + TIE)


def frame_box(c: gf.Component) -> kdb.DBox:
    """Bounding box of the implant/blocking layers drawn so far (what the tie keeps clear of)."""
    box = kdb.DBox()
    for name in ("pSDdrawing", "EXTBlockdrawing", "SalBlockdrawing", "GatPolydrawing"):
        for s in c.shapes(layer(name)).each():
            box += s.dbbox()
    return box


def boundary(c: gf.Component) -> None:
    b = c.dbbox().enlarged(MARGIN, MARGIN)
    c.shapes(c.kcl.layer(*BOUNDARY)).insert(kdb.DBox(round(b.left, 2), round(b.bottom, 2),
                                                      round(b.right, 2), round(b.top, 2)))


def build(open_top: bool = False) -> gf.Component:
    """R_TR; open_top: the damaged twin, the top terminal's only contact left out."""
    (name, a, b, w, l), = cdl_resistors("R_TR")
    c = gf.Component()
    top, bot = rppd(c, 0.0, 0.0, w, l)
    if open_top:
        conts = c.shapes(layer("Contdrawing"))
        for s in list(conts.each()):
            if top.contains(s.dbbox().center()):
                conts.erase(s)
    f = frame_box(c)
    tie = ptap(c, f.left - TIE_GAP - TIE, f.center().y - TIE / 2)
    pin(c, a, "Metal1", top.left, top.bottom, top.right, top.top)
    pin(c, b, "Metal1", bot.left, bot.bottom, bot.right, bot.top)
    pin(c, "VSS", "Metal1", tie.left, tie.bottom, tie.right, tie.top)
    boundary(c)
    return c


def sign_off(cell: str, gds: Path, cdl: Path, want_lvs: bool) -> dict:
    """Kit DRC and LVS of one layout; ok when DRC is clean and LVS matches exactly when wanted."""
    with ThreadPoolExecutor(2) as ex:       # two kit processes at once: DRC and LVS
        drc = ex.submit(kit_drc, gds, cell, WORK / gds.stem / "drc")
        lvs = ex.submit(kit_lvs, gds, cdl, cell, WORK / gds.stem / "lvs")
        (d_ok, d_detail, d_cmd), (l_ok, l_detail, l_cmd) = drc.result(), lvs.result()
    return {"gds": str(gds.relative_to(ROOT)), "drc": d_detail, "drc_ok": d_ok, "lvs": l_detail,
            "lvs_match": l_ok, "ok": d_ok and l_ok == want_lvs, "commands": [d_cmd, l_cmd]}


def make(cell: str, build_fn, damaged: str) -> int:
    """Build a block and its damaged twin, sign both off, save the verdicts; exit code."""
    good, bad = BUILD / "gds" / f"{cell}.gds", WORK / f"{cell}_{damaged}.gds"
    write_gds(flat_layout(build_fn(), cell), good)
    write_gds(flat_layout(build_fn(True), cell), bad)
    cdl = ROOT / "cdl" / f"{cell}.cdl"
    with ThreadPoolExecutor(2) as ex:
        jobs = {"cell": ex.submit(sign_off, cell, good, cdl, True),
                "damaged": ex.submit(sign_off, cell, bad, cdl, False)}
        res = {k: f.result() for k, f in jobs.items()}
    write_atomic(WORK / cell / "verdict.json", json.dumps(res, indent=1))
    for k, r in res.items():
        print(f"  {cell} {k:8s} DRC {r['drc']}; LVS {r['lvs']} -> {'pass' if r['ok'] else 'FAIL'}")
    return 0 if all(r["ok"] for r in res.values()) else 1


def main(argv: list[str]) -> int:
    return make("R_TR", build, "open")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
