"""tech/ROW_TEMPLATE.md against tech/row.py: every template figure stated, each right.

    python -m swpecl.template_doc [DOC]      (check; exit 1 on a difference)
    python -m swpecl.template_doc --table    (print the figures table to paste)

The doc's table rows look like `| NAME | value |`: NAME as in tech/row.py.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from swpecl import ROOT
from tech import row

DOC = ROOT / "tech" / "ROW_TEMPLATE.md"
ROW = re.compile(r"^\|\s*`?([A-Z][A-Z0-9_]*)`?\s*\|\s*([^|]+?)\s*\|", re.M)


def show(v) -> str:
    if isinstance(v, tuple):
        return ", ".join(show(x) for x in v)
    if isinstance(v, float):
        return f"{v:g}"
    return str(v)


def check(text: str) -> list[str]:
    """Differences between a doc text and the code; empty when they agree."""
    stated = {k: v for k, v in ROW.findall(text)}
    errors = []
    for k, v in row.table().items():
        if k not in stated:
            errors.append(f"{k} = {show(v)} is not stated in ROW_TEMPLATE.md")
        elif stated[k] != show(v):
            errors.append(f"{k}: doc says {stated[k]}, tech/row.py has {show(v)}")
    errors += [f"{k}: stated in the doc but not in tech/row.py" for k in stated if k not in row.table()]
    return errors


def main(argv: list[str]) -> int:
    if argv[:1] == ["--table"]:
        print("| name | value |\n|---|---|")
        for k, v in row.table().items():
            print(f"| {k} | {show(v)} |")
        return 0
    errors = check((Path(argv[0]) if argv else DOC).read_text())
    for e in errors:
        print(f"swpecl: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
