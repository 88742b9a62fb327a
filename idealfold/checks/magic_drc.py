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

_RULE = re.compile(r"^IDF_RULE (\d+)\t(.*)$")
_TOTAL = re.compile(r"^IDF_TOTAL (\d+)$")


def magic_drc(gds_path: str | Path, top_cell: str) -> DrcResult:
    check_gds_top(gds_path, top_cell)
    script = magic_load_script(gds_path, top_cell) + """
box grow c 1um
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    puts "IDF_RULE $n\t[string map {"\\n" " "} $why]"
    incr total $n
}
puts "IDF_TOTAL $total"
"""
    with tempfile.TemporaryDirectory(prefix="idf_mdrc_") as tmp:
        log = run_magic(script, Path(tmp))
    check_magic_log(log)
    by_rule: dict[str, int] = {}
    total = None
    for line in log.splitlines():
        if m := _RULE.match(line):
            by_rule[m.group(2)] = by_rule.get(m.group(2), 0) + int(m.group(1))
        elif m := _TOTAL.match(line):
            total = int(m.group(1))
    if total is None:
        raise CheckError("Magic DRC printed no total:\n" + log[-2000:])
    if total != sum(by_rule.values()):
        raise CheckError(f"Magic DRC total {total} != sum of rules {by_rule}")
    return DrcResult(total, by_rule)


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
