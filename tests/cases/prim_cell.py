"""Test input: a FILL8-sized frame carrying every supply strap and a via stack, and the
MOS primitive's reported geometry against the PCell it placed, for LV and HV kinds.

    python tests/cases/prim_cell.py OUT.gds      (top cell PRIM; prints MOS mismatches)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import gdsfactory as gf  # noqa: E402

from swpecl import layout as L  # noqa: E402
from swpecl.build import flat_layout, write_gds  # noqa: E402
from tech import row as T  # noqa: E402


@gf.cell
def prim() -> gf.Component:
    c = gf.Component()
    w = 8 * T.SITE_W
    L.frame(c, w, devices=False)
    L.m3_strap(c, "VDDAO", w, T.VDDAO_Y)
    for y in T.VDDH_Y:
        L.m3_strap(c, "VDDH", w, y)
    x = 3 * T.SITE_W                     # an odd site: clear of the mid-leg islands
    L.via2(c, x, T.VDDAO_Y)
    L.via1(c, x, T.VDDAO_Y)
    L.via2(c, 5 * T.SITE_W, 0.0)         # VDDH down to Metal2 only: the Metal1 there is VSS
    return c


def mos_mismatches() -> list[str]:
    """Device.cols/gates against the Cont and GatPoly the PCell drew, every kind, 1-3 fingers."""
    import klayout.db as kdb
    out = []
    for kind in ("nmos", "pmos", "nmos_hv", "pmos_hv"):
        for nf in (1, 2, 3):
            c = gf.Component()
            d = L.mos(c, kind, 1.0, 1.0, 1.0, nf)
            conts = kdb.Region(c.shapes(L.layer("Contdrawing")))
            xs = sorted({round(b.center().x / 1000, 3) for b in (p.bbox() for p in conts.each())})
            gates = kdb.Region(c.shapes(L.layer("GatPolydrawing")))
            gx = sorted(round(p.bbox().left / 1000, 3) for p in gates.each())
            want = sorted({round(x, 3) for x in d.cols})
            if xs != want or gx != [round(g, 3) for g in d.gates]:
                out.append(f"{kind} nf={nf}: cols {want} drawn {xs}; gates {d.gates} drawn {gx}")
            hv = c.shapes(L.layer("ThickGateOxdrawing")).size() > 0
            if hv != kind.endswith("_hv"):
                out.append(f"{kind}: ThickGateOx {'present' if hv else 'missing'}")
    return out


if __name__ == "__main__":
    write_gds(flat_layout(prim(), "PRIM"), Path(sys.argv[1]))
    for line in mos_mismatches():
        print("MISMATCH", line)
