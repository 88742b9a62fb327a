"""Several placements of one cell, narrowest and least congested first.

The Euler order is optimal for width, but many orders tie; they differ in how
many diffusion nets overlap along the row (channel density), which decides
whether the in-cell router succeeds.  The builder tries them in turn.
"""
from __future__ import annotations

from .columns import Placement, place_columns
from .euler import OrderSearch, common_order
from .folding import Finger

RAILS = {"VPWR", "VGND"}


def density(pl: Placement) -> int:
    """Most non-rail diffusion nets spanning one x in either row."""
    worst = 0
    for kind in "np":
        spans = {}
        for c in pl.contacts:
            if c.kind == kind and c.net not in RAILS:
                lo, hi = spans.get(c.net, (c.x, c.x))
                spans[c.net] = (min(lo, c.x), max(hi, c.x))
        for x in {c.x for c in pl.contacts}:
            worst = max(worst, sum(1 for lo, hi in spans.values() if lo <= x <= hi and hi > lo))
    return worst


def candidates(fingers: list[Finger], variants: int = 8,
               search: OrderSearch | None = None) -> list[Placement]:
    """Placements of the distinct optimal orders of `variants` variants (one
    programme, euler.OrderSearch: `search` of the netlist, else one of their own)."""
    search = search or OrderSearch()
    seen, out = set(), []
    for v in range(variants):
        order = common_order(fingers, v, search=search)
        sig = tuple((g, sp and (sp.left, sp.right), sn and (sn.left, sn.right)) for g, sp, sn in order)
        if sig in seen:
            continue
        seen.add(sig)
        out.append(place_columns(order))
    return sorted(out, key=lambda pl: (pl.width, density(pl)))
