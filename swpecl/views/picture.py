"""PNG of a cell's layout with the kit's layer colours (build/png/<CELL>.png).

    python -m swpecl.views.picture CELL [OUT.png]
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.lay as lay

from swpecl import BUILD

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds: Path, out: Path, px: int = 800) -> Path:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    box = view.active_cellview().cell.dbbox()
    h = max(200, int(px * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(out), px, h)
    return out


if __name__ == "__main__":
    name = sys.argv[1]
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else BUILD / "png" / f"{name}.png"
    print(render(BUILD / "gds" / f"{name}.gds", out))
