"""Planned met1 trunks of a composed cell (idealfold/compose/trunks.py):
tests/cases/trunks."""
import shutil
from pathlib import Path

import pytest

from idealfold.cellgen.generate import generate, make_cell
from idealfold.checks.signoff import check_cell
from idealfold.compose import read_composed
from idealfold.compose.trunks import MCON_HALF, PAD_HALF_Y, TRUNK_HALF, Pin, TrunkError, \
    plan_trunks, track_ys
from idealfold.geometry.shapes import Rect
from idealfold.netlist import NetlistError
from idealfold.tech import template as T
from idealfold.tech.sky130 import rule

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trunks"
FANOUT = CASES / "tc__fanout.spice"
M1_SP = round(rule("m1.2") * 1000)


def test_tracks_fit_between_the_rails_and_cross_both_pad_rows():
    ys = track_ys()
    assert len(ys) == 10
    # a drop's met1 pad keeps m1.2 to the rails, a pad beside a trunk keeps m1.2 too
    assert ys[0] - PAD_HALF_Y - M1_SP >= T.RAIL_M1_HALF
    assert T.HEIGHT - ys[-1] - PAD_HALF_Y - M1_SP >= T.RAIL_M1_HALF
    assert min(b - a for a, b in zip(ys, ys[1:])) >= PAD_HALF_Y + M1_SP + TRUNK_HALF
    # an mcon lands inside the li1 pad of each gate pad row
    for pad in (T.PAD_LO, T.PAD_HI):
        assert any(pad - T.PAD_H // 2 <= y - MCON_HALF and y + MCON_HALF <= pad + T.PAD_H // 2
                   for y in ys)


def test_netlist_asks_for_trunks():
    assert read_composed(FANOUT).trunks
    assert not read_composed(ROOT / "cells" / "if12t__dfxtp_1.spice").trunks


@pytest.fixture(scope="module")
def fanout(tmp_path_factory):
    d = tmp_path_factory.mktemp("trunks")
    shutil.copytree(CASES, d / "cells")
    generate(d / "cells" / FANOUT.name, d / "build")
    generate(ROOT / "cells" / "if12t__tap_1.spice", d / "build")
    return d


def test_pieces_on_li1_joined_by_trunks(fanout):
    cell = make_cell(fanout / "cells" / FANOUT.name)
    for inst in cell.instances:       # pieces: no met1 but the rails
        assert all(r.net in ("VGND", "VPWR") for r in inst.cell.rects if r.layer == "met1")
    trunks = {r.net: r for r in cell.rects
              if r.layer == "met1" and r.height == 2 * TRUNK_HALF}
    assert set(trunks) == {"n1", "n2"}
    assert all((r.y0 + r.y1) // 2 in track_ys() for r in trunks.values())


def test_trunk_routed_cell_drc_and_lvs_clean(fanout):
    want = {"gen", "magic_drc", "klayout_drc", "lvs"}
    r = check_cell("tc__fanout", str(fanout / "build"), str(fanout / "cells"),
                   str(fanout / "cells" / "schematics"), str(fanout / "work"), stages=want)
    got = {s: v["status"] for s, v in r["stages"].items() if s in want}
    assert got == {s: "PASS" for s in want}, r["stages"]


def test_more_nets_than_tracks_is_refused():
    """Damaged: eleven nets all spanning the same stretch of row, ten tracks."""
    pins = []
    for k in range(11):
        for owner, x in (("a", 1000 + 460 * k), ("b", 20000 + 460 * k)):
            pins.append(Pin(f"n{k}", owner, (Rect("li1", x - 85, 300, x + 85, 3800, f"n{k}"),)))
    with pytest.raises(TrunkError, match=r"11 joining nets, 11 of them over one x, but "
                                         r"only 10 met1 tracks"):
        plan_trunks(pins, [], 30000)


def test_piece_not_wired_on_li1_alone_is_named(tmp_path):
    """Damaged: a folded transmission gate needs met1 for D; the trunk-routed cell
    fails naming its file and the piece's line."""
    shutil.copytree(CASES, tmp_path / "cells")
    bad = tmp_path / "cells" / "tc__bad_li1.spice"
    line = bad.read_text().splitlines().index(
        "XT D CLK CLKB VGND VNB VPB VPWR Q tc_p__foldtg") + 1
    with pytest.raises(NetlistError) as e:
        generate(bad, tmp_path / "out")
    assert str(e.value).startswith(f"{bad}:{line}:"), str(e.value)
    assert "no placement routes on li1 alone" in str(e.value)
    assert not any((tmp_path / "out").rglob("*.gds"))
