"""Checks of a routed block that the kit decks do not make: the power grid on the row template,
the router's own DRC count.

pdn_problems() reads the block's DEF: every row must carry its VDDAO strap (Metal3, centred
VDDAO_Y above the row's lower edge) and VDDH straps on both row edges (VDDH_Y), each across the
whole row, Metal1 rails on every row edge, and each Metal2 VDD/VSS stripe must run over TAP
cells (the only place a pin can't be). The numbers come from tech/row.py.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from tech import row as T


@dataclass
class Def:
    dbu: int
    rows: list[tuple[int, int, int]]            # (x0, y0, x1) of each row
    comps: dict[str, list[tuple[int, int]]]     # master -> placed lower-left corners
    stripes: list[tuple[str, str, int, tuple[int, int, int, int]]]   # net, layer, width, (x0,y0,x1,y1)


def read_def(path: Path) -> Def:
    text = path.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = []
    for m in re.finditer(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M):
        x, y, n, step = int(m.group(2)), int(m.group(3)), int(m.group(4)), int(m.group(5))
        rows.append((x, y, x + n * step))
    comps: dict[str, list[tuple[int, int]]] = {}
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    for m in re.finditer(r"- \S+ (\S+)[^;]*?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)", sec.group(1) if sec else ""):
        comps.setdefault(m.group(1), []).append((int(m.group(2)), int(m.group(3))))
    stripes = []
    sec = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.S | re.M)
    for net in re.split(r"^\s*- ", sec.group(1) if sec else "", flags=re.M)[1:]:
        name = net.split()[0]
        for m in re.finditer(r"(?:ROUTED|NEW) (\w+) (\d+) \+ SHAPE (?:STRIPE|FOLLOWPIN|RING) "
                             r"\( (-?\d+) (-?\d+) \) \( (-?\d+|\*) (-?\d+|\*) \)(?! \w)", net):
            x0, y0 = int(m.group(3)), int(m.group(4))
            x1 = x0 if m.group(5) == "*" else int(m.group(5))
            y1 = y0 if m.group(6) == "*" else int(m.group(6))
            stripes.append((name, m.group(1), int(m.group(2)), (x0, y0, x1, y1)))
    return Def(dbu, rows, comps, stripes)


def _horizontal(d: Def, net: str, layer: str) -> dict[int, tuple[int, int]]:
    """y -> (x0, x1) of the net's horizontal wires on a layer."""
    return {b[1]: (min(b[0], b[2]), max(b[0], b[2])) for n, lay, _, b in d.stripes
            if n == net and lay == layer and b[1] == b[3]}


def pdn_problems(path: Path, tap_master: str = "TAP", tap_width: float = 0.96) -> list[str]:
    """What is wrong with the block's supply grid against the row template; [] when right."""
    d = read_def(path)
    if not d.rows:
        return [f"{path.name}: no ROW"]
    um = lambda v: round(v * d.dbu)
    out = []
    want = {("VDDAO", "Metal3"): [um(T.VDDAO_Y)], ("VDDH", "Metal3"): [um(y) for y in T.VDDH_Y]}
    for (net, layer), offsets in want.items():
        have = _horizontal(d, net, layer)
        for x0, y0, x1 in d.rows:
            for off in offsets:
                span = have.get(y0 + off)
                if span is None:
                    out.append(f"row at y={y0 / d.dbu}: no {net} {layer} strap at y={(y0 + off) / d.dbu}")
                elif span[0] > x0 or span[1] < x1:
                    out.append(f"row at y={y0 / d.dbu}: {net} {layer} strap spans {span[0] / d.dbu}-"
                               f"{span[1] / d.dbu}, short of the row {x0 / d.dbu}-{x1 / d.dbu}")
    rails = set(_horizontal(d, "VDD", "Metal1")) | set(_horizontal(d, "VSS", "Metal1"))
    for _, y0, _ in d.rows:
        for y in (y0, y0 + um(T.ROW_H)):
            if y not in rails:
                out.append(f"no Metal1 rail at y={y / d.dbu}")
    taps = {x + um(tap_width) // 2 for x, _ in d.comps.get(tap_master, [])}
    for net in ("VDD", "VSS"):
        xs = {b[0] for n, lay, _, b in d.stripes if n == net and lay == "Metal2" and b[0] == b[2]}
        if not xs:
            out.append(f"no Metal2 {net} stripe")
        out += [f"Metal2 {net} stripe at x={x / d.dbu} runs over no {tap_master} column"
                for x in sorted(xs - taps)]
    return out


def route_drc_count(rpt: Path) -> int:
    """Violations in the detailed router's DRC report (empty file: none)."""
    if not rpt.exists():
        raise FileNotFoundError(f"{rpt} missing: the route step did not finish")
    return len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))


def stripes_over(path: Path, masters: "re.Pattern[str]", width: dict[str, float],
                 nets: tuple[str, ...] = ("VDD", "VSS"), layer: str = "Metal2") -> list[str]:
    """The nets' stripes on layer that run over a placed cell whose master matches (a cell with
    its own Metal2 wiring, which such a stripe would short); [] when none does."""
    d = read_def(path)
    um = lambda v: round(v * d.dbu)
    cells = [(m, x, y, x + um(width[m]), y + um(T.ROW_H)) for m, pos in d.comps.items()
             if masters.match(m) for x, y in pos]
    out = []
    for net, lay, w, (x0, y0, x1, y1) in d.stripes:
        if net not in nets or lay != layer:
            continue
        bx0, bx1 = min(x0, x1) - w // 2, max(x0, x1) + w // 2
        by0, by1 = min(y0, y1), max(y0, y1)
        for m, cx0, cy0, cx1, cy1 in cells:
            if bx1 > cx0 and bx0 < cx1 and by1 > cy0 and by0 < cy1:
                out.append(f"{net} {layer} stripe at x={(x0 + x1) / 2 / d.dbu} runs over a {m} "
                           f"at ({cx0 / d.dbu}, {cy0 / d.dbu})")
    return out
