"""Test arrays: placement by the 81/4 boundary, mirrored second row, clean DRC, LVS nets."""
import gdstk
import pytest

from idealfold.checks._common import CheckError, subckt_body
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.arrays import abut_array, boundary, tap_cell_tap
from idealfold.checks.extract import extract_lvs
from idealfold.checks.magic_drc import magic_drc

INV, NAND, TAP = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                  "sky130_fd_sc_hd__tapvpwrvgnd_1")


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    for c in (INV, NAND, TAP):
        kit_cell_gds(c, d / f"{c}.gds")
    return d


def _refs(gds, top):
    lib = gdstk.read_gds(str(gds))
    return sorted((r.cell.name, round(r.origin[0], 3), round(r.origin[1], 3), r.x_reflection)
                  for r in lib[top].references)


def test_tap_cell_tap(kit, tmp_path):
    g = tap_cell_tap(kit / f"{INV}.gds", INV, kit / f"{TAP}.gds", TAP, tmp_path / "t.gds", "tct")
    assert _refs(g, "tct") == [(INV, 0.46, 0, False), (TAP, 0, 0, False), (TAP, 1.84, 0, False)]
    assert magic_drc(g, "tct").total == 0


def test_abut_array(kit, tmp_path):
    cells = [(kit / f"{INV}.gds", INV), (kit / f"{NAND}.gds", NAND)]
    g = abut_array(cells, kit / f"{TAP}.gds", TAP, tmp_path / "a.gds", "arr")
    refs = _refs(g, "arr")
    assert len(refs) == 8
    # upper row mirrored with its origin at 2 * height (VPWR shared at y = 2.72)
    assert {r[2] for r in refs if r[3]} == {5.44} and {r[2] for r in refs if not r[3]} == {0}
    lib = gdstk.read_gds(str(g))
    (x0, y0), (x1, y1) = lib["arr"].bounding_box()
    assert x1 - x0 > 0.46 * 2 + 1.38 * 2
    assert magic_drc(g, "arr").total == 0
    ports, body = subckt_body(extract_lvs(g, "arr", tmp_path).read_text(), "arr")
    assert sum(l.startswith("X") for l in body) == 4  # taps have no devices


def test_abut_array_height_mismatch(kit, tmp_path):
    lib = gdstk.read_gds(str(kit / f"{INV}.gds"))
    c = lib[INV]
    for p in [p for p in c.polygons if (p.layer, p.datatype) == (81, 4)]:
        c.remove(p)
    c.add(gdstk.rectangle((0, 0), (1.38, 4.08), layer=81, datatype=4))
    assert boundary(c) == (0, 0, 1.38, 4.08)
    lib.write_gds(str(tmp_path / "tall.gds"))
    with pytest.raises(CheckError):
        abut_array([(tmp_path / "tall.gds", INV)], kit / f"{TAP}.gds", TAP,
                   tmp_path / "a.gds", "arr")
    assert not (tmp_path / "a.gds").exists()
