"""Extracted-netlist benches: every logic cell works after extraction (tt, 25 C, 1.2 V).

    python -m swpecl.signoff.bench [CELL ...]

Combinational cells: every arc (swpecl.char.engine.arcs: each input with the other inputs
where it toggles the output) at one table point, 0.174 ns slew into the third load of the
cell's index, on the extracted and on the schematic netlist: the output must settle at both
rails (the engine's check) and both delays must lie within EXT_OVER_SCH of the schematic's.
TIEHI/TIELO: the output at its rail after a supply ramp. DECAP: its capacitance within
EXT_OVER_SCH of the schematic's. Cells without devices have no bench here; power switches,
shifters and retention cells have benches of their own.
"""
from __future__ import annotations

import sys

from swpecl.bench import VDD, Dut, decap, tie
from swpecl.cells import select
from swpecl.char import engine
from swpecl.char.corners import CORNERS
from swpecl.signoff.common import exit_code, parallel, timed

EXT_OVER_SCH = (0.95, 1.6)      # extraction only adds capacitance; 60 % more is a fault
CORNER = CORNERS["typ_1p20V_25C"]
SLEW = engine.SLEWS[2]


def judge_logic(cell, ext_source: str = "extracted") -> tuple[bool, str, str]:
    load = engine.loads(cell)[2]
    bad, parts = [], []
    for arc in engine.arcs(cell):
        try:
            ext, sch = (engine.point(cell, arc, CORNER, SLEW, load, src) for src in (ext_source, "schematic"))
        except engine.MeasureError as e:
            bad.append(f"{arc.pin}->{arc.out}: {e}")
            continue
        ratios = [ext[k] / sch[k] for k in ("cell_rise", "cell_fall")]
        if any(not EXT_OVER_SCH[0] <= r <= EXT_OVER_SCH[1] for r in ratios):
            bad.append(f"{arc.pin}->{arc.out} ext/sch delay " + "/".join(f"{r:.2f}" for r in ratios))
        parts.append(f"{arc.pin}->{arc.out} {ext['cell_rise'] * 1e3:.1f}/{ext['cell_fall'] * 1e3:.1f} ps "
                     f"(ext/sch {ratios[0]:.2f}/{ratios[1]:.2f})")
    detail = (f"rise/fall into {load * 1e3:g} fF, slew {SLEW * 1e3:g} ps: " + ", ".join(parts))
    return not bad, ("; ".join(bad) + " | " if bad else "") + detail, \
        "python -m swpecl.signoff.bench " + cell.name


def judge_tie(cell, ext_source: str = "extracted") -> tuple[bool, str, str]:
    v = tie(Dut(cell.name, ext_source))["v_out"]
    want_hi = "HI" in cell.outputs
    ok = v >= 0.95 * VDD if want_hi else v <= 0.05 * VDD
    return ok, f"output {v:.3f} V after supply ramp", "python -m swpecl.signoff.bench " + cell.name


def judge_decap(cell, ext_source: str = "extracted") -> tuple[bool, str, str]:
    ce, cs = (decap(Dut(cell.name, s))["c_vdd"] for s in (ext_source, "schematic"))
    r = ce / cs if cs > 0 else 0.0
    ok = ce > 0 and EXT_OVER_SCH[0] <= r <= EXT_OVER_SCH[1]
    return ok, f"C(VDD-VSS) {ce * 1e15:.1f} fF at 1 MHz, ext/sch {r:.2f}", "python -m swpecl.signoff.bench " + cell.name


def judge(cell, ext_source: str = "extracted"):
    """The cell's bench on its extracted netlist (or on ext_source, a .spice file)."""
    if engine.arcs(cell):
        fn = judge_logic
    elif cell.outputs:
        fn = judge_tie
    else:
        fn = judge_decap
    return timed(lambda: fn(cell, ext_source), cell.name, "bench")


def benched(cells):
    """Combinational cells, ties and DECAP; flops, power switches and level shifters have
    benches of their own."""
    own = ("switch_cell_type", "is_level_shifter")
    return [c for c in cells if not c.seq and not any(k in c.liberty.get("cell", {}) for k in own)
            and (engine.arcs(c) or c.lef_class in ("CORE TIEHIGH", "CORE TIELOW") or c.name == "DECAP")]


def main(argv: list[str]) -> int:
    return exit_code(parallel(benched(select(" ".join(argv))), judge, "bench"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
