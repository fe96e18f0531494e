"""Project lint of a Liberty file against the cells' CDL and specs.

    python -m swpecl.char.lint lib/liberty/swpecl_typ_1p20V_25C.lib ...

OpenSTA ignores retention_cell, retention_pin and power_down_function silently, so nothing
else would notice a lost or swapped one. Checked here, for every cell:
- its pg_pins are the CDL's P/G pins, each with a voltage_map entry and the pg_type its role needs;
- its signal pins are the CDL's I/O pins, each with related_power_pin / related_ground_pin
  naming one of its pg_pins; every output has a power_down_function;
- each combinational output's function agrees with a switch-level simulation of the CDL;
- every attribute the cell's spec asks for (Cell.liberty) is there with that value, and the
  power-management attributes its role needs (REQUIRED) are all there;
- a retention cell's save/restore pins, backup supply and balloon model hang together
  (retention()).
"""
from __future__ import annotations

import itertools
import sys
from pathlib import Path

from swpecl import ROOT
from swpecl.cells import CELLS, Cell
from swpecl.char import logic
from swpecl.char.liberty import Group, read

# role (found from the spec's cell attributes) -> attributes at cell / pg_pin / pin level
REQUIRED = {
    "switch_cell_type": {"cell": ("switch_cell_type",),
                         "pg_pin": ("pg_type", "direction", "switch_function", "pg_function"),
                         "pin": ("switch_pin",)},
    "retention_cell": {"cell": ("retention_cell",), "pin": ("retention_pin",)},
    "is_isolation_cell": {"cell": ("is_isolation_cell",),
                          "pin": ("isolation_cell_enable_pin", "isolation_cell_data_pin")},
    "always_on": {"cell": ("always_on",), "pin": ("always_on",)},
    "is_level_shifter": {"cell": ("is_level_shifter", "level_shifter_type", "input_voltage_range"),
                         "pin": ("level_shifter_data_pin",)},
}


def pininfo(cell: str, cdl_dir: Path) -> dict[str, str]:
    """Pin -> I/O/B/P/G from the CDL's *.PININFO line."""
    for line in (cdl_dir / f"{cell}.cdl").read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            return dict(tok.split(":") for tok in line.split()[1:])
    raise ValueError(f"{cdl_dir / (cell + '.cdl')}: no *.PININFO line")


def _norm(x):
    """A value as the reader gives it back: numbers as floats, the rest as text."""
    if isinstance(x, bool):
        return x
    try:
        return float(x)
    except (TypeError, ValueError):
        return str(x)


def _same(a, b) -> bool:
    seq = lambda v: tuple(v) if isinstance(v, tuple) else (v,)   # noqa: E731
    return tuple(map(_norm, seq(a))) == tuple(map(_norm, seq(b)))


def _spec_attrs(where: str, want: dict, got: Group | None, errors: list[str]) -> None:
    for k, v in want.items():
        if got is None:
            errors.append(f"{where}: missing (the spec sets {k})")
            return
        have = got.attr(k)
        if have is None:
            errors.append(f"{where}: no {k} (the spec says {v})")
        elif not _same(have, v):
            errors.append(f"{where}: {k} is {have}, the spec says {v}")


def lint_cell(g: Group, spec: Cell, voltages: set[str], cdl_dir: Path) -> list[str]:
    errors: list[str] = []
    name = spec.name
    info = pininfo(name, cdl_dir)
    pg = {p.name: p for p in g.sub("pg_pin")}
    pins = {p.name: p for p in g.sub("pin") if p.attr("direction") != "internal"}
    want_pg = {p for p, d in info.items() if d in "PG"}
    want_sig = {p for p, d in info.items() if d not in "PG"}
    for p in sorted(want_pg - pg.keys()):
        errors.append(f"{name}: no pg_pin {p} (CDL port {p}:{info[p]})")
    for p in sorted(pg.keys() - want_pg):
        errors.append(f"{name}: pg_pin {p} is not a P/G port of cdl/{name}.cdl")
    for p in sorted(want_sig ^ pins.keys()):
        errors.append(f"{name}: pin {p} is in {'the CDL only' if p in want_sig else 'the Liberty only'}")
    for p, grp in pg.items():
        if grp.attr("voltage_name") not in voltages:
            errors.append(f"{name}: pg_pin {p} voltage_name {grp.attr('voltage_name')} has no voltage_map")
        if grp.attr("pg_type") is None:
            errors.append(f"{name}: pg_pin {p} has no pg_type")
    for p, grp in pins.items():
        for rel in ("related_power_pin", "related_ground_pin"):
            if grp.attr(rel) not in pg:
                errors.append(f"{name}: pin {p} {rel} {grp.attr(rel)} is not one of its pg_pins")
        if grp.attr("direction") == "output" and grp.attr("power_down_function") is None:
            errors.append(f"{name}: output {p} has no power_down_function")
    # functions against the transistors
    if not g.sub("ff") and not g.sub("latch"):
        inputs = [p for p in pins if pins[p].attr("direction") == "input"]
        cdl = cdl_dir / f"{name}.cdl"
        for o, grp in pins.items():
            func = grp.attr("function")
            if grp.attr("direction") != "output" or func is None:
                continue
            for vals in itertools.product((0, 1), repeat=len(inputs)):
                drive = dict(zip(inputs, vals))
                sim = logic.switch_level(cdl, drive).get(o)
                if sim != logic.evaluate(str(func), drive):
                    errors.append(f"{name}: {o} = {func!r} gives {logic.evaluate(str(func), drive)} at "
                                  f"{drive or 'power-up'}, the CDL's transistors give {sim}")
                    break
    # the spec's own attributes, and what its power-management role needs
    _spec_attrs(f"{name}", spec.liberty.get("cell", {}), g, errors)
    for p, want in spec.liberty.get("pg_pin", {}).items():
        _spec_attrs(f"{name} pg_pin {p}", want, pg.get(p), errors)
    for p, want in spec.liberty.get("pin", {}).items():
        _spec_attrs(f"{name} pin {p}", want, pins.get(p), errors)
    errors += retention(g, spec, pg, pins)
    for role, need in REQUIRED.items():
        if role not in spec.liberty.get("cell", {}):
            continue
        for level, attrs in need.items():
            if level == "cell":
                missing = [a for a in attrs if g.attr(a) is None]
            else:
                groups = pg.values() if level == "pg_pin" else pins.values()
                missing = [a for a in attrs if not any(x.attr(a) is not None for x in groups)]
            errors += [f"{name}: {role} cell has no {level} with {a}" for a in missing]
    return errors


def retention(g: Group, spec: Cell, pg: dict[str, Group], pins: dict[str, Group]) -> list[str]:
    """A retention cell (Cell.seq["retention"]): its save and restore pins carry retention_pin
    of their class with disable value 0, relate to a backup_power pg_pin, every output has a
    power_down_function, and the balloon is modelled (a latch enabled by the save pin, an
    internal pin showing it, the restore pin in the state's clear and preset)."""
    ret = spec.seq.get("retention")
    if not ret:
        return []
    name, errors = spec.name, []
    if g.attr("retention_cell") is None:
        errors.append(f"{name}: no retention_cell")
    backup = {p for p, grp in pg.items() if grp.attr("pg_type") == "backup_power"}
    if not backup:
        errors.append(f"{name}: no pg_pin of pg_type backup_power")
    for cls in ("save", "restore"):
        pin = pins.get(ret[cls])
        if pin is None:
            errors.append(f"{name}: no {cls} pin {ret[cls]}")
            continue
        if not _same(pin.attr("retention_pin") or (), (cls, 0)):
            errors.append(f"{name}: pin {ret[cls]} retention_pin is {pin.attr('retention_pin')}, not ({cls}, 0)")
        if pin.attr("related_power_pin") not in backup:
            errors.append(f"{name}: pin {ret[cls]} related_power_pin {pin.attr('related_power_pin')} "
                          "is not a backup_power pg_pin")
    if not any(lg.attr("enable") == ret["save"] for lg in g.sub("latch")):
        errors.append(f"{name}: no balloon latch enabled by {ret['save']}")
    state = [x for x in g.sub("ff") + g.sub("latch") if x.attr("enable") != ret["save"]]
    inner = g.one("pin", ret["pin"])
    if inner is None or inner.attr("direction") != "internal":
        errors.append(f"{name}: no internal pin {ret['pin']} showing the balloon")
    if not state or not all(ret["restore"] in str(x.attr("clear")) and ret["restore"] in str(x.attr("preset"))
                            for x in state):
        errors.append(f"{name}: the state's clear and preset do not take {ret['restore']}")
    return errors


def lint(lib: Group, specs: list[Cell], cdl_dir: Path = ROOT / "cdl") -> list[str]:
    voltages = {v[0] for k, v in lib.attrs if k == "voltage_map"}
    cells = {c.name: c for c in lib.sub("cell")}
    errors = [f"{s.name}: not in library {lib.name}" for s in specs if s.name not in cells]
    for s in specs:
        if s.name in cells:
            errors += lint_cell(cells[s.name], s, voltages, cdl_dir)
    return errors


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python -m swpecl.char.lint FILE.lib ...", file=sys.stderr)
        return 2
    bad = 0
    for f in argv:
        errors = lint(read(Path(f)), list(CELLS.values()))
        for e in errors:
            print(f"{f}: {e}")
        print(f"{f}: {'clean' if not errors else f'{len(errors)} errors'}")
        bad += bool(errors)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
