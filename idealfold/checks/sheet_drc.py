"""The per-cell DRC of many cells in one Magic and one KLayout run.

Each cell's `tap | cell | tap` (the arrangement the per-cell check runs on,
arrays.tap_cell_tap) is one row of a sheet GDS (arrays.tap_cell_tap_sheet), row i at
(0, i * ROW_PITCH_UM); each tool runs once on the sheet and every violation is given
to its row:
- Magic: each error box to the row whose extent, grown by half the gap, holds it;
- KLayout (deep mode: an item is reported in the cell it was found in): an item in a
  cell of a row to that row (no cell is shared between rows), an item in the sheet's
  top cell by its geometry, as for Magic.
A violation that fits no row, or more than one, is a CheckError, never dropped.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ._common import cli, CheckError, DrcResult
from .arrays import tap_cell_tap_sheet
from .klayout_drc import klayout_drc_items
from .magic_drc import magic_drc_boxes

SHEET_TOP = "idf_drc_sheet"
# Rows at least this far apart (um) share no rule. The longest reaches are LU.2/LU.3
# (Magic: a diffusion must have a tap within 15 um) and the nwell tap rule nwell.4
# (each nwell must hold a tap): a row within 15 um could lend its taps to a cell and
# hide a missing one, and rows whose nwells touched would share a tap. Spacing rules
# reach at most a few um (Magic's whole interaction halo is 19.66 um).
ROW_GAP_UM = 50.0
# Magic checks (and `drc listall why` rechecks) an area in squares of its DRC step
# size, aligned to the origin, and cuts error boxes at square edges and at the edges
# of the interaction areas it finds in a square. The step is 16 x the largest rule
# distance, the halo: 314.56 um for sky130A drc(full) (halo 19.66 um; measured with
# magic 8.3.629 from `drc statistics` squares, see tests/test_checks_drc.py). A row
# at (0, 2 * i * step) meets the squares exactly as a lone tap|cell|tap at the
# origin does, and is alone in every square it touches, so it gets the boxes, and
# the counts, of its per-cell run.
MAGIC_STEP_UM = 314.56
ROW_PITCH_UM = 2 * MAGIC_STEP_UM

Box = tuple[float, float, float, float]


def _row_of(box: Box, rows: dict[str, Box]) -> str:
    """The one row whose extent grown by half the gap holds box."""
    m = ROW_GAP_UM / 2
    hits = [c for c, (x0, y0, x1, y1) in rows.items()
            if x0 - m <= box[0] and y0 - m <= box[1] and box[2] <= x1 + m and box[3] <= y1 + m]
    if len(hits) != 1:
        raise CheckError(f"violation at {box} lies in {len(hits)} rows of the sheet: "
                         f"{hits[:3]}")
    return hits[0]


def sheet_drc(cells: list[tuple[str | Path, str]], tap_gds: str | Path, tap: str,
              work: str | Path, threads: int = 2
              ) -> tuple[dict[str, dict[str, DrcResult]], dict[str, float]]:
    """({cell: {"magic_drc": DrcResult, "klayout_drc": DrcResult}}, seconds per step):
    the results magic_drc and klayout_drc give on the cell's own tap|cell|tap, from
    one run of each on a sheet of all of them (written to work/<SHEET_TOP>.gds)."""
    t0 = time.perf_counter()
    gds = Path(work).resolve() / f"{SHEET_TOP}.gds"
    rows, owner = tap_cell_tap_sheet(cells, tap_gds, tap, gds, SHEET_TOP, ROW_PITCH_UM)
    reach = MAGIC_STEP_UM - ROW_GAP_UM / 2     # from a row's origin, up and down
    for i, (c, (_, y0, _, y1)) in enumerate(rows.items()):
        if not (-reach < y0 - i * ROW_PITCH_UM and y1 - i * ROW_PITCH_UM < reach):
            raise CheckError(f"row of {c} reaches beyond {reach:g} um of its origin")
    times = {"gds": time.perf_counter() - t0}
    magic: dict[str, list[str]] = {c: [] for c in rows}
    for why, box in magic_drc_boxes(gds, SHEET_TOP):
        magic[_row_of(box, rows)].append(why)
    times["magic_drc"] = time.perf_counter() - t0 - times["gds"]
    klay: dict[str, list[str]] = {c: [] for c in rows}
    for cat, cell, box in klayout_drc_items(gds, SHEET_TOP, threads):
        if cell == SHEET_TOP:
            if box is None:
                raise CheckError(f"KLayout item {cat!r} in {cell} has no geometry")
            klay[_row_of(box, rows)].append(cat)
        elif cell.split(":")[0] in owner:      # "<cell>:<variant>" for a cell variant
            klay[owner[cell.split(":")[0]]].append(cat)
        else:
            raise CheckError(f"KLayout item {cat!r} in unknown cell {cell!r}")
    times["klayout_drc"] = time.perf_counter() - t0 - times["gds"] - times["magic_drc"]
    return ({c: {"magic_drc": DrcResult.count(magic[c]),
                 "klayout_drc": DrcResult.count(klay[c])} for c in rows},
            {k: round(v, 2) for k, v in times.items()})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", help="folder for the sheet GDS")
    ap.add_argument("--tap", required=True, help="tap.gds:TAPCELL")
    ap.add_argument("cells", nargs="+", help="cell.gds:CELL")
    a = ap.parse_args(argv)
    tg, tn = a.tap.rsplit(":", 1)
    res, _ = sheet_drc([tuple(s.rsplit(":", 1)) for s in a.cells], tg, tn, a.work)
    for c, r in res.items():
        for tool, d in r.items():
            print(f"{c} {tool} {d.total} {dict(sorted(d.by_rule.items()))}")
    return 0 if all(d.clean for r in res.values() for d in r.values()) else 1


if __name__ == "__main__":
    sys.exit(cli(main))
