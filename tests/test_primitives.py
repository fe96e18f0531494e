"""Primitives no support cell uses yet (Metal3 supply straps, Via1/Via2, HV MOS): a test
cell with the straps and vias passes the kit DRC and the project deck, and the MOS
primitive reports the columns and gates that the PCell drew (LV and HV)."""
import subprocess
import sys

from swpecl import BUILD, ROOT
from swpecl.signoff.drc import kit_drc
from swpecl.signoff.rules import project_rules, template_json

def test_straps_and_vias_pass_kit_drc_and_project_deck():
    gds = BUILD / "tests" / "PRIM.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "prim_cell.py"), str(gds)],
                       check=True, capture_output=True, text=True)
    assert "MISMATCH" not in p.stdout, p.stdout
    template_json()
    ok, detail, _ = project_rules(gds, "PRIM", gds.parent / "prim_rules")
    assert ok, detail
    ok, detail, _ = kit_drc(gds, "PRIM", gds.parent / "prim_drc")
    assert ok, detail
