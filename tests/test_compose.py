"""Composition stage: a cell built from generated pieces (tests/cases/compose)."""
import shutil
from pathlib import Path

import gdstk
import pytest

from idealfold.cellgen.generate import generate
from idealfold.checks.signoff import check_cell
from idealfold.compose import is_composed, read_composed
from idealfold.compose.order import Block, arrange, wire_cost
from idealfold.netlist import NetlistError
from idealfold.tech import template as T

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compose"
LATCH = CASES / "tc_comp_latch.spice"


def test_composed_netlist_is_recognised():
    assert is_composed(LATCH)
    assert not is_composed(ROOT / "cells" / "if12t__inv_1.spice")
    comp = read_composed(LATCH)
    assert [u.inst for u in comp.uses] == ["XCK", "XT1", "XI1", "XI2", "XT2", "XQ"]
    flat = comp.flat()
    assert len(flat.devices) == 12
    assert (flat.inputs, flat.outputs) == (["D", "GATE"], ["Q"])


@pytest.mark.parametrize("card,words", [
    ("XQ N2 VGND VNB VPB VPWR Q tc_p_nope", "piece tc_p_nope not found"),
    ("XQ N2 VGND VNB VPB VPWR tc_p_inv", "5 connections for piece tc_p_inv"),
    ("XQ N2 VPWR VNB VPB VPWR Q tc_p_inv", "piece port VGND must connect to VGND"),
    ("XQ Q N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", "piece instances only"),
])
def test_bad_composed_input_is_named(tmp_path, card, words):
    text = LATCH.read_text().replace("XQ N2 VGND VNB VPB VPWR Q tc_p_inv", card)
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    shutil.copytree(CASES / "pieces", tmp_path / "pieces")
    line = text.splitlines().index(card) + 1
    with pytest.raises(NetlistError) as e:
        generate(bad, tmp_path / "out")
    assert str(e.value).startswith(f"{bad}:{line}:") and words in str(e.value), str(e.value)
    assert not any((tmp_path / "out").rglob("*.gds"))


def test_order_shortens_wires():
    """Three pieces chained a-b-c but listed a, c, b: the orderer puts b in the middle."""
    blocks = [Block("a", 920, (("n1", 690),)),
              Block("c", 920, (("n2", 230),)),
              Block("b", 920, (("n1", 230), ("n2", 690)))]
    order, flips = arrange(blocks)
    assert order.index(2) == 1
    assert wire_cost(blocks, order, flips) < wire_cost(blocks, [0, 1, 2], [False] * 3)


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    d = tmp_path_factory.mktemp("compose")
    (d / "cells").mkdir()
    shutil.copytree(CASES / "pieces", d / "cells" / "pieces")
    shutil.copy(LATCH, d / "cells")
    (d / "sch").mkdir()
    shutil.copy(CASES / "schematics" / "tc_comp_latch.spice", d / "sch")
    generate(LATCH, d / "build")
    generate(ROOT / "cells" / "if12t__tap_1.spice", d / "build")
    return d


def test_hierarchy_kept_in_gds(latch):
    lib = gdstk.read_gds(str(latch / "build" / "gds" / "tc_comp_latch.gds"))
    top = lib.top_level()[0]
    assert top.name == "tc_comp_latch"
    assert len(top.references) == 6
    assert {r.cell.name for r in top.references} == {"tc_comp_latch_tc_p_inv",
                                                     "tc_comp_latch_tc_p_tg"}
    # the pieces carry no boundary and no labels; the composed cell has one boundary
    for r in top.references:
        assert not r.cell.labels
        assert not [p for p in r.cell.polygons if (p.layer, p.datatype) == (81, 4)]
    texts = {lb.text for lb in top.labels}
    assert {"D", "GATE", "Q", "N1", "N2", "N3", "GN"} <= texts
    (x0, y0), (x1, y1) = top.bounding_box()
    assert round((y1 - y0) * 1000) >= T.HEIGHT


def test_composed_latch_drc_and_lvs_clean(latch):
    want = {"gen", "magic_drc", "klayout_drc", "lvs"}
    r = check_cell("tc_comp_latch", str(latch / "build"), str(latch / "cells"),
                   str(latch / "sch"), str(latch / "work"), stages=want)
    got = {s: v["status"] for s, v in r["stages"].items() if s in want}
    assert got == {s: "PASS" for s in want}, r["stages"]


def test_composed_latch_lvs_catches_a_wrong_joint(latch):
    """Damaged copy: the schematic closes the loop from N2 instead of N3; the
    composed layout must then fail LVS."""
    sch = latch / "sch_bad"
    sch.mkdir(exist_ok=True)
    text = (CASES / "schematics" / "tc_comp_latch.spice").read_text()
    (sch / "tc_comp_latch.spice").write_text(text.replace("XT2N N3 GN N1", "XT2N N2 GN N1"))
    r = check_cell("tc_comp_latch", str(latch / "build"), str(latch / "cells"), str(sch),
                   str(latch / "work_bad"), stages={"gen", "lvs"})
    assert r["stages"]["lvs"]["status"] == "FAIL"
