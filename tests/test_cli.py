"""Bad input: a one-line error naming the thing and the fix, a non-zero exit, results intact."""
import os
import subprocess
import sys

from swpecl import BUILD, ROOT
from swpecl.signoff.bench import judge
from swpecl.cells import CELLS


def run(*args, **env):
    e = dict(os.environ, PYTHONPATH=str(ROOT), **env)
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT, env=e)


def test_unknown_cell_is_named_and_nothing_is_touched():
    gds = BUILD / "gds" / "INV_X1.gds"
    before = gds.stat().st_mtime_ns
    p = run("swpecl.signoff.drc", "INV_X9")
    assert p.returncode == 2
    assert "INV_X9" in p.stderr and "known cells" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert gds.stat().st_mtime_ns == before


def test_missing_kit_runner_is_named():
    p = run("swpecl.signoff.lvs", "INV_X1", KIT_PYTHON="/nonexistent/python")
    assert p.returncode == 2 and "/nonexistent/python" in p.stderr and "KIT_PYTHON" in p.stderr


def test_broken_netlist_fails_the_bench_with_a_reason():
    r = judge(CELLS["INV_X1"], str(ROOT / "tests" / "cases" / "broken_netlist.spice"))
    assert not r.ok and "INV_X1" in r.detail


def test_template_doc_check_exits_nonzero_on_a_difference(tmp_path):
    assert run("swpecl.template_doc").returncode == 0
    doc = tmp_path / "ROW_TEMPLATE.md"
    doc.write_text((ROOT / "tech" / "ROW_TEMPLATE.md").read_text().replace("| RAIL_W | 0.44 |", "| RAIL_W | 0.48 |"))
    p = run("swpecl.template_doc", str(doc))
    assert p.returncode == 1 and "RAIL_W" in p.stderr


def test_unknown_corner_or_cell_stops_the_characterizer_and_keeps_the_liberty():
    lib = ROOT / "lib" / "liberty" / "swpecl_typ_1p20V_25C.lib"
    before = lib.read_text()
    for args in (("swpecl.char", "--corner", "typ_9V"), ("swpecl.char.datasheet", "--no-images", "INV_X9")):
        p = run(*args)
        assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
        assert args[-1] in p.stderr and "known" in p.stderr
    assert lib.read_text() == before


def test_lint_names_what_is_wrong_and_exits_nonzero(tmp_path):
    bad = tmp_path / "bad.lib"
    text = (ROOT / "lib" / "liberty" / "swpecl_typ_1p20V_25C.lib").read_text()
    bad.write_text(text.replace('function : "!A"', 'function : "A"', 1))
    p = run("swpecl.char.lint", str(bad))
    assert p.returncode == 1 and "INV_X1: Y = 'A'" in p.stdout, p.stdout
