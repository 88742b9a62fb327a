"""Choose a cell's row split (tech/rows.py) from the widths of its devices.

Every split in the allowed range is folded; splits that fold alike are placed
once; the splits come out narrowest first, then nearest the template's default
(the least moved band), so the builder can fall back along the list when a
placement does not route.  A folding is placed only when the list reaches it
(iter_splits): its gate order is the costly search (euler.py), and a folding with
more fingers is often never needed.  column_bound() is the lower bound the density
report holds every cell to.
"""
from __future__ import annotations

import math
from typing import Iterator

from ..netlist.model import NetlistError, Subckt
from ..tech.rows import Rows, all_splits
from .candidates import candidates
from .euler import OrderSearch, common_order
from .columns import place_columns, width_bound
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


def ranked_splits(sub: Subckt, limit: int = 4, tried: int = 6,
                  search: OrderSearch | None = None) -> list[tuple[int, Rows]]:
    """(estimated width nm, split) for up to `limit` distinct foldings, narrowest
    first, each the split nearest the default among those that fold alike.  Only
    the `tried` foldings with the fewest fingers in the fuller row are placed."""
    return list(iter_splits(sub, limit, tried, search))


def iter_splits(sub: Subckt, limit: int = 4, tried: int = 6,
                search: OrderSearch | None = None) -> Iterator[tuple[int, Rows]]:
    """ranked_splits one at a time, each placed only when needed: a folding's gate
    order (the costly search) is found only when its least width (width_bound) could
    put it before the narrowest folding placed so far, so the order is the one of
    placing them all.  `search`: the netlist's gate-order search (euler.OrderSearch)."""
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
    search = search or OrderSearch()
    # key (width, shift, place in the fuller order): the order of the whole list;
    # until a folding is placed its width is width_bound, a lower bound
    pending = [((width_bound(f), abs(r.shift), i), r, f)
               for i, (r, f) in enumerate(sorted(by_fold.values(), key=fuller)[:tried])]
    placed = []
    for _ in range(limit):
        while pending and (not placed or min(pending)[0] < min(placed)[0]):
            (_, shift, i), r, fingers = pending.pop(pending.index(min(pending)))
            width = place_columns(common_order(fingers, search=search)).width
            placed.append(((width, shift, i), r))
        if not placed:
            return
        best = min(placed)
        placed.remove(best)
        yield best[0][0], best[1]
