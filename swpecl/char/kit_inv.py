"""Our characterizer on the kit's own sg13g2_inv_1 (schematic netlist), next to the kit's Liberty.

    python -m swpecl.char.kit_inv        (part of make char) -> reports/kit_inv1.md

Same engine, same table indices, typ corner: the error at each table point tells a user how far
our numbers and the kit's may differ for a reason that is not the cell.
"""
from __future__ import annotations

import sys

from swpecl import ROOT
from swpecl.cells import Cell
from swpecl.char import engine, liberty
from swpecl.char.corners import CORNERS
from swpecl.signoff.common import KIT
from swpecl.util import write_atomic

OUT = ROOT / "reports" / "kit_inv1.md"
CORNER = CORNERS["typ_1p20V_25C"]
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER.name}.lib"
KIT_INV = Cell("sg13g2_inv_1", "", "", inputs=("A",), outputs={"Y": "!A"}, supplies=("VDD", "VSS"))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def kit_tables() -> dict[str, list[list[float]]]:
    pin = liberty.read(KIT_LIB).one("cell", KIT_INV.name).one("pin", "Y")
    groups = pin.one("timing").groups + pin.one("internal_power").groups
    return {g.kind: liberty.table(g)[2] for g in groups if g.kind in TABLES}


def ours(points=None) -> dict[tuple[int, int], dict[str, float]]:
    """Our engine on the kit netlist at (slew index, load index) points (default: all 49)."""
    from concurrent.futures import ThreadPoolExecutor

    from swpecl.signoff.common import jobs
    arc = engine.arcs(KIT_INV)[0]
    points = points or [(i, j) for i in range(7) for j in range(7)]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        res = pool.map(lambda p: engine.point(KIT_INV, arc, CORNER, engine.SLEWS[p[0]],
                                              engine.LOADS_X1[p[1]], "kit"), points)
        return dict(zip(points, res))


def errors(points=None) -> dict[str, dict[tuple[int, int], float]]:
    """Relative error (ours - kit) / kit of every table at the points."""
    kit, mine = kit_tables(), ours(points)
    return {t: {p: (m[t] - kit[t][p[0]][p[1]]) / kit[t][p[0]][p[1]] for p, m in mine.items()}
            for t in TABLES}


def _grid(err: dict[tuple[int, int], float]) -> str:
    head = "| slew \\ load pF | " + " | ".join(f"{c:g}" for c in engine.LOADS_X1) + " |"
    rows = [head, "|---" * 8 + "|"]
    for i, s in enumerate(engine.SLEWS):
        rows.append(f"| {s:g} ns | " + " | ".join(f"{err[(i, j)] * 100:+.1f}" for j in range(7)) + " |")
    return "\n".join(rows)


def main(argv: list[str]) -> int:
    err = errors()
    kit_cap = liberty.read(KIT_LIB).one("cell", KIT_INV.name).one("pin", "A")
    mine = ours()
    caps = [(m["rise_capacitance"] + m["fall_capacitance"]) / 2 for m in mine.values()]
    lo, hi = kit_cap.attr("rise_capacitance_range")
    kit_range = f"{lo * 1e3:.2f}-{hi * 1e3:.2f}"
    summary = "\n".join(
        f"| {t} | {sum(abs(e) for e in err[t].values()) / 49 * 100:.1f} | "
        f"{max(err[t].values(), key=abs) * 100:+.1f} |" for t in TABLES)
    text = f"""# Our characterizer on the kit's sg13g2_inv_1

Made by `make char` (`python -m swpecl.char.kit_inv`). Netlist: the kit's schematic
`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (sg13g2_inv_1). Corner {CORNER.name}:
mos_{CORNER.mos}, {CORNER.temp} C, VDD {CORNER.vdd} V. Tables: the kit's own 7x7 indices (input
slew 20-80 %, ns x load, pF). Reference: `{KIT_LIB.relative_to(KIT)}` in the kit.
Error = (ours - kit) / kit, in %.

| table | mean abs error % | worst % |
|---|---:|---:|
{summary}

Input capacitance: ours {sum(caps) / len(caps) * 1e3:.2f} fF (range {min(caps) * 1e3:.2f}-{max(caps) * 1e3:.2f}),
kit {float(kit_cap.attr("capacitance")) * 1e3:.2f} fF (rise range {kit_range}).

## cell_rise, error % a point

{_grid(err["cell_rise"])}

## cell_fall, error % a point

{_grid(err["cell_fall"])}

## Why they differ

- Input waveform. Ours is a linear ramp whose 20-80 % time is the index (0-100 % = index / 0.6).
  The kit's Liberty does not say what edge its characterizer drove (no driver_waveform). Our
  delays come out low along the diagonal of the table, where the input edge and the output
  edge take about as long, and agree at the corners, where either the input or the load
  dominates. That is the signature of a reference edge with slower tails than a ramp
  (a gate-driven edge, as most characterizers use): with the same 20-80 % time it starts
  earlier and ends later, so the cell starts switching later relative to the input's 50 %.
- Internal energy. Ours splits the cell's own energy evenly between the rising and falling
  output (mean of supply and ground charge, less 1/2 C V^2 of the load); the sum over a
  cycle is the energy the supply delivers. A different split moves energy between the rise
  and fall tables while the sum stays put, so compare rise + fall. The worst errors sit in
  the largest-load column: there the internal energy (about 2 fJ) is the difference of the
  supply's charge and the load's 1/2 C V^2 (216 fJ at 0.3 pF), so a 0.25 % difference in
  where either tool ends its integration window, or in its integration error, moves it 25 %.
- Input capacitance. Ours is the charge over the input ramp / VDD; the kit's is a
  characterizer's own definition (it also spans a range across the table), so expect the
  same order, not the same digits.
"""
    write_atomic(OUT, text)
    print(f"  report {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
