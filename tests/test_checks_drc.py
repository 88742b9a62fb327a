"""Magic and KLayout DRC: clean on kit cells, counts on damaged copies, errors on bad input."""
import gdstk
import pytest

from idealfold.checks._common import CheckError
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.arrays import tap_cell_tap
from idealfold.checks.klayout_drc import klayout_drc
from idealfold.checks.magic_drc import magic_drc

INV, TAP = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"
LU = {"nwell.4", "LU.2", "LU.3"}  # a lone cell without taps


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    inv = kit_cell_gds(INV, d / "inv.gds")
    tap = kit_cell_gds(TAP, d / "tap.gds")
    tct = tap_cell_tap(inv, INV, tap, TAP, d / "tct.gds", "tct")
    # damaged: input A li1 box moved 50 nm right, 0.12 um from output Y (li.3 is 0.17)
    lib = gdstk.read_gds(str(inv))
    cell = lib[INV]
    moved = 0
    for p in cell.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        if (p.layer, p.datatype) == (67, 20) and abs(x0 - 0.32) < 1e-6 and abs(y0 - 1.075) < 1e-6:
            p.translate(0.05, 0)
            moved += 1
    assert moved == 1
    lib.write_gds(str(d / "bad_li.gds"))
    # empty top cell
    e = gdstk.Library()
    e.add(gdstk.Cell("empty"))
    e.write_gds(str(d / "empty.gds"))
    return d


def _rule_ids(by_rule):
    return {r.split("(")[-1].rstrip(")") for r in by_rule}


def test_magic_lone_cell_only_tap_rules(kit):
    r = magic_drc(kit / "inv.gds", INV)
    assert r.total > 0 and _rule_ids(r.by_rule) <= LU


def test_magic_clean_with_taps(kit):
    r = magic_drc(kit / "tct.gds", "tct")
    assert r.total == 0, r.by_rule


def test_magic_counts_li_spacing(kit):
    r = magic_drc(kit / "bad_li.gds", INV)
    assert "li.3" in _rule_ids(r.by_rule)
    assert r.total == sum(r.by_rule.values())


@pytest.mark.parametrize("gds,top", [("inv.gds", "missing_cell"), ("empty.gds", "empty"),
                                     ("nofile.gds", INV)])
def test_magic_errors_on_bad_input(kit, gds, top):
    with pytest.raises(CheckError):
        magic_drc(kit / gds, top)


def test_klayout_clean_and_damaged(kit):
    assert klayout_drc(kit / "inv.gds", INV).total == 0
    r = klayout_drc(kit / "bad_li.gds", INV)
    assert r.total > 0 and "li.3" in r.by_rule, r.by_rule


def test_klayout_errors_on_missing_cell(kit):
    with pytest.raises(CheckError):
        klayout_drc(kit / "inv.gds", "missing_cell")
