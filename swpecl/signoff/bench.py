"""Extracted-netlist benches: every logic cell works after extraction (tt, 25 C, 1.2 V).

    python -m swpecl.signoff.bench [CELL ...]

INV/BUF: both output levels right and both delays into 10 fF within EXT_OVER_SCH of the
schematic netlist's. TIEHI/TIELO: the output at its rail after a supply ramp. DECAP: its
capacitance within EXT_OVER_SCH of the schematic's. Cells without devices have no bench.
"""
from __future__ import annotations

import sys

from swpecl.bench import VDD, Dut, decap, delay, tie
from swpecl.cells import select
from swpecl.signoff.common import exit_code, parallel, timed

EXT_OVER_SCH = (0.95, 1.6)      # extraction only adds capacitance; 60 % more is a fault


def judge_logic(cell, ext_source: str = "extracted") -> tuple[bool, str, str]:
    inv = cell.outputs.get("Y") == "!A"
    ext, sch = (delay(Dut(cell.name, s, inv)) for s in (ext_source, "schematic"))
    nan = float("nan")
    v_hi, v_lo = ext.get("v_out_in_hi", nan), ext.get("v_out_in_lo", nan)
    lo, hi = (v_hi, v_lo) if inv else (v_lo, v_hi)
    bad = []
    if not (lo <= 0.1 * VDD and hi >= 0.9 * VDD):
        bad.append(f"levels {lo:.2f}/{hi:.2f} V")
    ratios = []
    for k in ("t_in_rise_out", "t_in_fall_out"):
        if k not in ext or k not in sch or ext[k] <= 0:
            bad.append(f"no {k}")
            continue
        ratios.append(ext[k] / sch[k])
    if any(not EXT_OVER_SCH[0] <= r <= EXT_OVER_SCH[1] for r in ratios):
        bad.append("ext/sch delay " + "/".join(f"{r:.2f}" for r in ratios))
    d = "/".join(f"{ext.get(k, 0) * 1e12:.1f}" for k in ("t_in_rise_out", "t_in_fall_out"))
    detail = f"delay A rise/fall -> Y {d} ps into 10 fF, ext/sch " + "/".join(f"{r:.2f}" for r in ratios)
    return not bad, ("; ".join(bad) + " | " if bad else "") + detail, "python -m swpecl.signoff.bench " + cell.name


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
    if cell.outputs.get("Y") in ("!A", "A"):
        fn = judge_logic
    elif cell.outputs:
        fn = judge_tie
    else:
        fn = judge_decap
    return timed(lambda: fn(cell, ext_source), cell.name, "bench")


def benched(cells):
    return [c for c in cells if c.outputs or c.name == "DECAP"]


def main(argv: list[str]) -> int:
    return exit_code(parallel(benched(select(" ".join(argv))), judge, "bench"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
