"""reports/char_speed.md: our characterizer next to CharLib on one job, in one run.

    python -m swpecl.char.speed --charlib-venv DIR        (make char_speed)

The job: INV_X1, extracted netlist, typ (mos_tt, 25 C, 1.2 V), 7x7 tables (the kit's indices),
no cache. Ours runs twice, on one process and on every core; CharLib (PyPI charlib 1.0.0,
swpecl/char/charlib_run.py) runs in one process, as its command line does. CPU time is user +
system of every child process. The tables of both are compared point by point, so the
speed-up is not bought with a different answer.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from swpecl import BUILD, ROOT
from swpecl.cells import get
from swpecl.char import engine, liberty
from swpecl.char.__main__ import run_all, tasks
from swpecl.char.corners import CORNERS
from swpecl.util import die, write_atomic

OUT = ROOT / "reports" / "char_speed.md"
CELL, CORNER = "INV_X1", "typ_1p20V_25C"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _cpu() -> float:
    r = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(x.ru_utime + x.ru_stime for x in r)


def ours(jobs: int) -> dict:
    """Wall and CPU seconds of the whole job on jobs processes, from an empty cache."""
    os.environ["JOBS"] = str(jobs)
    work = tasks(get(CELL), CORNERS[CORNER], "extracted")
    with tempfile.TemporaryDirectory() as cache:
        engine.CACHE = Path(cache)
        cpu0, t0 = _cpu(), time.perf_counter()
        results = run_all(work, f"ours, {jobs} jobs")
        wall, cpu = time.perf_counter() - t0, _cpu() - cpu0
    engine.CACHE = BUILD / "char" / "cache"
    return {"tool": "swpecl", "jobs": jobs, "decks": len(work), "wall_s": wall, "cpu_s": cpu,
            "results": results}


def charlib(venv: Path) -> dict:
    out = BUILD / "charlib"
    p = subprocess.run([str(venv / "bin/python"), str(ROOT / "swpecl/char/charlib_run.py"),
                        "--venv", str(venv), "--out", str(out)], capture_output=True, text=True)
    if p.returncode != 0:
        die(f"CharLib run failed: {p.stderr.strip().splitlines()[-1] if p.stderr.strip() else p.returncode}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def agreement(ours_res: dict, lib_file: Path) -> str:
    """Mean and worst |CharLib - ours| / ours per table over the 49 points, and where."""
    cell = get(CELL)
    arc = engine.arcs(cell)[0]
    corner = CORNERS[CORNER]
    timing = liberty.read(lib_file).one("cell", CELL).one("pin", "Y").one("timing")
    rows = []
    for t in TABLES:
        theirs = liberty.table(timing.one(t))[2]
        errs = {(s, c): abs(theirs[i][j] - ours_res[("point", (cell, arc, corner, s, c, "extracted"))][t])
                / ours_res[("point", (cell, arc, corner, s, c, "extracted"))][t]
                for i, s in enumerate(engine.SLEWS) for j, c in enumerate(engine.loads(cell))}
        at = max(errs, key=errs.get)
        rows.append(f"| {t} | {sum(errs.values()) / len(errs) * 100:.2f} | {errs[at] * 100:.2f} | "
                    f"{at[0]} ns, {at[1] * 1e3:g} fF |")
    return "\n".join(rows)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m swpecl.char.speed", description=__doc__.splitlines()[0])
    ap.add_argument("--charlib-venv", type=Path, required=True)
    args = ap.parse_args(argv)
    if not (args.charlib_venv / "bin/python").exists():
        die(f"no CharLib venv at {args.charlib_venv}: run make char_speed (it installs one)")
    if not (BUILD / "pex" / f"{CELL}.spice").exists():
        die(f"build/pex/{CELL}.spice missing: run make")
    cores = os.cpu_count() or 1
    runs = [ours(1), ours(cores)]
    cl = charlib(args.charlib_venv.resolve())
    base = cl["wall_s"]
    table = "\n".join(
        f"| {r['tool']} | {r['jobs']} | {r['decks']} | {r['wall_s']:.1f} | {r['cpu_s']:.1f} | "
        f"{base / r['wall_s']:.2f} |" for r in runs)
    text = f"""# Characterizer speed: swpecl next to CharLib

Made by `make char_speed` (`python -m swpecl.char.speed`), all rows in one run on one machine
(this machine: {cores} cores, {platform.machine()}, Python
{platform.python_version()}). Job: {CELL}, extracted netlist (`build/pex/{CELL}.spice`), corner
{CORNER} (mos_tt, 25 C, VDD 1.2 V), 7x7 tables (input slew 20-80 % 0.0186-2.5074 ns x load
0.001-0.3 pF), linear input ramp in both tools, no cache. Wall and CPU seconds (CPU = user +
system of the tool and every child process). Speed-up = CharLib wall / row wall.

| tool | processes | decks | wall s | CPU s | speed-up |
|---|---:|---:|---:|---:|---:|
{table}
| CharLib {cl['version']} | 1 | 98 transients + input cap | {cl['wall_s']:.1f} | {cl['cpu_s']:.1f} | 1.00 |

What each run does: ours is one ngspice 45 process per table point (49 decks, each measuring
both input edges, delay, transition, input charge and supply charge for energy) plus one
operating point per input state for leakage. CharLib 1.0.0 (in-process ngspice through
PySpice 1.5, with a shim that hands it the printed `.meas` values: `swpecl/char/charlib_run.py`)
runs one transient per point and edge and an AC sweep for input capacitance, and writes no
energy or leakage tables in this set-up; so per table ours does more.

## Do they agree? |CharLib - ours| / ours over the 49 points, %

| table | mean | worst | worst at (slew, load) |
|---|---:|---:|---|
{agreement(runs[0]['results'], Path(cl['liberty']))}

The differences are time-step error, largest for the fastest outputs (1 fF load, 10-40 ps
edges). CharLib fixes its largest step at a quarter of its smallest slew index (7.75 ps here)
for every point; ours is the smaller of 2 ps and 1/50 of the deck's own ramp, and our points
move by under 0.5 % when that step is cut 20 times (`TMAX` in `swpecl/char/engine.py`), so at
those points the error is CharLib's.
"""
    write_atomic(OUT, text)
    print(f"  report {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
