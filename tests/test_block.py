"""The if12t test block (tests/cases/block) through ORFS and sign-off.

Fast tests: the design against its reference (RTL + our cell models), the
platform files, the netlist-to-SPICE conversion used by the block LVS.
Slow tests (marker `slow`, a CI stage of their own: `pytest -m slow
tests/test_block.py`, or IDEALFOLD_SLOW=1): the full flow with lib/ views, then
DRC, LVS, STA and gate-level simulation of the routed block, via
idealfold.checks.block (a few minutes).  Without `-m slow` (or the variable)
they are skipped, so a plain `pytest tests` stays fast.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idealfold.checks import block as B
from idealfold.checks._common import CheckError

REPO = B.REPO

# Register the `slow` marker from this module (no conftest, no ini change): it
# must be known before the decorators below are evaluated, else pytest warns
# PytestUnknownMarkWarning (and --strict-markers would fail collection).
_cfg = getattr(pytest.mark, "_config", None)
if _cfg is not None:
    _cfg.addinivalue_line("markers", "slow: the routed block through ORFS and sign-off "
                          "(minutes); run with `pytest -m slow` or IDEALFOLD_SLOW=1")
LIB = REPO / "lib"
LIB_MISSING = [f for f in B.LIB_FILES if not (LIB / f).is_file()]
IVERILOG = shutil.which("iverilog") and shutil.which("vvp")
FLOW = os.environ.get("FLOW_HOME") and shutil.which("openroad") and shutil.which("yosys") \
    and shutil.which("magic") and shutil.which("netgen") and shutil.which("klayout") \
    and shutil.which("sta")


# ------------------------------------------------------------------------ fast
def test_platform_files():
    cfg = (REPO / "platform" / "config.mk").read_text()
    for var in ("TECH_LEF", "SC_LEF", "LIB_FILES", "GDS_FILES", "PLACE_SITE",
                "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS",
                "ABC_DRIVER_CELL", "ABC_LOAD_IN_FF", "PDN_TCL", "SET_RC_TCL",
                "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", "IO_PLACER_H", "IO_PLACER_V",
                "KLAYOUT_TECH_FILE", "TAPCELL_TCL", "TAP_CELL_NAME", "FILL_CELLS",
                "PRE_IO_PLACEMENT_TCL"):
        assert re.search(rf"^export {var}\b", cfg, re.M), var
    # the tech LEF and the cell LEF must have different file names
    assert "sky130_fd_sc_hd.tlef" in cfg and "if12t.lef" in cfg
    for f in ("pdn.tcl", "tapcell.tcl", "setRC.tcl", "fastroute.tcl", "io_pins.tcl", "if12t.lyt"):
        assert (REPO / "platform" / f).is_file(), f
    # latch-up: the checkerboard leaves a diffusion at most TAP_DISTANCE from a
    # tap in its own row; Magic LU.2/LU.3 want < 15 um with room for cell widths
    dist = float(re.search(r"^export TAP_DISTANCE \?= ([\d.]+)", cfg, re.M).group(1))
    assert dist <= 14


def test_every_library_cell_is_instantiated_or_mappable():
    """Cells Yosys never picks are instantiated by hand in the RTL."""
    rtl = (B.CASE / "secded_alu.v").read_text()
    hand = set(re.findall(r"^\s*(if12t__\w+)\s+u_lib_\w+", rtl, re.M))
    cells = set(B.library_cells())
    assert cells - hand <= {"if12t__tap_1", "if12t__fill_1"}, cells - hand


@pytest.mark.skipif(not IVERILOG, reason="iverilog not on PATH")
def test_rtl_matches_reference(tmp_path):
    """The RTL (hand-instantiated cells simulated with our Verilog models)
    equals the behavioural reference: the same testbench as the routed block."""
    n, bad = B.simulate(B.CASE / "secded_alu.v", tmp_path, vectors=3000)
    assert n > 6000 and bad == 0


@pytest.mark.skipif(not IVERILOG, reason="iverilog not on PATH")
def test_simulation_catches_a_wrong_netlist(tmp_path):
    rtl = (B.CASE / "secded_alu.v").read_text()
    broken = rtl.replace("assign sec = odd;", "assign sec = ~odd;")
    assert broken != rtl
    p = tmp_path / "broken.v"
    p.write_text(broken)
    n, bad = B.simulate(p, tmp_path / "sim", vectors=300)
    assert bad > 0


# ------------------------------------------------- planted fault: aoi21_1 A1/B1 swapped
@pytest.fixture(scope="module")
def aoi21_variants(tmp_path_factory):
    """aoi21_1 generated as it is and with the A1 and B1 pins swapped in the layout."""
    from idealfold.cellgen.builder import BuildOptions
    from idealfold.cellgen.generate import generate
    t = tmp_path_factory.mktemp("aoi21")
    return {k: generate(B.CELLS / "if12t__aoi21_1.spice", t / k, o).gds
            for k, o in (("good", None), ("swapped", BuildOptions(swap_pins=("A1", "B1"))))}


@pytest.mark.skipif(not (IVERILOG and shutil.which("magic") and shutil.which("ngspice")),
                    reason="iverilog, magic or ngspice not on PATH")
@pytest.mark.parametrize("variant", ["good", "swapped"])
def test_block_sim_with_extracted_aoi21(aoi21_variants, tmp_path, capsys, variant):
    """The block simulated with aoi21_1's model read off its extracted layout:
    clean for the real cell, mismatches for the planted swap (whatever LVS says)."""
    cell = "if12t__aoi21_1"
    model = B.extracted_model(aoi21_variants[variant], cell, tmp_path / "pex")
    n, bad = B.simulate(B.CASE / "secded_alu.v", tmp_path / "sim", vectors=2000,
                        models={cell: model})
    assert n > 4000
    if variant == "good":
        assert bad == 0
    else:
        assert bad > 0
        with capsys.disabled():
            print(f"\nDAMAGE aoi21_1 pins A1/B1 swapped (planted) -> caught by block "
                  f"gate-level sim with the extracted cell: {bad} of {n} vectors mismatch")


NETLIST = """module if12t_block (VDD, VSS, a, y);
 inout VDD;
 inout VSS;
 input [1:0] a;
 output y;
 wire \\n$1 ;
 if12t__nand2_1 u1 (.A(a[0]), .B(a[1]), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD), .Y(\\n$1 ));
 if12t__inv_1 u2 (.A(\\n$1 ), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD), .Y(y));
 if12t__tap_1 TAP_1 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
"""


def test_verilog_to_spice(tmp_path):
    v = tmp_path / "n.v"
    v.write_text(NETLIST)
    text = B.verilog_to_spice(v, tmp_path / "n.spice").read_text()
    assert f".subckt {B.TOP} VDD VSS a[1] a[0] y" in text
    # port order of each cell comes from its .subckt line in cells/
    assert "Xu1 a[0] a[1] VSS VSS VDD VDD n$1 if12t__nand2_1" in text
    assert "XTAP_1" not in text          # no devices: not compared
    assert ".subckt if12t__nand2_1 " in text


def test_verilog_to_spice_refuses_unconnected_supply(tmp_path):
    v = tmp_path / "n.v"
    v.write_text(NETLIST.replace(".VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD), .Y(y)", ".Y(y)"))
    with pytest.raises(CheckError, match="VGND unconnected"):
        B.verilog_to_spice(v, tmp_path / "n.spice")


def test_result_fails_on_any_problem():
    r = B.BlockResult()
    assert r.clean
    r.failures.append("x")
    assert not r.clean and "FAIL" in B.summary(r)


# ------------------------------------------------------------------------ slow
def _slow_selected(config) -> bool:
    expr = config.getoption("-m") or ""
    return os.environ.get("IDEALFOLD_SLOW") == "1" or (
        "slow" in expr and "not slow" not in expr)


@pytest.fixture(scope="module")
def routed(request):
    if not _slow_selected(request.config):
        pytest.skip("slow: run with `pytest -m slow` or IDEALFOLD_SLOW=1")
    if not FLOW:
        pytest.skip("ORFS / OpenROAD / Magic / netgen / KLayout / OpenSTA not available")
    if LIB_MISSING:
        pytest.skip(f"library views missing in {LIB}: {LIB_MISSING} "
                    "(python3 -m idealfold.views ...)")
    work = REPO / "build" / "block"
    res = B.run_block(REPO / "lib", work)
    print(B.summary(res))
    return res


@pytest.mark.slow
def test_block_every_cell_used(routed):
    assert not routed.missing_cells
    assert all(routed.cells[c] > 0 for c in B.library_cells())


@pytest.mark.slow
def test_block_drc_clean(routed):
    assert routed.magic_drc["total"] == 0, routed.magic_drc
    assert routed.klayout_drc["total"] == 0, routed.klayout_drc


@pytest.mark.slow
def test_block_lvs(routed):
    assert routed.lvs_match, routed.lvs_details


@pytest.mark.slow
def test_block_timing(routed):
    assert set(routed.slack) == set(routed.hold) == {"tt", "ss", "ff"}
    assert min(routed.slack.values()) >= 0, routed.slack
    assert min(routed.hold.values()) >= 0, routed.hold


@pytest.mark.slow
def test_block_gate_level_sim(routed):
    assert routed.sim_vectors > 6000 and routed.sim_mismatches == 0


@pytest.mark.slow
def test_block_clean(routed):
    assert routed.clean, routed.failures


def test_gds_scale_check(tmp_path):
    """The merged GDS must span the core and stay inside the die (a cell GDS
    in another database unit than the KLayout tech scales the cells by 5)."""
    import gdstk
    die, core = (60.0, 60.0), (4.14, 4.08, 55.66, 55.08)
    for scale, ok in ((1, True), (5, False), (0.2, False)):
        lib = gdstk.Library()
        top = lib.new_cell(B.TOP)
        top.add(gdstk.rectangle((4.14 * scale, 3.84 * scale), (55.66 * scale, 53.28 * scale),
                                layer=68))
        p = tmp_path / f"s{scale}.gds"
        lib.write_gds(str(p))
        if ok:
            B.check_gds_scale(p, die, core)
        else:
            with pytest.raises(CheckError, match="database unit"):
                B.check_gds_scale(p, die, core)
