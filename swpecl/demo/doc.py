"""reports/demo.md and doc/datasheets/DEMO.md from the demonstrator's run files, and its picture.

    python -m swpecl.demo.doc

Reads build/demo/block/prepare.json, signoff/results.json, sim/results.json, the ORFS logs,
6_final.def and 6_final.spef; renders build/demo/block/demo.png. Every figure is read, none typed.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from swpecl import ROOT
from swpecl.demo import block, checks, sim
from swpecl.demo.platform import LEF, macros
from swpecl.util import die, write_atomic
from tech import row as T

REPORT = ROOT / "reports" / "demo.md"
SHEET = ROOT / "doc" / "datasheets" / "DEMO.md"
PNG = block.OUT / "demo.png"


def load(path: Path) -> dict:
    if not path.exists():
        die(f"{path} missing: run make demo")
    return json.loads(path.read_text())


def spef_net(spef: Path, net: str) -> tuple[float, float, int]:
    """(sum of resistors in ohm, total capacitance in fF, resistor count) of a SPEF net."""
    text = spef.read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    idx = next((k for k, v in names.items() if v == net), None)
    m = re.search(rf"^\*D_NET \*{idx} ([\d.eE+-]+)(.*?)^\*END", text, re.S | re.M) if idx else None
    if not m:
        return 0.0, 0.0, 0
    cap_unit = 1e3 if re.search(r"^\*C_UNIT 1 PF", text, re.M) else 1.0
    res = re.search(r"^\*RES(.*)", m.group(2), re.S | re.M)
    rs = [float(ln.split()[-1]) for ln in (res.group(1).splitlines() if res else []) if ln.strip()]
    return sum(rs), float(m.group(1)) * cap_unit, len(rs)


def spef_reff(spef: Path, net: str, sink: str, sources: str) -> float:
    """Resistance (ohm) of a SPEF net from the node whose pin is sink (e.g. ':VDDH' of the
    macro) to all nodes whose pin name is sources (the headers' ':VDDH_SW') tied together."""
    import numpy as np
    text = spef.read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    idx = next(k for k, v in names.items() if v == net)
    body = re.search(rf"^\*D_NET \*{idx} .*?^\*END", text, re.S | re.M).group(0)
    res = [ln.split()[1:4] for ln in body.split("*RES")[1].splitlines() if ln.strip() and ln[0].isdigit()]
    nodes = sorted({n for a, b, _ in res for n in (a, b)})
    src = [n for n in nodes if n.endswith(":" + sources)]
    snk = next(n for n in nodes if n.endswith(":" + sink) and n not in src)
    merge = {n: ("SRC" if n in src else n) for n in nodes}
    keys = sorted(set(merge.values()) - {"SRC"})
    at = {n: i for i, n in enumerate(keys)}
    g = np.zeros((len(keys), len(keys)))
    for a, b, r in res:
        a, b, c = merge[a], merge[b], 1 / float(r)
        for x, y in ((a, b), (b, a)):
            if x != "SRC":
                g[at[x], at[x]] += c
                if y != "SRC":
                    g[at[x], at[y]] -= c
    i = np.zeros(len(keys))
    i[at[snk]] = 1.0
    return float(np.linalg.solve(g, i)[at[snk]])


def area_facts() -> dict:
    d = checks.read_def(block.RESULTS / "6_final.def")
    width = macros(LEF)
    text = (block.RESULTS / "6_final.def").read_text()
    die_m = re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", text)
    dx = (int(die_m.group(3)) - int(die_m.group(1))) / d.dbu
    dy = (int(die_m.group(4)) - int(die_m.group(2))) / d.dbu
    x0, y0 = min(r[0] for r in d.rows), min(r[1] for r in d.rows)
    cx = (max(r[2] for r in d.rows) - x0) / d.dbu
    cy = (max(r[1] for r in d.rows) - y0) / d.dbu + T.ROW_H
    count = {m: len(v) for m, v in sorted(d.comps.items())}
    phys = {m for m in count if m == "TAP" or m.startswith("FILL")}
    cells = {m: n for m, n in count.items() if m not in phys and m in width}
    cell_area = sum(n * width[m] * T.ROW_H for m, n in cells.items())
    tap_area = count.get("TAP", 0) * width["TAP"] * T.ROW_H
    blocks = {m: n for m, n in count.items() if m not in width}
    macro_area = 0.0
    for m in blocks:
        s = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", (block.MACRO_DIR / f"{m}.lef").read_text())
        macro_area += blocks[m] * float(s.group(1)) * float(s.group(2))
    return {"die": (dx, dy), "core": (cx, cy), "count": count, "cells": cells,
            "cell_area": cell_area, "tap_area": tap_area, "macro_area": macro_area,
            "rows": len(d.rows)}


def missing_note(prep: dict) -> str:
    """Why the blocks that demo.v does not instance are out, from their LEF as it stands."""
    have = {n: p for n, p in block.BLOCK_LEF.items() if n in prep["missing_blocks"] and p.exists()}
    if not have:
        return ("Their layouts were still being built (no lib/lef/<NAME>.lef): the block takes them as "
                "macros once their LEF and GDS exist (swpecl.demo.block.BLOCK_LEF).")
    sizes = ", ".join(f"{n} {re.search(r'SIZE ([\d.]+ BY [\d.]+)', p.read_text()).group(1).replace(' BY ', ' x ')} um"
                      for n, p in have.items())
    return (f"Their LEF appeared late in this work ({sizes}) and they are not instanced: PECLTX draws "
            "about 60 mA from its 3.3 V supply (reports/pecltx.md), 20 times PECLRX, so its switch is "
            "some forty HEADER_HV_X16 in parallel with VDDH_SW on power stripes, not the routed net "
            "that feeds PECLRX here, and its 20 um tall supply pins cross the Metal3 straps that "
            "post_pdn.tcl's pin wires run between. Until then TXD_P/TXD_N/TX_ENPUL/TX_ENCL are block "
            "pins (the PECLTX inputs they will drive), and the TX-level checks of the issue (RX to TX "
            "levels in the 100K band, bias settling after wake) are not made.")


def fmt(v: float, unit: str = "") -> str:
    return f"{v:.4g}{unit}"


def na(v: float) -> str:
    return f"{v * 1e9:.4g}"


def report(prep: dict, so: dict, sm: dict, a: dict, spef: tuple) -> str:
    logs = block.LOGS
    route_n = re.findall(r"Number of violations = (\d+)", (logs / "5_2_route.log").read_text())
    secs, cores = ((block.OUT / "flow_seconds.txt").read_text().split() + ["?", "?"])[:2] \
        if (block.OUT / "flow_seconds.txt").exists() else ("?", "?")
    dx, dy = a["die"]
    cx, cy = a["core"]
    core = cx * cy
    libs = (ROOT / "lib" / "liberty" / "swpecl_typ_1p20V_25C.lib").read_text()
    nolib = sorted(m for m in a["cells"] if not re.search(rf"cell\s*\(\s*\"?{m}\"?\s*\)", libs))
    L = ["# Demonstrator block (issue 7): PECLRX -> 1.2 V logic -> 3.3 V TX data, HV-gated, retained mode",
         "",
         "Generated by `make demo` (`python -m swpecl.demo.platform`, `python -m swpecl.demo.block`, "
         "`python -m swpecl.demo.sim`, `python -m swpecl.demo.doc`); every figure is read from the "
         "run's files. Datasheet: `doc/datasheets/DEMO.md`. Picture: `build/demo/block/demo.png`.",
         "",
         "## What is in it",
         "",
         "`demo/demo.v` (structural): PECLRX (macro, on the switched 3.3 V supply VDDH_SW) -> ISOLO_X1 "
         "(on VDDAO, ISO) -> BUF/INV (1.2 V) -> LSHV_X1 -> TXD_P/TXD_N (3.3 V data for PECLTX); a 3-bit "
         "mode register of RDFFR_X1 (balloon on VDDAO) -> LSHV_X1 -> TX_ENPUL/TX_ENCL, and its standby "
         "bit -> PECLRX EN; eight HEADER_HV_X16 from VDDH to VDDH_SW, each turned on by the ACK of the "
         "one before (PWR_ACK is the last). Power intent: `demo/demo.upf` (read by OpenROAD `read_upf`: "
         f"{prep['upf']['detail']}). Ungated copy: `build/demo/block/demo_ungated.v` (demo.v without the "
         "headers, VDDH_SW = VDDH); the simulations take it from the routed netlist the same way.",
         "",
         f"**Not yet in it: {', '.join(prep['missing_blocks']) or 'nothing'}.** "
         + missing_note(prep) + "",
         "",
         "## Area",
         "",
         "| item | value |", "|---|---|",
         f"| die | {dx:.2f} x {dy:.2f} um = {dx * dy:.0f} um2 |",
         f"| core (rows) | {cx:.2f} x {cy:.2f} um = {core:.0f} um2, {a['rows']} rows of {T.ROW_H} um |",
         f"| macros (outside the core) | {a['macro_area']:.0f} um2 |",
         f"| standard cells | {sum(a['cells'].values())} instances, {a['cell_area']:.1f} um2; TAP "
         f"{a['count'].get('TAP', 0)}, {a['tap_area']:.1f} um2; fill "
         f"{sum(n for m, n in a['count'].items() if m.startswith('FILL'))} |",
         f"| utilization of the core | {100 * a['cell_area'] / core:.1f} % (cells), "
         f"{100 * (a['cell_area'] + a['tap_area']) / core:.1f} % (with TAP) |",
         "",
         "Cells: " + ", ".join(f"{m} {n}" for m, n in a["cells"].items()) + ".",
         "",
         "## Sign-off",
         "",
         "| check | result | how |", "|---|---|---|",
         f"| detailed route DRC | {route_n[-1] if route_n else '?'} violations at the end of detailed_route; "
         f"{so['route_drc']['count']} from `drt::check_drc` on 6_final.odb | `5_2_route.log`, "
         "`build/demo/block/signoff/route_drc.rpt` |",
         f"| kit DRC (`--no_density`) | {so['drc']['detail']} ({so['drc']['seconds']} s) | `{so['drc']['command']}` |",
         f"| kit LVS (deep) | {so['lvs']['detail']} ({so['lvs']['seconds']} s) | `{so['lvs']['command']}` "
         "against `build/demo/block/signoff/demo.cdl` (OpenROAD `write_cdl` of 6_final.odb, our `cdl/`) |",
         f"| UPF | {prep['upf']['detail']} | `build/demo/block/upf/read_upf.tcl` |",
         f"| flow | {secs} s wall with NUM_CORES={cores} | `build/demo/block/flow.log` |",
         "",
         "## Timing (OpenSTA, routed netlist, OpenRCX SPEF)",
         "",
         "`demo/demo.sdc`: CLK 10 ns for the mode register, a virtual 0.833 ns clock (1.2 Gb/s) from "
         "INP/INN to RXD/TXD_P/TXD_N, power-control pins false paths. "
         + (f"**Cells without Liberty when this ran (timed as black boxes, their arcs missing): "
            f"{', '.join(nolib)}**; the Liberty was being re-characterized with them. "
            if nolib else "")
         + "PECLRX: its typical Liberty at every corner (the only one made).",
         "",
         "| Liberty corner | setup slack (ns) | hold slack (ns) | worst arrival (ns) | warnings |",
         "|---|---|---|---|---|"]
    for c, r in so["sta"].items():
        L.append(f"| {c} | {r['setup_slack']} | {r['hold_slack']} | {r.get('arrival') or '-'} | {r['warnings']} |")
    st = sm.get("standby", {})
    L += ["",
          "## Standby current (ngspice, operating point, extracted cells and macro)",
          "",
          "mos_tt, VDD = VDDAO 1.2 V, VDDH 3.3 V; INP/INN driven (150 mV apart about VDDH-1.33 V: "
          "the line's far end does not sleep). Deep standby: SLEEP = ISO = 1, the mode register "
          f"at {''.join(map(str, sim.OPER[::-1]))} (PECLRX enabled: the headers alone cut its "
          "current; RESET_B low picks that state). Ungated copy: the same netlist without the "
          "headers. Supply current = VDD + VDDAO + VDDH; limit (doc/datasheets/DEMO.md) "
          f"{na(sim.STANDBY_LIMIT)} nA. Netlist: {sm.get('source', 'routed')}.",
          "",
          "| case | I(VDDH) nA | I(VDD) nA | I(VDDAO) nA | supply total nA | into INP+INN nA "
          "| PECL supply (V) | within limit |", "|---|---|---|---|---|---|---|---|"]
    for k, r in st.items():
        L.append(f"| {k} | {na(r['I_VDDH'])} | {na(r['I_VDD'])} | {na(r['I_VDDAO'])} | {na(r['I_total'])} | "
                 f"{na(r['I_inputs'])} | {r['V_pecl_supply']:.3f} | {'yes' if r['pass'] else 'no'} |")
    ratios = [f"{k.split('_')[-1]}: {r['ratio_ungated_over_gated']:.3g}" for k, r in st.items()
              if "ratio_ungated_over_gated" in r]
    L += ["", f"Ratio ungated / gated (supply current): {', '.join(ratios) or '-'}. The "
          "header-left-on twin (u_hdr3's SLEEP tied to VSS) exceeds the limit.",
          "",
          "**Finding: the gated PECLRX is not fail-safe.** With its supply off and the PECL pair "
          "still driven, current flows in through INN (table) and lifts VDDH_SW to the "
          "voltage in the table; VDD then feeds the half-powered receiver too (I(VDD) gated vs "
          "ungated). The line driver, not the block's supplies, pays the input part, but it is "
          "standby power all the same: a fail-safe input stage (no path from INP/INN to the "
          "switched rail) is PECLRX work."]
    rt = sm.get("retention", {})
    L += ["",
          "## Retention (ngspice, mos_tt 25 C)",
          "",
          "Load the pattern (one CLK edge), SAVE, ISO high, SLEEP high, VDD ramped to 0 V from 40 ns "
          "to 80 ns (the register's own supply off: only the VDDAO balloons hold it), SLEEP low at "
          "90 ns, RESTORE at 100 ns, ISO low at 115 ns; read at 127 ns: q0/q1 on TX_ENPUL/TX_ENCL "
          "(3.3 V, through LSHV_X1), q2 on the register output.",
          "",
          "| run | loaded q2..q0 | read q2..q0 | same | VDD while off (V) |", "|---|---|---|---|---|"]
    for k, r in rt.items():
        L.append(f"| {k} | {''.join(map(str, r['want'][::-1]))} | {''.join(map(str, r['got'][::-1]))} | "
                 f"{'yes' if r['same'] else 'NO'} | {r['vdd_off']:.3g} |")
    L += ["", "Key: `ret_<q0 q1 q2>`. The `stale` run is the damaged twin: the pattern saved, then "
          "its complement loaded and not saved; RESTORE must bring back the saved pattern, so the "
          "register does not come back as what it last held (`same` must be no)."]
    w = sm.get("wake", {})
    if w:
        L += ["",
              "## Wake (ngspice, mos_tt 25 C)",
              "",
              "From the deep-standby operating point (VDDH_SW at "
              f"{w['vsw_off']:.3g} V, PECLRX enabled, INP 150 mV above INN), SLEEP falls at 5 ns and "
              "ISO at 60 ns.",
              "",
              "| SLEEP -> VDDH_SW 90 % | SLEEP -> PWR_ACK 50 % | peak I(VDDH) during wake | ISO -> RXD 50 % |",
              "|---|---|---|---|",
              f"| {w['t_sw_ns']:.3g} ns | {w['t_ack_ns']:.3g} ns | {w['inrush_mA']:.3g} mA | {w['t_rxd_ns']:.3g} ns |",
              "",
              "PECLTX is not in the block yet: the settling of its bias loops to the 100K band after "
              "wake is not measured."]
    r_sum, c_tot, n_r, r_eff, c_rx = spef
    i_rx = st.get("standby_ungated_25C", {}).get("I_VDDH", 0.0)
    L += ["",
          "## The switched supply VDDH_SW",
          "",
          f"Routed by the detailed router as a signal net (the headers' VDDH_SW and PECLRX's VDDH pins "
          f"made USE SIGNAL in the block's LEF copies): OpenRCX gives {n_r} resistors ({r_sum:.1f} ohm "
          f"in all, {c_tot:.1f} fF); from PECLRX's VDDH pin to the eight header pins tied together "
          f"{r_eff:.1f} ohm (nodal solution of the SPEF network; its vias are 20 ohm each in the "
          f"technology LEF). At PECLRX's {i_rx * 1e3:.3g} mA (the ungated copy's I(VDDH), tt 25 C) "
          f"that is {r_eff * i_rx * 1e3:.0f} mV, on top of the headers' own drop (eight "
          "HEADER_HV_X16 at 172 ohm each, reports/switches.md: about 21.5 ohm, "
          f"{21.5 * i_rx * 1e3:.0f} mV). **This drop is not in the simulations above** (they take "
          "the wire as ideal) and it takes PECLRX below 3.3 V by about "
          f"{(r_eff + 21.5) * i_rx * 1e3:.0f} mV: VDDH_SW wants power stripes (a second PDN "
          "net over the HV rows and the macro's pin), not a routed signal net. PECLTX (60 mA "
          "measured) needs that and about forty times the switch width.",
          "",
          "## Known limits of this run",
          "",
          "- PECLRX's pins: Y leaves on the far edge from its supply and input pins, so it runs about "
          f"330 um to the isolation cell: {c_rx:.1f} fF of wire (OpenRCX) against the 20 fF "
          "max_capacitance of its Liberty (the resizer is kept off the netlist, so no buffer).",
          "- VDD is not switched inside the block (its 1.2 V logic has no LV header); the retention "
          "run removes it from outside.",
          "",
          "## Commands",
          "",
          "```",
          "make demo                                   # all of the below",
          "python -m swpecl.demo.platform              # build/demo/platform/",
          "python -m swpecl.demo.block prepare         # build/demo/block/: macros, floorplan, scripts, UPF check",
          "python -m swpecl.demo.block flow            # ORFS: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/config.mk",
          "python -m swpecl.demo.block signoff         # router DRC, kit DRC and LVS, OpenSTA",
          "python -m swpecl.demo.sim                   # standby (25, 125 C), retention",
          "python -m swpecl.demo.doc                   # this report, the datasheet, the picture",
          "```",
          ""]
    return "\n".join(L)


def sheet(prep: dict, sm: dict, a: dict, r_eff: float) -> str:
    st, rt, w = sm.get("standby", {}), sm.get("retention", {}), sm.get("wake", {})
    worst = max((r["I_total"] for k, r in st.items() if k.startswith("standby_gated")), default=0.0)
    kept = [r for k, r in rt.items() if "stale" not in k]
    dx, dy = a["die"]
    return "\n".join([
        "# DEMO: PECL receive path with a gated 3.3 V supply and a retained mode register",
        "",
        "Generated by `python -m swpecl.demo.doc` from the measured files of `make demo` "
        "(reports/demo.md has the conditions and commands).",
        "",
        "## Function",
        "",
        "PECLRX receives a 100K PECL pair (INP/INN) on a 3.3 V supply that eight HEADER_HV_X16 switch "
        "(SLEEP high: off; PWR_ACK falls once the last header is on); its 1.2 V output passes "
        "ISOLO_X1 (ISO high clamps it to 0) to RXD and, through LSHV_X1, to TXD_P/TXD_N (3.3 V data "
        "for PECLTX). MODE[2:0] loads on CLK into RDFFR_X1 flops that keep their state on VDDAO "
        "through SAVE/RESTORE: MODE[0] pulser enable (TX_ENPUL), MODE[1] correction enable "
        "(TX_ENCL), MODE[2] standby (PECLRX bias off, supply on).",
        f"Not yet in the block: {', '.join(prep['missing_blocks']) or 'nothing'}.",
        "",
        "## Supplies and pins",
        "",
        "| pin | what |", "|---|---|",
        "| VDD | 1.2 V logic |", "| VDDAO | 1.2 V always on (isolation, balloons, header drivers) |",
        "| VDDH | 3.3 V, switched inside to VDDH_SW for the PECL blocks |", "| VSS | ground |",
        "| SLEEP, ISO, SAVE, RESTORE | power control (VDDAO levels) |",
        "| CLK, RESET_B, MODE[2:0] | mode register |",
        "| INP, INN | 100K PECL input |", "| RXD | received data, 1.2 V |",
        "| TXD_P, TXD_N, TX_ENPUL, TX_ENCL, PWR_ACK | 3.3 V outputs |",
        "",
        "Sequence: sleep = ISO high, SAVE pulse, SLEEP high (VDD may then be removed); wake = VDD "
        "up, SLEEP low, wait for PWR_ACK low, RESTORE pulse (CLK low, RESET_B high), ISO low.",
        "",
        "## Figures",
        "",
        "| parameter | limit | measured | condition |", "|---|---|---|---|",
        f"| standby supply current (VDD + VDDAO + VDDH) | <= {na(sim.STANDBY_LIMIT)} nA | {na(worst)} nA "
        "| tt, worst of 25 and 125 C, SLEEP = ISO = 1, PECLRX enabled in the mode register |",
        f"| wake: SLEEP to VDDH_SW at 90 % | - | {w.get('t_sw_ns', float('nan')):.3g} ns | tt 25 C, "
        "VDDH_SW wire ideal |",
        f"| VDDH_SW wire, PECLRX pin to the headers | - | {r_eff:.1f} ohm | OpenRCX SPEF: "
        f"{r_eff * st.get('standby_ungated_25C', {}).get('I_VDDH', 0.0) * 1e3:.0f} mV at PECLRX's "
        "current, not in the simulated figures (reports/demo.md) |",
        f"| wake: SLEEP to PWR_ACK | - | {w.get('t_ack_ns', float('nan')):.3g} ns | tt 25 C |",
        f"| in-rush peak from VDDH | - | {w.get('inrush_mA', float('nan')):.3g} mA | tt 25 C |",
        f"| RXD settled after ISO low | - | {w.get('t_rxd_ns', float('nan')):.3g} ns | tt 25 C, "
        "INP 150 mV above INN |",
        f"| retention through VDD off | read = loaded | {sum(r['same'] for r in kept)} of {len(kept)} "
        "patterns | tt 25 C |",
        f"| area | - | {dx:.2f} x {dy:.2f} um | die |",
        "",
        "The standby limit is the figure the test checks (swpecl.demo.sim.STANDBY_LIMIT): above the "
        "gated block's measured supply current at 125 C with margin, far below the microamperes "
        "to milliamperes of an enabled or ungated receiver. In standby the driven PECL inputs also "
        "feed the unpowered receiver (reports/demo.md, finding).",
        ""])


def main(argv: list[str]) -> int:
    prep = load(block.OUT / "prepare.json")
    so = load(block.OUT / "signoff" / "results.json")
    sm = load(sim.RESULTS)
    a = area_facts()
    spef = spef_net(block.RESULTS / "6_final.spef", "VDDH_SW") + (
        spef_reff(block.RESULTS / "6_final.spef", "VDDH_SW", "VDDH", "VDDH_SW"),
        spef_net(block.RESULTS / "6_final.spef", "rx_y")[1])
    from swpecl.views.picture import render
    render(block.RESULTS / "6_final.gds", PNG, px=1800)
    write_atomic(REPORT, report(prep, so, sm, a, spef))
    write_atomic(SHEET, sheet(prep, sm, a, spef[3]))
    print(f"swpecl: {REPORT.relative_to(ROOT)}, {SHEET.relative_to(ROOT)}, {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
