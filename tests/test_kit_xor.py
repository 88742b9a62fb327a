"""Not a kit cell: our cells equal no kit cell; copies of a kit cell (straight, shifted,
mirrored) are caught; a copy with one met1 shape moved is not equal."""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.kit_xor import kit_xor, std_cell_libs

HD = "sky130_fd_sc_hd"
INV = "sky130_fd_sc_hd__inv_1"
ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(HD not in std_cell_libs(), reason="no sky130_fd_sc_hd kit")


@pytest.fixture(scope="module")
def built(library_build):
    return library_build


def _copy(tmp: Path, name: str, shift=(0.0, 0.0), mirror_y=False, nudge_met1=False) -> Path:
    """Kit inv_1 flattened, renamed `name`, optionally mirrored/shifted/damaged."""
    src = kit_cell_gds(INV, tmp / "src.gds")
    lib = gdstk.read_gds(str(src))
    polys = lib[INV].get_polygons()  # met1 is drawn as paths in the kit: all as polygons
    cell = gdstk.Cell(name)
    if nudge_met1:
        m1 = [p for p in polys if (p.layer, p.datatype) == (68, 20)]
        m1[0].translate(0, 0.005)
    for p in polys:
        if mirror_y:
            p.mirror((0, 0), (0, 1))
        p.translate(*shift)
        cell.add(p)
    out = gdstk.Library(unit=lib.unit, precision=lib.precision)
    out.add(cell)
    g = tmp / "gds" / f"{name}.gds"
    g.parent.mkdir(exist_ok=True)
    out.write_gds(str(g))
    return g


def test_our_cells_are_not_kit_cells(built, say):
    """Against every standard-cell library under $PDK_ROOT/sky130A/libs.ref."""
    gds = sorted((built / "gds").glob("*.gds"))
    assert len(gds) == len(list((ROOT / "cells").glob("*.spice")))
    libs = std_cell_libs()
    r = kit_xor(gds, libs, no_filter=True)   # every pair XORed in all 8 orientations
    assert r["our_cells"] == len(gds)
    assert r["libs"][HD]["kit_cells"] > 400
    assert r["pairs"] == r["our_cells"] * sum(v["kit_cells"] for v in r["libs"].values())
    assert r["pairs_xored"] == r["pairs"]
    assert r["equal"] == []
    say(f"KIT XOR: {r['our_cells']} cells x "
        + ", ".join(f"{k} ({v['kit_cells']} cells)" for k, v in r["libs"].items())
        + f" = {r['pairs']} pairs, {r['pairs_xored']} XORed on diff/poly/li1/met1 in 8 orientations; "
        f"equal: {len(r['equal'])}")


@pytest.mark.parametrize("kw", [{}, {"shift": (3.21, -1.7)},
                                {"mirror_y": True, "shift": (5.0, 0.0)}],
                         ids=["straight", "shifted", "mirrored"])
def test_kit_copy_is_caught(tmp_path, kw, say):
    g = _copy(tmp_path, "if12t__inv_1", **kw)
    r = kit_xor([g], [HD])
    assert r["our_cells"] == 1
    assert INV in {e["kit"] for e in r["equal"]}, r["equal"]
    assert r["pairs_xored"] >= 1
    say(f"DAMAGE kit inv_1 copied as our cell {kw or ''} -> caught by kit XOR: "
        f"equal to {sorted({e['kit'] for e in r['equal']})}")


def test_damaged_copy_is_not_equal(tmp_path):
    g = _copy(tmp_path, "if12t__inv_1", nudge_met1=True)
    assert kit_xor([g], [HD])["equal"] == []


def test_cli_exit_codes(tmp_path, built):
    _copy(tmp_path, "if12t__inv_1", shift=(1.0, 1.0))
    cmd = [sys.executable, "-m", "idealfold.checks.kit_xor", "--lib", HD, "--build"]
    bad = subprocess.run(cmd + [str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert f"EQUAL: if12t__inv_1 == {HD}/{INV}" in bad.stdout
    # exit 0 on one of our cells (the whole library: test_our_cells_are_not_kit_cells)
    ours = tmp_path / "ours"
    (ours / "gds").mkdir(parents=True)
    shutil.copy(built / "gds" / "if12t__inv_1.gds", ours / "gds")
    good = subprocess.run(cmd + [str(ours)], capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0, good.stdout + good.stderr
    assert "0 equal pairs" in good.stdout
    empty = subprocess.run(cmd + [str(tmp_path / "nothing")], capture_output=True, text=True,
                           cwd=ROOT)
    assert empty.returncode == 2
