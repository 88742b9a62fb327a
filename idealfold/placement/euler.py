"""A common gate order for the pull-up and pull-down rows (Euler paths).

Each row is a multigraph: diffusion nets are vertices, fingers are edges
labelled by their gate.  We look for one sequence of gate labels that walks
both graphs, so that neighbouring fingers share diffusion; where a row has no
continuing edge it breaks its diffusion (a new chain).  A dynamic programme
over (remaining edges, current vertex) minimises the cost in sites: each
column costs 1, a break 2, a change of width between sharing fingers 1.

A column normally carries one gate net for both rows.  A transmission gate's
nfet and pfet join the same two diffusion nets but have complementary gates;
such a pair may share a column as a *split* column: the poly is cut between
the rows and each half has its own gate pad (n half low, p half high), so that
the pair's diffusion nets line up vertically.  Split columns use both pad rows,
so two of them side by side, or one column squeezed between two, cost a site
(SPLIT_COST; columns.py inserts it).  Among orders of equal width, the one that
puts more transmission gates' two halves in one column wins (ALIGN_BONUS, a
hundredth of a site each).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .folding import Finger

COLUMN_COST = 1
BREAK_COST = 2
STEP_COST = 1
SPLIT_COST = 1
SCALE = 100          # costs in hundredths of a site
ALIGN_BONUS = 1      # a transmission gate whose halves share a column


@dataclass(frozen=True)
class Slot:
    """One finger placed in a column: diffusion net on its left and right."""
    finger: Finger
    left: str
    right: str
    shares_left: bool  # diffusion continues from the previous finger of this row


def _label_rank(labels, variant: int) -> dict:
    labels = sorted(labels)
    if variant % 2:
        labels.reverse()
    k = variant // 2
    if k and labels:
        k %= len(labels)
        labels = labels[k:] + labels[:k]
    return {g: i for i, g in enumerate(labels)}


def _key(f: Finger):
    return (f.gate, tuple(sorted((f.a, f.b))), f.w)


def tg_pairs(fingers: list[Finger]) -> set:
    """(p gate, n gate) of transmission gates: a pfet and an nfet joining the same
    two diffusion nets with different gates."""
    ends = {}
    for f in fingers:
        ends.setdefault((f.kind, frozenset((f.a, f.b))), set()).add(f.gate)
    return {(gp, gn) for (k, nets), gates in ends.items() if k == "p"
            for gp in gates for gn in ends.get(("n", nets), ()) if gp != gn}


def split_gap(prev2: bool, prev1: bool, cur: bool) -> bool:
    """Does a column need one more site before it, given whether it and the two
    columns before it are split?  (Split pads use both pad rows.)"""
    return cur and (prev1 or (prev2 and not prev1))


def common_order(fingers: list[Finger], variant: int = 0, splits: bool = True) \
        -> list[tuple[str | None, Slot | None, Slot | None]]:
    """Columns as (gate, P slot, N slot); a row without that gate gets None; a
    split column (transmission-gate pair) has gate None and both slots.

    `variant` changes the order in which equal-cost choices are tried, which
    yields other optimal orders (the router may prefer one of them).  With
    `splits` False no split column is used.
    """
    pairs = tg_pairs(fingers) if splits else set()
    labels = [(g, g) for g in {f.gate for f in fingers}] + sorted(pairs)
    rank = _label_rank(labels, variant)
    pools = {k: {} for k in "pn"}
    for f in fingers:
        pools[f.kind].setdefault(_key(f), []).append(f)
    types = {k: sorted(pools[k]) for k in "pn"}

    def initial(k):
        return tuple(len(pools[k][t]) for t in types[k])

    @lru_cache(maxsize=None)
    def best(remp, remn, curp, curn, lastwp, lastwn, split1, split2):
        left = {types["p"][i][0] for i, c in enumerate(remp) if c} | \
               {types["n"][i][0] for i, c in enumerate(remn) if c}
        if not left:
            return 0, ()
        gp_left = {types["p"][i][0] for i, c in enumerate(remp) if c}
        gn_left = {types["n"][i][0] for i, c in enumerate(remn) if c}
        result = None
        for lab in sorted(rank, key=rank.get):
            gp, gn = lab
            split = gp != gn
            if split and (gp not in gp_left or gn not in gn_left):
                continue
            if not split and gp not in left:
                continue
            extra = SPLIT_COST * SCALE if split_gap(split2, split1, split) else 0
            for optp in _options("p", gp, remp, curp, lastwp, hole=not split):
                for optn in _options("n", gn, remn, curn, lastwn, hole=not split):
                    (cp, rp, np_, wp, sp), (cn, rn, nn, wn, sn) = optp, optn
                    if sp is None and sn is None:
                        continue
                    sub_cost, rest = best(rp, rn, np_, nn, wp, wn, split, split1)
                    total = COLUMN_COST * SCALE + cp + cn + extra + sub_cost
                    if split and {sp[1], sp[2]} == {sn[1], sn[2]}:
                        total -= ALIGN_BONUS
                    if result is None or total < result[0]:
                        result = (total, ((None if split else gp, sp, sn),) + rest)
        return result

    def _options(k, g, rem, cur, lastw, hole=True):
        """(cost, remaining, new current vertex, width, step) for row k at gate g."""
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
                    cost = 0 if lastw == t[2] else STEP_COST * SCALE
                    out.append((cost, r2, end, t[2], (i, start, end, True)))
                else:
                    cost = BREAK_COST * SCALE if cur is not None else 0
                    out.append((cost, r2, end, t[2], (i, start, end, False)))
        if not out and hole:  # hole: no finger of this row under the column; its poly
            out.append((0, rem, cur, lastw, None))  # stops in the band, diffusion runs on
        return out

    p0, n0 = initial("p"), initial("n")
    cost, steps = best(p0, n0, None, None, None, None, False, False)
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
