"""Boolean functions as Liberty writes them, and a switch-level simulation of a CDL.

The lint compares each output's Liberty function with what the transistors of the hand CDL
compute, so a wrong function string cannot pass just because the writer copied it.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def evaluate(func: str, values: dict[str, int]) -> int:
    """Value of a Liberty function string. Precedence as Liberty defines it, tightest first:
    ! and ' (negation), ^, & * or juxtaposition (and), | + (or); parentheses group."""
    toks = [(n, c, o) for n, c, o in _TOKEN.findall(func.strip()) if n or c or o.strip()]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("", "", "")

    def take():
        nonlocal pos
        if pos == len(toks):
            raise ValueError(f"function {func!r} ends too early")
        pos += 1
        return toks[pos - 1]

    def atom() -> int:
        name, const, op = take()
        if op == "!":
            v = 1 - atom()
        elif op == "(":
            v = disj()
            if take()[2] != ")":
                raise ValueError(f"function {func!r}: unbalanced parenthesis")
        elif name:
            if name not in values:
                raise KeyError(f"function {func!r} names {name!r}, which is not an input")
            v = int(values[name]) & 1
        elif const:
            v = int(const)
        else:
            raise ValueError(f"function {func!r}: cannot read {op!r}")
        while peek()[2] == "'":
            take()
            v = 1 - v
        return v

    def xor() -> int:
        v = atom()
        while peek()[2] == "^":
            take()
            v ^= atom()
        return v

    def conj() -> int:
        v = xor()
        while peek()[2] in ("&", "*") or peek()[0] or peek()[1] or peek()[2] in ("!", "("):
            if peek()[2] in ("&", "*"):
                take()
            v &= xor()
        return v

    def disj() -> int:
        v = conj()
        while peek()[2] in ("|", "+"):
            take()
            v |= conj()
        return v

    v = disj()
    if pos != len(toks):
        raise ValueError(f"function {func!r}: cannot read {toks[pos]!r}")
    return v


def names(func: str) -> set[str]:
    return {n for n, _, _ in _TOKEN.findall(func) if n}


def truth_table(func: str, inputs: tuple[str, ...]) -> dict[tuple[int, ...], int]:
    return {v: evaluate(func, dict(zip(inputs, v))) for v in itertools.product((0, 1), repeat=len(inputs))}


def read_cdl(path: Path) -> tuple[list[str], list[tuple[str, str, str, str]]]:
    """(ports, [(kind n|p, drain, gate, source)]) of the one subcircuit in a CDL file."""
    ports, devices = [], []
    for line in path.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT":
            ports = f[2:]
        elif f[0][:1].upper() == "M":
            model = f[5].lower()
            kind = "p" if "pmos" in model else "n" if "nmos" in model else None
            if kind is None:
                raise ValueError(f"{path}: {f[0]} has model {f[5]}, not a MOS")
            devices.append((kind, f[1], f[2], f[3]))
    if not ports:
        raise ValueError(f"{path}: no .SUBCKT line")
    return ports, devices


def switch_level(path: Path, drive: dict[str, int], power=("VDD", "VPB", "VDDAO", "VDDH"),
                 ground=("VSS", "VNB", "VSSAO")) -> dict[str, int | None]:
    """Steady node values of a CMOS netlist: a MOS conducts when its gate is on; a node takes
    the value of the rail it connects to. Internal nodes start at 0 and at 1; both starts must
    settle to the same values (a cell with memory has no single answer, and gives None). A node
    that both rails reach keeps its value for that step: a ratioed stage (a level shifter's NMOS
    against its PMOS) fights only until its other side has switched; a short that is still
    there when the nodes have settled is an error."""
    _, devices = read_cdl(path)
    fixed = {n: 1 for n in power} | {n: 0 for n in ground} | dict(drive)
    nodes = {x for d in devices for x in d[1:]} | set(fixed)
    results = []
    for start in (0, 1):
        val = {n: fixed.get(n, start) for n in nodes}
        for _ in range(4 * len(nodes) + 4):
            parent = {n: n for n in nodes}

            def root(n):
                while parent[n] != n:
                    parent[n] = parent[parent[n]]
                    n = parent[n]
                return n
            on = [(d, s) for kind, d, g, s in devices if val[g] == (1 if kind == "n" else 0)]
            for d, s in on:                  # rails are not joined through a node they fight over
                if d not in fixed and s not in fixed:
                    parent[root(d)] = root(s)
            level: dict[str, set[int]] = {}
            for d, s in on:
                for a, b in ((d, s), (s, d)):
                    if a in fixed and b not in fixed:
                        level.setdefault(root(b), set()).add(fixed[a])
            new = dict(val)
            fights = [n for n in nodes if n not in fixed and len(level.get(root(n), set())) == 2]
            fights += [d for d, s in on if d in fixed and s in fixed and fixed[d] != fixed[s]]
            for n in nodes:
                lv = level.get(root(n), set())
                if n not in fixed and len(lv) == 1:
                    new[n] = next(iter(lv))
            if new == val:
                if fights:
                    raise ValueError(f"{path}: inputs {drive} short a supply to ground at {fights[0]}")
                break
            val = new
        else:
            val = {n: None for n in nodes}
        results.append(val)
    return {n: (results[0][n] if results[0][n] == results[1][n] else None) for n in nodes}
