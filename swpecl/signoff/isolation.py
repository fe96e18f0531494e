"""Isolation bench: the isolated output holds its clamp while the source domain collapses.

    python -m swpecl.signoff.isolation [CELL ...]          tt, 25 C, 1.2 V (make test)
    python -m swpecl.signoff.isolation --pvt [CELL ...]    every corner of corners.PVT (make pvt)

Extracted netlists. The source domain is our INV_X1 on
its own supply VSRC; it drives A of the isolation cell (on VDDAO, which stays up). Sequence:
ISO rises at 5 ns; VSRC falls to 0 over 20 ns (10-30 ns), stays off, comes back (60-80 ns);
ISO falls at 100 ns. Both source states are run (A high and A low before the collapse). The
verdict: from ISO's rise until its fall, Y stays within GLITCH x VDD of its clamp value; after
the release, Y is the function of A again.
"""
from __future__ import annotations

import sys

from swpecl import sim
from swpecl.cells import CELLS, Cell, select
from swpecl.char.corners import PVT, get
from swpecl.char.logic import evaluate
from swpecl.signoff.common import exit_code, parallel, timed

GLITCH = 0.10
T_ISO_ON, T_OFF, T_ON, T_ISO_OFF, T_END = 5e-9, (10e-9, 30e-9), (60e-9, 80e-9), 100e-9, 120e-9
SOURCE = "INV_X1"


def applies(cell: Cell) -> bool:
    return bool(cell.liberty.get("cell", {}).get("is_isolation_cell"))


def clamp(cell: Cell) -> int:
    """The output while ISO = 1, from the cell's own function."""
    (out, func), = cell.outputs.items()
    vals = {evaluate(func, {"A": a, "ISO": 1}) for a in (0, 1)}
    if len(vals) != 1:
        raise ValueError(f"{cell.name}: {out} = {func} does not clamp while ISO = 1")
    return vals.pop()


def deck(cell: Cell, src_in: int, corner, source: str, driver: str) -> str:
    v = corner.vdd
    (t0, t1), (t2, t3) = T_OFF, T_ON
    path, sub = sim.netlist(cell.name, source)
    dpath, dsub = sim.netlist(SOURCE, driver)
    dut = sim.instance("iso", path, sub, {"VDDAO": "vddao", "VDD": "vsrc", "VSS": "0", "VPB": "vddao",
                                          "VNB": "0", "A": "a", "ISO": "iso", "Y": "y"})
    drv = sim.instance("src", dpath, dsub, {"VDD": "vsrc", "VSS": "0", "VPB": "vsrc", "VNB": "0",
                                            "A": "din", "Y": "a"})
    return (f"* {cell.name} ({source}) isolation while the source domain collapses\n"
            f"* {corner.name}: mos_{corner.mos}, {corner.temp} C, VDDAO {v} V\n"
            f".temp {corner.temp}\n{sim.models(corner.mos)}.include {path}\n"
            + (f".include {dpath}\n" if dpath != path else "")
            + f"Vao vddao 0 {v}\n"
            f"Vsrc vsrc 0 PWL(0 {v} {t0} {v} {t1} 0 {t2} 0 {t3} {v})\n"
            f"Vdin din 0 PWL(0 {v * src_in} 1 {v * src_in})\n"
            f"Viso iso 0 PWL(0 0 {T_ISO_ON} 0 {T_ISO_ON + 0.1e-9} {v} {T_ISO_OFF} {v} "
            f"{T_ISO_OFF + 0.1e-9} 0)\n"
            f"{drv}\n{dut}\nCy y 0 5f\n.option method=gear\n.control\n"
            f"tran 10p {T_END} 0 50p\n"
            f"meas tran ymax max v(y) from={T_ISO_ON + 2e-9} to={T_ISO_OFF}\n"
            f"meas tran ymin min v(y) from={T_ISO_ON + 2e-9} to={T_ISO_OFF}\n"
            f"meas tran yend find v(y) at={T_END - 1e-9}\n"
            f"meas tran aend find v(a) at={T_END - 1e-9}\n"
            ".endc\n.end\n")


def judge(cell: Cell, source: str = "extracted", corner_name: str = "typ_1p20V_25C",
          driver: str = "extracted") -> tuple[bool, str, str]:
    corner = get(corner_name)
    v, want = corner.vdd, clamp(cell)
    (out, func), = cell.outputs.items()
    bad, worst = [], 0.0
    for src_in in (0, 1):
        m = sim.run(deck(cell, src_in, corner, source, driver), f"iso_{cell.name}_{corner.name}_{src_in}"
                    + ("" if source == "extracted" else f"_{abs(hash(source)) % 10**8}"))
        if not {"ymax", "ymin", "yend", "aend"} <= m.keys():
            return False, f"ngspice measured nothing (A source {src_in})", ""
        dev = max(m["ymax"] - want * v, want * v - m["ymin"])
        worst = max(worst, dev)
        if dev > GLITCH * v:
            bad.append(f"A source {src_in}: Y moved {dev * 1e3:.0f} mV off {want} while isolated")
        a = round(m["aend"] / v)
        if abs(m["yend"] - evaluate(func, {"A": a, "ISO": 0}) * v) > GLITCH * v:
            bad.append(f"A source {src_in}: Y {m['yend']:.2f} V after release, not {out} = {func}")
    detail = f"clamp {want}, worst move {worst * 1e3:.1f} mV while VSRC collapses ({corner.name})"
    return not bad, ("; ".join(bad) + " | " if bad else "") + detail, \
        f"python -m swpecl.signoff.isolation {cell.name}"


def main(argv: list[str]) -> int:
    pvt = "--pvt" in argv
    cells = [c for c in select(" ".join(a for a in argv if a != "--pvt")) if applies(c)]
    if not pvt:
        return exit_code(parallel(cells, lambda c: timed(lambda: judge(c), c.name, "isolation"), "iso"))
    work = [(c, k) for c in cells for k in PVT]

    def one(item) -> object:
        c, k = item
        return timed(lambda: judge(c, corner_name=k.name), f"{c.name}@{k.name}", "isolation_pvt")
    results = parallel(work, one, "iso")
    return exit_code(results)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
