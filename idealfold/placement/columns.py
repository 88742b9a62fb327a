"""X positions of gate columns and diffusion contacts on the 0.23 um grid."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..tech import template as T
from .euler import Slot


@dataclass
class Column:
    x: int
    gate: str | None      # None for a split column (a different gate in each row)
    p: Slot | None
    n: Slot | None

    @property
    def split(self) -> bool:
        return self.gate is None

    def gate_of(self, kind: str) -> str:
        """Gate net of this column's finger in row `kind`, or of the column."""
        s = self.p if kind == "p" else self.n
        return s.finger.gate if s is not None else self.gate


@dataclass
class Contact:
    kind: str    # 'n' or 'p'
    x: int
    net: str
    w: int       # width of diffusion available for contacts (nm)


@dataclass
class DiffRect:
    kind: str
    x0: int
    x1: int
    w: int


@dataclass
class Placement:
    columns: list[Column]
    width: int
    contacts: list[Contact] = field(default_factory=list)
    diffs: list[DiffRect] = field(default_factory=list)


def _gap_sites(prev: Slot | None, cur: Slot | None) -> int:
    """Sites needed between the previous finger of a row and this one."""
    if prev is None or cur is None:
        return 1
    if not cur.shares_left:
        return 3      # two chain ends and difftap.3 between them
    if prev.finger.w != cur.finger.w:
        return 2      # width step: poly.7 from the wide gate, poly.4 to the narrow one
    return 1


def width_bound(fingers) -> int:
    """Least width any order of `fingers` can have: each finger takes a column of its
    row, columns at least a site apart (place_columns), so the fuller row's count."""
    k = max(sum(f.kind == r for f in fingers) for r in "np")
    return 2 * T.EDGE_GATE + (k - 1) * T.SITE_W if k else T.SITE_W


def place_columns(order) -> Placement:
    cols: list[Column] = []
    last = {"p": None, "n": None}     # (x, slot) of the previous finger in each row
    x = T.EDGE_GATE
    for i, (gate, sp, sn) in enumerate(order):
        if i:
            x = cols[-1].x + T.SITE_W
            for k, s in (("p", sp), ("n", sn)):
                if s is not None and last[k] is not None:
                    lx, ls = last[k]
                    x = max(x, lx + _gap_sites(ls, s) * T.SITE_W)
            # split columns use both pad rows: not side by side, and no single
            # column squeezed between two (euler.split_gap)
            if gate is None and cols[-1].split:
                x = max(x, cols[-1].x + 2 * T.SITE_W)
            if gate is None and i > 1 and cols[-2].split and not cols[-1].split:
                x = max(x, cols[-2].x + 3 * T.SITE_W)
        cols.append(Column(x, gate, sp, sn))
        for k, s in (("p", sp), ("n", sn)):
            if s is not None:
                last[k] = (x, s)
    width = cols[-1].x + T.EDGE_GATE if cols else T.SITE_W
    pl = Placement(cols, width)
    for k in "pn":
        _row_geometry(pl, k)
    return pl


def _row_geometry(pl: Placement, k: str) -> None:
    fingers = [(c.x, getattr(c, k)) for c in pl.columns if getattr(c, k) is not None]
    for i, (x, s) in enumerate(fingers):
        w = s.finger.w
        prev = fingers[i - 1] if i else None
        nxt = fingers[i + 1] if i + 1 < len(fingers) else None
        shared_l = prev is not None and s.shares_left
        shared_r = nxt is not None and nxt[1].shares_left
        # left extent
        if not shared_l:
            x0 = x - T.DIFF_END
            pl.contacts.append(Contact(k, x - T.HALF, s.left, w))
        elif prev[1].finger.w < w:
            x0 = x - T.SD_EXT           # wider: stop at poly.7; the narrow one reaches in
        else:
            x0 = prev[0]
        if not shared_r:
            x1 = x + T.DIFF_END
            pl.contacts.append(Contact(k, x + T.HALF, s.right, w))
        elif nxt[1].finger.w < w:
            x1 = x + T.SD_EXT
        else:
            x1 = nxt[0]
        pl.diffs.append(DiffRect(k, x0, x1, w))
        if shared_r:
            nx = nxt[0]
            cx = (x + nx) // 2          # gates are whole sites apart: on the 0.23 grid
            pl.contacts.append(Contact(k, cx, s.right, min(w, nxt[1].finger.w)))
