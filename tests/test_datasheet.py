"""The committed datasheets are what the committed Liberty gives, and a Liberty change shows."""
from __future__ import annotations

import re

from swpecl.blocks import BLOCKS
from swpecl.cells import CELLS
from swpecl.char.datasheet import DOC, LIB_DIR, generate


# pages the blocks' and the demonstrator's own generators write beside the cells' pages
OTHER_PAGES = {f"{b}.md" for b in BLOCKS} | {"DEMO.md"}


def test_datasheets_are_fresh(tmp_path):
    """A stale page (Liberty remade, datasheets not) fails here: rerun `make datasheets`;
    so does a page left behind by a cell that is gone."""
    made = generate(tmp_path, pictures_too=False)
    for path in made:
        assert path.read_text() == (DOC / path.name).read_text(), f"{path.name} is stale"
    assert {p.name for p in DOC.glob("*.md")} - OTHER_PAGES == {p.name for p in made}


def scale_inv_x1_rise(text: str, k: float) -> str:
    """The Liberty text with INV_X1's cell_rise values times k, all else byte for byte."""
    head, cell = text.split("cell (INV_X1)", 1)
    cell, tail = cell.split("cell (INV_X2)", 1)

    def scaled(m: re.Match) -> str:
        values = re.sub(r"[-\d.e]+(?=[,\"])", lambda n: f"{k * float(n[0]):.6g}", m[2])
        return m[1] + values
    cell = re.sub(r"(cell_rise \(.*?)(values \(.*?\);)", scaled, cell, flags=re.S)
    return f"{head}cell (INV_X1){cell}cell (INV_X2){tail}"


def test_changed_liberty_changes_the_datasheet(tmp_path):
    """Twin of the freshness check: INV_X1's cell_rise 10 % slower gives a different page."""
    libs = tmp_path / "lib"
    libs.mkdir()
    for f in LIB_DIR.glob("swpecl_*.lib"):      # the cells' Liberty, not the blocks'
        (libs / f.name).write_text(scale_inv_x1_rise(f.read_text(), 1.1))
    out = tmp_path / "doc"
    generate(out, [CELLS["INV_X1"]], lib_dir=libs, pictures_too=False)
    new, old = ((d / "INV_X1.md").read_text().splitlines() for d in (out, DOC))
    changed = [a for a, b in zip(new, old, strict=True) if a != b]
    assert changed and all("delay rise / fall" in line for line in changed), changed


def test_every_cell_has_a_datasheet():
    assert not [c for c in CELLS if not (DOC / f"{c}.md").exists()]
