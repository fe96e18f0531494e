"""Spot check: re-simulate a few table points and compare them with a committed Liberty.

    python -m swpecl.char.spot [FILE.lib ...]

Three points (the table's two corners and its middle) of three cells at each corner, run
fresh (never from the cache), must agree within 2 %: a Liberty older than its netlists fails.
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from swpecl.cells import get
from swpecl.char import engine
from swpecl.char.corners import CORNERS
from swpecl.char.liberty import Group, read, table

CELLS = ("INV_X1", "BUF_X2", "INV_X4")
POINTS = ((0, 0), (3, 3), (6, 6))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
TOLERANCE = 0.02


def lib_table(lib: Group, cell: str, out: str, related: str, name: str):
    pin = lib.one("cell", cell).one("pin", out)
    for grp in pin.sub("timing") + pin.sub("internal_power"):
        if grp.attr("related_pin") == related and grp.one(name):
            return table(grp.one(name))
    raise KeyError(f"{cell}/{out}: no {name} related to {related}")


def check(lib: Group, corner_name: str, cells=CELLS, points=POINTS) -> list[dict]:
    """Every compared value as a row: cell, table, slew, load, liberty, simulated, error."""
    corner = CORNERS[corner_name]
    jobs = []
    for name in cells:
        cell = get(name)
        for arc in engine.arcs(cell):
            for i, j in points:
                jobs.append((cell, arc, i, j))

    def one(job):
        cell, arc, i, j = job
        sim = engine.point(cell, arc, corner, engine.SLEWS[i], engine.loads(cell)[j], fresh=True)
        rows = []
        for t in TABLES:
            i1, i2, vals = lib_table(lib, cell.name, arc.out, arc.pin, t)
            ref = vals[i][j]
            rows.append({"cell": cell.name, "table": t, "slew": i1[i], "load": i2[j],
                         "liberty": ref, "simulated": sim[t],
                         "error": abs(sim[t] - ref) / max(abs(ref), 1e-12)})
        return rows
    with ThreadPoolExecutor(max_workers=4) as pool:
        return [r for rows in pool.map(one, jobs) for r in rows]


def main(argv: list[str]) -> int:
    from swpecl.char.__main__ import lib_path
    files = [Path(a) for a in argv] or [lib_path(c) for c in CORNERS.values()]
    bad = 0
    for f in files:
        lib = read(f)
        corner = lib.attr("default_operating_conditions")
        rows = check(lib, corner)
        worst = max(rows, key=lambda r: r["error"])
        bad += worst["error"] > TOLERANCE
        print(f"{f}: {len(rows)} values, worst {worst['error'] * 100:.2f} % "
              f"({worst['cell']} {worst['table']} at {worst['slew']} ns, {worst['load']} pF)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
