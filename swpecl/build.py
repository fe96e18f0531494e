"""Build the layouts: build/gds/<CELL>.gds (top cell <CELL>) and build/swpecl.gds.

    python -m swpecl.build [CELL ...]

All cells build in one process: `import ihp` costs 20 s, a cell a few ms.
"""
from __future__ import annotations

import os
import sys
import tempfile

import klayout.db as kdb

from swpecl import BUILD
from swpecl.cells import select


def flat_layout(comp, name: str) -> kdb.Layout:
    """A component flattened into a new Layout whose only cell is named name."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    top.copy_tree(comp.kdb_cell)
    top.flatten(True)
    return ly


def write_gds(ly: kdb.Layout, path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".gds")
    os.close(fd)
    ly.write(tmp)
    os.replace(tmp, path)


def main(argv: list[str]) -> int:
    cells = select(" ".join(argv))
    lib = kdb.Layout()
    lib.dbu = 0.001
    for cell in cells:
        ly = flat_layout(cell.build(), cell.name)
        write_gds(ly, BUILD / "gds" / f"{cell.name}.gds")
        lib.create_cell(cell.name).copy_tree(ly.top_cell())
        print(f"  gds  {cell.name:8s} {ly.top_cell().bbox().width() / 1000:.2f} um wide")
    if len(cells) > 1:
        write_gds(lib, BUILD / "swpecl.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
