"""Magic DRC, style drc(full), on a GDS top cell.

The total is printed by our own Tcl and parsed here (magic always exits 0,
`drc count` returns nothing). The box is grown 1 um so errors touching the
cell bounding box are listed too. A lone cell with no taps shows nwell.4,
LU.2 and LU.3 (real; they go away with a tap beside it).
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

from ._common import (cli, CheckError, DrcResult, check_gds_top, check_magic_log,
                      magic_load_script, run_magic)

_BOX = re.compile(r"^IDF_BOX (\S+) (\S+) (\S+) (\S+)\t(.*)$")
_TOTAL = re.compile(r"^IDF_TOTAL (\d+)$")
_SCALE = re.compile(r"^IDF_SCALE (\S+)$")

Box = tuple[float, float, float, float]


def magic_drc_boxes(gds_path: str | Path, top_cell: str) -> list[tuple[str, Box]]:
    """Every error box of `drc listall why` (rule text, (x0, y0, x1, y1) in um in
    top_cell's coordinates), for the whole top cell grown 1 um."""
    check_gds_top(gds_path, top_cell)
    script = magic_load_script(gds_path, top_cell) + """
box grow c 1um
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set why [string map {"\\n" " "} $why]
    foreach b $boxes {
        puts "IDF_BOX [join $b { }]\t$why"
    }
    incr total [llength $boxes]
}
puts "IDF_SCALE [cif scale out]"
puts "IDF_TOTAL $total"
"""
    with tempfile.TemporaryDirectory(prefix="idf_mdrc_") as tmp:
        log = run_magic(script, Path(tmp))
    check_magic_log(log)
    boxes: list[tuple[str, Box]] = []
    total = scale = None
    for line in log.splitlines():
        if m := _BOX.match(line):
            boxes.append((m.group(5), tuple(float(v) for v in m.group(1, 2, 3, 4))))
        elif m := _SCALE.match(line):   # um per unit, printed in single precision
            scale = round(float(m.group(1)), 9)
        elif m := _TOTAL.match(line):
            total = int(m.group(1))
    if total is None or scale is None:
        raise CheckError("Magic DRC printed no total:\n" + log[-2000:])
    if total != len(boxes):
        raise CheckError(f"Magic DRC total {total} != {len(boxes)} boxes read")
    return [(why, tuple(v * scale for v in b)) for why, b in boxes]


def magic_drc(gds_path: str | Path, top_cell: str) -> DrcResult:
    """Error boxes per rule text (magic_drc_boxes)."""
    return DrcResult.count(why for why, _ in magic_drc_boxes(gds_path, top_cell))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top_cell")
    a = ap.parse_args(argv)
    r = magic_drc(a.gds, a.top_cell)
    for rule, n in sorted(r.by_rule.items()):
        print(f"{n:6d}  {rule}")
    print(f"total {r.total}")
    return 0 if r.clean else 1


if __name__ == "__main__":
    sys.exit(cli(main))
