"""Fold devices wider than the row allows into parallel fingers.

Every finger of one device has the same drain, gate and source; fingers
alternate orientation in the chain so that they share diffusion.  For each
gate net the P and N rows get the same number of fingers, so that one poly
column serves both rows.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geometry.shapes import GRID_NM
from ..netlist.model import Device, NetlistError, Subckt


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str      # 'n' or 'p'
    gate: str
    a: str         # one diffusion terminal (drain)
    b: str         # the other (source)
    w: int         # nm
    index: int     # finger number within the device


def _split(total_nm: int, n: int) -> list[int]:
    """n widths on the 5 nm grid summing to total, as equal as the grid allows."""
    units = total_nm // GRID_NM
    base, extra = divmod(units, n)
    return [(base + (1 if i < extra else 0)) * GRID_NM for i in range(n)]


MAX_FINGERS = 16  # a device needing more does not fit a cell row, even folded


def fold(sub: Subckt, max_w: dict[str, int], min_w: int = 420) -> list[Finger]:
    """Fingers for every device; max_w maps 'n'/'p' to the finger limit in nm."""
    need: dict[Device, int] = {}
    for d in sub.devices:
        w = round(d.w * 1000)
        n = max(1, math.ceil(w / max_w[d.kind]))
        for extra in range(3):          # prefer equal fingers on the grid (no width steps)
            if w % ((n + extra) * GRID_NM) == 0 and w / (n + extra) >= min_w:
                n += extra
                break
        if n > MAX_FINGERS:
            raise NetlistError(sub.path, d.line, f"device {d.name} (w={d.w}) does not fit even "
                               f"folded: it needs {n} fingers of at most "
                               f"{max_w[d.kind] / 1000} um, limit {MAX_FINGERS}")
        if w / n < min_w:
            raise NetlistError(sub.path, d.line, f"device {d.name} cannot be folded: w={d.w}")
        need[d] = n
    # equal finger counts per gate net across the two rows
    for gate in {d.gate for d in sub.devices}:
        rows = {k: [d for d in sub.devices if d.gate == gate and d.kind == k] for k in "np"}
        if not rows["n"] or not rows["p"]:
            continue
        target = max(sum(need[d] for d in rows[k]) for k in "np")
        for k in "np":
            while sum(need[d] for d in rows[k]) < target:
                ok = [d for d in rows[k] if round(d.w * 1000) / (need[d] + 1) >= min_w
                      and round(d.w * 1000) % ((need[d] + 1) * GRID_NM) == 0]
                if not ok:
                    break  # no equal split left; the row gets a hole under this gate
                need[max(ok, key=lambda d: d.w / need[d])] += 1
    fingers = []
    for d in sub.devices:
        for i, w in enumerate(_split(round(d.w * 1000), need[d])):
            fingers.append(Finger(d.name, d.kind, d.gate, d.drain, d.source, w, i))
    return fingers
