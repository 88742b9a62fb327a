"""A common gate order for the pull-up and pull-down rows (Euler paths).

Each row is a multigraph: diffusion nets are vertices, fingers are edges
labelled by their gate.  We look for one sequence of gate labels that walks
both graphs, so that neighbouring fingers share diffusion; where a row has no
continuing edge it breaks its diffusion (a new chain).  A dynamic programme
over (remaining edges, current vertex) minimises the cost in sites: a break
costs 2, a change of width between sharing fingers costs 1.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .folding import Finger

BREAK_COST = 2
STEP_COST = 1


@dataclass(frozen=True)
class Slot:
    """One finger placed in a column: diffusion net on its left and right."""
    finger: Finger
    left: str
    right: str
    shares_left: bool  # diffusion continues from the previous finger of this row


def _label_rank(fingers, variant: int) -> dict:
    labels = sorted({f.gate for f in fingers})
    if variant % 2:
        labels.reverse()
    k = variant // 2
    if k and labels:
        k %= len(labels)
        labels = labels[k:] + labels[:k]
    return {g: i for i, g in enumerate(labels)}


def _key(f: Finger):
    return (f.gate, tuple(sorted((f.a, f.b))), f.w)


def common_order(fingers: list[Finger], variant: int = 0) -> list[tuple[str, Slot | None, Slot | None]]:
    """Columns as (gate, P slot, N slot); a row without that gate gets None.

    `variant` changes the order in which equal-cost choices are tried, which
    yields other optimal orders (the router may prefer one of them).
    """
    rank = _label_rank(fingers, variant)
    pools = {k: {} for k in "pn"}
    for f in fingers:
        pools[f.kind].setdefault(_key(f), []).append(f)
    types = {k: sorted(pools[k]) for k in "pn"}

    def initial(k):
        return tuple(len(pools[k][t]) for t in types[k])

    @lru_cache(maxsize=None)
    def best(remp, remn, curp, curn, lastwp, lastwn):
        labels = {types["p"][i][0] for i, c in enumerate(remp) if c} | \
                 {types["n"][i][0] for i, c in enumerate(remn) if c}
        if not labels:
            return 0, ()
        result = None
        for g in sorted(labels, key=rank.get):
            for optp in _options("p", g, remp, curp, lastwp):
                for optn in _options("n", g, remn, curn, lastwn):
                    (cp, rp, np_, wp, sp), (cn, rn, nn, wn, sn) = optp, optn
                    sub_cost, rest = best(rp, rn, np_, nn, wp, wn)
                    total = cp + cn + sub_cost
                    if result is None or total < result[0]:
                        result = (total, ((g, sp, sn),) + rest)
        return result

    def _options(k, g, rem, cur, lastw):
        """(cost, remaining, new current vertex, width, step) for row k at label g."""
        out = []
        for i, c in enumerate(rem):
            t = types[k][i]
            if not c or t[0] != g:
                continue
            r2 = rem[:i] + (c - 1,) + rem[i + 1:]
            a, b = t[1]
            for start, end in ((a, b), (b, a)):
                if start == end and (start, end) != (a, b):
                    continue
                if cur == start:
                    cost = 0 if lastw == t[2] else STEP_COST
                    out.append((cost, r2, end, t[2], (i, start, end, True)))
                else:
                    cost = BREAK_COST if cur is not None else 0
                    out.append((cost, r2, end, t[2], (i, start, end, False)))
        if not out:  # hole: no finger of this row under the column; its poly stops
            out.append((0, rem, cur, lastw, None))  # in the band, diffusion runs on
        return out

    p0, n0 = initial("p"), initial("n")
    cost, steps = best(p0, n0, None, None, None, None)
    # turn type indices back into concrete fingers
    left = {k: {t: list(pools[k][t]) for t in types[k]} for k in "pn"}
    columns = []
    for g, sp, sn in steps:
        slots = []
        for k, s in (("p", sp), ("n", sn)):
            if s is None:
                slots.append(None)
                continue
            i, start, end, shared = s
            f = left[k][types[k][i]].pop(0)
            slots.append(Slot(f, start, end, shared))
        columns.append((g, slots[0], slots[1]))
    best.cache_clear()
    return columns
