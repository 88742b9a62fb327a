"""Sizing: stack depths from topology, width rule (unit x stack multiplier x
drive x per-cell balance scale), --check, recorded balance."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.sizing import measure  # noqa: E402
from idealfold.tech import template as T  # noqa: E402
from idealfold.sizing import cellsim  # noqa: E402
from idealfold.sizing.sizer import (CELLS, W_MIN, WN_UNIT, cell_files, check,  # noqa: E402
                                    is_balanced, is_delay_cell, is_drive_cell, pfet_unit, read_record,
                                    read_rule, size_cell, width)
from idealfold.sizing.stacks import StackFactor, _crossing  # noqa: E402
from idealfold.sizing.spice import parse, parse_text, rewrite_widths  # noqa: E402
from idealfold.sizing.topology import stack_depths  # noqa: E402

# the library cells the sizer owns (not the composed flip-flops, not the pieces)
ALL = sorted(p.stem.split("__")[1] for p in cell_files(CELLS) if p.parent == CELLS)


def cell(name):
    return parse(CELLS / f"if12t__{name}.spice")


def depths_by_gate(name):
    sub = cell(name)
    d = stack_depths(sub)
    return {(x.kind, x.gate): d[x.name] for x in sub.devices}


def test_sized_cells_present():
    composed = {"dfxtp_1", "dfxtp_2", "dfrtp_1", "dfrtp_2", "dfstp_1", "edfxtp_1", "hldut_1"}
    every = {p.stem.split("__")[1] for p in CELLS.glob("if12t__*.spice")}
    assert every - set(ALL) == composed
    assert len(ALL) == 47
    for n in ("inv2p1n_1", "inv1p2n_1", "mullerc3_1", "conb_1", "tap_1", "fill_1",
              "clkbuf_8", "clkinv_4", "dlygate4sd3_1", "diode_2", "fill_8"):
        assert n in ALL
    for n in ("mux2_1", "mux2i_1", "dlxtp_1"):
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


def _md_table(title):
    """Rows of the markdown table that follows a '## title' heading."""
    text = (CELLS / "SIZING.md").read_text()
    sec = text.split(f"## {title}", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in ln.strip().strip("|").split("|")]
            for ln in sec.splitlines() if ln.startswith("| ") and not ln.startswith("| ---")][1:]


def _drives_output(sub, dev) -> bool:
    """dev's channel-connected group (through non-rail nodes) reaches an output:
    every device of a series stack that drives an output is output stage."""
    rails = {"VPWR", "VGND", "VPB", "VNB"}
    seen, todo = set(), [n for n in (dev.drain, dev.source) if n not in rails]
    while todo:
        node = todo.pop()
        if node in seen:
            continue
        seen.add(node)
        for d in sub.devices:
            if node in (d.drain, d.source):
                todo += [n for n in (d.drain, d.source) if n not in rails and n not in seen]
    return bool(seen & set(sub.outputs))


def test_width_rule():
    """Every committed width is unit x m(type, depth) x drive x scale(cell, type) x
    fold(cell) (foldfit), with the factors read from the SIZING.md record (recomputed here on its own)."""
    rec = read_record(CELLS / "SIZING.md")
    unit = {"n": WN_UNIT, "p": pfet_unit(rec["ratio"])}
    depth_of = {}
    for name in ALL:
        sub = cell(name)
        depth_of.update({(sub.name, k): v for k, v in stack_depths(sub).items()})
        n = int(name.rsplit("_", 1)[1])
        outs = set(sub.outputs)
        for d in sub.devices:
            m = rec[f"m_{d.kind}_{depth_of[(sub.name, d.name)]}"]
            s = rec.get(f"scale_{d.kind}_{sub.name}", 1.0) * rec.get(f"fold_{sub.name}", 1.0)
            drive = n if _drives_output(sub, d) else max(1, n // 2)
            if re.search(r"__clk(buf|inv)_", sub.name) and drive != n:
                s = 1.0          # clock buffers: a lower-drive first stage stays unit
            want = max(W_MIN, round(unit[d.kind] * m * drive * s + 1e-9, 2))
            if "__dlygate" in sub.name and depth_of[(sub.name, d.name)] > 1:
                want = W_MIN     # the delay cell's weak stages
            # a device the row folds into n fingers is a multiple of n x 0.01 um
            limit = (T.N_MAX if d.kind == "n" else T.P_MAX) / 1000
            n_f = math.ceil(want / limit - 1e-9)
            if n_f > 1:
                want = round(round(want / (n_f * 0.01)) * n_f * 0.01, 2)
                if want / n_f > limit + 1e-9:
                    want = round(want - n_f * 0.01, 2)
                assert round(d.w * 100) % n_f == 0
            assert d.w == want, (name, d.name, d.w, want)
    rule = read_rule(CELLS / "SIZING.md")
    for name in ALL:
        sub = cell(name)
        got = {s.device: s.w for s in size_cell(sub, rule)}
        assert got == {d.name: d.w for d in sub.devices}, name
    # the recorded factors really are applied (not all 1 / linear)
    s = {x.device: x for x in size_cell(cell("nand3_1"), rule)}
    assert s["XMN_A"].m == rec["m_n_3"] and s["XMN_A"].scale == rec["scale_n_if12t__nand3_1"]
    assert s["XMN_A"].w == round(WN_UNIT * rec["m_n_3"] * rec["scale_n_if12t__nand3_1"] + 1e-9, 2)
    assert s["XMN_A"].w != 1.50
    s = {x.device: x for x in size_cell(cell("aoi21_1"), rule)}
    f = rec["scale_n_if12t__aoi21_1"] * rec.get("fold_if12t__aoi21_1", 1.0)
    assert s["XMN_A1"].w == max(W_MIN, round(WN_UNIT * rec["m_n_2"] * f + 1e-9, 2))
    assert s["XMN_B1"].w == max(W_MIN, round(WN_UNIT * f + 1e-9, 2))
    # fold-aware sizing (foldfit) is applied: aoi21_1's pfets now fit one finger
    assert rec["fold_if12t__aoi21_1"] < 1 and s["XMP_A1"].w <= T.P_MAX_HI / 1000
    # drive cells: multiples of the unit inverter, never balanced
    wp = pfet_unit(rec["ratio"])
    s = {x.device: x for x in size_cell(cell("buf_4"), rule)}
    assert s["XMN_STG2"].w == 4 * WN_UNIT and s["XMN_STG1"].w == 2 * WN_UNIT
    assert s["XMP_STG2"].w == round(4 * wp, 2) and s["XMP_STG1"].w == round(2 * wp, 2)
    s = {x.device: x for x in size_cell(cell("inv_2"), rule)}
    assert s["XMN"].w == 1.00 and s["XMN"].mult == 2
    s = {x.device: x for x in size_cell(cell("inv_4"), rule)}
    assert s["XMP"].w == round(4 * wp, 2)
    s = {x.device: x for x in size_cell(cell("buf_8"), rule)}
    assert s["XMN_STG2"].w == 8 * WN_UNIT and s["XMN_STG1"].w == 4 * WN_UNIT
    assert s["XMP_STG2"].w == round(8 * wp, 2) and s["XMP_STG1"].w == round(4 * wp, 2)
    for name in ("inv_1", "inv_2", "inv_4", "inv_8", "buf_2", "buf_4", "buf_8"):
        assert is_drive_cell(f"if12t__{name}") and not is_balanced(f"if12t__{name}")
        assert f"scale_n_if12t__{name}" not in rec
    assert not is_drive_cell("if12t__nand2_1") and is_balanced("if12t__nand2_1")
    # clock cells: drive cells (unit inverter x drive) that are balanced; in clkbuf_N
    # the output stage carries the scale, and so does a first stage of the same drive
    # (clkbuf_1: one pfet width in the row, no width step)
    for name in ("clkinv_1", "clkinv_2", "clkinv_4", "clkbuf_1", "clkbuf_2", "clkbuf_4",
                 "clkbuf_8"):
        assert is_drive_cell(f"if12t__{name}") and is_balanced(f"if12t__{name}")
        assert f"scale_p_if12t__{name}" in rec
    s = {x.device: x for x in size_cell(cell("clkbuf_8"), rule)}
    assert s["XMN_STG1"].w == 4 * WN_UNIT and s["XMP_STG1"].w == round(4 * wp, 2)
    assert s["XMN_STG2"].w == 8 * WN_UNIT
    assert s["XMP_STG2"].w == width(wp, 1.0, 8, rec["scale_p_if12t__clkbuf_8"], "p")
    assert s["XMP_STG2"].w < round(8 * wp, 2)          # trimmed for equal edges
    s = {x.device: x for x in size_cell(cell("clkbuf_1"), rule)}
    assert s["XMP_STG1"].w == s["XMP_STG2"].w == width(
        wp, 1.0, 1, rec["scale_p_if12t__clkbuf_1"], "p") < wp
    # delay cell: the weak stages at the width floor, the end inverters unit
    s = {x.device: x for x in size_cell(cell("dlygate4sd3_1"), rule)}
    assert is_delay_cell("if12t__dlygate4sd3_1") and not is_balanced("if12t__dlygate4sd3_1")
    assert all(x.w == W_MIN for k, x in s.items() if "STG2" in k or "STG3" in k)
    assert s["XMN_STG1"].w == WN_UNIT and s["XMP_STG4"].w == wp
    assert all(d.w >= W_MIN for name in ALL for d in cell(name).devices)
    for n in ("tap_1", "fill_1", "fill_2", "fill_4", "fill_8", "diode_2"):
        assert cell(n).devices == []


def test_recorded_stack_factors():
    rec = read_record(CELLS / "SIZING.md")
    for kind in "np":
        assert rec[f"m_{kind}_1"] == 1.0
        ms = [rec[f"m_{kind}_{k}"] for k in (1, 2, 3, 4)]
        assert ms == sorted(ms)                       # deeper stacks are wider
        assert all(1.0 <= m <= k for m, k in zip(ms, (1, 2, 3, 4)))  # never above linear
    assert rec["m_n_4"] < 4 or rec["m_n_2"] < 2       # ngspice narrowed some stack
    rows = _md_table("2. Stack multipliers")
    assert len(rows) == 8
    for r in rows:
        kind, depth = r[0][0], int(r[1])
        assert float(r[4].split()[0]) == rec[f"m_{kind}_{depth}"]


def test_recorded_cell_balance():
    """Balance record: one network scaled per cell, and the table shows every
    balanced cell within 0.9..1.1 at schematic level."""
    rec = read_record(CELLS / "SIZING.md")
    rule = read_rule(CELLS / "SIZING.md")
    for c, sc in rule.scale.items():
        assert set(sc) == {"n", "p"}, c
        assert min(sc.values()) == 1.0 or max(sc.values()) == 1.0, c
        assert all(0.05 <= v <= 2.0 for v in sc.values()), c
    rows = {r[0]: r for r in _md_table("3. Per-cell balance")}
    logic = [n for n in ALL if cell(n).devices and n != "conb_1"
             and not is_delay_cell(f"if12t__{n}")]
    assert sorted(rows) == sorted(f"if12t__{n}" for n in logic)
    for name, r in rows.items():
        ratio = float(r[8])
        if is_balanced(name):
            assert 0.9 <= ratio <= 1.1, (name, ratio)
            assert float(r[4]) == rec[f"scale_n_{name}"] and float(r[5]) == rec[f"scale_p_{name}"]
        else:
            assert 0.8 <= ratio <= 1.25, (name, ratio)


def test_stack_crossing_and_cap():
    assert _crossing([1.0, 1.5, 2.0], [100.0, 80.0, 60.0], 70.0) == pytest.approx(1.75)
    assert _crossing([1.0, 1.5], [100.0, 90.0], 70.0) is None
    f = StackFactor("p", 3, 3.0, 2.94, None)
    assert f.capped and f.m_worst is None
    f = StackFactor("n", 2, 1.65, 1.56, 1.65)
    assert not f.capped and f.m_worst == 1.65


def test_width_floor():
    from idealfold.sizing.sizer import Rule
    rule = Rule(2.52, scale={"if12t__nor2_1": {"n": 0.5, "p": 1.0}})
    s = {x.device: x.w for x in size_cell(cell("nor2_1"), rule)}
    assert s["XMN_A"] == W_MIN          # 0.25 um clipped to the 0.42 um floor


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


def test_recorded_unit_balance():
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
    f.write_text(re.sub(r"(XMP_A .*? w=)([0-9.]+)", lambda m: m.group(1) + "3.70",
                        f.read_text(), count=1))
    r = _cli("--check", "--cells", str(dst))
    assert r.returncode != 0 and "nor3_1" in r.stdout


def _edit_record(tmp_path, key, value):
    dst = tmp_path / "cells"
    shutil.copytree(CELLS, dst)
    md = dst / "SIZING.md"
    text, n = re.subn(rf"^{key} = .*$", f"{key} = {value}", md.read_text(), flags=re.M)
    assert n == 1, key
    md.write_text(text)
    return dst


def test_check_fails_on_other_ratio(tmp_path):
    assert check(_edit_record(tmp_path, "ratio", "2.00"))


def test_check_fails_on_other_stack_factor(tmp_path):
    errs = check(_edit_record(tmp_path, "m_n_2", "2.00"))
    assert any("aoi21_1" in e for e in errs)


def test_check_fails_on_other_cell_scale(tmp_path):
    errs = check(_edit_record(tmp_path, "scale_n_if12t__nand4_1", "1.00"))
    assert any("nand4_1" in e for e in errs) and not any("nand3_1" in e for e in errs)


def test_check_fails_without_stack_factors(tmp_path):
    dst = tmp_path / "cells"
    shutil.copytree(CELLS, dst)
    md = dst / "SIZING.md"
    md.write_text(re.sub(r"^m_p_3 = .*\n", "", md.read_text(), flags=re.M))
    assert any("m_p_3" in e for e in check(dst))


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_cell_balance_reproduces():
    """nand4_1 and nor3_1 as committed: one ngspice run gives the recorded ratios."""
    rows = {r[0]: r for r in _md_table("3. Per-cell balance")}
    batches, meta = [], []
    for name in ("nand4_1", "nor3_1"):
        sub = cell(name)
        arcs = cellsim.cell_arcs(sub)
        st, probes = cellsim.cell_probes(sub, name.replace("_", ""), {}, arcs)
        batches.append((probes, [st]))
        meta.append(sub.name)
    for name, got in zip(meta, cellsim.run_batches(batches)):
        ratio = max(x[0] for x in got) / max(x[1] for x in got)
        assert abs(ratio - float(rows[name][8])) < 0.002, (name, ratio)
        assert 0.9 <= ratio <= 1.1
