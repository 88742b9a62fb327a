"""Stack width multipliers m_k: how wide (in units) each device of a k-high
series stack must be so that the stack switches its output as fast as the
single unit device of the balanced inverter.

Test circuit (cellsim.stack_probe): a k-stack of nfets (pfets) of m x unit
width each, one of them switching and the others held on, plus one unit
device of the other type on the switching input; 9.5 fF load.  The nfet stack
is timed on tPHL, the pfet stack on tPLH, each against the unit inverter
(k = 1) in the same ngspice run.  Both the top input (device at the output)
and the bottom input (device at the rail) are timed and the slower one
decides.  m is swept on a grid (1.0 .. depth + 1.5, step 0.1) and the crossing
is interpolated linearly.

The slowest input is the bottom one (it must also discharge, or charge, the
stack's internal nodes), and for pfet stacks it needs more than the linear
factor (or never gets there): the recorded multiplier is therefore capped at
the depth, m = min(depth, m_worst), so a stack is narrowed below the linear
rule only where ngspice shows the narrower stack still matches the inverter
on its slowest input, and never widened.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import cellsim

DEPTHS = (1, 2, 3, 4)
M_STEP = 0.10
POSITIONS = ("top", "bottom")


@dataclass
class StackFactor:
    kind: str            # 'n' or 'p'
    depth: int
    m: float             # recorded multiplier: min(depth, m_worst), 2 decimals
    m_top: float | None  # multiplier matching the inverter, top input (None: > sweep)
    m_bottom: float | None
    ref_ps: float = 0.0  # unit inverter delay the stack is matched to
    top_ps: float = 0.0  # stack delay at the recorded m, top input switching
    bottom_ps: float = 0.0

    @property
    def m_worst(self):
        if self.m_top is None or self.m_bottom is None:
            return None
        return max(self.m_top, self.m_bottom)

    @property
    def capped(self) -> bool:
        return self.m_worst is None or self.m_worst > self.depth


def _grid(depth):
    hi = depth + 1.5
    n = int(round((hi - 1.0) / M_STEP))
    return [round(1.0 + i * M_STEP, 3) for i in range(n + 1)]


def _crossing(ms, ds, ref):
    """Smallest m (linear interpolation) with delay ds(m) <= ref, or None if
    the swept range never gets there; ds falls with m."""
    for i in range(1, len(ms)):
        if ds[i] <= ref:
            if ds[i - 1] <= ref:
                return ms[i - 1]
            t = (ds[i - 1] - ref) / (ds[i - 1] - ds[i])
            return ms[i - 1] + t * (ms[i] - ms[i - 1])
    return None


def _r2(x):
    return None if x is None else round(x + 1e-9, 2)


def measure_factors(wn: float, wp: float, log=print) -> dict:
    """{(kind, depth): StackFactor}; two ngspice runs (n and p) in parallel,
    then one confirming run at the recorded multipliers."""
    batches, index = [], []
    for kind in ("n", "p"):
        probes, idx = [cellsim.stack_probe(f"{kind}ref", kind, 1, "top", 1.0, wn, wp)], []
        for depth in DEPTHS[1:]:
            for pos in POSITIONS:
                for m in _grid(depth):
                    tag = f"{kind}{depth}{pos[0]}{int(round(m * 1000))}"
                    probes.append(cellsim.stack_probe(tag, kind, depth, pos, m, wn, wp))
                    idx.append((depth, pos, m))
        batches.append((probes, []))
        index.append(idx)
    res = cellsim.run_batches(batches, jobs=2)
    table = {}
    for kind, idx, got in zip(("n", "p"), index, res):
        sel = 1 if kind == "n" else 0          # tPHL for nfet stacks, tPLH for pfet
        ref = got[0][sel]
        table[(kind, 1)] = StackFactor(kind, 1, 1.0, 1.0, 1.0)
        for depth in DEPTHS[1:]:
            cross = {}
            for pos in POSITIONS:
                pts = [(m, r[sel]) for (d, p, m), r in zip(idx, got[1:])
                       if d == depth and p == pos]
                cross[pos] = _r2(_crossing([m for m, _ in pts], [x for _, x in pts], ref))
            f = StackFactor(kind, depth, 0.0, cross["top"], cross["bottom"])
            f.m = float(depth) if f.capped else f.m_worst
            table[(kind, depth)] = f
        log(f"{kind}fet stacks: " + ", ".join(
            f"m{d} = {table[(kind, d)].m:.2f}" for d in DEPTHS))
    return confirm(table, wn, wp)


def confirm(table: dict, wn: float, wp: float) -> dict:
    """Time each stack at its recorded multiplier (top and bottom input)."""
    batches = []
    for kind in ("n", "p"):
        probes = []
        for depth in DEPTHS:
            for pos in POSITIONS:
                probes.append(cellsim.stack_probe(f"c{kind}{depth}{pos[0]}", kind, depth,
                                                  pos, table[(kind, depth)].m, wn, wp))
        batches.append((probes, []))
    res = cellsim.run_batches(batches, jobs=2)
    for kind, got in zip(("n", "p"), res):
        sel = 1 if kind == "n" else 0
        ref = got[0][sel]
        for j, depth in enumerate(DEPTHS):
            f = table[(kind, depth)]
            f.ref_ps = ref * 1e12
            f.top_ps, f.bottom_ps = got[2 * j][sel] * 1e12, got[2 * j + 1][sel] * 1e12
    return table
