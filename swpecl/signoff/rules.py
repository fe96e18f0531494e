"""Project rule deck tech/swpecl_rules.drc on every cell: build/signoff/rules/<CELL>.json.

    python -m swpecl.signoff.rules [CELL ...]
    python -m swpecl.signoff.rules --gds F.gds --top CELL     (any layout, e.g. a damaged copy)

The deck reads the row template as JSON written here from tech/row.py, so the numbers
live once. Pass means an empty report.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from swpecl import BUILD, ROOT
from swpecl.cells import select
from swpecl.signoff.common import SIGNOFF, exit_code, need, parallel, run, show, timed
from swpecl.signoff.drc import lyrdb_counts
from swpecl.util import write_atomic
from tech import row

DECK = ROOT / "tech" / "swpecl_rules.drc"
TEMPLATE = BUILD / "tech" / "row.json"


def template_json() -> Path:
    write_atomic(TEMPLATE, json.dumps(row.table(), indent=1))
    return TEMPLATE


def project_rules(gds: Path, top: str, run_dir: Path) -> tuple[bool, str, str]:
    if not gds.exists():
        return False, f"{gds} missing: run make build", ""
    report = run_dir / f"{top}_rules.lyrdb"
    cmd = [need("klayout", "install KLayout (apt-get install klayout) or put it on PATH"), "-b",
           "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"topcell={top}",
           "-rd", f"report={report}", "-rd", f"template={TEMPLATE}"]
    rc = run(cmd, run_dir / "rules.log")
    if rc != 0 or not report.exists():
        tail = (run_dir / "rules.log").read_text(errors="replace").strip().splitlines()[-1:]
        return False, f"deck error (exit {rc}): {' '.join(tail)}", show(cmd)
    counts = lyrdb_counts(report)
    detail = ", ".join(f"{k} x{v}" for k, v in sorted(counts.items())) or "clean"
    return not counts, detail, show(cmd)


def check(cell):
    gds = BUILD / "gds" / f"{cell.name}.gds"
    return timed(lambda: project_rules(gds, cell.name, SIGNOFF / "rules" / cell.name), cell.name, "rules")


def main(argv: list[str]) -> int:
    template_json()
    if argv[:1] == ["--gds"]:
        gds, top = Path(argv[1]), argv[3]
        ok, detail, _ = project_rules(gds, top, gds.parent / f"{top}_rules")
        print(f"{top}: {detail}")
        return 0 if ok else 1
    return exit_code(parallel(select(" ".join(argv)), check, "rules"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
