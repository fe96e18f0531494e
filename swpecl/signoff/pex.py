"""Parasitic extraction with klayout-pex 2.5D: build/pex/<CELL>.spice for every cell.

    python -m swpecl.signoff.pex [CELL ...]

The netlist keeps the kit device names (X sg13_lv_nmos ...) and adds the coupling
capacitors; benches bind its ports by name (kpex orders them its own way).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from swpecl import BUILD, ROOT
from swpecl.cells import select
from swpecl.signoff.common import SIGNOFF, exit_code, need, parallel, run, show, timed
from swpecl.util import write_atomic

PEX = BUILD / "pex"


def kpex() -> str:
    venv_bin = Path(sys.executable).parent / "kpex"
    return str(venv_bin) if venv_bin.exists() else need("kpex", "run make venv (klayout-pex)")


def extract(name: str, gds: Path, cdl: Path, out: Path) -> tuple[bool, str, str]:
    if not gds.exists():
        return False, f"{gds} missing: run make build", ""
    work = SIGNOFF / "pex" / name
    shutil.rmtree(work, ignore_errors=True)
    cmd = [kpex(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", name,
           "--2.5D", "--out-dir", str(work), "--schematic", str(cdl)]
    rc = run(cmd, work.with_suffix(".log"))
    found = sorted(work.glob("*/*_k25d_pex_netlist.spice"))
    if rc != 0 or not found:
        return False, f"kpex exit {rc}, no netlist (see {work.with_suffix('.log')})", show(cmd)
    text = found[0].read_text()
    caps = sum(1 for ln in text.splitlines() if ln.startswith("Cext"))
    devs = sum(1 for ln in text.splitlines() if ln.startswith("X"))
    write_atomic(out, text)
    return True, f"{devs} devices, {caps} coupling caps", show(cmd)


def check(cell):
    gds, cdl = BUILD / "gds" / f"{cell.name}.gds", ROOT / "cdl" / f"{cell.name}.cdl"
    return timed(lambda: extract(cell.name, gds, cdl, PEX / f"{cell.name}.spice"), cell.name, "pex")


def main(argv: list[str]) -> int:
    return exit_code(parallel(select(" ".join(argv)), check, "pex"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
