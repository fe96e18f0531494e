"""Verilog views: lib/verilog/swpecl.v, one module a cell with specify blocks.

    python -m swpecl.views.verilog

Ports follow the hand CDL (the check is here: a port the CDL lacks stops the build);
supply ports appear under `ifdef USE_POWER_PINS`. Path delays are zero placeholders
that an SDF from the Liberty views annotates.
"""
from __future__ import annotations

import re
import sys

from swpecl import ROOT
from swpecl.cells import CELLS, Cell
from swpecl.util import die, write_atomic

OUT = ROOT / "lib" / "verilog" / "swpecl.v"


def cdl_ports(name: str) -> list[str]:
    text = (ROOT / "cdl" / f"{name}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.M | re.I)
    if not m:
        die(f"cdl/{name}.cdl has no .SUBCKT {name}: fix the hand CDL")
    return m.group(1).split()


def function(cell: Cell) -> list[str]:
    """Gate primitives where the function is one input (SDF-annotated paths end on a
    primitive), a continuous assignment of the Liberty function otherwise."""
    out = []
    for pin, f in cell.outputs.items():
        if f in ("0", "1"):
            out.append(f"  assign {pin} = 1'b{f};")
        elif re.fullmatch(r"!\w+", f):
            out.append(f"  not ({pin}, {f[1:]});")
        elif re.fullmatch(r"\w+", f):
            out.append(f"  buf ({pin}, {f});")
        else:
            expr = f.replace("!", "~").replace("*", "&").replace("+", "|")
            out.append(f"  assign {pin} = {expr};")
    return out


def sequential(cell: Cell) -> list[str]:
    """A flop's or latch's behaviour from Cell.seq: the state reg, its clear (and a retention
    cell's balloon: SAVE copies the state into it, RESTORE loads it back), the outputs through
    gate primitives, power-aware corruption under USE_POWER_PINS, and a specify block whose
    paths and checks are the ones OpenSTA writes into an SDF from the Liberty."""
    s = cell.seq
    latch = "enable" in s
    clk, d, clr = s.get("clock") or s["enable"], s["data"], s.get("clear")
    on = s.get("clear_active", 0)
    iq = s["state"][0]
    ret = s.get("retention")
    clr_if = (f"!{clr}" if on == 0 else clr) if clr else None
    out = [f"  reg {iq};"]
    if ret:
        out.append(f"  reg {ret['pin']};      // the balloon: kept while {cell.domain[0]} is off")
    branches = ([(clr_if, "1'b0")] if clr else []) + ([(ret["restore"], ret["pin"])] if ret else [])
    if latch:
        out.append("  always @*")
        branches.append((clk, d))
        assign = "="
    else:
        edges = [f"posedge {clk}"] + ([f"{'negedge' if on == 0 else 'posedge'} {clr}"] if clr else []) \
            + ([f"posedge {ret['restore']}"] if ret else [])
        out.append(f"  always @({' or '.join(edges)})")
        assign = "<="
    for k, (cond, val) in enumerate(branches):
        out.append(f"    {'if' if k == 0 else 'else if'} ({cond}) {iq} {assign} {val};")
    if not latch:
        out.append(f"    else {iq} <= {d};")
    if ret:
        out.append(f"  always @* if ({ret['save']}) {ret['pin']} = {iq};")
    for pin, f in cell.outputs.items():
        out.append(f"  {'buf' if f == iq else 'not'} ({pin}, {iq});")
    vdd, vss = cell.domain
    out += ["`ifdef USE_POWER_PINS",
            f"  always @({vdd} or {vss}) if ({vdd} !== 1'b1 || {vss} !== 1'b0) {iq} = 1'bx;   // state lost"]
    if ret:
        out.append(f"  always @({ret['power']} or {vss}) if ({ret['power']} !== 1'b1 || {vss} !== 1'b0) "
                   f"{ret['pin']} = 1'bx;")
    out.append("`endif")
    # specify: the arcs and checks of swpecl.char.seq, by the edges OpenSTA's SDF names
    close = "negedge" if latch else "posedge"
    release = "posedge" if on == 0 else "negedge"
    spec = []
    for o, f in cell.outputs.items():
        pol = "+" if f == iq else "-"
        spec.append(f"    (posedge {clk} => ({o} {pol}: {d})) = (0.0, 0.0);")
        if latch:
            spec.append(f"    ({d} => {o}) = (0.0, 0.0);")
        if clr:
            spec.append(f"    ({clr} => {o}) = (0.0, 0.0);")
        if ret:
            spec.append(f"    ({ret['restore']} => {o}) = (0.0, 0.0);")
    spec.append(f"    $setuphold({close} {clk}, {d}, 0.0, 0.0);")
    if clr:
        spec.append(f"    $recrem({release} {clr}, {close} {clk}, 0.0, 0.0);")
        spec.append(f"    $width({'negedge' if on == 0 else 'posedge'} {clr}, 0.0);")
    spec.append(f"    $width(posedge {clk}, 0.0);")
    if not latch:
        spec.append(f"    $width(negedge {clk}, 0.0);")
    if ret:
        spec += [f"    $width(posedge {ret['save']}, 0.0);", f"    $width(posedge {ret['restore']}, 0.0);"]
    return out + ["  specify"] + spec + ["  endspecify"]


def module(cell: Cell) -> str:
    signals = list(cell.inputs) + list(cell.outputs)
    want = set(signals) | set(cell.power)
    have = set(cdl_ports(cell.name))
    if want != have:
        die(f"{cell.name}: Verilog ports {sorted(want)} differ from cdl/{cell.name}.cdl "
            f"ports {sorted(have)}: fix the CDL or the cell entry")
    plist = ", ".join(signals)
    power = ", ".join(cell.power)
    lines = ["`timescale 1ns/10ps", "`celldefine",
             f"// {cell.name}: {cell.description}",
             f"module {cell.name} ({plist}",
             "`ifdef USE_POWER_PINS", f"  {', ' if signals else ''}{power}", "`endif", ");"]
    lines += [f"  input {p};" for p in cell.inputs] + [f"  output {p};" for p in cell.outputs]
    lines += ["`ifdef USE_POWER_PINS", f"  inout {power};", "`endif"]
    if cell.seq:
        lines += sequential(cell) + ["endmodule", "`endcelldefine", ""]
        return "\n".join(lines)
    lines += function(cell)
    arcs = [(i, o) for o in cell.outputs for i in cell.inputs]
    if arcs:
        lines += ["  specify"] + [f"    ({i} => {o}) = (0.0, 0.0);" for i, o in arcs] + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    text = ("// swpecl Verilog views, generated by swpecl.views.verilog: do not edit.\n\n"
            + "\n".join(module(c) for c in CELLS.values()))
    write_atomic(OUT, text)
    print(f"  v    {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
