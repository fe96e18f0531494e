"""Kit LVS (run_lvs.py) of every cell with devices against cdl/<CELL>.cdl.

    python -m swpecl.signoff.lvs [CELL ...]

The kit script exits 0 on a mismatch, so the verdict is the log's
"Congratulations! Netlists match." Cells without devices (fillers, TAP) extract to an
empty circuit that the kit compares with nothing; they are checked in rows instead
(swpecl.signoff.abut: an INV_X1 whose body reaches TAP only through the cell under test).
"""
from __future__ import annotations

import sys
from pathlib import Path

from swpecl import BUILD, ROOT
from swpecl.cells import select
from swpecl.signoff.common import KIT_PY, RUN_LVS, SIGNOFF, exit_code, need_kit, parallel, run, show, timed

MATCH = "Congratulations! Netlists match."


def has_devices(cdl: Path) -> bool:
    return any(line[:1].upper() in "MXRCQD" for line in cdl.read_text().splitlines()
               if not line.startswith(("*", "."))) if cdl.exists() else False


def kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> tuple[bool, str, str]:
    for f, fix in ((gds, "run make build"), (cdl, f"write the hand CDL {cdl.name}")):
        if not f.exists():
            return False, f"{f} missing: {fix}", ""
    cmd = [KIT_PY, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}"]
    run(cmd, run_dir / "lvs.log")
    log = (run_dir / "lvs.log").read_text(errors="replace")
    if MATCH in log:
        return True, "netlists match", show(cmd)
    why = [ln.split("ERROR :")[-1].strip() for ln in log.splitlines() if "ERROR :" in ln][:2]
    return False, "; ".join(why) or f"no match line in {run_dir / 'lvs.log'}", show(cmd)


def check(cell):
    gds, cdl = BUILD / "gds" / f"{cell.name}.gds", ROOT / "cdl" / f"{cell.name}.cdl"
    return timed(lambda: kit_lvs(gds, cdl, cell.name, SIGNOFF / "lvs" / cell.name), cell.name, "lvs")


def main(argv: list[str]) -> int:
    need_kit()
    cells = [c for c in select(" ".join(argv)) if has_devices(ROOT / "cdl" / f"{c.name}.cdl")]
    return exit_code(parallel(cells, check, "lvs"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
