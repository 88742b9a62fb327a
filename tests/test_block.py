"""The if12t test block (tests/cases/block): the parts that need no flow.

The design against its reference (RTL + our cell models), the platform files, the
netlist-to-SPICE conversion used by the block LVS, the verdicts of the block check.
The routed block itself (ORFS, DRC, LVS, STA, gate-level sim) is the `block` stage of
`make test` (python3 -m idealfold.checks.block), which fails on every problem these
tests used to assert on a routed run: a library cell not in the block, any DRC error,
an LVS mismatch, a corner without a slack or with a negative one, a simulation
mismatch or fewer vectors than asked for.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from idealfold.checks import block as B
from idealfold.checks._common import CheckError

REPO = B.REPO
IVERILOG = shutil.which("iverilog") and shutil.which("vvp")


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
    """Cells Yosys never picks are instantiated by hand in the RTL of the
    combinational block, the latches and flip-flops in the synchronous block (which
    Yosys maps through the Liberty); the flow places the tap and the fillers."""
    rtl = (B.CASE / "secded_alu.v").read_text() + "".join(
        p.read_text() for p in (B.CASE.parent / "block_sync").glob("*.v")
        if not p.name.startswith(("tb_", "uart_crc_ref")))
    hand = set(re.findall(r"^\s*(if12t__\w+)\s+u_lib_\w+", rtl, re.M))
    cells = set(B.library_cells())
    placed = {c for c in cells if re.search(r"__(tap|fill)_\d+$", c)}
    mapped = {c for c in cells if re.search(r"__(dfxtp|dfrtp|dfstp|edfxtp|dlxtp)_\d+$", c)}
    assert cells - hand <= placed | mapped, cells - hand - placed - mapped
    # the combinational block must place all the others (the latches and flip-flops,
    # mapped or, as hldut_1, instantiated, are the synchronous block's)
    from idealfold.views.seqmodel import spec_for
    assert set(B.block_cells()) == {c for c in cells if spec_for(c) is None}
    assert mapped <= {c for c in cells if spec_for(c) is not None}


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
    """aoi21_1 generated as it is, and a copy of it with the names of pins A1 and B1
    exchanged (tests/planted.py, a deliberate test bug: labels only)."""
    import planted
    from idealfold.cellgen.generate import generate
    t = tmp_path_factory.mktemp("aoi21")
    cell = "if12t__aoi21_1"
    good = generate(B.CELLS / f"{cell}.spice", t / "good").gds
    swapped = t / "swapped" / good.name
    swapped.parent.mkdir()
    shutil.copy(good, swapped)
    assert planted.swap_labels(swapped, cell, "A1", "B1") == 4
    return {"good": good, "swapped": swapped}


@pytest.mark.skipif(not (IVERILOG and shutil.which("magic") and shutil.which("ngspice")),
                    reason="iverilog, magic or ngspice not on PATH")
@pytest.mark.parametrize("variant", ["good", "swapped"])
def test_block_sim_with_extracted_aoi21(aoi21_variants, tmp_path, say, variant):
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
        say(f"DAMAGE aoi21_1 pins A1/B1 swapped (planted) -> caught by block "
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


def test_verilog_to_spice_dangling_output_only(tmp_path):
    """A CTS dummy load leaves its output open: it gets a net of its own; an open
    input is still refused."""
    v = tmp_path / "n.v"
    load = " if12t__clkbuf_4 clkload0 (.A(y), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));\n"
    v.write_text(NETLIST.replace("endmodule", load + "endmodule"))
    text = B.verilog_to_spice(v, tmp_path / "n.spice").read_text()
    assert "Xclkload0 y VGND VNB VPB VPWR clkload0__X__nc if12t__clkbuf_4".replace(
        "VGND VNB VPB VPWR", "VSS VSS VDD VDD") in text
    v.write_text(NETLIST.replace("endmodule", load.replace(".A(y), ", "") + "endmodule"))
    with pytest.raises(CheckError, match="pin A unconnected"):
        B.verilog_to_spice(v, tmp_path / "n.spice")


def test_sync_block_required_cells():
    """The synchronous block must hold a flip-flop of each kind its RTL has and the
    clock buffers; one missing kind is reported."""
    counts = {c: 1 for c in B.SYNC_REQUIRED if "*" not in c}
    counts.update({"if12t__clkbuf_4": 9, "if12t__dfstp_1": 0})
    assert B.missing(list(B.SYNC_REQUIRED), counts) == ["if12t__dfstp_1"]
    seq = {c for c in B.library_cells() if re.search(r"__(df|edf|dl)\w*tp_\d+$", c)}
    assert seq <= set(B.SYNC_REQUIRED)          # every latch and flip-flop
    assert B.missing(["if12t__nand2_1"], {"if12t__nand2_10": 1}) == ["if12t__nand2_1"]


def test_result_fails_on_any_problem():
    r = B.BlockResult()
    assert r.clean
    r.failures.append("x")
    assert not r.clean and "FAIL" in B.summary(r)


def test_sim_failure():
    assert B.sim_failure(23616, 0, 20000) is None
    assert "3 mismatches" in B.sim_failure(23616, 3, 20000)
    # a testbench that stopped early (or checked nothing) is a failure
    assert B.sim_failure(6000, 0, 20000)
    assert B.sim_failure(0, 0, 20000)


def test_flow_gets_the_usable_cores(tmp_path):
    """ORFS gets NUM_CORES from the CPU affinity (as `nproc`), not the host's count:
    under `taskset -c 0` that is 1 on any host."""
    if not shutil.which("taskset"):
        pytest.fail("taskset (util-linux) not on PATH")
    code = (
        "import subprocess, sys\n"
        "from pathlib import Path\n"
        "from idealfold.checks import block as B\n"
        "seen, real = [], subprocess.run\n"
        "def fake(cmd, **kw):\n"
        "    if not any(a.startswith('NUM_CORES=') for a in cmd):\n"
        "        return real(cmd, **kw)      # the platform's CORNERS, read by make\n"
        "    seen.append(cmd)\n"
        "    return subprocess.CompletedProcess(cmd, 1)\n"
        "B.subprocess.run = fake\n"
        "try:\n"
        f"    B.run_flow(Path({str(tmp_path)!r}), Path({str(tmp_path / 'w')!r}))\n"
        "except B.CheckError:\n"
        "    pass\n"
        "print([a for a in seen[0] if a.startswith('NUM_CORES=')][0])\n")
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/nonexistent"))
    p = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], env=env,
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == "NUM_CORES=1", p.stdout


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


def test_flow_config_is_checked_before_the_flow(tmp_path, say):
    """Both blocks' flows read tt, ss and ff (CORNERS), so OpenROAD repairs setup and
    hold where the STA judges them, and route without -no_pin_access. Damage: a platform
    copy with `CORNERS ?= tt ss`, and a design config adding -no_pin_access ->
    check_flow_config refuses each before ORFS runs."""
    for case in ("block", "block_sync"):
        cfg = REPO / "tests" / "cases" / case / "config.mk"
        assert set(B.flow_vars(cfg, "CORNERS")["CORNERS"]) >= set(B.sta_libs(REPO / "lib"))
        B.check_flow_config(cfg)
    plat = tmp_path / "platform"
    shutil.copytree(REPO / "platform", plat)
    text = (plat / "config.mk").read_text()
    assert "export CORNERS      ?= tt ss ff" in text
    (plat / "config.mk").write_text(text.replace("?= tt ss ff", "?= tt ss"))
    cfg = tmp_path / "config.mk"
    cfg.write_text(f"export PLATFORM_DIR = {plat}\nexport DESIGN_NAME = x\n")
    assert B.flow_vars(cfg, "CORNERS")["CORNERS"] == ["tt", "ss"]
    with pytest.raises(CheckError, match="would not repair timing at ff"):
        B.check_flow_config(cfg)
    with pytest.raises(CheckError, match="would not repair timing at ff"):
        B.run_flow(REPO / "lib", tmp_path / "work", case=tmp_path)
    assert not (tmp_path / "work").exists()
    say("DAMAGE platform CORNERS without ff (hold repaired at tt/ss only) -> caught by "
        "checks.block.check_flow_config before ORFS runs")
    cfg.write_text(f"include {REPO / 'tests' / 'cases' / 'block_sync' / 'config.mk'}\n"
                   "export DETAILED_ROUTE_ARGS = -verbose 1 -no_pin_access\n")
    with pytest.raises(CheckError, match="no_pin_access"):
        B.check_flow_config(cfg)
    say("DAMAGE detailed route with -no_pin_access (DRT aborts after a diode insertion) "
        "-> caught by checks.block.check_flow_config before ORFS runs")


def test_openmp_threads_wait_passively():
    """checks._common sets OMP_WAIT_POLICY=PASSIVE for every tool the package starts
    (OpenROAD's global placement spun at its barriers), and keeps a caller's own value."""
    code = "import os, idealfold.checks._common; print(os.environ['OMP_WAIT_POLICY'])"
    env = {k: v for k, v in os.environ.items() if k != "OMP_WAIT_POLICY"}
    out = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True,
                         text=True, check=True).stdout.strip()
    assert out == "PASSIVE"
    out = subprocess.run([sys.executable, "-c", code], env={**env, "OMP_WAIT_POLICY": "ACTIVE"},
                         capture_output=True, text=True, check=True).stdout.strip()
    assert out == "ACTIVE"
