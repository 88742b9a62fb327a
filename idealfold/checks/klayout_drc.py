"""KLayout DRC with the kit deck sky130A_mr.drc (feol, beol, offgrid all on).

The deck checks nothing unless feol/beol are set, and it does not check taps
or latch-up (Magic does): run both. Violations are counted as <item>s in the
report database, per item <category>.
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

from ._common import cli, KLAYOUT_DECK, CheckError, DrcResult, check_gds_top, run_tool


Box = tuple[float, float, float, float]
_XY = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def lyrdb_items(path: Path, top_cell: str | None = None) -> list[tuple[str, str, Box | None]]:
    """Every item of the report: (category, cell it was reported in, bounding box (um,
    in that cell's coordinates) of the coordinates in its <values>, None if they hold
    none). Checks the report is complete and for top_cell."""
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"KLayout wrote no report {path}")
    root = ET.parse(path).getroot()
    if root.tag != "report-database" or root.find("categories") is None \
            or root.find("items") is None:
        raise CheckError(f"not a complete lyrdb: {path}")
    ncat = len(root.findall("./categories//category"))
    if ncat < 50:  # the deck with feol+beol defines a few hundred rules
        raise CheckError(f"only {ncat} rule categories in {path}: deck did not run fully")
    if top_cell is not None and root.findtext("top-cell") != top_cell:
        raise CheckError(f"report top cell {root.findtext('top-cell')!r} != {top_cell!r}")
    items = []
    for item in root.find("items").findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        pts = [(float(x), float(y)) for v in item.iter("value")
               for x, y in _XY.findall(v.text or "")]
        box = (min(p[0] for p in pts), min(p[1] for p in pts),
               max(p[0] for p in pts), max(p[1] for p in pts)) if pts else None
        items.append((cat, (item.findtext("cell") or "").strip(), box))
    return items


def klayout_drc_items(gds_path: str | Path, top_cell: str,
                      threads: int = 2) -> list[tuple[str, str, Box | None]]:
    """Run the deck on top_cell; its report's lyrdb_items."""
    check_gds_top(gds_path, top_cell)
    gds = Path(gds_path).resolve()
    with tempfile.TemporaryDirectory(prefix="idf_kdrc_") as tmp:
        report = Path(tmp) / "drc.lyrdb"  # absolute: the deck resolves relative to input
        log = run_tool(["klayout", "-b", "-r", str(KLAYOUT_DECK),
                        "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}",
                        "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
                        "-rd", "offgrid=1", "-rd", f"thr={threads}"], Path(tmp))
        if "ERROR" in log:
            raise CheckError("KLayout DRC reported an error:\n" + log[-2000:])
        return lyrdb_items(report, top_cell)


def klayout_drc(gds_path: str | Path, top_cell: str, threads: int = 2) -> DrcResult:
    """Items per category (klayout_drc_items)."""
    return DrcResult.count(cat for cat, _, _ in klayout_drc_items(gds_path, top_cell, threads))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top_cell")
    a = ap.parse_args(argv)
    r = klayout_drc(a.gds, a.top_cell)
    for rule, n in sorted(r.by_rule.items()):
        print(f"{n:6d}  {rule}")
    print(f"total {r.total}")
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(cli(main))
