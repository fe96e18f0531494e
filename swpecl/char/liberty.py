"""Liberty as a tree of groups: our writer and the reader our lint and tests use.

Our own writer, so that no attribute a generic writer drops (pg_pin, power_down_function,
switch, retention, isolation, always-on and level-shifter attributes) is lost: what a cell's
spec puts in the tree is written as it stands.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Group:
    kind: str                                   # library, cell, pin, pg_pin, timing, ...
    args: list[str] = field(default_factory=list)
    attrs: list[tuple[str, object]] = field(default_factory=list)   # simple: value; complex: tuple
    groups: list[Group] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, key: str, default=None):
        for k, v in self.attrs:
            if k == key:
                return v
        return default

    def all(self, key: str) -> list:
        return [v for k, v in self.attrs if k == key]

    def set(self, key: str, value) -> Group:
        self.attrs = [(k, v) for k, v in self.attrs if k != key] + [(key, value)]
        return self

    def sub(self, kind: str, name: str | None = None) -> list[Group]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> Group | None:
        found = self.sub(kind, name)
        return found[0] if found else None

    def add(self, kind: str, *args: str, **attrs) -> Group:
        g = Group(kind, list(args), list(attrs.items()))
        self.groups.append(g)
        return g


# --- writing -----------------------------------------------------------------------------
def _num(x: float) -> str:
    return f"{x:.6g}"


def _value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return _num(v)
    return f'"{v}"'


def _complex(v: tuple) -> str:
    return ", ".join(_num(x) if isinstance(x, (int, float)) and not isinstance(x, bool) else str(x)
                     for x in v)


def table_values(rows: list[list[float]]) -> tuple:
    """A 2-D table as the complex attribute `values ("..", ..)`, one quoted row a line."""
    return tuple('"' + ", ".join(_num(x) for x in row) + '"' for row in rows)


def index(values) -> tuple:
    return ('"' + ", ".join(_num(x) for x in values) + '"',)


def write(g: Group, indent: int = 0) -> str:
    pad = "  " * indent
    out = [f"{pad}{g.kind} ({', '.join(g.args)}) {{"]
    for k, v in g.attrs:
        if isinstance(v, tuple):
            if k == "values" and len(v) > 1:
                rows = (", \\\n" + pad + "    ").join(v)
                out.append(f"{pad}  {k} ( \\\n{pad}    {rows} \\\n{pad}  );")
            else:
                out.append(f"{pad}  {k} ({_complex(v)});")
        else:
            out.append(f"{pad}  {k} : {_value(v)};")
    for sub in g.groups:
        out.append(write(sub, indent + 1))
    out.append(f"{pad}}}")
    return "\n".join(out)


# --- reading -----------------------------------------------------------------------------
_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def _tokens(text: str):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) is not None:
            yield ("str", m.group(1))
        elif m.group(2):
            yield ("p", m.group(2))
        elif m.group(3):
            yield ("w", m.group(3))


def _scalar(tok):
    kind, v = tok
    if kind == "str":
        return v
    try:
        return float(v)
    except ValueError:
        return {"true": True, "false": False}.get(v, v)


def parse(text: str) -> Group:
    """The library group of a Liberty text (simple attrs as values, complex ones as tuples)."""
    toks = list(_tokens(text)) + [("p", "}")]
    i = 0

    def body(g: Group) -> None:
        nonlocal i
        while True:
            kind, v = toks[i]
            if (kind, v) == ("p", "}"):
                i += 1
                return
            name = v
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                vals = []
                while toks[i] != ("p", ";"):
                    vals.append(_scalar(toks[i]))
                    i += 1
                i += 1
                g.attrs.append((name, vals[0] if len(vals) == 1 else " ".join(map(str, vals))))
            elif toks[i] == ("p", "("):
                i += 1
                args = []
                while toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(_scalar(toks[i]))
                    i += 1
                i += 1
                if toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(name, [str(a) for a in args])
                    g.groups.append(sub)
                    body(sub)
                else:
                    if toks[i] == ("p", ";"):
                        i += 1
                    g.attrs.append((name, tuple(args)))
            else:
                raise ValueError(f"Liberty: unexpected {toks[i][1]!r} after {name!r}")

    if toks[0][1] != "library":
        raise ValueError("Liberty: the text does not start with a library group")
    root = Group("library", [])
    i = 0
    body(root)
    return root.groups[0]


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of a table group, as numbers."""
    def nums(s: str) -> list[float]:
        return [float(x) for x in str(s).strip("\"").split(",")]
    i1 = nums(g.attr("index_1")[0])
    i2 = nums(g.attr("index_2")[0]) if g.attr("index_2") else []
    vals = [nums(r) for r in g.attr("values")]
    return i1, i2, vals


def timing_tables(cell: Group) -> dict[tuple[str, str, str, str], Group]:
    """(pin, related pin, timing_type, table kind) -> table group, of every timing arc of a cell
    (a timing group without timing_type is combinational)."""
    return {(p.name, t.attr("related_pin"), t.attr("timing_type") or "combinational", tab.kind): tab
            for p in cell.sub("pin") for t in p.sub("timing") for tab in t.groups}
