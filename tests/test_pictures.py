"""make pictures: one PNG per cell from its GDS (KLayout), sized by the cell; a cell
without a layout is refused by name."""
import os
import shutil
import struct
from pathlib import Path

import pytest

from idealfold.cellgen.generate import generate
from idealfold.checks._common import CheckError
from idealfold.views.pictures import PX_PER_UM, render

REPO = Path(__file__).resolve().parents[1]

if os.environ.get("CI") == "true":
    assert shutil.which("klayout"), "klayout missing under CI"
pytestmark = pytest.mark.skipif(not shutil.which("klayout"), reason="klayout not on PATH")


def _png_size(p: Path) -> tuple:
    head = p.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_pictures_of_two_cells(tmp_path):
    for c in ("inv_1", "nand2_1"):
        generate(REPO / "cells" / f"if12t__{c}.spice", tmp_path)
    done = render(tmp_path)
    assert sorted(p.name for p in done) == ["if12t__inv_1.png", "if12t__nand2_1.png"]
    (wi, hi), (wn, hn) = (_png_size(tmp_path / "png" / n) for n in
                          ("if12t__inv_1.png", "if12t__nand2_1.png"))
    assert hi == hn and wn - wi == round(0.46 * PX_PER_UM)   # nand2_1 is one site wider
    # not a blank frame: the layout's colours fill a good part of it
    assert (tmp_path / "png" / "if12t__inv_1.png").stat().st_size > 5000


def test_missing_layout_is_named(tmp_path):
    generate(REPO / "cells" / "if12t__inv_1.spice", tmp_path)
    with pytest.raises(CheckError, match="if12t__nor9_1: no layout"):
        render(tmp_path, ["if12t__inv_1", "if12t__nor9_1"])
    print("DAMAGE pictures asked for a cell with no GDS -> refused by name")
