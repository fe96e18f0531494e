"""Every cell passed every sign-off step of `make` (build/signoff/<step>/<CELL>.json)."""
import pytest

from swpecl.cells import CELLS
from swpecl.signoff.common import load
from swpecl.signoff.lvs import has_devices
from swpecl.signoff.bench import benched
from swpecl import ROOT


def steps_for(name):
    cell = CELLS[name]
    lvs = "lvs" if has_devices(ROOT / "cdl" / f"{name}.cdl") else "abut_lvs"
    return ["drc", "rules", lvs, "pex"] + (["bench"] if benched([cell]) else [])


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_signed_off(name):
    for step in steps_for(name):
        r = load(step, name)
        assert r is not None, f"{name}: no {step} result; run make"
        assert r.ok, f"{name}: {step} failed: {r.detail}"


def test_abutment_rows_drc_clean():
    r = load("abut_drc", "ROWS")
    assert r is not None and r.ok, r.detail if r else "abutment DRC not run"
