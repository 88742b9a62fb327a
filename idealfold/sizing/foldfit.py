"""Fold-aware sizing: give up a little delay where it saves gate columns.

A balanced cell's widths come from the stack multipliers and its balance
scale, blind to the row: a pfet a few percent over what one finger holds folds
into two, and the cell pays columns for a few percent of delay.  For each
balanced logic cell, both networks are shrunk by one factor f (n and p alike,
so the balance holds).  Candidates: the largest f in F_STEP steps down to F_MIN
at which the cell's placement width first drops (a width just under a fold
boundary; screened with placement.split, confirmed by building the cell).  Each
candidate is timed with ngspice on every arc (the balance pass's bench); the
one with the smallest width x worst delay is kept, provided its worst
tPLH / tPHL stays within RATIO; else f = 1.  A cell named *_N is timed at N x
the sizing load: a drive cell keeps the drive its name promises.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..netlist.reader import parse_subckt
from ..placement.split import column_bound, ranked_splits
from ..tech import template as T
from . import cellsim
from .balance import Timing, _time
from .spice import Subckt, rewrite_widths

F_MIN, F_STEP = 0.50, 0.01
RATIO = (0.88, 1.14)               # cell's worst tPLH / worst tPHL (margin for extraction)


@dataclass
class Fit:
    cell: str
    f: float
    sites: dict                     # f -> estimated sites
    timing: dict                    # f -> Timing (None: not timed)

    def cost(self, f) -> float:
        t = self.timing[f]
        return self.sites[f] * max(t.tplh, t.tphl)


TEXTS: dict = {}                    # cell -> netlist text (fit() fills it)


def _layout_sub(sub: Subckt, widths: dict):
    return parse_subckt(rewrite_widths(TEXTS[sub.name], widths), sub.name)


def sites(sub: Subckt, widths: dict) -> int:
    """Sites of the cell the generator builds (placed and routed: a placement that
    does not route falls back to a wider one); the estimate if it cannot build."""
    from ..cellgen.builder import build_cell
    ls = _layout_sub(sub, widths)
    try:
        return build_cell(ls).width // T.SITE_W
    except Exception:          # noqa: BLE001 - a failed build is not a candidate
        return ranked_splits(ls, limit=1)[0][0] // T.SITE_W + 1000


def _shape(sub: Subckt, widths: dict) -> tuple:
    """What the placement width depends on: the column bound and the number of
    distinct widths in each row (a width step costs a site)."""
    ls = _layout_sub(sub, widths)
    return (column_bound(ls)[0],) + tuple(len({d.w for d in ls.devices if d.kind == k})
                                          for k in "np")


def candidates(sub: Subckt, widths_at) -> dict:
    """{f: sites} for f = 1 and each f where the placement first gets narrower
    (placed only where the column bound or the width count changes)."""
    out = {1.0: sites(sub, widths_at(1.0))}
    last = _shape(sub, widths_at(1.0))
    f = 1.0
    while f - F_STEP >= F_MIN - 1e-9:
        f = round(f - F_STEP, 2)
        b = _shape(sub, widths_at(f))
        if b != last:
            last = b
            s = sites(sub, widths_at(f))
            if s < min(out.values()):
                out[f] = s
    return out


def _ok(t: Timing) -> bool:
    return RATIO[0] <= t.ratio <= RATIO[1]


def fit(subs: list, texts: dict, widths_of, drive_of, log=print) -> dict:
    """subs: balanced logic cells, texts: {cell: netlist text};
    widths_of(sub, f) -> {device: W}; drive_of(sub) -> N of a cell named *_N, whose
    candidates are timed at N x the sizing load (the load its drive is for).
    Returns {cell: Fit}."""
    TEXTS.update(texts)
    fits, jobs = {}, []
    for sub in subs:
        arcs = cellsim.cell_arcs(sub)
        if not arcs:
            continue
        c = candidates(sub, lambda f, s=sub: widths_of(s, f))
        fits[sub.name] = Fit(sub.name, 1.0, c, {})
        jobs += [(sub, arcs, f) for f in sorted(c)]
    got = _time([(s, a, (f, f)) for s, a, f in jobs],
                lambda s, ff: widths_of(s, ff[0]),
                load_of=lambda s: drive_of(s) * cellsim.measure.LOAD_FF)
    for (sub, _a, f), t in zip(jobs, got):
        fits[sub.name].timing[f] = t
    for name, ft in fits.items():
        ok = [f for f in ft.sites if _ok(ft.timing[f])]
        ft.f = min(ok, key=lambda f: (ft.cost(f), -f)) if 1.0 in ok else 1.0
        if ft.f != 1.0:
            log(f"fold fit {name.split('__')[-1]}: f={ft.f:.2f}, {ft.sites[1.0]} -> "
                f"{ft.sites[ft.f]} sites, worst delay x"
                f"{max(ft.timing[ft.f].tplh, ft.timing[ft.f].tphl) / max(ft.timing[1.0].tplh, ft.timing[1.0].tphl):.3f}")
    return fits


def table(fits: dict) -> str:
    rows = ["| cell | f | candidates: f (sites, worst delay ps, tPLH/tPHL) | kept |",
            "|---|---|---|---|"]
    for n in sorted(fits):
        ft = fits[n]
        cs = "; ".join(f"{f:.2f} ({ft.sites[f]}, {max(t.tplh, t.tphl) * 1e12:.1f}, "
                       f"{t.ratio:.2f})" for f, t in sorted(ft.timing.items(), reverse=True))
        rows.append(f"| {n} | {ft.f:.2f} | {cs} | {ft.sites[ft.f]} sites |")
    return "\n".join(rows)
