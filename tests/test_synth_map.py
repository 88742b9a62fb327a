"""Yosys maps every storage kind onto if12t cells the way ORFS's synth.tcl does
(LATCH_MAP_FILE techmap, then dfflibmap on the Liberty), and a latch map pointing
at a cell that is not in the library is caught."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "tests" / "cases" / "synth" / "seq_kinds.v"
LIB = REPO / "lib" / "if12t__tt_025C_1v80.lib"
LATCH_MAP = REPO / "platform" / "cells_latch.v"

if os.environ.get("CI") == "true":
    assert shutil.which("yosys"), "yosys missing under CI"
pytestmark = pytest.mark.skipif(not shutil.which("yosys"), reason="yosys not on PATH")


def _map(tmp_path, latch_map: Path) -> dict:
    script = tmp_path / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {RTL}", "synth -top seq_kinds -flatten",
        f"techmap -map {latch_map}", "techmap",
        f"dfflibmap -liberty {LIB}", f"abc -liberty {LIB}", "opt_clean",
        f"read_liberty -lib {LIB}", "hierarchy -check", "stat"]) + "\n")
    p = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "log"), "-s", str(script)],
                       capture_output=True, text=True, timeout=300)
    log = (tmp_path / "log").read_text() if (tmp_path / "log").exists() else ""
    if p.returncode:
        raise RuntimeError(p.stdout[-2000:] + p.stderr[-2000:])
    stat = log[log.rindex("Printing statistics"):]
    # `stat` lists each cell type as "<count>   <type>" under the cell total
    return {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+(\S+)\s*$", stat, re.M)
            if c not in ("wires", "cells", "ports") and not c.endswith("bits")}


def test_every_storage_kind_maps(tmp_path):
    cells = _map(tmp_path, LATCH_MAP)
    got = {c for c in cells if c.startswith("if12t__")}
    assert "if12t__dlxtp_1" in got and cells["if12t__dlxtp_1"] == 2, cells
    assert {"if12t__dfrtp_1", "if12t__dfstp_1"} <= got, cells
    assert got & {"if12t__dfxtp_1", "if12t__dfxtp_2", "if12t__edfxtp_1"}, cells
    assert set(cells) == got, cells                 # nothing left generic


def test_latch_map_to_a_missing_cell_is_caught(tmp_path):
    bad = tmp_path / "cells_latch.v"
    bad.write_text(LATCH_MAP.read_text().replace("if12t__dlxtp_1", "if12t__dlxtp_9"))
    with pytest.raises(RuntimeError, match="if12t__dlxtp_9"):
        _map(tmp_path, bad)
    print("DAMAGE latch map naming a cell not in the Liberty -> caught by Yosys hierarchy -check")
