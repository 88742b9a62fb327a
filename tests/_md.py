"""Markdown tables of the outside cases (tests/cases/outside/*/README.md)."""
from __future__ import annotations

from pathlib import Path


def md_rows(path: Path, head: list | None = None) -> list:
    """The body rows of the first Markdown table in a file, as lists of cell texts.
    An unreadable table is an error, never an empty list; head: the header it must have."""
    rows, seen = [], False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            if seen:
                break
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not seen:
            seen = True
            width = len(cells)
            if head is not None and cells != head:
                raise ValueError(f"{path}:{n}: header {cells}, want {head}")
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != width:
            raise ValueError(f"{path}:{n}: {len(cells)} columns, the header has {width}")
        rows.append(cells)
    if not rows:
        raise ValueError(f"{path}: no table rows")
    return rows
