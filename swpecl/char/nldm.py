"""Reading figures out of NLDM tables: bilinear lookup, and a cell's FO4 point.

Used for our Liberty and the kit's alike, so a comparison between them is one method.
"""
from __future__ import annotations

from bisect import bisect_right

from swpecl.char.liberty import Group, table


def _segment(index: list[float], x: float) -> tuple[int, float]:
    """Lower index of the segment holding x (the end segments extrapolate) and the fraction."""
    i = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def lookup(g: Group, slew: float, load: float) -> float:
    """Bilinear value of a 2-D table group at (input slew, load), as STA interpolates."""
    i1, i2, v = table(g)
    i, u = _segment(i1, slew)
    j, w = _segment(i2, load)
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
            + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def arc_groups(cell: Group, out: str | None = None) -> tuple[Group, Group | None]:
    """(timing, internal_power) groups of the cell's first arc (to output out if given)."""
    for pin in cell.sub("pin"):
        if pin.one("timing") and (out is None or pin.name == out):
            t = pin.one("timing")
            ip = next((p for p in pin.sub("internal_power")
                       if p.attr("related_pin") == t.attr("related_pin")), None)
            return t, ip
    raise KeyError(f"{cell.name}: no timing arc")


def input_cap(cell: Group, pin: str) -> float:
    return float(cell.one("pin", pin).attr("capacitance"))


def fo4(cell: Group, vdd: float, iterations: int = 20) -> dict[str, float]:
    """Delay at a load of four copies of its own input, with the input slew the cell itself
    makes into that load (fixed point), as a chain of equal stages sees it.

    Returns cin (pF), load (pF), slew (ns), delay (ns, mean of rise and fall), energy (pJ per
    transition: mean internal energy plus 1/2 C V^2 of the load)."""
    t, ip = arc_groups(cell)
    cin = input_cap(cell, t.attr("related_pin"))
    load, slew = 4 * cin, 0.05
    for _ in range(iterations):
        slew = (lookup(t.one("rise_transition"), slew, load)
                + lookup(t.one("fall_transition"), slew, load)) / 2
    delay = (lookup(t.one("cell_rise"), slew, load) + lookup(t.one("cell_fall"), slew, load)) / 2
    internal = ((lookup(ip.one("rise_power"), slew, load) + lookup(ip.one("fall_power"), slew, load)) / 2
                if ip else 0.0)
    return {"cin": cin, "load": load, "slew": slew, "delay": delay,
            "energy": internal + 0.5 * load * vdd * vdd}
