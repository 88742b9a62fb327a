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

The states grow exponentially with the finger types (fingers differing in gate,
nets or width): the remaining count of every type is part of a state.  One
OrderSearch per netlist keeps the table of each folding (every variant and later
call reads it) and counts the states computed for all its foldings together: past
ORDER_STATES it stops (limits.SearchLimit), and the builder reports the netlist
(README "Limits", with measured counts).
"""
from __future__ import annotations

from dataclasses import dataclass
from ..limits import Count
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


ORDER_STATES = 200_000   # states of the programme for one netlist (README "Limits")


class OrderSearch:
    """The gate-order programmes of one netlist: one table of state costs per folding
    (each computed once, then read by every variant and every later call), and one
    count of the states computed, against `limit` for all of them together."""

    def __init__(self, limit: int | None = None):
        self.count = Count(ORDER_STATES if limit is None else limit,
                           "the gate-order search (placement.euler)", "states",
                           "ORDER_STATES")
        self._programmes: dict = {}

    def programme(self, fingers: list[Finger], splits: bool) -> "_Programme":
        key = (tuple(fingers), splits)
        if key not in self._programmes:
            self._programmes[key] = _Programme(fingers, splits, self.count)
        return self._programmes[key]


class _Programme:
    """The dynamic programme over (remaining fingers per type and row, current
    diffusion net and width per row, split flags of the last two columns).  cost()
    fills the table of least costs; path() reads one optimal order from it, trying
    the choices in the order of a variant's label rank and keeping the first of
    least cost, which is the order the recursion of that variant finds."""

    def __init__(self, fingers: list[Finger], splits: bool, count: Count):
        pairs = tg_pairs(fingers) if splits else set()
        self.labels = [(g, g) for g in {f.gate for f in fingers}] + sorted(pairs)
        self.pools = {k: {} for k in "pn"}
        for f in fingers:
            self.pools[f.kind].setdefault(_key(f), []).append(f)
        self.types = {k: sorted(self.pools[k]) for k in "pn"}
        self.by_gate = {k: {} for k in "pn"}     # gate -> type indices, ascending
        for k in "pn":
            for i, t in enumerate(self.types[k]):
                self.by_gate[k].setdefault(t[0], []).append(i)
        self.start = (tuple(len(self.pools["p"][t]) for t in self.types["p"]),
                      tuple(len(self.pools["n"][t]) for t in self.types["n"]),
                      None, None, None, None, False, False)
        self.table: dict = {}
        self.count = count
        self.order = sorted(self.labels)        # any fixed order: the least cost is one

    def _left(self, k: str, rem: tuple) -> set:
        return {self.types[k][i][0] for i, c in enumerate(rem) if c}

    def choices(self, state, order):
        """(cost of the column, column, next state) of every column that may come
        next, in the order of `order` (labels) and of the row options."""
        remp, remn, curp, curn, lastwp, lastwn, split1, split2 = state
        gp_left, gn_left = self._left("p", remp), self._left("n", remn)
        left = gp_left | gn_left
        for gp, gn in order:
            split = gp != gn
            if split and (gp not in gp_left or gn not in gn_left):
                continue
            if not split and gp not in left:
                continue
            extra = SPLIT_COST * SCALE if split_gap(split2, split1, split) else 0
            opts_n = self._options("n", gn, remn, curn, lastwn, not split)
            for cp, rp, np_, wp, sp in self._options("p", gp, remp, curp, lastwp, not split):
                for cn, rn, nn, wn, sn in opts_n:
                    if sp is None and sn is None:
                        continue
                    cost = COLUMN_COST * SCALE + cp + cn + extra
                    if split and {sp[1], sp[2]} == {sn[1], sn[2]}:
                        cost -= ALIGN_BONUS
                    yield cost, (None if split else gp, sp, sn), \
                        (rp, rn, np_, nn, wp, wn, split, split1)

    def cost(self, state) -> int:
        """Least cost of placing every finger left in `state`."""
        c = self.table.get(state)
        if c is None:
            self.count.spend()
            if not any(state[0]) and not any(state[1]):
                c = 0
            else:
                c = min(step + self.cost(nxt) for step, _, nxt in
                        self.choices(state, self.order))
            self.table[state] = c
        return c

    def path(self, rank: dict) -> list:
        """The columns of one optimal order, choices tried in `rank` order."""
        order = sorted(rank, key=rank.get)
        state, steps = self.start, []
        self.cost(state)
        while any(state[0]) or any(state[1]):
            best = None
            for step, col, nxt in self.choices(state, order):
                total = step + self.cost(nxt)
                if best is None or total < best[0]:
                    best = (total, col, nxt)
            steps.append(best[1])
            state = best[2]
        return steps

    def _options(self, k, g, rem, cur, lastw, hole=True):
        """(cost, remaining, new current vertex, width, step) for row k at gate g."""
        out = []
        for i in self.by_gate[k].get(g, ()):
            c = rem[i]
            if not c:
                continue
            t = self.types[k][i]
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


def common_order(fingers: list[Finger], variant: int = 0, splits: bool = True,
                 search: OrderSearch | None = None) \
        -> list[tuple[str | None, Slot | None, Slot | None]]:
    """Columns as (gate, P slot, N slot); a row without that gate gets None; a
    split column (transmission-gate pair) has gate None and both slots.

    `variant` changes the order in which equal-cost choices are tried, which
    yields other optimal orders (the router may prefer one of them).  With
    `splits` False no split column is used.  `search` holds the programmes and the
    state count of one netlist (default: a search of its own); past its limit
    (ORDER_STATES) the search raises limits.SearchLimit.
    """
    prog = (search or OrderSearch()).programme(fingers, splits)
    steps = prog.path(_label_rank(prog.labels, variant))
    # turn type indices back into concrete fingers
    left = {k: {t: list(prog.pools[k][t]) for t in prog.types[k]} for k in "pn"}
    columns = []
    for g, sp, sn in steps:
        slots = []
        for k, s in (("p", sp), ("n", sn)):
            if s is None:
                slots.append(None)
                continue
            i, start, end, shared = s
            f = left[k][prog.types[k][i]].pop(0)
            slots.append(Slot(f, start, end, shared))
        columns.append((g, slots[0], slots[1]))
    return columns
