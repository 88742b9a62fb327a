"""Magic .mag writer (our own): layers become Magic types, one type per point a plane.

Magic keeps one type per point on each plane, so overlapping drawn layers
are resolved here: diffusion under poly becomes nmos/pmos, licon on
diffusion becomes ndiffc/pdiffc, and so on, then written as disjoint rects.
Coordinates: `magscale 1 2`, one unit = 5 nm.
"""
from __future__ import annotations

import time
from pathlib import Path

from ..geometry.shapes import Cell, Rect
from ..tech.sky130 import LAYERS
from .atomic import atomic_write

UNIT = 5  # nm per Magic unit under magscale 1 2


def _active_type(here: set[str]) -> str | None:
    n = "nsdm" in here
    if "diff" in here and "areaid_diode" in here and n and "poly" not in here:
        return "ndiodec" if "licon1" in here else "ndiode"
    if "licon1" in here:
        if "poly" in here and "diff" not in here:
            return "polycont"
        if "diff" in here:
            return "ndiffc" if n else "pdiffc"
        if "tap" in here:
            return "nsubdiffcont" if n else "psubdiffcont"
    if "diff" in here:
        if "poly" in here:
            return "nmos" if n else "pmos"
        return "ndiff" if n else "pdiff"
    if "tap" in here:
        return "nsubdiff" if n else "psubdiff"
    if "poly" in here:
        return "poly"
    return None


def _li_type(here: set[str], active: str | None) -> str | None:
    if active in ("ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "ndiodec"):
        return active
    if "mcon" in here:
        return "viali"
    if "li1" in here:
        return "locali"
    return None


def _m1_type(here: set[str]) -> str | None:
    if "mcon" in here:
        return "viali"
    return "metal1" if "met1" in here else None


def _well_type(here: set[str]) -> str | None:
    if "nwell" in here:
        return "nwell"
    return "pwell" if "pwell" in here else None


def _planes(rects: list[Rect]) -> dict[str, list[tuple[int, int, int, int]]]:
    """Decompose drawn rects into disjoint Magic-typed rects on a compressed grid."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    xi = {x: i for i, x in enumerate(xs)}
    yi = {y: i for i, y in enumerate(ys)}
    cover = [[set() for _ in range(len(xs) - 1)] for _ in range(len(ys) - 1)]
    for r in rects:
        for j in range(yi[r.y0], yi[r.y1]):
            row = cover[j]
            for i in range(xi[r.x0], xi[r.x1]):
                row[i].add(r.layer)
    out: dict[str, list] = {}
    for j, row in enumerate(cover):
        run = {}
        for i, here in enumerate(row + [set()]):
            act = _active_type(here) if here else None
            types = {t for t in (act, _li_type(here, act), _m1_type(here), _well_type(here)) if t}
            # close runs that ended; open new ones
            for t in list(run):
                if t not in types:
                    out.setdefault(t, []).append((xs[run.pop(t)], ys[j], xs[i], ys[j + 1]))
            for t in types:
                run.setdefault(t, i)
    return out


def write_mag(cell: Cell, path: str | Path, timestamp: int | None = None) -> Path:
    rects = [r for r in cell.flat_rects() if "." not in r.layer and r.layer != "areaid_sc"]
    planes = _planes(rects)
    lines = ["magic", "tech sky130A", "magscale 1 2",
             f"timestamp {timestamp if timestamp is not None else int(time.time())}"]
    for t in sorted(planes):
        lines.append(f"<< {t} >>")
        for x0, y0, x1, y1 in sorted(planes[t], key=lambda b: (b[1], b[0])):
            lines.append(f"rect {x0 // UNIT} {y0 // UNIT} {x1 // UNIT} {y1 // UNIT}")
    pins = {r.net: r for r in cell.rects if r.layer.endswith(".pin")}
    lines.append("<< labels >>")
    for k, lb in enumerate(cell.labels, 1):
        mtype = LAYERS[lb.layer].magic
        r = pins.get(lb.text)
        if r is not None and r.layer.split(".")[0] == lb.layer:
            box = (r.x0, r.y0, r.x1, r.y1)
        else:
            box = (lb.x, lb.y, lb.x, lb.y)
        lines.append(f"rlabel {mtype} {' '.join(str(v // UNIT) for v in box)} 0 {lb.text}")
        if lb.pin:
            lines.append(f"port {k} nsew")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {cell.width // UNIT} {cell.height // UNIT}")
    lines.append("<< end >>")
    with atomic_write(path) as tmp:
        tmp.write_text("\n".join(lines) + "\n")
    return Path(path)
