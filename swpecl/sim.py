"""ngspice 45 in batch: netlists of a cell by source, decks, measurements.

Sources: "schematic" (cdl/<CELL>.cdl, M lines turned into the kit's X subcircuit calls),
"extracted" (build/pex/<CELL>.spice) and "kit" (the kit's sg13g2_stdcell.spice).
Every instance binds ports by name, since kpex, the CDL and the kit order them apiece.
"""
from __future__ import annotations

import re
import subprocess
import threading
from pathlib import Path

from swpecl import BUILD, ROOT
from swpecl.signoff.common import KIT, kit_env, need
from swpecl.util import write_atomic

SIM = BUILD / "sim"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)


def netlist(cell: str, source: str) -> tuple[Path, str]:
    """(file, subckt name) of a cell's netlist from source (or source = a file's path)."""
    if Path(source).suffix in (".spice", ".cir", ".sp"):
        path = Path(source)
        if not path.exists():
            raise FileNotFoundError(f"netlist {path} missing")
        return path, cell
    if source == "extracted":
        path = BUILD / "pex" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} missing: run make pex")
        return path, cell
    if source == "schematic":
        cdl = ROOT / "cdl" / f"{cell}.cdl"
        out = SIM / "sch" / f"{cell}.spice"
        lines = [("X" + ln) if ln[:1].upper() == "M" or is_poly_res(ln) else ln
                 for ln in cdl.read_text().splitlines()]
        write_atomic(out, "\n".join(lines) + "\n")
        return out, cell
    if source == "kit":
        return KIT_SPICE, cell
    raise ValueError(f"netlist source {source!r}: use schematic, extracted, kit or a .spice file")


def is_poly_res(line: str) -> bool:
    """A CDL line `R<name> a b sub rppd|rsil|rhigh ...`: the kit models it as a subcircuit."""
    f = line.split()
    return line[:1].upper() == "R" and len(f) > 4 and f[4].lower() in ("rppd", "rsil", "rhigh")


def ports(path: Path, name: str) -> list[str]:
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"{path}: no .SUBCKT {name}")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def instance(inst: str, path: Path, name: str, conn: dict[str, str]) -> str:
    """An X line binding every port of name by its name through conn (| joins kpex nets; kpex
    calls a second piece of a pin NAME$1, e.g. an HV cell's VDDH strap that only the block's
    grid joins to the other, as LVS joins them by name)."""
    out = []
    for p in ports(path, name):
        nets = {conn.get(q, conn.get(q.split("$")[0])) for q in p.split("|")} - {None}
        if len(nets) != 1:
            raise ValueError(f"{name}: port {p} is not bound to one net ({conn})")
        out.append(nets.pop())
    return f"X{inst} {' '.join(out)} {name}"


def models(corner: str = "tt") -> str:
    return (f".lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n")


_LOCKS: dict[str, threading.Lock] = {}
_GUARD = threading.Lock()


def exclusive(tag: str) -> threading.Lock:
    """The lock of one deck's files (build/sim/runs/<tag>.*). Benches name a deck's files by
    its hash, so two threads that run the same deck share its data file, and the one that
    reads it first deletes it under the other (which then looks cut short): hold this from
    the cache look-up to the cache write."""
    with _GUARD:
        return _LOCKS.setdefault(tag, threading.Lock())


def run(deck: str, tag: str, timeout: int = 600) -> dict[str, float]:
    """Run a deck (with a .control block that prints measurements); measurements by name."""
    work = SIM / "runs"
    # ngspice reads .spiceinit from the deck's folder: the kit's, and one thread a process
    # (its OpenMP threads spin against each other when many decks run at once)
    init, text = work / ".spiceinit", SPICEINIT.read_text() + "\nset num_threads=1\n"
    if not init.exists() or init.read_text() != text:
        write_atomic(init, text)
    cir = work / f"{tag}.cir"
    write_atomic(cir, deck)
    ngspice = need("ngspice", "install ngspice 45 (apt-get install ngspice)")
    p = subprocess.run([ngspice, "-b", cir.name], cwd=work, env=kit_env(), capture_output=True,
                       text=True, timeout=timeout)
    (work / f"{tag}.log").write_text(p.stdout + p.stderr)
    vals = {k.lower(): float(v) for k, v in MEAS.findall(p.stdout)}
    if "simulation(s) aborted" in p.stdout + p.stderr:
        vals["_aborted"] = 1.0      # measurements of a cut-short run are not to be trusted
    if p.returncode != 0 and not vals:
        raise RuntimeError(f"ngspice failed on {cir} (see {work / (tag + '.log')})")
    return vals
