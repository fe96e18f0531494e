"""Our sequential characterizer on the kit's sg13g2_dfrbp_1 and sg13g2_dlhq_1 (schematic),
next to the kit's Liberty.

    python -m swpecl.char.kit_dff        (part of make char) -> reports/kit_dff.md,
                                            build/char/kit_seq.lib

The kit's cells prove the sequential benches (clock-to-Q, clear, setup, hold, recovery,
removal, pulse width, transparent D-to-Q, leakage) and the writer's ff and latch groups that
our retention cells (RDFFR_Xn, RLAT_X1) are characterized with.
"""
from __future__ import annotations

import sys

from swpecl import BUILD, ROOT
from swpecl.cells import Cell
from swpecl.char import engine, liberty, seq
from swpecl.char.__main__ import base_group, library
from swpecl.char.corners import CORNERS
from swpecl.char.liberty import Group
from swpecl.signoff.common import KIT
from swpecl.util import write_atomic

OUT = ROOT / "reports" / "kit_dff.md"
LIB = BUILD / "char" / "kit_seq.lib"
CORNER = CORNERS["typ_1p20V_25C"]
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER.name}.lib"
KIT_DFF = Cell("sg13g2_dfrbp_1", "", "", inputs=("CLK", "D", "RESET_B"),
               outputs={"Q": "IQ", "Q_N": "IQN"}, supplies=("VDD", "VSS"), lef_class="CORE",
               seq={"clock": "CLK", "data": "D", "clear": "RESET_B", "clear_active": 0,
                    "state": ("IQ", "IQN")})
KIT_LATCH = Cell("sg13g2_dlhq_1", "", "", inputs=("D", "GATE"), outputs={"Q": "IQ"},
                 supplies=("VDD", "VSS"), lef_class="CORE",
                 seq={"enable": "GATE", "data": "D", "state": ("IQ", "IQN")})


def characterize(cells=(KIT_DFF, KIT_LATCH), slews=engine.SLEWS, loads=None,
                 cslews=seq.CONSTRAINT_SLEWS) -> Group:
    """Our Liberty library holding the kit's flop and latch, from their schematic netlists."""
    kit = liberty.read(KIT_LIB)
    groups = []
    for cell in cells:
        g = base_group(cell, float(kit.one("cell", cell.name).attr("area")))
        groups.append(seq.cell_group(seq.Flop(cell, CORNER, "kit"), g, slews, loads, cslews))
    return library(CORNER, groups, {1}, "kit schematic")


def compare(ours: Group, kit: Group) -> list[tuple[tuple, float, float, int]]:
    """Per table: (key, mean |error|, worst error, points) for every table both have: delays
    and transitions in % of the kit's value, constraints (offsets that cross zero) in ps."""
    mine, theirs = liberty.timing_tables(ours), liberty.timing_tables(kit)
    rows = []
    for k in sorted(mine.keys() & theirs.keys()):
        _, _, a = liberty.table(mine[k])
        _, _, b = liberty.table(theirs[k])
        if len(a) != len(b) or len(a[0]) != len(b[0]):
            continue
        ps = k[3].endswith("constraint")
        errs = [(x - y) * 1e3 if ps else (x - y) / y * 100
                for ra, rb in zip(a, b) for x, y in zip(ra, rb)]
        rows.append((k, sum(abs(e) for e in errs) / len(errs), max(errs, key=abs), len(errs)))
    return rows


def main(argv: list[str]) -> int:
    lib = characterize()
    write_atomic(LIB, liberty.write(lib) + "\n")
    kit_lib = liberty.read(KIT_LIB)
    rows, caps, leaks = [], [], []
    for cell in (KIT_DFF, KIT_LATCH):
        ours, kit = lib.one("cell", cell.name), kit_lib.one("cell", cell.name)
        rows += [f"| {cell.name} | {k[0]} | {k[1]} | {k[2]} | {k[3]} | {mean:.1f} | {worst:+.1f} | "
                 f"{'ps' if k[3].endswith('constraint') else '%'} |"
                 for k, mean, worst, _ in compare(ours, kit)]
        caps += [f"| {cell.name} | {p} | {float(ours.one('pin', p).attr('capacitance')) * 1e3:.2f} | "
                 f"{float(kit.one('pin', p).attr('capacitance')) * 1e3:.2f} |" for p in cell.inputs]
        leaks.append(f"| {cell.name} | {float(ours.attr('cell_leakage_power')):.0f} | "
                     f"{float(kit.attr('cell_leakage_power')):.0f} |")
    rows, caps, leaks = ("\n".join(x) for x in (rows, caps, leaks))
    text = f"""# Our sequential characterizer on the kit's sg13g2_dfrbp_1 and sg13g2_dlhq_1

Made by `make char` (`python -m swpecl.char.kit_dff`). Netlist: the kit's schematic
(`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`). Corner {CORNER.name}: mos_{CORNER.mos},
{CORNER.temp} C, VDD {CORNER.vdd} V. Reference: the kit's `{KIT_LIB.name}`. Our tables use the
kit's indices (delay 7x7, constraints 4x4 in constrained x related slew, pulse width 4).
Our Liberty of these cells: `build/char/kit_seq.lib` (built, not committed).

Criteria (`swpecl/char/seq.py`): setup and recovery = latest arrival for which clock-to-Q
grows by at most {(seq.PUSHOUT - 1) * 100:.0f} %; hold = earliest change after the clock for which
Q still takes the old value within that push-out and keeps it; removal (and a latch's hold) =
earliest change after the edge for which Q moves less than {seq.GLITCH * 100:.0f} % of VDD; pulse
width = shortest full-swing pulse that still sets (clears) the cell, so it is never shorter than
the pulse's own ramp (index / 0.6: the +42 ps at the 2.5 ns index); bisection to
{seq.RES * 1e3:.0f} ps. Input edges are linear ramps (20-80 % = index).

Error = ours - kit: delays and transitions in % of the kit's value; constraints (setup, hold,
recovery, removal, pulse width: offsets that may cross zero) in ps.

| cell | pin | related | timing_type | table | mean abs error | worst | unit |
|---|---|---|---|---|---:|---:|---|
{rows}

| cell | input | our capacitance fF | kit fF |
|---|---|---:|---:|
{caps}

Leakage, pW: ours is the mean over the four held states with the clock (enable) low; the
kit's `cell_leakage_power` is its mean over all its states.

| cell | ours | kit |
|---|---:|---:|
{leaks}

Where they differ, the reasons are those of `reports/kit_inv1.md` (input waveform) and the
constraint criteria: the kit's characterizer does not publish its push-out or glitch limits.
A hold time judged by Q's glitch alone came out up to 170 ps more optimistic than the kit's
at slow edges; judged by push-out, as now, it is within the figures above.
"""
    write_atomic(OUT, text)
    print(f"  report {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
