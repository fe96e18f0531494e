"""Isolation cells hold their clamp while the source domain collapses; a cell whose enable
never reaches its clamping gate, or whose logic sits on the collapsing supply, must fail."""
import re

import pytest

from swpecl import BUILD
from swpecl.cells import CELLS
from swpecl.signoff import isolation

ISO_CELLS = [n for n, c in CELLS.items() if isolation.applies(c)]
OUT = BUILD / "damaged" / "isolation"


def renamed(cell: str, net: str, new: str, extra: str = "") -> str:
    """A copy of the extracted netlist with net renamed in every element line (the port keeps
    its name, so the instance still binds), plus extra lines inside the subcircuit."""
    text = (BUILD / "pex" / f"{cell}.spice").read_text()
    lines = []
    for ln in text.splitlines():
        if ln[:1] in "XCRM+":
            ln = re.sub(rf"(?<![\w$\\\\]){net}(?![\w])", new, ln)
        lines.append(ln)
        if ln.upper().startswith(".SUBCKT") and extra:
            lines.append(extra)
    out = OUT / f"{cell}_{net}_{new}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return str(out)


def test_there_are_isolation_cells():
    assert set(ISO_CELLS) >= {"ISOLO_X1", "ISOHI_X1"}


@pytest.mark.parametrize("cell", ISO_CELLS)
def test_output_holds_its_clamp_while_the_source_collapses(cell):
    ok, detail, _ = isolation.judge(CELLS[cell])
    assert ok, detail


@pytest.mark.parametrize("cell", ISO_CELLS)
def test_enable_cut_from_the_clamping_gate_fails(cell):
    """ISO tied low inside the cell: Y follows the collapsing source."""
    bad = renamed(cell, "ISO", "ISO_CUT", "Vcut ISO_CUT VSS 0")
    ok, detail, _ = isolation.judge(CELLS[cell], bad)
    assert not ok, detail


def test_clamp_high_on_the_collapsing_supply_fails():
    """ISOHI_X1 powered by the source domain's VDD instead of VDDAO loses its 1."""
    bad = renamed("ISOHI_X1", "VDDAO", "VDD")
    ok, detail, _ = isolation.judge(CELLS["ISOHI_X1"], bad)
    assert not ok, detail
