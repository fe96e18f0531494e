"""Small helpers shared by the build and sign-off steps."""
from __future__ import annotations

import os
import sys
import tempfile
from pathlib import Path
from typing import NoReturn


def write_atomic(path: Path, text: str) -> None:
    """Write text to path through a temp file in the same folder, then rename."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(tmp, 0o666 & ~umask)
    os.replace(tmp, path)


def die(msg: str) -> NoReturn:
    """One line on stderr naming the problem and its fix; exit 2."""
    print(f"swpecl: {msg}", file=sys.stderr)
    raise SystemExit(2)
