"""Parasitic extraction with klayout-pex 2.5D: build/pex/<CELL>.spice for every cell.

    python -m swpecl.signoff.pex [CELL ...]

The netlist keeps the kit device names (X sg13_lv_nmos ...) and adds the coupling
capacitors; benches bind its ports by name (kpex orders them its own way).
"""
from __future__ import annotations

import re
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


ANON = re.compile(r"\\\$\d+")       # kpex's name of an unnamed net: \$12


def canonical(text: str) -> str:
    """The netlist with what changes from run to run taken out, so that an unchanged layout
    gives the same file and the benches and the characterizer, cached by netlist text, resume
    after a re-extraction: kpex's "Date:" line, and its numbering of unnamed nets (\\$4 one run,
    \\$9 the next). Unnamed nets are renumbered in order of first use by the devices (whose
    order is stable), then by their coupling; coupling capacitors are sorted and renumbered."""
    lines = [ln for ln in text.splitlines() if not re.match(r"\*+\s+Date:", ln)]
    caps = [ln.split() for ln in lines if ln.startswith("Cext")]
    rest = [ln for ln in lines if not ln.startswith("Cext")]
    names: dict[str, str] = {}
    for ln in rest:
        for tok in ANON.findall(ln):
            names.setdefault(tok, f"\\${len(names) + 1}")
    loose = sorted({t for c in caps for t in c[1:3] if ANON.fullmatch(t) and t not in names},
                   key=lambda t: sorted((names.get(o, ""), c[3]) for c in caps if t in c[1:3]
                                        for o in c[1:3] if o != t))
    for tok in loose:
        names[tok] = f"\\${len(names) + 1}"
    ren = lambda t: names.get(t, t)  # noqa: E731
    body = sorted((*sorted((ren(c[1]), ren(c[2]))), c[3]) for c in caps)
    cext = [f"Cext_{i} {a} {b} {v}" for i, (a, b, v) in enumerate(body)]
    out = [ANON.sub(lambda m: names[m.group(0)], ln) for ln in rest]
    end = next((i for i, ln in enumerate(out) if ln.startswith(".ENDS")), len(out))
    return "\n".join(out[:end] + cext + out[end:]) + "\n"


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
    text = canonical(found[0].read_text())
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
