"""Test arrays of cells for DRC/LVS in context (gdstk).

tap_cell_tap(): `tap | cell | tap` in one row.
tap_cell_tap_sheet(): that row for each of several cells, the rows stacked at a pitch.
abut_array(): a row of cells with a tap at each end, and a second row
mirrored (MX) on top of it so the two rows share the VPWR rail at y = height.
Cells abut at their boundary (areaid.sc, GDS 81/4): widths and the row
height come from that box, never from the drawn geometry.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

from ._common import cli, CheckError

BOUNDARY = (81, 4)  # areaid.sc


class _Cells:
    """Cells gathered from several GDS files, by name."""

    def __init__(self):
        self.cells: dict[str, gdstk.Cell] = {}

    def get(self, gds: str | Path, name: str) -> gdstk.Cell:
        lib = gdstk.read_gds(str(gds))
        found = {c.name: c for c in lib.cells}
        if name not in found:
            raise CheckError(f"cell {name!r} not in {gds}")
        top = found[name]
        for c in [top] + list(top.dependencies(True)):
            if not isinstance(c, gdstk.Cell):
                raise CheckError(f"{gds}: raw cell {c.name} not supported")
            old = self.cells.get(c.name)
            if old is None:
                self.cells[c.name] = c
            elif len(old.get_polygons()) != len(c.get_polygons()):
                raise CheckError(f"two different cells named {c.name!r}")
        return self.cells[name]


def boundary(cell: gdstk.Cell) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) of the cell's 81/4 boundary (um)."""
    polys = [p for p in cell.get_polygons(depth=0)
             if (p.layer, p.datatype) == BOUNDARY]
    if not polys:
        raise CheckError(f"cell {cell.name} has no boundary on {BOUNDARY}")
    (x0, y0), (x1, y1) = gdstk.Polygon(
        [pt for p in polys for pt in p.points]).bounding_box()
    return x0, y0, x1, y1


def _row(top: gdstk.Cell, cells: list[gdstk.Cell], y: float, mirror: bool) -> float:
    """Place cells left to right from x=0, boundary bottom at y (mirrored: boundary top at y)."""
    x = 0.0
    for c in cells:
        x0, y0, x1, y1 = boundary(c)
        if mirror:  # MX: cell y -> -y; its y1 edge lands on y, y0 edge above
            top.add(gdstk.Reference(c, (x - x0, y + y1), x_reflection=True))
        else:
            top.add(gdstk.Reference(c, (x - x0, y - y0)))
        x += x1 - x0
    return x


def _write(lib: gdstk.Library, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return out


def _library(top: gdstk.Cell, pool: _Cells) -> gdstk.Library:
    if top.name in pool.cells:
        raise CheckError(f"top name {top.name!r} clashes with a placed cell")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    return lib


def _tap_cell_tap(cell_gds: str | Path, cell: str, tap_gds: str | Path, tap: str,
                  top_name: str) -> gdstk.Library:
    pool = _Cells()
    c, t = pool.get(cell_gds, cell), pool.get(tap_gds, tap)
    top = gdstk.Cell(top_name)
    _row(top, [t, c, t], 0.0, False)
    return _library(top, pool)


def tap_cell_tap(cell_gds: str | Path, cell: str, tap_gds: str | Path, tap: str,
                 out_gds: str | Path, top_name: str) -> Path:
    """Write out_gds with top_name = tap | cell | tap."""
    return _write(_tap_cell_tap(cell_gds, cell, tap_gds, tap, top_name), out_gds)


def _renamed(top: gdstk.Cell, suffix: str) -> gdstk.Cell:
    """A copy of top and of every cell under it, each named name + suffix."""
    copies = {c.name: c.copy(c.name + suffix, deep_copy=True)
              for c in [top] + list(top.dependencies(True))}
    for c in copies.values():
        for ref in c.references:
            ref.cell = copies[ref.cell.name]
    return copies[top.name]


def tap_cell_tap_sheet(cells: list[tuple[str | Path, str]], tap_gds: str | Path, tap: str,
                       out_gds: str | Path, top_name: str, pitch: float
                       ) -> tuple[dict[str, tuple[float, float, float, float]], dict[str, str]]:
    """Write out_gds with top_name holding, for each cell i, the instances of
    tap_cell_tap's top moved up by i * pitch, so the same hierarchy as there (top ->
    tap, cell, tap); the cells under row i are copies named `<name>__row<i>`, none
    shared between rows. Returns ({cell: (x0, y0, x1, y1)}, each row's extent in
    top_name's coordinates (um); {name in the sheet: cell whose row holds it})."""
    top = gdstk.Cell(top_name)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    extents, owner = {}, {}
    for i, (g, n) in enumerate(cells):
        row = _renamed(_tap_cell_tap(g, n, tap_gds, tap, f"{n}_ttc").top_level()[0],
                       f"__row{i}")
        if n in extents or row.polygons or row.paths or row.labels:
            raise CheckError(f"row of {n}: named twice, or shapes outside its cells")
        (x0, y0), (x1, y1) = row.bounding_box()
        extents[n] = (x0, y0 + i * pitch, x1, y1 + i * pitch)
        for ref in row.references:
            ref.origin = (ref.origin[0], ref.origin[1] + i * pitch)
            top.add(ref)
        subs = row.dependencies(True)
        lib.add(*subs)
        owner.update({c.name: n for c in subs})
    lib.add(top)
    names = [c.name for c in lib.cells]
    if len(set(names)) != len(names):
        raise CheckError(f"cell names clash in the sheet: {sorted(names)[:10]}")
    _write(lib, out_gds)
    return extents, owner


def abut_array(cells: list[tuple[str | Path, str]], tap_gds: str | Path, tap: str,
               out_gds: str | Path, top_name: str) -> Path:
    """Two rows: tap, cells..., tap; the upper row mirrored (MX) sharing VPWR at y = height."""
    pool = _Cells()
    row = [pool.get(g, n) for g, n in cells]
    t = pool.get(tap_gds, tap)
    heights = {round(boundary(c)[3] - boundary(c)[1], 4) for c in row + [t]}
    if len(heights) != 1:
        raise CheckError(f"cells of different heights {sorted(heights)}")
    h = heights.pop()
    top = gdstk.Cell(top_name)
    _row(top, [t] + row + [t], 0.0, False)
    _row(top, [t] + row + [t], h, True)
    return _write(_library(top, pool), out_gds)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out_gds")
    ap.add_argument("top_name")
    ap.add_argument("--tap", required=True, help="tap.gds:TAPCELL")
    ap.add_argument("cells", nargs="+", help="cell.gds:CELL (one: tap|cell|tap; "
                    "with --array: a two-row abutment array)")
    ap.add_argument("--array", action="store_true")
    a = ap.parse_args(argv)
    tg, tn = a.tap.rsplit(":", 1)
    cells = [tuple(s.rsplit(":", 1)) for s in a.cells]
    if a.array:
        print(abut_array(cells, tg, tn, a.out_gds, a.top_name))
    else:
        if len(cells) != 1:
            ap.error("tap|cell|tap takes one cell (use --array for several)")
        print(tap_cell_tap(cells[0][0], cells[0][1], tg, tn, a.out_gds, a.top_name))
    return 0


if __name__ == "__main__":
    sys.exit(cli(main))
