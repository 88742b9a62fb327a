"""Sizing: stack depths from topology, width rule, --check, recorded balance."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.sizing import measure  # noqa: E402
from idealfold.sizing.sizer import (CELLS, WN_UNIT, check, pfet_unit,  # noqa: E402
                                    read_record, size_cell)
from idealfold.sizing.spice import parse, parse_text, rewrite_widths  # noqa: E402
from idealfold.sizing.topology import stack_depths  # noqa: E402

ALL = sorted(p.stem.split("__")[1] for p in CELLS.glob("if12t__*.spice"))


def cell(name):
    return parse(CELLS / f"if12t__{name}.spice")


def depths_by_gate(name):
    sub = cell(name)
    d = stack_depths(sub)
    return {(x.kind, x.gate): d[x.name] for x in sub.devices}


def test_all_22_cells_present():
    assert len(ALL) == 22
    for n in ("inv2p1n_1", "inv1p2n_1", "mullerc3_1", "conb_1", "tap_1", "fill_1"):
        assert n in ALL


def test_stack_depth_nand3():
    d = depths_by_gate("nand3_1")
    assert {d[("n", g)] for g in "ABC"} == {3}
    assert {d[("p", g)] for g in "ABC"} == {1}


def test_stack_depth_nor3():
    d = depths_by_gate("nor3_1")
    assert {d[("n", g)] for g in "ABC"} == {1}
    assert {d[("p", g)] for g in "ABC"} == {3}


def test_stack_depth_aoi211():
    d = depths_by_gate("aoi211_1")
    assert d[("n", "A1")] == d[("n", "A2")] == 2
    assert d[("n", "B1")] == d[("n", "C1")] == 1
    assert all(d[("p", g)] == 3 for g in ("A1", "A2", "B1", "C1"))


def test_stack_depth_oai22():
    d = depths_by_gate("oai22_1")
    assert all(v == 2 for v in d.values()) and len(d) == 8


def test_stack_depth_special_cells():
    d = depths_by_gate("mullerc3_1")
    assert set(d.values()) == {4} and len(d) == 8
    d = depths_by_gate("inv2p1n_1")
    assert d == {("p", "A"): 2, ("p", "B"): 2, ("n", "C"): 1}
    d = depths_by_gate("inv1p2n_1")
    assert d == {("p", "A"): 1, ("n", "B"): 2, ("n", "C"): 2}


def test_stack_depth_is_topological_not_by_name():
    # same devices, renamed and reordered: depth follows the wiring
    text = """.subckt odd a b c VGND VNB VPB VPWR y
Xq3 y c m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xq1 m a VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xq2 VGND b m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr1 y a VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr2 n b VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr3 y c n VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr4 y b VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
    d = stack_depths(parse_text(text))
    assert d == {"Xq3": 2, "Xq1": 2, "Xq2": 2, "Xr1": 1, "Xr2": 2, "Xr3": 2, "Xr4": 1}


def test_bridge_network_rejected():
    text = """.subckt br a b c d e VGND VNB VPB VPWR y
X1 y a m1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y b m2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 m1 c m2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 m1 d VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 m2 e VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
    with pytest.raises(ValueError):
        stack_depths(parse_text(text))


def test_width_rule():
    ratio = read_record(CELLS / "SIZING.md")["ratio"]
    wp = pfet_unit(ratio)
    for name in ALL:
        sub = cell(name)
        got = {s.device: s.w for s in size_cell(sub, ratio)}
        have = {d.name: d.w for d in sub.devices}
        assert got == have, name
    s = {x.device: x for x in size_cell(cell("nand3_1"), ratio)}
    assert s["XMN_A"].w == 1.50 and s["XMP_A"].w == wp
    s = {x.device: x for x in size_cell(cell("buf_4"), ratio)}
    assert s["XMN_STG2"].w == 4 * WN_UNIT and s["XMN_STG1"].w == 2 * WN_UNIT
    assert s["XMP_STG2"].w == round(4 * wp, 2)
    s = {x.device: x for x in size_cell(cell("inv_2"), ratio)}
    assert s["XMN"].w == 1.00 and s["XMN"].mult == 2
    assert cell("tap_1").devices == [] and cell("fill_1").devices == []


def test_conventions():
    for name in ALL:
        sub = cell(name)
        assert sub.name == f"if12t__{name}"
        rails = ["VGND", "VNB", "VPB", "VPWR"]
        i = sub.ports.index("VGND")
        assert sub.ports[i:i + 4] == rails
        assert sub.ports[:i] == sub.inputs and sub.ports[i + 4:] == sub.outputs
        for d in sub.devices:
            assert d.body == ("VNB" if d.kind == "n" else "VPB")
            assert d.l == 0.15


def test_recorded_balance():
    rec = read_record(CELLS / "SIZING.md")
    assert rec["wp_unit_um"] == pfet_unit(rec["ratio"])
    assert rec["wn_unit_um"] == WN_UNIT
    assert abs(rec["tplh_ps"] - rec["tphl_ps"]) < 1.0
    assert 30 < rec["tplh_ps"] < 150


def test_rewrite_only_touches_w():
    f = CELLS / "if12t__aoi21_1.spice"
    text = f.read_text()
    new = rewrite_widths(text, {"XMP_B1": 9.99})
    diff = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert len(diff) == 1 and "w=9.99" in diff[0][1]
    assert re.sub(r"w=\S+", "", diff[0][0]) == re.sub(r"w=\S+", "", diff[0][1])


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "idealfold.sizing", *args],
                          cwd=REPO, capture_output=True, text=True)


def test_check_passes_on_committed():
    assert check() == []
    r = _cli("--check")
    assert r.returncode == 0, r.stdout + r.stderr


def test_check_fails_on_modified_copy(tmp_path):
    dst = tmp_path / "cells"
    shutil.copytree(CELLS, dst)
    assert _cli("--check", "--cells", str(dst)).returncode == 0
    f = dst / "if12t__nor3_1.spice"
    f.write_text(f.read_text().replace("w=3.78", "w=3.70", 1))
    r = _cli("--check", "--cells", str(dst))
    assert r.returncode != 0 and "nor3_1" in r.stdout


def test_check_fails_on_other_ratio(tmp_path):
    dst = tmp_path / "cells"
    shutil.copytree(CELLS, dst)
    md = dst / "SIZING.md"
    md.write_text(re.sub(r"^ratio = .*$", "ratio = 2.00", md.read_text(), flags=re.M))
    assert check(dst)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_recorded_delays_reproduce():
    rec = read_record(CELLS / "SIZING.md")
    wp = rec["wp_unit_um"]
    pts = measure.sweep(WN_UNIT, [round(wp - 0.02, 2), wp, round(wp + 0.02, 2)])
    lo, mid, hi = pts
    assert abs(mid.tplh * 1e12 - rec["tplh_ps"]) < 0.05
    assert abs(mid.tphl * 1e12 - rec["tphl_ps"]) < 0.05
    # balance: the neighbours have larger skew on opposite sides
    assert lo.skew > 0 > hi.skew
    assert abs(mid.skew) <= min(abs(lo.skew), abs(hi.skew))
