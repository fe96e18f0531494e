"""LSHV_X1 and HEADER_HV_Xn: the 3.3 V (VDDH) cells, gate-matrix layouts (swpecl/matrix.py).

The level-shifter core needs no 1.2 V PMOS (an LV PMOS cannot sit in the VDDH NWell) and no
inverted input: N1 (gate A, source VSS) pulls X down while A is high; the common-gate N2 (gate
VDDAO, source A) pulls Y down while A is low; the cross-coupled HV PMOS pair P1 (X) / P2 (Y)
restores the other side to VDDH. Neither state draws static current. An HV NMOS driven with
only 1.2 V must overpower a PMOS driven with 3.3 V, so the PMOS are series stacks of
CORE_STACK long fingers and each NMOS is CORE_NF fingers: extracted, it switches at mos
tt/ss/ff/sf/fs, -40/125 C, VDDH 3.0-3.6 V, VDDAO 1.08-1.32 V (swpecl/signoff/shifters.py --pvt),
and still with VDDAO at 0.95 V at ss/sf -40 C, VDDH 3.6 V (at 0.90 V it no longer does).
The core also takes a 3.3 V input (N2 stays off, its source above its gate), so a header's
ACK drives the next header's SLEEP directly and no 3.3 V -> 1.2 V shifter is needed.
While VDDAO is up and A's domain is off (A = 0), N2 holds Y low: the output is 0.

HEADER_HV_Xn: the core drives G (the gate of 2n sg13_hv_pmos switch fingers, VDDH to VDDH_SW)
through an inverter on VDDH: SLEEP = 1 gives G = VDDH (off). ACK = G buffered (3.3 V) for the
next header's SLEEP. Switch fingers fill the PMOS row over the core's NMOS, then run on.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import matrix as M

CORE_NF = 8                 # fingers of N1 and of N2
CORE_STACK = 2              # series fingers of each cross-coupled PMOS
CORE_L = 0.58               # their gate length (the matrix grid's longest)
OUT_NF = 3                  # fingers of the output inverter (Z, ACK): 0.3 pF settles at ss
G_NF = 1                    # fingers of the switch-gate driver: the gate falls slowly (in-rush)
GAP_RUN = 2                 # switch fingers a block in the core's gaps (the router needs the breaks)
TAIL_RUN = 7                # switch fingers between two breaks (a rib fits every RIB_PITCH)
HV_TIES = (("VNB", "VSS"), ("VPB", "VDDH"))

Row = list[str | None]


def fingers(s: str, g: str, d: str, nf: int) -> Row:
    """nf parallel fingers sharing diffusions: s g d g s ..."""
    row: Row = [s]
    for k in range(nf):
        row += [g, d if k % 2 == 0 else s]
    return row


def stack(s: str, g: str, d: str, k: int, tag: str, length: float = CORE_L) -> Row:
    """k series fingers, gate g at length, from s to d; inner nodes tag0, tag1, ..."""
    row: Row = [s]
    for i in range(k):
        row += [f"{g}@{length}", d if i == k - 1 else f"{tag}{i}"]
    return row


def lshv_core(a: str, out: str, nf_out: int = OUT_NF) -> tuple[Row, Row]:
    """The shifter core (input a, nodes X and Y) with its output inverter X -> out on VDDH
    (nf_out fingers) at the left. N1 and the two halves of N2 fill the NMOS row with a break
    between each (a rib of the tie rings may go there); the PMOS row holds the two stacks and
    is empty (None) over the rest."""
    n_out, p_out = (fingers(rail, "X", out, nf_out)[::-1] for rail in ("VSS", "VDDH"))
    n1 = fingers("VSS", a, "X", CORE_NF)
    half = fingers(a, "VDDAO", "Y", CORE_NF // 2)
    n: Row = n_out + n1[1:] + [None] + half + [None] + half
    brk = len(n_out) + len(n1) - 1
    p: Row = p_out + stack("VDDH", "Y", "X", CORE_STACK, "p1")[1:]
    p += [None] * (brk + 1 - len(p)) + stack("Y", "X", "VDDH", CORE_STACK, "p2")
    return n, p + [None] * (len(n) - len(p))


def header(fingers_sw: int) -> tuple[Row, Row]:
    """Rows of HEADER_HV with fingers_sw switch fingers (gate G, VDDH -> VDDH_SW)."""
    n, p = lshv_core("SLEEP", "G", G_NF)
    free = [i for i, tok in enumerate(p) if tok is None and i < n.index(None)]
    left_n: Row = fingers("VSS", "gb", "ACK", OUT_NF)[::-1] + ["G", "gb", None]
    left_p: Row = fingers("VDDH", "gb", "ACK", OUT_NF)[::-1] + ["G", "gb", None]
    placed = 0
    # the gap of the core's PMOS row over N1 takes blocks of at most GAP_RUN switch fingers
    # VDDH G VDDH_SW G VDDH, a break between two (over N2, Y and VDDAO need the room)
    runs: list[list[int]] = []
    for i in free:
        if runs and runs[-1][-1] == i - 1:
            runs[-1].append(i)
        else:
            runs.append([i])
    for run in runs:
        i = run[0] - 1 if p[run[0] - 1] == "VDDH" else run[0] + 1     # go on from a VDDH
        end = run[-1] - 1 if run[-1] % 2 else run[-1]
        while placed < fingers_sw and end - i >= 2:
            k = min(GAP_RUN, fingers_sw - placed, (end - i) // 2)
            p[i:i + 2 * k + 1] = _switches(k, "VDDH")
            placed += k
            i += 2 * k + 2
    n, p = left_n + n, left_p + p
    # the rest runs on beyond the core: a break (a rib may go there), then TAIL_RUN fingers
    while placed < fingers_sw:
        k = min(TAIL_RUN, fingers_sw - placed)
        seg = [None] + _switches(k, p[-1] if p[-1] in ("VDDH", "VDDH_SW") else "VDDH")
        p += seg
        n += [None] * len(seg)
        placed += k
    return n, p


def _switches(k: int, first: str) -> Row:
    other = {"VDDH": "VDDH_SW", "VDDH_SW": "VDDH"}
    row: Row = [first]
    for _ in range(k):
        row += ["G", other[row[-1]]]
    return row


def spec(cell: str, sw: int = 0) -> M.Spec:
    if cell == "LSHV_X1":
        n, p = lshv_core("A", "Z")
        return M.Spec(tuple(n), tuple(p), pins=("A", "Z"), hv=True, ties=HV_TIES)
    n, p = header(sw)
    return M.Spec(tuple(n), tuple(p), pins=("SLEEP", "ACK", "VDDH_SW"), hv=True, ties=HV_TIES)


@gf.cell
def hv_cell(cell: str = "LSHV_X1", sw: int = 0) -> gf.Component:
    """LSHV_X1 (sw = 0) or HEADER_HV with sw switch fingers."""
    c = gf.Component()
    M.draw(c, spec(cell, sw), cell)
    return c
