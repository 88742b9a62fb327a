"""Per-cell balance pass: one width scale of the pull-up network against the
pull-down network, from ngspice timing of the cell's own sized netlist.

Every logic cell is timed on all its arcs (cellsim.cell_arcs: every input or
in-phase input group -> output, every sensitising side-input assignment) at
tt, 53 ps input slew, 9.5 fF load.  The cell's ratio is worst tPLH / worst
tPHL over its arcs.  If it is off 1.0 by more than TOL, the stronger network
(pull-up if the ratio is below 1, pull-down above) is scaled down by s < 1,
which leaves the weaker side's devices alone and only takes load off the
output, so the weaker side never gets slower:

  round A  s = 1 for every cell (also times the drive cells for the report)
  round B  s = 0.85, 0.70, 0.55, 0.40, 0.25 on the stronger side; the
           crossing of ratio = 1 is interpolated (s = 1 included)
  round C  s = crossing +- 0.02 in 0.01 steps (never above 1); the variant
           closest to 1.0 is kept (its ngspice result is the reported one)

If even s = 0.25 (or the 0.42 um width floor) cannot bring the ratio within
0.9..1.1, rounds B/C are repeated with the weaker side scaled up
(s = 1.25 .. 2.00, the stronger at 1) and the cell is reported.  Each round is a few ngspice processes, each holding
many cells and variants, run in parallel.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import cellsim

TOL = 0.02                     # |ratio - 1| accepted without a change
COARSE_DOWN = [0.85, 0.70, 0.55, 0.40, 0.25]
COARSE_UP = [1.25, 1.50, 1.75, 2.00]
FINE = [-0.02, -0.01, 0.0, 0.01, 0.02]
DECKS = cellsim.JOBS           # ngspice processes per round, all run at once


@dataclass
class Timing:
    s: tuple                   # (s_n, s_p)
    arcs: list                 # [(label, pin group, tplh s, tphl s)]

    @property
    def tplh(self):
        return max(a[2] for a in self.arcs)

    @property
    def tphl(self):
        return max(a[3] for a in self.arcs)

    @property
    def ratio(self):
        return self.tplh / self.tphl

    def pin_ratios(self) -> dict:
        """{pin group: worst tPLH / worst tPHL over its side assignments}"""
        by = {}
        for _lab, grp, lh, hl in self.arcs:
            a, b = by.get(grp, (0.0, 0.0))
            by[grp] = (max(a, lh), max(b, hl))
        return {g: lh / hl for g, (lh, hl) in by.items()}

    def arc_ratios(self) -> list:
        return [lh / hl for _l, _g, lh, hl in self.arcs]


@dataclass
class CellBalance:
    cell: str
    balanced: bool             # False: drive cell (inv_N, buf_N), timed only
    start: Timing = None       # s = (1, 1)
    final: Timing = None
    side: str = ""             # network scaled: 'p' / 'n' / '' (none)
    notes: list = field(default_factory=list)

    @property
    def scale(self) -> tuple:
        return self.final.s if self.final else (1.0, 1.0)


def _time(jobs: list, widths_of, log=None, load_of=None) -> list:
    """jobs: [(sub, arcs, (s_n, s_p))] -> [Timing]; packed into DECKS decks.
    load_of(sub) -> load in fF (default: the sizing load)."""
    items = []
    for k, (sub, arcs, s) in enumerate(jobs):
        tag = f"v{k}"
        load = load_of(sub) if load_of else cellsim.measure.LOAD_FF
        st, probes = cellsim.cell_probes(sub, tag, widths_of(sub, s), arcs, load)
        weight = len(probes) * max(1, len(sub.devices))
        items.append((weight, k, st, probes))
    decks = [[0, [], [], []] for _ in range(min(DECKS, max(1, len(items))))]
    for weight, k, st, probes in sorted(items, key=lambda x: -x[0]):
        d = min(decks, key=lambda x: x[0])
        d[0] += weight
        d[1].append(k)
        d[2].append(st)
        d[3].extend(probes)
    res = cellsim.run_batches([(d[3], d[2]) for d in decks])
    out = [None] * len(jobs)
    for d, got in zip(decks, res):
        pos = 0
        for k in d[1]:
            sub, arcs, s = jobs[k]
            rows = []
            for a, (lh, hl) in zip(arcs, got[pos:pos + len(arcs)]):
                if lh is None or hl is None:
                    raise RuntimeError(f"{sub.name} s={s}: {cellsim.arc_label(a)} "
                                       "did not switch both ways")
                rows.append((cellsim.arc_label(a), "+".join(a["group"]), lh, hl))
            pos += len(arcs)
            out[k] = Timing(s, rows)
    return out


def _pick_crossing(ts: list):
    """ts: Timings along one scale direction, starting at s = 1. Interpolated
    scale where the ratio crosses 1.0, or None if it never does."""
    for a, b in zip(ts, ts[1:]):
        ra, rb = a.ratio - 1, b.ratio - 1
        if ra == 0:
            return a
        if ra * rb <= 0 and ra != rb:
            i = 0 if a.s[0] != b.s[0] else 1
            t = ra / (ra - rb)
            return a.s[i] + t * (b.s[i] - a.s[i])
    return None


def _scaled(side, s):
    return (s, 1.0) if side == "n" else (1.0, s)


def balance(subs: list, is_drive, widths_of, log=print) -> dict:
    """subs: [Subckt]; is_drive(name) -> True for cells that are not balanced;
    widths_of(sub, (s_n, s_p)) -> {device: W}.  Returns {cell: CellBalance}."""
    res, arcs = {}, {}
    for sub in subs:
        a = cellsim.cell_arcs(sub)
        if a:
            arcs[sub.name] = a
            res[sub.name] = CellBalance(sub.name, not is_drive(sub.name))
    by_name = {s.name: s for s in subs}
    names = sorted(res)
    # round A
    got = _time([(by_name[n], arcs[n], (1.0, 1.0)) for n in names], widths_of)
    todo = []
    for n, t in zip(names, got):
        cb = res[n]
        cb.start = cb.final = t
        if cb.balanced and abs(t.ratio - 1) > TOL:
            todo.append(n)
    log(f"balance round A: {len(names)} cells, {len(todo)} to adjust")
    for direction in ("down", "up"):
        if not todo:
            break
        grid = COARSE_DOWN if direction == "down" else COARSE_UP
        side = {}
        for n in todo:
            r0 = res[n].start.ratio
            stronger = "p" if r0 < 1 else "n"
            weaker = "n" if stronger == "p" else "p"
            side[n] = stronger if direction == "down" else weaker
        jobs = [(by_name[n], arcs[n], _scaled(side[n], s)) for n in todo for s in grid]
        got = _time(jobs, widths_of)
        cross = {}
        for i, n in enumerate(todo):
            line = [res[n].start] + got[i * len(grid):(i + 1) * len(grid)]
            cross[n] = _pick_crossing(line)
            if cross[n] is None:
                best = min(line, key=lambda t: abs(t.ratio - 1))
                res[n].final, res[n].side = best, side[n]
        # round C: fine steps around the crossing
        fine = [n for n in todo if cross[n] is not None]
        jobs, spans = [], {}
        for n in fine:
            ss = sorted({round(cross[n] + d, 2) for d in FINE})
            ss = [s for s in ss if (s <= 1.0 if direction == "down" else s >= 1.0)
                  and s >= 0.05]
            spans[n] = (len(jobs), len(ss))
            jobs += [(by_name[n], arcs[n], _scaled(side[n], s)) for s in ss]
        got = _time(jobs, widths_of) if jobs else []
        for n in fine:
            i0, k = spans[n]
            cands = got[i0:i0 + k]
            weak = "tphl" if side[n] == "p" else "tplh"
            if direction == "down":   # the weaker side may not get slower
                lim = getattr(res[n].start, weak) * 1.001
                ok = [t for t in cands if getattr(t, weak) <= lim]
                if len(ok) < len(cands):
                    res[n].notes.append("some fine variants slowed the weaker side")
                cands = ok or cands
            best = min(cands, key=lambda t: (round(abs(t.ratio - 1), 3), sorted(t.s)))
            res[n].final, res[n].side = best, side[n]
        log(f"balance rounds B/C ({direction}): " + ", ".join(
            f"{n.split('__')[-1]} s_{side[n]}={res[n].scale[0 if side[n] == 'n' else 1]:.2f}"
            for n in todo))
        todo = [n for n in todo if abs(res[n].final.ratio - 1) > 0.1]
        for n in todo:
            res[n].notes.append(f"scaling {side[n]} down cannot reach 1.0 "
                                f"(best {res[n].final.ratio:.3f}); trying the other side up")
    for n in todo:
        res[n].notes.append(f"UNRESOLVED: ratio {res[n].final.ratio:.3f}")
    for n in names:
        if res[n].balanced and abs(res[n].final.ratio - 1) > 0.1:
            res[n].notes.append(f"outside 0.9..1.1: {res[n].final.ratio:.3f}")
    return res
