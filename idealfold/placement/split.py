"""Choose a cell's row split (tech/rows.py) from the widths of its devices.

Every split in the allowed range is folded; splits that fold alike are placed
once; the splits come out narrowest first, then nearest the template's default
(the least moved band), so the builder can fall back along the list when a
placement does not route.  column_bound() is the lower bound the density report
holds every cell to.
"""
from __future__ import annotations

import math

from ..netlist.model import NetlistError, Subckt
from ..tech.rows import Rows, all_splits
from .candidates import candidates
from .euler import common_order
from .columns import place_columns
from .folding import fold


def min_fingers(sub: Subckt, rows: Rows) -> dict[str, int]:
    """Fingers per row if every device folded into as few as its width allows."""
    lim = rows.limits()
    out = {"n": 0, "p": 0}
    for d in sub.devices:
        out[d.kind] += max(1, math.ceil(round(d.w * 1000) / lim[d.kind]))
    return out


def column_bound(sub: Subckt) -> tuple[int, Rows]:
    """Fewest gate columns any placement of the cell can have: each finger takes a
    column of its row, so the fuller row's finger count, at the best split."""
    best = None
    for r in all_splits():
        f = min_fingers(sub, r)
        k = (max(f.values()), abs(r.shift))
        if best is None or k < best[0]:
            best = (k, r)
    return best[0][0], best[1]


def ranked_splits(sub: Subckt, limit: int = 4, tried: int = 6) -> list[tuple[int, Rows]]:
    """(estimated width nm, split) for up to `limit` distinct foldings, narrowest
    first, each the split nearest the default among those that fold alike.  Only
    the `tried` foldings with the fewest fingers in the fuller row are placed."""
    by_fold: dict = {}
    first_error = None
    for r in sorted(all_splits(), key=lambda r: abs(r.shift)):
        try:
            fingers = fold(sub, r.limits())
        except NetlistError as e:
            first_error = first_error or e      # the default split's reason comes first
            continue
        sig = tuple(sorted((f.device, f.w) for f in fingers))
        if sig not in by_fold:
            by_fold[sig] = (r, fingers)
    if not by_fold:
        raise first_error
    def fuller(item):
        r, fingers = item
        return (max(sum(f.kind == k for f in fingers) for k in "np"), abs(r.shift))
    scored = []
    for r, fingers in sorted(by_fold.values(), key=fuller)[:tried]:
        width = place_columns(common_order(fingers)).width
        scored.append((width, abs(r.shift), r))
    scored.sort(key=lambda t: (t[0], t[1]))
    return [(w, r) for w, _, r in scored[:limit]]
