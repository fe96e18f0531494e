"""Test input: a FILL8-sized frame carrying every supply strap and a via stack.

    python tests/cases/prim_cell.py OUT.gds      (top cell PRIM)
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


if __name__ == "__main__":
    write_gds(flat_layout(prim(), "PRIM"), Path(sys.argv[1]))
