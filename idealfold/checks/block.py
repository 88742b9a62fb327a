"""Place and route a test block with the if12t library (ORFS) and sign it off.

Steps (each timed, each judged from output it parsed itself):
  flow    ORFS (make -f $FLOW_HOME/Makefile) on tests/cases/block/config.mk with
          the platform in platform/; LEF + Liberty from lib/ (or --lib-dir)
  report  OpenROAD on 6_final.odb: cell usage (every library cell but the latches
          and flip-flops must appear),
          area, utilisation, and the power-aware netlist (write_verilog
          -include_pwr_gnd) for LVS
  rcx     OpenRCX on 6_final.odb with the kit's rules of each RC corner the spec
          (tests/cases/block_constraints.txt) pairs a library corner with
  sta     OpenSTA at each corner of the spec (its Liberty, the SPEF of its RC corner):
          worst setup and hold slack; the slew, capacitance and fanout report judged
          (stalimits); the SDC as OpenSTA read it compared with the spec (constraints)
  drc     Magic drc(full) and the kit's KLayout deck on the merged GDS
  lvs     Magic extraction (`extract no all` first) against the routed netlist
          turned into SPICE with the cells' subckts (cells/*.spice), netgen
  sim     Icarus: routed netlist (our Verilog cell models) against the
          behavioural reference on random and directed vectors

    python3 -m idealfold.checks.block [--lib-dir DIR] [--work DIR] [--skip-flow]

Exit 0: everything clean; 1: a check failed; 2: a step could not run.
"""
from __future__ import annotations

import argparse
import fnmatch
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

from ..compose import is_composed
from ._common import (CheckError, DrcResult, cli, run_tool, spice_lines, subckt_body,
                      usable_cores)
from .constraints import compare_platform, compare_sdc, read_spec, sdc_facts, sdc_facts_tcl
from .extract import extract_lvs
from .klayout_drc import klayout_drc
from .lvs import lvs
from .magic_drc import magic_drc
from .stalimits import LIMITS_TCL, judge_limits, report_text

REPO = Path(__file__).resolve().parents[2]
CASE = REPO / "tests" / "cases" / "block"
SYNC_CASE = REPO / "tests" / "cases" / "block_sync"
PLATFORM = REPO / "platform"
CELLS = REPO / "cells"
SCHEMATICS = REPO / "tests" / "cases" / "schematics"
TOP = "if12t_block"
REF_TOP = "if12t_block_ref"
SYNC_TOP = "if12t_sync"
# what the synchronous block must hold: every latch and flip-flop of the library
# (its RTL infers registers with reset, set, enable and none, and a latch, and
# instantiates the 2x drives and the HLDUT latch: uart_crc.v's sampler) and the clock
# tree's buffers
SYNC_REQUIRED = ("if12t__dfrtp_1", "if12t__dfrtp_2", "if12t__dfstp_1", "if12t__dfxtp_1",
                 "if12t__dfxtp_2", "if12t__edfxtp_1", "if12t__dlxtp_1", "if12t__hldut_1",
                 "if12t__clkbuf_*")


@dataclass
class BlockResult:
    lib_dir: str = ""
    top: str = TOP
    cells: dict = field(default_factory=dict)        # master -> count (all library cells)
    missing_cells: list = field(default_factory=list)
    instances: int = 0
    std_cell_area: float = 0.0      # um^2, all placed instances (incl. tap, fill)
    logic_area: float = 0.0         # um^2, instances other than tap and fill
    logic_util: float = 0.0         # % of the core area
    design_area: float = 0.0        # um^2 as OpenROAD's report_design_area
    utilisation: float = 0.0        # % of the core area (report_design_area)
    core_area: float = 0.0
    core_box: tuple = ()            # um (x0, y0, x1, y1)
    die: tuple = ()
    rc: dict = field(default_factory=dict)          # corner -> RC corner of its SPEF
    slack: dict = field(default_factory=dict)       # corner -> worst setup slack, ns
    hold: dict = field(default_factory=dict)        # corner -> worst hold slack, ns
    skew: dict = field(default_factory=dict)        # corner -> (setup, hold) clock skew, ns
    tns: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)      # corner -> {check: (pin, limit, value,
                                                    # slack)}, the least slack of each
    paths: dict = field(default_factory=dict)       # corner -> report text
    magic_drc: dict = field(default_factory=dict)
    klayout_drc: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_details: list = field(default_factory=list)
    sim_vectors: int = 0
    sim_mismatches: int = -1
    times: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return not self.failures


def library_cells() -> list[str]:
    return sorted(p.stem for p in CELLS.glob("if12t__*.spice"))


def block_cells() -> list[str]:
    """The cells this (combinational) block must place: every library cell but the
    latches and flip-flops, which belong to the synchronous block."""
    from ..views.seqmodel import spec_for
    return [c for c in library_cells() if spec_for(c) is None]


# ----------------------------------------------------------------------------- flow
def flow_dirs(work: Path, top: str = TOP) -> dict:
    base = f"if12t/{top}/base"
    w = work / "work"
    return {k: w / k / base for k in ("results", "logs", "reports", "objects")}


def check_inputs(lib_dir: Path) -> None:
    spec = read_spec()
    views = [lib_dir / "if12t.lef", *sta_libs(lib_dir, spec).values()]
    missing = [str(f) for f in views if not f.is_file()]
    missing += [str(spec.rules_file(rc)) for rc in {rc for _, rc in spec.corners.values()}
                if not spec.rules_file(rc).is_file()]
    if missing:
        raise CheckError(f"library views or RC rules missing: {missing}")
    gds = REPO / "build" / "gds"
    nogds = [c for c in library_cells() if not (gds / f"{c}.gds").is_file()]
    if nogds:
        raise CheckError(f"cell GDS missing in {gds} (run `python3 -m idealfold build -o build`): "
                         f"{nogds}")
    lef = (lib_dir / "if12t.lef").read_text()
    nolef = [c for c in library_cells() if not re.search(rf"^MACRO {c}\s*$", lef, re.M)]
    if nolef:
        raise CheckError(f"cells missing from {lib_dir / 'if12t.lef'}: {nolef}")
    for f in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(f):
            raise CheckError(f"${f} is not set")


def sta_libs(lib_dir: Path, spec=None) -> dict:
    """The corners the block is signed off at (STA, as the spec states them), with
    their Liberty files."""
    corners = (spec or read_spec()).corners
    return {c: lib_dir / f"{lib}.lib" for c, (lib, _) in corners.items()}


def flow_vars(design_config: Path, *names: str) -> dict[str, list[str]]:
    """Flow variables as make evaluates the design config and then its platform's config
    (the order ORFS reads them in), each split into words; one make run for all."""
    echo = "".join(f"\t@echo '{n}=' $({n})\n" for n in names)
    text = f"include {design_config}\ninclude $(PLATFORM_DIR)/config.mk\nall:\n{echo}"
    p = subprocess.run(["make", "-s", "--no-print-directory", "-f", "-",
                        f"FLOW_HOME={os.environ.get('FLOW_HOME', '')}"],
                       input=text, capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise CheckError(f"{design_config}: make cannot read it and its platform: "
                         f"{p.stderr.strip()[-500:]}")
    got = {l.split()[0][:-1]: l.split()[1:] for l in p.stdout.splitlines()
           if l.split() and l.split()[0][:-1] in names and l.split()[0].endswith("=")}
    if set(got) != set(names):
        raise CheckError(f"{design_config}: make did not print {sorted(set(names) - set(got))}")
    return got


def check_flow_config(design_config: Path) -> None:
    """CheckError, before ORFS runs, for a flow set-up that can fail the block unseen:
    - CORNERS (the corners OpenROAD reads and repairs setup and hold at) must hold every
      corner the STA judges: with ff missing, hold is repaired at tt and ss only
      (block_sync: ff hold -0.028 ns);
    - DETAILED_ROUTE_ARGS must not hold -no_pin_access: ORFS routes again with the same
      arguments after an antenna repair inserts diodes, which then have no pin access
      (block_sync: DRT aborted);
    - the platform must be as the constraint specification states it (constraints.
      compare_platform: corners, Liberty files, RCX rules, setRC.tcl, no derate)."""
    v = flow_vars(design_config, "CORNERS", "DETAILED_ROUTE_ARGS")
    missing = [c for c in sta_libs(REPO / "lib") if c not in v["CORNERS"]]
    if missing:
        raise CheckError(f"{design_config}: CORNERS = {' '.join(v['CORNERS']) or '(none)'}: "
                         f"the flow would not repair timing at {' '.join(missing)}, where the "
                         "block's STA judges it")
    if "-no_pin_access" in v["DETAILED_ROUTE_ARGS"]:
        raise CheckError(f"{design_config}: DETAILED_ROUTE_ARGS has -no_pin_access: the "
                         "route after an antenna repair would find no pin access for the "
                         "inserted diodes")
    diff = compare_platform(read_spec(), design_config)
    if diff:
        raise CheckError(f"{design_config}: the platform differs from the constraint "
                         "specification: " + "; ".join(diff))


def run_flow(lib_dir: Path, work: Path, extra: list[str] | None = None,
             timeout: int = 3600, case: Path = CASE, top: str = TOP) -> Path:
    """ORFS from RTL to 6_final.{odb,gds}; returns the results folder."""
    check_flow_config(case / "config.mk")
    d = flow_dirs(work, top)
    if (work / "work").exists():
        shutil.rmtree(work / "work")
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
           f"DESIGN_CONFIG={case / 'config.mk'}", f"WORK_HOME={work / 'work'}",
           f"NUM_CORES={usable_cores()}", f"IF12T_LIB_DIR={lib_dir}"] + (extra or [])
    log = work / "flow.log"
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=work, stdout=fh, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired as e:
            raise CheckError(f"ORFS timed out after {timeout}s (log {log})") from e
    if p.returncode != 0:
        tail = log.read_text().splitlines()[-25:]
        errs = [l for l in log.read_text().splitlines() if "[ERROR" in l][:10]
        raise CheckError(f"ORFS failed (exit {p.returncode}), log {log}:\n"
                         + "\n".join(errs or tail))
    for f in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc"):
        if not (d["results"] / f).is_file():
            raise CheckError(f"ORFS finished without {d['results'] / f}")
    return d["results"]


# --------------------------------------------------------------------------- report
_REPORT_TCL = """
read_db {odb}
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
    set m [$inst getMaster]
    puts "IDF_INST [$m getName] [expr {{[$m getWidth] * [$m getHeight]}}]"
}}
set dbu [$block getDefUnits]
set die [$block getDieArea]
puts "IDF_DIE [expr {{[$die xMax] / double($dbu)}}] [expr {{[$die yMax] / double($dbu)}}]"
set core [$block getCoreArea]
puts "IDF_CORE [expr {{([$core xMax] - [$core xMin]) * ([$core yMax] - [$core yMin]) / double($dbu) / $dbu}}]"
puts "IDF_COREBOX [expr {{[$core xMin] / double($dbu)}}] [expr {{[$core yMin] / double($dbu)}}] [expr {{[$core xMax] / double($dbu)}}] [expr {{[$core yMax] / double($dbu)}}]"
puts "IDF_DBU $dbu"
report_design_area
write_verilog -include_pwr_gnd {pwr_v}
puts "IDF_DONE"
"""


def post_route_report(results: Path, out: Path, res: BlockResult, top: str = TOP,
                      required: list | None = None) -> Path:
    """required: the cells that must be placed (default block_cells()); a name
    ending in `_*` is met by any drive of that cell."""
    out.mkdir(parents=True, exist_ok=True)
    pwr_v = out / f"{top}_pwr.v"
    tcl = out / "report.tcl"
    tcl.write_text(_REPORT_TCL.format(odb=results / "6_final.odb", pwr_v=pwr_v))
    log = run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], out)
    (out / "report.log").write_text(log)
    if "IDF_DONE" not in log or not pwr_v.is_file():
        raise CheckError("OpenROAD report did not finish:\n" + log[-2000:])
    dbu = int(re.search(r"^IDF_DBU (\d+)", log, re.M).group(1))
    counts: dict[str, int] = {}
    area = logic = 0
    for m in re.finditer(r"^IDF_INST (\S+) (\d+)", log, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
        area += int(m.group(2))
        if not re.search(r"__(tap|fill)_\d+$", m.group(1)):
            logic += int(m.group(2))
    res.instances = sum(counts.values())
    res.std_cell_area = area / dbu / dbu
    res.logic_area = logic / dbu / dbu
    res.cells = {c: counts.get(c, 0) for c in library_cells()}
    res.cells.update({c: n for c, n in counts.items() if c not in res.cells})
    res.missing_cells = missing(block_cells() if required is None else required, counts)
    m = re.search(r"^IDF_DIE (\S+) (\S+)", log, re.M)
    res.die = (float(m.group(1)), float(m.group(2)))
    res.core_area = float(re.search(r"^IDF_CORE (\S+)", log, re.M).group(1))
    res.core_box = tuple(float(v) for v in
                         re.search(r"^IDF_COREBOX (.+)$", log, re.M).group(1).split())
    m = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    if not m:
        raise CheckError("no 'Design area' line from report_design_area")
    res.design_area, res.utilisation = float(m.group(1)), float(m.group(2))
    res.logic_util = 100.0 * res.logic_area / res.core_area
    return pwr_v


def missing(required: list, counts: dict) -> list:
    """The required cells (`_*`: any drive) with no instance in `counts`."""
    return [c for c in required
            if not any(n and fnmatch.fnmatchcase(k, c) for k, n in counts.items())]


def check_gds_scale(gds: Path, die: tuple, core: tuple, top: str = TOP) -> None:
    """The merged GDS must span (most of) the core, where the rows' rails run,
    and stay inside the die: def2stream silently scales the cells against the
    routing when the cell GDS and the KLayout tech differ in database unit."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    tops = [c for c in lib.cells if c.name == top]
    if not tops:
        raise CheckError(f"no cell {top} in {gds}")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    tol = 0.5
    inside = x0 >= -tol and y0 >= -tol and x1 <= die[0] + tol and y1 <= die[1] + tol
    # the last row may stop short of the core's top edge: 90 % is enough to
    # catch a scale factor (5 nm vs 1 nm units make it 5)
    covers = (x1 - x0) >= 0.9 * (core[2] - core[0]) and (y1 - y0) >= 0.9 * (core[3] - core[1])
    if not (inside and covers):
        raise CheckError(f"merged GDS spans ({x0:.2f}, {y0:.2f})-({x1:.2f}, {y1:.2f}) um; "
                         f"die {die[0]:.2f} x {die[1]:.2f}, core {core}: database unit mix-up?")


# ------------------------------------------------------------------------------ STA
def rcx_script(odb: Path, rules: Path, spef: Path) -> str:
    """OpenROAD: OpenRCX on the routed block with one rules file, one SPEF."""
    return "\n".join([f"read_db {{{odb}}}", "define_process_corner -ext_model_index 0 X",
                      f"extract_parasitics -ext_model_file {{{rules}}}",
                      f"write_spef {{{spef}}}", 'puts "IDF_DONE"']) + "\n"


def rc_spefs(results: Path, out: Path, spec) -> dict:
    """One SPEF of 6_final.odb per RC corner the spec pairs a library corner with
    (the kit's OpenRCX rules of that RC corner): {rc corner: spef}."""
    spefs = {}
    for rc in dict.fromkeys(rc for _, rc in spec.corners.values()):
        spef, tcl = out / f"6_final_{rc}.spef", out / f"rcx_{rc}.tcl"
        tcl.write_text(rcx_script(results / "6_final.odb", spec.rules_file(rc), spef))
        log = run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], out)
        (out / f"rcx_{rc}.log").write_text(log)
        bad = [l for l in log.splitlines() if l.startswith(("[WARNING", "[ERROR"))]
        if "IDF_DONE" not in log or not spef.is_file() or bad or \
                not re.search(r"\[INFO RCX-0045\] Extract [1-9]", log):
            raise CheckError(f"OpenRCX ({rc}, {spec.rules_file(rc)}) gave no clean SPEF:\n"
                             + "\n".join(bad[:5] or log.splitlines()[-15:]))
        spefs[rc] = spef
    return spefs


def sta_script(lib: Path, netlist: Path, top: str, sdc: Path, spef: Path,
               sdc_out: Path) -> str:
    """OpenSTA at one corner: its Liberty, the routed netlist, the SDC, the SPEF of its
    RC corner; no derate (the spec: derate none)."""
    return "\n".join([
        f"read_liberty {{{lib}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
        f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}", *sdc_facts_tcl(sdc_out),
        'puts "IDF_WS [sta::format_time [sta::worst_slack_cmd max] 4]"',
        'puts "IDF_WH [sta::format_time [sta::worst_slack_cmd min] 4]"',
        "report_tns -max -digits 4",
        'puts "IDF_PATH_BEGIN"',
        "report_checks -path_delay max -format full_clock_expanded "
        "-fields {slew cap input_pins} -digits 3",
        'puts "IDF_PATH_END"', *LIMITS_TCL,
        "report_clock_skew -setup -digits 3", "report_clock_skew -hold -digits 3",
        'puts "IDF_DONE"', "exit"]) + "\n"


def slack_failures(res: BlockResult) -> list[str]:
    """One failure per corner whose worst setup or hold slack is not >= 0: 0.0000 passes.
    The slacks are OpenSTA's 4-digit prints (ns); a slack between -0.05 ps and 0 prints
    as -0.0000, which is negative too (its sign is kept by float()); nan fails."""
    neg = lambda s: not s >= 0 or math.copysign(1.0, s) < 0
    return ([f"sta {c}: worst slack {s:.4f} ns" for c, s in res.slack.items() if neg(s)]
            + [f"sta {c}: worst hold slack {s:.4f} ns" for c, s in res.hold.items()
               if neg(s)])


def sta(results: Path, lib_dir: Path, out: Path, res: BlockResult,
        netlist: Path | None = None, top: str = TOP, block: str = "block",
        spec=None) -> None:
    """One OpenSTA run per corner of the spec (its Liberty, the routed netlist,
    6_final.sdc, the SPEF of its RC corner from rc_spefs): worst setup and hold slack
    (judged: slack_failures), TNS and the critical path; the limit report judged (stalimits.judge_limits); the
    SDC as OpenSTA read it compared with the spec of `block` (constraints.compare_sdc).
    netlist: the power-aware netlist of the report step, which holds every instance;
    6_final.v leaves out the antenna diodes (physical cells) that the SPEF loads nets
    with. spec: the constraint specification (default: read_spec())."""
    spec = spec or read_spec()
    if not (results / "6_final.odb").is_file():
        raise CheckError(f"no {results / '6_final.odb'} to extract")
    spefs = rc_spefs(results, out, spec)
    reports, sdc_diff = {}, {}
    for c, lib in sta_libs(lib_dir, spec).items():
        rc = spec.corners[c][1]
        res.rc[c] = rc
        tcl, sdc_out = out / f"sta_{c}.tcl", out / f"sta_{c}_sdc.sdc"
        tcl.write_text(sta_script(lib, netlist or results / "6_final.v", top,
                                  results / "6_final.sdc", spefs[rc], sdc_out))
        log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], out)
        (out / f"sta_{c}.log").write_text(log)
        if "IDF_DONE" not in log or not sdc_out.is_file():
            raise CheckError(f"OpenSTA ({c}) did not finish:\n" + log[-2000:])
        m = re.search(r"^IDF_WS (\S+)", log, re.M)
        if not m:
            raise CheckError(f"no worst slack for corner {c}:\n{log[-1500:]}")
        res.slack[c] = float(m.group(1))
        m = re.search(r"^IDF_WH (\S+)", log, re.M)
        if not m:
            raise CheckError(f"no worst hold slack for corner {c}:\n{log[-1500:]}")
        res.hold[c] = float(m.group(1))
        m = re.search(r"^tns (?:max )?(\S+)", log, re.M)
        res.tns[c] = float(m.group(1)) if m else float("nan")
        # propagated clocks only (the synchronous block); with the clock uncertainty
        skew = [re.search(rf"^\s*(\S+) {k} skew", log, re.M) for k in ("setup", "hold")]
        if all(skew):
            res.skew[c] = tuple(float(m.group(1)) for m in skew)
        m = re.search(r"^IDF_PATH_BEGIN\n(.*?)^IDF_PATH_END", log, re.M | re.S)
        res.paths[c] = m.group(1).strip() if m else ""
        if "No paths found" in res.paths[c] or not res.paths[c]:
            raise CheckError(f"STA {c}: no constrained path (SDC / virtual clock?)")
        reports[c] = report_text(log, c)
        for d in compare_sdc(sdc_facts(log, sdc_out.read_text()), spec, block, routed=True):
            sdc_diff.setdefault(d, []).append(c)
        warn = [l for l in log.splitlines() if l.startswith(("Warning", "Error"))]
        if warn:
            res.failures.append(f"sta {c}: " + "; ".join(warn[:3]))
    res.failures += slack_failures(res)
    worst, failures = judge_limits(reports, spec)
    res.limits = {c: {k: (r.pin, r.limit, r.value, r.slack) for k, r in w.items()}
                  for c, w in worst.items()}
    res.failures += failures
    res.failures += [f"sta {','.join(cs)}: 6_final.sdc differs from the constraint "
                     f"specification: {d}" for d, cs in sdc_diff.items()]


# ------------------------------------------------------------------------------ LVS
_INST = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def _vname(n: str) -> str:
    n = n.strip()
    if n.startswith("\\"):
        n = n[1:].split()[0]
    return n.replace(" ", "")


@functools.lru_cache(maxsize=None)
def _outputs(master: str) -> frozenset:
    """Output pins of a library cell, from its netlist (composed cells flattened)."""
    from ..views.function import load
    return frozenset(load(CELLS / f"{master}.spice").outputs)


def verilog_to_spice(verilog: Path, out: Path, top: str = TOP) -> Path:
    """The flat power-aware netlist from OpenROAD as one SPICE subckt, preceded
    by the cell subckts from cells/*.spice (port order read from each .subckt).
    Instances of cells without devices (tap, fill) are left out: Magic extracts
    nothing for them either (their supply connections are in the layout)."""
    text = verilog.read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise CheckError(f"no module {top} in {verilog}")
    body = m.group(2)
    ports: list[str] = []
    for d in re.finditer(r"^\s*(input|output|inout)\s+(\[(\d+):(\d+)\]\s*)?([^;]+);", body, re.M):
        names = [_vname(x) for x in d.group(5).split(",")]
        for n in names:
            if d.group(2):
                hi, lo = int(d.group(3)), int(d.group(4))
                step = -1 if hi >= lo else 1
                ports += [f"{n}[{i}]" for i in range(hi, lo + step, step)]
            else:
                ports.append(n)
    subckts: dict[str, list[str]] = {}
    empty: set[str] = set()   # tap and fill: no devices, Magic extracts nothing
    lib = []
    for f in sorted(CELLS.glob("if12t__*.spice")):
        t = f.read_text()
        # the antenna diode's device is drawn by its generator, not listed in
        # cells/, and a composed cell lists piece instances: their subckts come
        # from their (flat) LVS schematics
        sch = SCHEMATICS / f.name
        if sch.is_file() and (is_composed(f) or not subckt_body(t, f.stem)[1] and
                              subckt_body(sch.read_text(), f.stem)[1]):
            t = sch.read_text()
        lib.append(t)
        cur = None
        for l in spice_lines(t):
            tok = l.split()
            if tok[0].lower() == ".subckt":
                cur = tok[1]
                subckts[cur] = [x for x in tok[2:] if "=" not in x]
                empty.add(cur)
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur:
                empty.discard(cur)
    decl = re.compile(r"^\s*(input|output|inout|wire|reg|supply0|supply1)\b[^;]*;", re.M)
    insts = []
    for im in _INST.finditer(decl.sub("", body)):
        master, name, conns = im.group(1), _vname(im.group(2)), im.group(3)
        if master in ("assign", "module"):
            continue
        if master not in subckts:
            raise CheckError(f"instance {name} of {master}: no subckt in cells/")
        pins = {p: _vname(n) for p, n in _CONN.findall(conns)}
        if master in empty:
            continue
        nets = []
        for p in subckts[master]:
            if pins.get(p):
                nets.append(pins[p])
            elif p in _outputs(master):   # a dangling output (CTS's dummy clock loads)
                nets.append(f"{name}__{p}__nc")
            else:
                raise CheckError(f"{name} ({master}): pin {p} unconnected in {verilog}")
        insts.append(f"X{name} {' '.join(nets)} {master}")
    if re.search(r"^\s*assign\b", body, re.M):
        raise CheckError(f"{verilog} has assign statements: cannot be compared by LVS")
    if not insts:
        raise CheckError(f"no instances in {verilog}")
    out.write_text("* schematic of the routed block: cell subckts + flat netlist\n"
                   + "\n".join(lib) + f"\n.subckt {top} {' '.join(ports)}\n"
                   + "\n".join(insts) + f"\n.ends {top}\n")
    return out


# ------------------------------------------------------------------------------ sim
def extracted_model(gds: Path, cell: str, work: Path, corner: str = "tt") -> str:
    """A Verilog model of the cell as its layout behaves: Magic extraction with
    parasitics, then ngspice on every input vector (checks.sim, both output pulls).
    Each output value is read off the simulated levels ('x' if neither rail), so
    a fault in the layout reaches a block simulation that uses this model."""
    from idealfold.views.function import truth_table
    from .extract import extract_pex
    from .sim import CORNERS, functional, read_level
    table = truth_table(CELLS / f"{cell}.spice")
    pex = extract_pex(gds, cell, work)
    res = functional(pex, cell, list(table.inputs), list(table.outputs),
                     lambda v: table["".join(str(v[i]) for i in table.inputs)], corner)
    vdd = CORNERS[corner][2]
    ins, outs = list(table.inputs), list(table.outputs)
    lines = [f"// {cell}: model read off ngspice on the extracted layout ({corner})",
             f"module {cell} (" + ", ".join(ins + outs) + ");"]
    lines += [f"  input {i};" for i in ins] + [f"  output reg {o};" for o in outs]
    lines.append("  always @* case ({" + ", ".join(ins) + "})")
    for lev in res.levels:
        bits = "".join(str(lev["inputs"][i]) for i in ins)
        vals = [f"{o} = 1'b{read_level(*lev[o], vdd)};" for o in outs]
        lines.append(f"    {len(ins)}'b{bits}: begin " + " ".join(vals) + " end")
    lines.append("    default: begin " + " ".join(f"{o} = 1'bx;" for o in outs) + " end")
    lines += ["  endcase", "endmodule", ""]
    return "\n".join(lines)


def _replace_module(lib_text: str, cell: str, model: str) -> str:
    pat = re.compile(rf"^module {cell} \(.*?^endmodule\n", re.S | re.M)
    if not pat.search(lib_text):
        raise CheckError(f"no module {cell} in the cell models")
    return pat.sub(lambda _: model, lib_text, count=1)


def simulate(netlist: Path, out: Path, vectors: int = 20000, seed: int = 1,
             models: dict | None = None) -> tuple[int, int]:
    """Icarus: routed netlist + our cell models vs the behavioural reference.
    models: {cell: Verilog text} to use in place of a cell's functional model
    (extracted_model). Returns (vectors, mismatches)."""
    from idealfold.views.verilog import write_verilog
    paths = write_verilog(out / "models")
    lib_v = [p for p in paths if p.name == "if12t.v"][0]
    if models:
        text = lib_v.read_text()
        for cell, m in models.items():
            text = _replace_module(text, cell, m)
        lib_v = out / "models" / "if12t_with_extracted.v"
        lib_v.write_text(text)
    tb = out / "tb_block.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
  reg [7:0] a, b, d; reg [2:0] op; reg [12:0] cw;
  wire [7:0] y0, y1, dec0, dec1; wire c0, c1, z0, z1, s0, s1, e0, e1;
  wire [12:0] enc0, enc1; wire [3:0] m0, m1;
  {TOP} dut (.a(a), .b(b), .op(op), .y(y0), .carry(c0), .zero(z0), .d(d), .enc(enc0),
             .cw(cw), .dec(dec0), .sec(s0), .ded(e0), .mix(m0));
  {REF_TOP} golden (.a(a), .b(b), .op(op), .y(y1), .carry(c1), .zero(z1), .d(d), .enc(enc1),
             .cw(cw), .dec(dec1), .sec(s1), .ded(e1), .mix(m1));
  integer i, n, bad, seed, j, k;
  task check; begin
    #5; n = n + 1;
    if ({{y0, c0, z0, enc0, dec0, s0, e0, m0}} !== {{y1, c1, z1, enc1, dec1, s1, e1, m1}}) begin
      bad = bad + 1;
      if (bad <= 10) $display("MISMATCH a=%h b=%h op=%0d d=%h cw=%h: gate %h %b %b %h %h %b %b %h ref %h %b %b %h %h %b %b %h",
        a, b, op, d, cw, y0, c0, z0, enc0, dec0, s0, e0, m0, y1, c1, z1, enc1, dec1, s1, e1, m1);
    end
  end endtask
  initial begin
    n = 0; bad = 0; seed = {seed};
    // random vectors: every third code word is a valid encoding of d, with
    // 0, 1 or 2 bits flipped
    for (i = 0; i < {vectors}; i = i + 1) begin
      a = $random(seed); b = $random(seed); op = $random(seed); d = $random(seed);
      cw = $random(seed);
      #1;
      if (i % 3 == 0) begin
        cw = enc1;
        j = {{$random(seed)}} % 14; k = {{$random(seed)}} % 14;
        if (j < 13) cw[j] = ~cw[j];
        if (k < 13 && k != j) cw[k] = ~cw[k];
      end
      check;
    end
    // directed: every op on corner operands; every data byte with each
    // single-bit error
    for (i = 0; i < 8; i = i + 1) begin
      op = i;
      a = 8'h00; b = 8'h00; check; a = 8'hff; b = 8'h01; check;
      a = 8'h80; b = 8'hff; check; a = 8'h55; b = 8'haa; check;
    end
    for (i = 0; i < 256; i = i + 1) begin
      d = i; #1; cw = enc1; check;
      for (j = 0; j < 13; j = j + 1) begin cw = enc1 ^ (13'd1 << j); check; end
    end
    $display("IDF_SIM vectors %0d mismatches %0d", n, bad);
    $finish;
  end
endmodule
""")
    return _icarus(out, [tb, netlist, CASE / "secded_alu_ref.v", lib_v], [], "vectors")


def _icarus(out: Path, sources: list, flags: list, what: str) -> tuple[int, int]:
    """Compile and run a testbench that prints `IDF_SIM <what> N mismatches M`
    (log in out/sim.log); returns (N, M)."""
    sim = out / "tb.vvp"
    run_tool(["iverilog", "-g2012", *flags, "-o", str(sim), *map(str, sources)], out)
    log = run_tool(["vvp", "-n", str(sim)], out, timeout=1800)
    (out / "sim.log").write_text(log)
    m = re.search(rf"IDF_SIM {what} (\d+) mismatches (\d+)", log)
    if not m:
        raise CheckError("simulation printed no result:\n" + log[-2000:])
    return int(m.group(1)), int(m.group(2))


def simulate_sync(netlist: Path, out: Path, cycles: int = 40000, seed: int = 1,
                  ) -> tuple[int, int]:
    """Icarus: the synchronous block (routed netlist + our cell models, the flip-flops'
    models from their Liberty groups) against its behavioural reference with a real
    clock (tests/cases/block_sync/tb_sync.v). Returns (cycles, mismatches)."""
    from idealfold.views.verilog import write_verilog
    lib_v = [p for p in write_verilog(out / "models") if p.name == "if12t.v"][0]
    return _icarus(out, [SYNC_CASE / "tb_sync.v", netlist, SYNC_CASE / "uart_crc_ref.v", lib_v],
                   [f"-DSEED={seed}", f"-DCYCLES={cycles}"], "cycles")


def sim_failure(n: int, bad: int, vectors: int) -> str | None:
    """Why a block simulation fails: a mismatch, or fewer vectors checked than the
    random ones asked for (the directed ones come on top)."""
    if bad or n < max(1, vectors):
        return f"simulation: {bad} mismatches in {n} vectors ({vectors} random asked for)"
    return None


# ------------------------------------------------------------------------------ all
def _timed(res: BlockResult, step: str, fn, *a, **kw):
    t0 = time.monotonic()
    try:
        return fn(*a, **kw)
    finally:
        res.times[step] = round(time.monotonic() - t0, 1)
        print(f"timing: {step} {res.times[step]:.1f} s", flush=True)


def run_block(lib_dir: Path | None = None, work: Path | None = None, skip_flow: bool = False,
              vectors: int = 20000, flow_args: list[str] | None = None,
              sync: bool = False) -> BlockResult:
    """The combinational block (every cell but the latches and flip-flops placed;
    `vectors` random vectors), or with sync=True the synchronous one (flip-flops
    mapped by Yosys, clock tree; `vectors` clock cycles)."""
    case, top = (SYNC_CASE, SYNC_TOP) if sync else (CASE, TOP)
    lib_dir = Path(lib_dir or REPO / "lib").resolve()
    work = Path(work or REPO / "build" / ("block_sync" if sync else "block")).resolve()
    res = BlockResult(lib_dir=str(lib_dir), top=top)
    check_inputs(lib_dir)
    if skip_flow:
        results = flow_dirs(work, top)["results"]
        if not (results / "6_final.gds").is_file():
            raise CheckError(f"--skip-flow: no {results / '6_final.gds'}")
    else:
        results = _timed(res, "flow", run_flow, lib_dir, work, flow_args, case=case, top=top)
    out = work / "signoff"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    required = list(SYNC_REQUIRED) if sync else None
    pwr_v = _timed(res, "report", post_route_report, results, out, res, top, required)
    if res.missing_cells:
        res.failures.append(f"cells not in the routed block: {res.missing_cells}")
    _timed(res, "sta", sta, results, lib_dir, out, res, pwr_v, top, case.name)
    gds = results / "6_final.gds"
    check_gds_scale(gds, res.die, res.core_box, top)
    md: DrcResult = _timed(res, "magic_drc", magic_drc, gds, top)
    res.magic_drc = {"total": md.total, "by_rule": md.by_rule}
    if md.total:
        res.failures.append(f"Magic DRC: {md.total} errors")
    kd: DrcResult = _timed(res, "klayout_drc", klayout_drc, gds, top, usable_cores())
    res.klayout_drc = {"total": kd.total, "by_rule": kd.by_rule}
    if kd.total:
        res.failures.append(f"KLayout DRC: {kd.total} errors")

    def _lvs():
        lay = extract_lvs(gds, top, out / "lvs")
        sch = verilog_to_spice(pwr_v, out / "lvs" / f"{top}_sch.spice", top)
        return lvs(lay, sch, top)
    lr = _timed(res, "lvs", _lvs)
    (out / "lvs" / "netgen_tail.txt").write_text(lr.report)
    res.lvs_match, res.lvs_details = lr.match, lr.details
    if not lr.match:
        res.failures.append("LVS mismatch: " + "; ".join(lr.details[:3]))
    if sync:
        res.sim_vectors, res.sim_mismatches = _timed(
            res, "sim", simulate_sync, results / "6_final.v", out / "sim", vectors)
    else:
        res.sim_vectors, res.sim_mismatches = _timed(
            res, "sim", simulate, results / "6_final.v", out / "sim", vectors)
    why = sim_failure(res.sim_vectors, res.sim_mismatches, vectors)
    if why:
        res.failures.append(why)
    (work / "summary.json").write_text(json.dumps(asdict(res), indent=1, default=str))
    return res


def summary(res: BlockResult) -> str:
    L = [f"block {res.top}  (library views: {res.lib_dir})"]
    if res.die:
        L.append(f"  die {res.die[0]:.2f} x {res.die[1]:.2f} um, core {res.core_area:.1f} um^2, "
                 f"design area {res.design_area:.1f} um^2, utilisation {res.utilisation:.1f} % "
                 f"(OpenROAD); logic cells {res.logic_area:.1f} um^2 = {res.logic_util:.1f} % "
                 f"of the core; {res.instances} instances")
        L.append("  cell usage:")
        for c, n in res.cells.items():
            L.append(f"    {c:22s} {n:5d}" + ("   <-- MISSING" if c in res.missing_cells else ""))
    for c, s in res.slack.items():
        L.append(f"  timing {c} (RC {res.rc.get(c, '?')}): worst setup slack {s:+.3f} ns, "
                 f"TNS {res.tns.get(c, 0):.3f} ns, "
                 f"worst hold slack {res.hold.get(c, float('nan')):+.3f} ns"
                 + (f", clock skew setup {res.skew[c][0]:.3f} / hold {res.skew[c][1]:.3f} ns"
                    " (OpenSTA report_clock_skew, with the clock uncertainty)"
                    if c in res.skew else ""))
    for c, lim in res.limits.items():
        L.append(f"  limits {c}: " + "; ".join(
            f"{k} {v:g} at {pin} (limit {lv:g}, slack {sl:+g})"
            for k, (pin, lv, v, sl) in lim.items()))
    if res.magic_drc:
        L.append(f"  Magic DRC (full): {res.magic_drc['total']} errors "
                 + (str(res.magic_drc['by_rule']) if res.magic_drc['total'] else ""))
    if res.klayout_drc:
        L.append(f"  KLayout DRC (kit deck): {res.klayout_drc['total']} errors "
                 + (str(res.klayout_drc['by_rule']) if res.klayout_drc['total'] else ""))
    if res.times.get("lvs") is not None:
        L.append(f"  LVS (Magic + netgen): {'MATCH' if res.lvs_match else 'MISMATCH'}")
        L += [f"    {d}" for d in res.lvs_details[:10]]
    if res.sim_mismatches >= 0:
        L.append(f"  gate-level sim: {res.sim_vectors} vectors, {res.sim_mismatches} mismatches")
    L.append("  times: " + ", ".join(f"{k} {v:.1f} s" for k, v in res.times.items()))
    L.append("BLOCK " + ("CLEAN" if res.clean else "FAIL: " + " | ".join(res.failures)))
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, default=None,
                    help="folder with if12t.lef and the three Liberty files (default lib/)")
    ap.add_argument("--work", type=Path, default=None, help="default build/block")
    ap.add_argument("--skip-flow", action="store_true", help="reuse the last ORFS run")
    ap.add_argument("--vectors", type=int, default=None,
                    help="random vectors (default 20000), or clock cycles with --sync "
                         "(default 40000)")
    ap.add_argument("--sync", action="store_true",
                    help="the synchronous block tests/cases/block_sync")
    ap.add_argument("--flow-arg", action="append", default=[],
                    help="extra VAR=value for the ORFS make (repeatable)")
    a = ap.parse_args(argv)
    vectors = a.vectors or (40000 if a.sync else 20000)
    res = run_block(a.lib_dir, a.work, a.skip_flow, vectors, a.flow_arg, a.sync)
    print(summary(res))
    for c, p in res.paths.items():
        print(f"\n---- critical path, corner {c} ----\n{p}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(cli(main))
