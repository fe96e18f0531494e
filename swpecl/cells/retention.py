"""RDFFR_X1, RDFFR_X2, RLAT_X1: retention flop and latch with a balloon latch on VDDAO.

The flop is a C2MOS master/slave with NAND reset in both halves, behind an input inverter so
that the master's NAND output holds !D and its reset agrees with the slave's (Q = 0); the
latch is the slave half alone, behind the same inverter. The balloon is a latch of two
inverters on VDDAO that two NMOS pass gates write from the NAND output and from Q while
SAVE = 1: its PMOS have long gates, so the pass gates always pull its high side down; its NMOS
keep the minimum length, since a long thin-oxide gate leaks more through the oxide than it
saves below threshold. RESTORE = 1 opens the slave loop and drives its input node from the
balloon through a C2MOS stage, so restore needs CLK (GATE) low and RESET_B high.
cdl/<CELL>.cdl is the schematic.

The stages stand in the order of ORDER: each shares a diffusion with the one before where it
can; where none is shared a break parts them, and matrix.ribbed puts the rings' ribs into
those breaks.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import matrix as M

WEAK = "@0.4"           # the balloon's PMOS: a weak pull-up the pass gates always beat


def balloon(data: str, q: str, nf: int = 1) -> M.Stage:
    """The output inverter Q = !data (nf fingers, the last diffusion Q), then the balloon:
    pass gates q -> bq and data -> bs on SAVE, and the weak latch bs/bq on VDDAO. The PMOS
    row ends on VDD, so the NAND that drives data can share that diffusion."""
    rails = {"n": "VSS", "p": "VDD"}
    out = {}
    for side in "np":
        diffs = [q if k % 2 == 0 else rails[side] for k in range(nf + 1)][::-1]
        row = [diffs[0]]
        for d in diffs[1:]:
            row += [data, d]
        out[side] = tuple(row)
    return (out["n"] + ("SAVE", "bq", "bs", "VSS", "bq", "bs", "SAVE", data),
            out["p"] + (None, "bq", "bs" + WEAK, "VDDAO", "bq" + WEAK, "bs", None, "VDD"))


def stages(kind: str, nf: int) -> dict[str, M.Stage]:
    """The stages of a flop ("flop") or latch ("latch"); nf: fingers of the output inverter."""
    if kind == "flop":
        return {
            "ck1": M.inv("CLK", "ckb"), "ck2": M.inv("ckb", "cki"),
            "di": M.inv("D", "dn"),
            "mi": M.c2mos("dn", "m1", "ckb", "cki", "mi"),
            "mn": M.nand2("m1", "RESET_B", "m2", "mn"),
            "mf": M.c2mos("m2", "m1", "cki", "ckb", "mf"),
            "si": M.c2mos("m2", "s1", "cki", "ckb", "si"),
            "sn": M.nand2("s1", "RESET_B", "s2", "sn"),
            "sf": M.c2mos("s2", "s1", "ckb", "cki", "sf", extra=(("rstb", "RESTORE"),)),
            "rd": M.c2mos("bs", "s1", "RESTORE", "rstb", "rd"),
            "ri": M.inv("RESTORE", "rstb"),
            "qb": balloon("s2", "Q", nf),
        }
    return {
        "ck1": M.inv("GATE", "gb"), "ck2": M.inv("gb", "gi"),
        "di": M.inv("D", "dn"),
        "li": M.c2mos("dn", "l1", "gi", "gb", "li"),
        "ln": M.nand2("l1", "RESET_B", "l2", "ln"),
        "lf": M.c2mos("l2", "l1", "gb", "gi", "lf", extra=(("rstb", "RESTORE"),)),
        "rd": M.c2mos("bs", "l1", "RESTORE", "rstb", "rd"),
        "ri": M.inv("RESTORE", "rstb"),
        "qb": balloon("l2", "Q", nf),
    }


# stage order by (kind, output fingers): the narrowest orders (30.72, 32.64, 23.04 um) that the
# router completes, found by trying the orders of the stages that can share a diffusion
ORDER = {
    ("flop", 1): ("mn", "mf", "mi", "di", "si", "ck1", "ck2", "sf", "rd", "ri", "sn", "qb"),
    ("flop", 2): ("ck1", "mf", "mi", "ck2", "mn", "si", "sf", "di", "ri", "rd", "sn", "qb"),
    ("latch", 1): ("ck1", "ck2", "di", "li", "lf", "rd", "ri", "ln", "qb"),
}
PINS = {"flop": ("CLK", "D", "RESET_B", "SAVE", "RESTORE", "Q"),
        "latch": ("GATE", "D", "RESET_B", "SAVE", "RESTORE", "Q")}


def spec(kind: str, nf: int, order: tuple[str, ...] | None = None) -> M.Spec:
    """The cell's gate matrix: its stages chained in order (default ORDER; another order is
    how a narrower one is searched for)."""
    st = stages(kind, nf)
    n, p = M.chain(*[st[k] for k in order or ORDER[(kind, nf)]])
    return M.Spec(n=n, p=p, pins=PINS[kind])


@gf.cell
def retention(kind: str = "flop", nf: int = 1) -> gf.Component:
    """kind: flop (RDFFR) or latch (RLAT); nf: fingers of the output inverter (the drive)."""
    if (kind, nf) not in ORDER:
        raise ValueError(f"retention: no stage order for {kind} with {nf} output fingers; "
                         f"add one to ORDER (known: {', '.join(f'{k} X{n}' for k, n in ORDER)})")
    c = gf.Component()
    M.draw(c, spec(kind, nf), f"retention {kind} X{nf}")
    return c
