"""Primitives no support cell uses yet (Metal3 supply straps, Via1/Via2) are DRC clean
in the template: a test cell with all of them passes the kit DRC and the project deck."""
import subprocess
import sys

from swpecl import BUILD, ROOT
from swpecl.signoff.drc import kit_drc
from swpecl.signoff.rules import project_rules, template_json

def test_straps_and_vias_pass_kit_drc_and_project_deck():
    gds = BUILD / "tests" / "PRIM.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "prim_cell.py"), str(gds)], check=True)
    template_json()
    ok, detail, _ = project_rules(gds, "PRIM", gds.parent / "prim_rules")
    assert ok, detail
    ok, detail, _ = kit_drc(gds, "PRIM", gds.parent / "prim_drc")
    assert ok, detail
