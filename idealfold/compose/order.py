"""Order and orientation of the pieces in the row: the shortest joining wires.

Cost of an arrangement: the sum over the nets that join pieces of the span
(largest minus smallest x) of their pins, the half-perimeter length of a
one-row net.  Up to EXHAUSTIVE pieces every order is tried (with each piece
as drawn or mirrored); above that, a greedy order improved by moving single
pieces and flipping them until no move shortens the wires.
"""
from __future__ import annotations

import itertools
import random
from dataclasses import dataclass

EXHAUSTIVE = 6


@dataclass(frozen=True)
class Block:
    """A piece as the orderer sees it: its width and where its pins are."""
    name: str
    width: int
    pins: tuple          # ((composed net, x from the piece's left edge), ...)


def _xs(blocks, order, flips):
    """{net: [pin x]} for pieces in `order`, mirrored where `flips`."""
    out, x = {}, 0
    for i, f in zip(order, flips):
        b = blocks[i]
        for net, px in b.pins:
            out.setdefault(net, []).append(x + (b.width - px if f else px))
        x += b.width
    return out


def wire_cost(blocks, order, flips) -> int:
    return sum(max(v) - min(v) for v in _xs(blocks, order, flips).values() if len(v) > 1)


def density_cost(blocks, order, flips) -> tuple[int, int]:
    """(most net spans over one x, wire cost): for nets routed as one met1 trunk
    each (trunks.py), the number of tracks the row needs comes first."""
    spans = [(min(v), max(v)) for v in _xs(blocks, order, flips).values() if len(v) > 1]
    return most_over_one_x(spans), wire_cost(blocks, order, flips)


def most_over_one_x(spans) -> int:
    """How many of the closed intervals (lo, hi) cover one x at most."""
    edges = sorted([(lo, 1) for lo, _ in spans] + [(hi + 1, -1) for _, hi in spans])
    best = cur = 0
    for _, d in edges:
        cur += d
        best = max(best, cur)
    return best


def arrange(blocks: list[Block], cost_of=wire_cost) -> tuple[list[int], list[bool]]:
    """(order of block indices, mirrored?) with the least cost_of (default: wire
    length); ties go to the given order, unmirrored."""
    n = len(blocks)
    if n <= EXHAUSTIVE:
        best = None
        for order in itertools.permutations(range(n)):
            for flips in itertools.product((False, True), repeat=n):
                c = cost_of(blocks, order, flips)
                if best is None or c < best[0]:
                    best = (c, list(order), list(flips))
        return best[1], best[2]
    order, flips = list(range(n)), [False] * n
    cost = cost_of(blocks, order, flips)
    improved = True
    while improved:
        improved = False
        for i in range(n):                     # move one piece elsewhere
            for j in range(n):
                if i == j:
                    continue
                o2 = order[:]
                o2.insert(j, o2.pop(i))
                f2 = flips[:]
                f2.insert(j, f2.pop(i))
                c = cost_of(blocks, o2, f2)
                if c < cost:
                    order, flips, cost, improved = o2, f2, c, True
        for i in range(n):                     # mirror one piece
            f2 = flips[:]
            f2[i] = not f2[i]
            c = cost_of(blocks, order, f2)
            if c < cost:
                flips, cost, improved = f2, c, True
    return order, flips


def improve(order: list, flips: list, score, trials: int, seed: int = 0,
            done=lambda s: False) -> tuple[list, list]:
    """Random local search from (order, flips): move, swap or mirror one piece, keep
    the change when score(order, flips) does not get worse (lower is better); stops
    after `trials` changes or when done(best score).  Seeded: the same every run."""
    rng = random.Random(seed)
    best = score(order, flips)
    n = len(order)
    for _ in range(trials):
        if done(best):
            break
        o2, f2 = order[:], flips[:]
        i, j, r = rng.randrange(n), rng.randrange(n), rng.random()
        if r < 0.5:
            o2.insert(j, o2.pop(i))
            f2.insert(j, f2.pop(i))
        elif r < 0.8:
            f2[i] = not f2[i]
        else:
            o2[i], o2[j], f2[i], f2[j] = o2[j], o2[i], f2[j], f2[i]
        s = score(o2, f2)
        if s <= best:
            best, order, flips = s, o2, f2
    return order, flips
