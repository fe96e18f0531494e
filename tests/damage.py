"""Damaged copies of a built cell: each edit makes a new GDS, never touches build/gds.

Coordinates in um in the cell frame; layers as (layer, datatype).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from swpecl import BUILD

OUT = BUILD / "damaged"
CONT, ACTIV, M1, M3, NWELL, POLY = (6, 0), (1, 0), (8, 0), (30, 0), (31, 0), (5, 0)


def nm(v: float) -> int:
    return round(v * 1000)


class Copy:
    """A cell's layout, loaded for editing and saved under a new name."""

    def __init__(self, cell: str):
        self.cell = cell
        self.ly = kdb.Layout()
        self.ly.read(str(BUILD / "gds" / f"{cell}.gds"))
        self.top = self.ly.cell(cell)

    @property
    def width(self) -> float:
        return self.top.bbox_per_layer(self.ly.layer(189, 4)).width() / 1000

    def region(self, lay) -> kdb.Region:
        return kdb.Region(self.top.shapes(self.ly.layer(*lay)))

    def set_region(self, lay, reg: kdb.Region) -> "Copy":
        shapes = self.top.shapes(self.ly.layer(*lay))
        shapes.clear()
        shapes.insert(reg)
        return self

    def drop_at(self, lay, x: float, y: float) -> "Copy":
        """Delete the shapes on lay that contain (x, y); at least one must."""
        shapes = self.top.shapes(self.ly.layer(*lay))
        hits = [s for s in shapes.each() if s.polygon.inside(kdb.Point(nm(x), nm(y)))]
        assert hits, f"{self.cell}: nothing on {lay} at ({x}, {y})"
        for s in hits:
            shapes.erase(s)
        return self

    def drop_in(self, lay, box: tuple[float, float, float, float]) -> int:
        """Delete the shapes on lay inside box; how many."""
        b = kdb.Box(*(nm(v) for v in box))
        shapes = self.top.shapes(self.ly.layer(*lay))
        hits = [s for s in shapes.each() if b.contains(s.bbox().center())]
        for s in hits:
            shapes.erase(s)
        return len(hits)

    def cut(self, lay, box: tuple[float, float, float, float]) -> "Copy":
        return self.set_region(lay, self.region(lay) - kdb.Region(kdb.Box(*(nm(v) for v in box))))

    def add(self, lay, box: tuple[float, float, float, float]) -> "Copy":
        self.top.shapes(self.ly.layer(*lay)).insert(kdb.Box(*(nm(v) for v in box)))
        return self

    def shift(self, dx: float, dy: float) -> "Copy":
        self.top.transform(kdb.Trans(nm(dx), nm(dy)))
        return self

    def save(self, tag: str) -> Path:
        path = OUT / tag / f"{self.cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))
        return path
