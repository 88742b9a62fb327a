"""Library sign-off: DRC, LVS, functional and delay checks of every generated cell.

    python3 -m idealfold.checks.signoff --build build --cells cells -j 8 \\
        [--only CELL ...] [--report build/reports/signoff.md] \\
        [--compare reports/signoff.md]

Per cell (one process-pool task each):
  gen     the GDS exists and the build log has no error for it (a cell that failed to
          generate, or a stale GDS left from an earlier build, is a FAIL)
  drc     Magic DRC and KLayout DRC of `tap | cell | tap` (tap = if12t__tap_1): 0 each.
          The command line runs them for all cells at once (check_sheet): every
          cell's tap|cell|tap is a row of one sheet, one run of each tool, each
          violation counted for its row (idealfold.checks.sheet_drc).
  lvs     Magic extraction + netgen against tests/cases/schematics/<cell>.spice
          (the antenna diode too: one sky130_fd_pr__diode_pw2nd_05v5, area and
          perimeter compared by netgen). Tap and fill cells have no devices, and
          netgen does not compare a cell without devices ("Not checked"); for them
          the .ext is read instead: no devices, the schematic's ports all present,
          and the nets as designed (tap: VPWR=VPB and VGND=VNB, tied by the taps;
          fill: four separate nets). Every cell: the schematic's .subckt line must
          list the ports of CELLS/<cell>.spice in its order (lvs.lvs_gds).
  pex     Magic C + coupling extraction into BUILD/pex (extract.shared_pex), the netlist
          the characterisation reads too
  func    ngspice DC, every input vector, tt, ss and ff, against the switch-level truth
          table (idealfold.views.function); 'z' must follow the 1 MOhm pull, 'x' is
          not checked (as idealfold.checks.sim does). conb_1 (no inputs): the one
          vector is the DC test HI >= 0.9 VDD, LO <= 0.1 VDD.
  delay   tPLH/tPHL at tt, ss and ff, slew 53 ps (20-80 %), load 9.5 fF, for every
          input->output arc and EVERY side-input assignment that sensitises it
          (both ends driven, 0 <-> 1, from the truth table). An input that
          sensitises its output on no single-input toggle (the C-element) is
          timed with the smallest group of inputs switched together
          (arc name "A+B+C->Y"). Worst tPLH and tPHL per corner are reported.
  sim     func and delay of one corner run in ONE ngspice process (sim.simulate:
          `op` per vector via alter, then one transient with one cell instance per
          arc variant), so the ~4 s model load is paid once per cell and corner;
          the time is reported as sim_tt / sim_ss / sim_ff. The command line runs it
          on the cell's shared bench (idealfold.views.cellbench): the same process also
          characterises the cell, and the numbers are kept in BUILD/sim, where
          `make views` finds them (one simulation per cell and corner for both).
Tap, fill and diode: gen, DRC and LVS only (no logic to simulate).
Latches and flip-flops (idealfold.views.seqmodel.spec_for): func and delay come
from the sign-off sequence of idealfold.checks.seqsim instead of a truth table.

Once for the library: a two-row abutment array of all generated logic, fill and
diode cells (taps at the row ends, upper row mirrored) through both DRCs.

Every stage that raises counts as a failure (ERROR), never as a pass.
Exit status: 0 all pass, 1 something failed, 2 bad arguments.
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ._common import CheckError, differences, kind_of, usable_cores
from .bench import CORNERS as BENCH_CORNERS   # name: (model section, C, VDD)
from .corners import require

SITE_UM = 0.46
TAP = "if12t__tap_1"
SLEW_PS = 53.0
LOAD_FF = 9.5
CORNERS = ("tt", "ss", "ff")
ARRAY_TOP = "if12t_signoff_array"

# stages of a cell, in report order
STAGES = ("gen", "magic_drc", "klayout_drc", "lvs", "pex",
          "func_tt", "func_ss", "func_ff", "delay_tt", "delay_ss", "delay_ff")


class StageFail(Exception):
    """A check ran and found a problem (not a tool error); data goes to the report."""

    def __init__(self, msg: str, **data):
        super().__init__(msg)
        self.data = data


# kinds without logic: DRC and LVS only
PHYSICAL = ("tap", "fill", "diode")


# --------------------------------------------------------------- arcs

def _row_value(table, assign: dict, out: str) -> str:
    bits = "".join(str(assign[i]) for i in table.inputs)
    return table[bits][out]


def find_arcs(table) -> tuple[list[dict], list[str]]:
    """Delay arcs from the truth table.

    For each (input, output): every assignment of the other inputs for which the
    output is driven at both input values and differs. If none exists but the
    output depends on the input, the smallest group of inputs switched together
    (in phase) that does so. Returns (arcs, notes); an arc is
    {"pin": I, "group": [I, ...], "out": O, "side": {input: 0|1}}."""
    arcs, notes, seen = [], [], set()
    ins = list(table.inputs)
    for out in table.outputs:
        for pin in ins:
            others = [i for i in ins if i != pin]
            depends = False
            for side_bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, side_bits))
                if _row_value(table, {**side, pin: 0}, out) != \
                        _row_value(table, {**side, pin: 1}, out):
                    depends = True
            if not depends:
                continue
            found = []
            for size in range(1, len(ins) + 1):
                for mates in itertools.combinations(others, size - 1):
                    group = [pin, *mates]
                    rest = [i for i in ins if i not in group]
                    for side_bits in itertools.product((0, 1), repeat=len(rest)):
                        side = dict(zip(rest, side_bits))
                        v0 = _row_value(table, {**side, **{g: 0 for g in group}}, out)
                        v1 = _row_value(table, {**side, **{g: 1 for g in group}}, out)
                        if {v0, v1} == {"0", "1"}:
                            found.append({"pin": pin, "group": group, "out": out,
                                          "side": side})
                if found:
                    break
            if not found:
                notes.append(f"{pin}->{out}: output depends on {pin} but no "
                             "input toggle drives it 0<->1: not timed")
            elif len(found[0]["group"]) > 1:
                notes.append(f"{pin}->{out}: no single-input arc; timed with "
                             f"{'+'.join(found[0]['group'])} switched together")
            for a in found:  # A+B+C and B+A+C are one arc
                key = (frozenset(a["group"]), a["out"], tuple(sorted(a["side"].items())))
                if key not in seen:
                    seen.add(key)
                    arcs.append(a)
    return arcs, notes


def arc_name(a: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in a["side"].items())
    return f"{'+'.join(a['group'])}->{a['out']}" + (f" [{side}]" if side else "")


def sim_corner(pex: Path, cell: str, table, arcs: list[dict], corner: str,
               func: bool = True, delay: bool = True, shared: tuple | None = None) -> dict:
    """Functional check (every vector, both pulls) and the delay of every arc variant
    of one cell at one corner, in ONE ngspice process (sim.simulate). With shared =
    (netlist, cache folder), that process is the cell's shared bench
    (idealfold.views.cellbench: the characterisation runs in it too, and its numbers
    are kept in the cache for `make views`); func and delay are then both done.
    Returns {"functional": SimResult | None, "delay": {"arcs": {name: {tplh_ps,
    tphl_ps}}, "tplh_ps": worst, "tphl_ps": worst[, "error"]} | None}; "error" if some
    variant's output did not switch both ways."""
    from .sim import simulate

    def truth(vec):
        return table["".join(str(vec[i]) for i in table.inputs)]
    sim_arcs = [(a["group"], a["out"], a["side"]) for a in arcs] if delay else []
    if shared is not None:
        from ..views.cellbench import run_cell
        got = run_cell(shared[0], pex, corner, shared[1], characterise=False)["signoff"]
    else:
        got = simulate(pex, cell, list(table.inputs), list(table.outputs),
                       truth if func else None, sim_arcs, corner,
                       slew_ps=SLEW_PS, load_ff=LOAD_FF)
    out = {"functional": got["functional"], "delay": None}
    if sim_arcs:
        if len(got["delays"]) != len(arcs):
            raise RuntimeError(f"{len(arcs)} arcs but {len(got['delays'])} results")
        res, dead = {}, []
        for a, d in zip(arcs, got["delays"]):
            name = arc_name(a)
            res[name] = {"tplh_ps": d["tplh_ps"], "tphl_ps": d["tphl_ps"]}
            if d["tplh_ps"] is None or d["tphl_ps"] is None:
                dead.append(name)
        dl = {"arcs": res,
              "tplh_ps": max((v["tplh_ps"] or 0) for v in res.values()),
              "tphl_ps": max((v["tphl_ps"] or 0) for v in res.values())}
        if dead:
            dl["error"] = f"output did not switch both ways on {dead}"
        out["delay"] = dl
    return out


# --------------------------------------------------------------- one cell

def drc_stage(res) -> dict:
    """The stage entry of a DrcResult: PASS when clean, else FAIL naming the rules."""
    out = {"count": res.total, "by_rule": res.by_rule}
    if res.total:
        return {"status": "FAIL", "error": f"{res.total} violations: " + ", ".join(
            f"{k} ({v})" for k, v in sorted(res.by_rule.items())), **out}
    return {"status": "PASS", **out}


def _gen_errors(build_log: Path | None) -> dict[str, str]:
    """{cell: error line} from the build log (`idealfold build` output)."""
    errs = {}
    if build_log and build_log.is_file():
        for line in build_log.read_text(errors="replace").splitlines():
            m = re.search(r"error: .*?(if12t__\w+)\.spice:\d+: (.*)$", line)
            if m:
                errs[m.group(1)] = m.group(2)
    return errs


def check_cell(cell: str, build: str, cells_dir: str, schematics: str, work: str,
               build_log: str | None = None, kl_threads: int = 1,
               stages: set[str] | None = None, shared: bool = False,
               corners: tuple = CORNERS) -> dict:
    """All stages of one cell (or only `stages`; the others are SKIPPED, which is
    not a pass), simulated at `corners`. Never raises: a stage that raises is an
    ERROR. The parasitic netlist goes to BUILD/pex (extract.shared_pex). shared:
    simulate on the cell's shared bench, which also characterises it (see
    sim_corner), numbers kept in BUILD/sim."""
    from .arrays import boundary, tap_cell_tap
    from .extract import shared_pex
    from .klayout_drc import klayout_drc
    from .lvs import lvs_gds
    from .magic_drc import magic_drc
    import gdstk

    t_cell = time.perf_counter()
    # absolute: extract.py runs Magic with cwd = a folder under workdir
    build, work = Path(build).resolve(), (Path(work) / cell).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gds = build / "gds" / f"{cell}.gds"
    tap_gds = build / "gds" / f"{TAP}.gds"
    kind = kind_of(cell)
    r: dict = {"cell": cell, "kind": kind, "stages": {}, "times": {}, "notes": []}

    def stage(name, fn, timed=True):
        if stages is not None and name not in stages:
            r["stages"][name] = {"status": "SKIPPED"}
            return True
        t0 = time.perf_counter()
        try:
            val = fn()
            r["stages"][name] = {"status": "PASS", **(val or {})}
        except StageFail as e:
            r["stages"][name] = {"status": "FAIL", "error": str(e), **e.data}
        except Exception as e:  # noqa: BLE001 - any failure to run is a failure
            r["stages"][name] = {"status": "ERROR",
                                 "error": f"{type(e).__name__}: {e}"[:3000],
                                 "trace": traceback.format_exc()[-2000:]}
        if timed:
            r["times"][name] = round(time.perf_counter() - t0, 2)
        return r["stages"][name]["status"] == "PASS"

    def skip(name, why):
        r["stages"][name] = {"status": "NOT RUN", "error": why}

    def gen():
        err = _gen_errors(Path(build_log) if build_log else None).get(cell)
        if err:
            raise StageFail(f"generation failed: {err}"
                            + (" (stale GDS present)" if gds.exists() else ""))
        if not gds.is_file():
            raise StageFail(f"not generated: {gds} missing")
        lib = gdstk.read_gds(str(gds))
        top = {c.name: c for c in lib.cells}.get(cell)
        if top is None:
            raise StageFail(f"{gds} has no cell {cell}")
        x0, y0, x1, y1 = boundary(top)
        w, h = x1 - x0, y1 - y0
        sites = w / SITE_UM
        if abs(sites - round(sites)) > 1e-6:
            raise StageFail(f"width {w:.3f} um is not a whole number of sites")
        r["sites"], r["width_um"], r["height_um"] = round(sites), round(w, 3), round(h, 3)
        r["area_um2"] = round(w * h, 4)
        return {}

    if not stage("gen", gen):
        for s in STAGES[1:]:
            skip(s, "no layout")
        r["time_s"] = round(time.perf_counter() - t_cell, 1)
        return _verdict(r)

    ttc = work / f"{cell}_ttc.gds"
    ttc_top = f"{cell}_ttc"

    made: list[Path] = []

    def ttc_gds():  # written fresh once per run, never reused from an old run
        if not made:
            if not tap_gds.is_file():
                raise StageFail(f"tap cell {tap_gds} missing (tap_1 not generated)")
            made.append(tap_cell_tap(gds, cell, tap_gds, TAP, ttc, ttc_top))
        return made[0]

    def drc(fn):
        def run():
            v = drc_stage(fn(ttc_gds(), ttc_top))
            if v["status"] != "PASS":
                raise StageFail(v["error"], count=v["count"], by_rule=v["by_rule"])
            return v
        return run
    stage("magic_drc", drc(magic_drc))
    stage("klayout_drc", drc(lambda g, t: klayout_drc(g, t, threads=kl_threads)))
    sch = Path(schematics) / f"{cell}.spice"

    def lvs_stage():
        if not sch.is_file():
            raise StageFail(f"no schematic {sch}")
        # port order against the cell's netlist; tap and fill from the .ext (lvs_gds)
        res = lvs_gds(gds, cell, sch, work / "lvs", reference=Path(cells_dir) / f"{cell}.spice")
        if not res.match:
            raise StageFail("; ".join(res.details)[:3000])
        return {"method": res.method, **({"nets": res.nets} if res.nets is not None else {})}
    stage("lvs", lvs_stage)

    if kind in PHYSICAL:
        for s in STAGES[4:]:
            r["stages"][s] = {"status": "n/a"}
        r["notes"].append(f"{kind}: no logic, DRC and LVS only")
        r["time_s"] = round(time.perf_counter() - t_cell, 1)
        return _verdict(r)

    from ..views.function import truth_table
    from ..views.seqmodel import spec_for
    seq = spec_for(cell)   # a latch or flip-flop: its sequence instead of a truth table
    table = truth_table(Path(cells_dir) / f"{cell}.spice") if seq is None else None
    pex_path: list[Path] = []

    def pex():
        pex_path.append(shared_pex(gds, cell, build))
        return {"netlist": str(pex_path[0])}
    if not stage("pex", pex):
        for s in STAGES[5:]:
            skip(s, "no parasitic netlist")
        r["time_s"] = round(time.perf_counter() - t_cell, 1)
        return _verdict(r)

    if seq is not None:
        from .seqsim import signoff_stages
        if pex_path:            # (not when only earlier stages were asked for)
            signoff_stages(pex_path[0], cell, seq, CORNERS, stage, r, StageFail)
        r["time_s"] = round(time.perf_counter() - t_cell, 1)
        return _verdict(r)

    arcs, notes = find_arcs(table) if table.inputs else ([], [])
    r["notes"] += notes
    if not table.inputs:
        r["notes"].append("no inputs: functional = DC check of the tie outputs "
                          + ", ".join(f"{o}={table[''][o]}" for o in table.outputs))
    elif not arcs:
        for corner in corners:
            skip(f"delay_{corner}", "no sensitisable arc")

    # one ngspice process per corner: every vector (both pulls) and every arc variant
    for corner in corners:
        fname, dname = f"func_{corner}", f"delay_{corner}"
        do_func = stages is None or fname in stages
        do_delay = bool(arcs) and (stages is None or dname in stages)
        sim: dict = {}
        t0 = time.perf_counter()
        if do_func or do_delay:
            try:
                share = ((str(Path(cells_dir) / f"{cell}.spice"), str(build / "sim"))
                         if shared and do_func else None)
                sim.update(sim_corner(pex_path[0], cell, table, arcs, corner,
                                      func=do_func, delay=do_delay, shared=share))
            except Exception as e:  # noqa: BLE001 - reported by both stages below
                sim["exc"] = e
            r["times"][f"sim_{corner}"] = round(time.perf_counter() - t0, 2)

        def func(sim=sim):
            if "exc" in sim:
                raise sim["exc"]
            res = sim["functional"]
            out = {"checked": res.checked, "vectors": 2 ** len(table.inputs)}
            if not res.ok:
                raise StageFail(f"{len(res.mismatches)} mismatches, e.g. "
                                + json.dumps(res.mismatches[:3]))
            return out

        def dly(sim=sim):
            if "exc" in sim:
                raise sim["exc"]
            res = sim["delay"]
            if "error" in res:
                raise StageFail(res["error"] + " " + json.dumps(res["arcs"]))
            return res
        stage(fname, func, timed=False)
        if not table.inputs:
            r["stages"][dname] = {"status": "n/a"}
        elif arcs:
            stage(dname, dly, timed=False)
    r["time_s"] = round(time.perf_counter() - t_cell, 1)
    return _verdict(r)


def _merge_corner(r: dict, part: dict, corner: str) -> None:
    """Put one corner's simulation stages (a check_cell run with only them) into r."""
    for s in (f"func_{corner}", f"delay_{corner}"):
        if s in part["stages"]:
            r["stages"][s] = part["stages"][s]
    if part["stages"].get("pex", {}).get("status") not in (None, "PASS"):
        r["stages"][f"func_{corner}"] = part["stages"]["pex"]
    for k, v in part["times"].items():
        if k.startswith("sim_"):
            r["times"][k] = v
    r["time_s"] = round(r.get("time_s", 0) + part.get("time_s", 0), 1)


def _verdict(r: dict) -> dict:
    bad = [s for s, v in r["stages"].items() if v["status"] not in ("PASS", "n/a")]
    r["result"] = "FAIL" if bad else "PASS"
    r["failed_stages"] = bad
    return r


# --------------------------------------------------------------- library array

TAP_SEGMENT_UM = 20.0  # logic between two taps; LU.2/LU.3 want a tap within 15 um


def array_row(cells: list[str], build: Path) -> list[str]:
    """The cells in order with a tap inserted wherever the logic since the last tap
    would exceed TAP_SEGMENT_UM (abut_array adds the taps at the row ends)."""
    import gdstk
    from .arrays import boundary
    row, run = [], 0.0
    for c in cells:
        lib = gdstk.read_gds(str(build / "gds" / f"{c}.gds"))
        x0, _, x1, _ = boundary({k.name: k for k in lib.cells}[c])
        if row and run + (x1 - x0) > TAP_SEGMENT_UM:
            row.append(TAP)
            run = 0.0
        row.append(c)
        run += x1 - x0
    return row


def check_array(cells: list[str], build: str, work: str, kl_threads: int = 2) -> dict:
    """Two-row abutment array of all the logic cells (upper row mirrored), taps at the
    row ends and every TAP_SEGMENT_UM, through Magic and KLayout DRC."""
    from .arrays import abut_array
    from .klayout_drc import klayout_drc
    from .magic_drc import magic_drc
    t0 = time.perf_counter()
    build = Path(build).resolve()
    r: dict = {"cells": cells, "stages": {}, "times": {}}
    try:
        row = array_row(cells, build)
        r["row"] = row
        out = Path(work).resolve() / f"{ARRAY_TOP}.gds"
        abut_array([(build / "gds" / f"{c}.gds", c) for c in row],
                   build / "gds" / f"{TAP}.gds", TAP, out, ARRAY_TOP)
        r["gds"] = str(out)
    except Exception as e:  # noqa: BLE001
        r["stages"]["array"] = {"status": "ERROR", "error": f"{type(e).__name__}: {e}"}
        r["result"] = "FAIL"
        return r
    for name, fn in (("magic_drc", magic_drc),
                     ("klayout_drc", lambda g, t: klayout_drc(g, t, threads=kl_threads))):
        t1 = time.perf_counter()
        try:
            res = fn(out, ARRAY_TOP)
            r["stages"][name] = {"status": "PASS" if res.clean else "FAIL",
                                 "count": res.total, "by_rule": res.by_rule}
        except Exception as e:  # noqa: BLE001
            r["stages"][name] = {"status": "ERROR", "error": f"{type(e).__name__}: {e}"}
        r["times"][name] = round(time.perf_counter() - t1, 2)
    r["result"] = "PASS" if all(v["status"] == "PASS" for v in r["stages"].values()) \
        else "FAIL"
    r["time_s"] = round(time.perf_counter() - t0, 1)
    return r


# --------------------------------------------------------------- per-cell DRC, one run per tool

DRC_STAGES = ("magic_drc", "klayout_drc")


def check_sheet(cells: list[str], build: str, work: str, kl_threads: int = 2) -> dict:
    """check_cell's stages magic_drc and klayout_drc (the DRC of the cell's own
    tap | cell | tap) for every cell, from ONE Magic and ONE KLayout run on a sheet of
    all of them (sheet_drc). {"stages": {cell: {stage: entry}}, "times": {step: s}}; a
    cell whose GDS does not read, or every cell if the sheet cannot run, gets ERROR."""
    from ._common import check_gds_top
    from .sheet_drc import sheet_drc
    build = Path(build).resolve()
    gds = {c: build / "gds" / f"{c}.gds" for c in cells}
    r: dict = {"stages": {}, "times": {}}
    good = []
    for c in cells:
        try:
            check_gds_top(gds[c], c)
            good.append(c)
        except Exception as e:  # noqa: BLE001 - its gen stage fails too
            r["stages"][c] = _drc_errors(f"{type(e).__name__}: {e}")
    tap_gds = build / "gds" / f"{TAP}.gds"
    if not tap_gds.is_file():
        miss = {"status": "FAIL", "error": f"tap cell {tap_gds} missing (tap_1 not generated)"}
        r["stages"].update({c: {s: miss for s in DRC_STAGES} for c in good})
        return r
    try:
        res, r["times"] = sheet_drc([(gds[c], c) for c in good], tap_gds, TAP, work,
                                    kl_threads)
        r["stages"].update({c: {s: drc_stage(res[c][s]) for s in DRC_STAGES} for c in good})
    except Exception as e:  # noqa: BLE001 - any failure to run is a failure
        r["stages"].update({c: _drc_errors(f"{type(e).__name__}: {e}") for c in good})
    return r


def _drc_errors(why: str) -> dict:
    return {s: {"status": "ERROR", "error": why[:3000]} for s in DRC_STAGES}


def _merge_drc(r: dict, sheet: dict) -> dict:
    """Put the cell's DRC stages from check_sheet into its check_cell result r (not
    when gen did not pass: the DRC was then NOT RUN, as check_cell has it)."""
    if r["stages"].get("gen", {}).get("status") == "PASS":
        r["stages"].update(sheet["stages"].get(r["cell"]) or _drc_errors(
            sheet.get("error", "cell missing from the DRC sheet")))
    return r


# --------------------------------------------------------------- report

def _cell_txt(r: dict, stage: str) -> str:
    v = r["stages"].get(stage, {"status": "NOT RUN"})
    st = v["status"]
    if stage in ("magic_drc", "klayout_drc"):
        if "count" in v:
            return str(v["count"])
        if st == "FAIL" and (m := re.match(r"(\d+) violations", v.get("error", ""))):
            return f"**{m.group(1)}**"
    if st == "PASS" and stage.startswith("func") and "checked" in v:
        return f"PASS ({v['vectors']})"
    return st if st in ("PASS", "n/a") else f"**{st}**"


def _ps(r: dict, stage: str, key: str) -> str:
    v = r["stages"].get(stage, {})
    if v.get("status") == "n/a":
        return "n/a"
    x = v.get(key)
    return f"{x:.1f}" if isinstance(x, (int, float)) else "-"


def render(results: list[dict], array: dict | None, meta: dict) -> str:
    head = ["cell", "sites", "area um²", "Magic DRC", "KLayout DRC", "LVS", "func tt",
            "func ss", "func ff", "tPLH tt", "tPHL tt", "tPLH ss", "tPHL ss", "tPLH ff",
            "tPHL ff", "time s", "result"]
    lines = [f"# Sign-off: library if12t", "",
             f"Generated by `python3 -m idealfold.checks.signoff` on {meta['date']}; "
             f"{meta['passed']}/{meta['total']} cells pass"
             + (f", library array {array['result']}" if array else "") + ".", "",
             "DRC columns: violation count of `tap | cell | tap` (Magic `drc(full)`, "
             "KLayout `sky130A_mr.drc` feol+beol+offgrid). func: ngspice DC on every "
             "input vector (count) vs the switch-level truth table. Delays in ps, worst "
             f"over all arcs and sensitising side inputs, slew {SLEW_PS:g} ps (20-80 %), "
             f"load {LOAD_FF:g} fF; "
             + ", ".join(f"{c} = {t:g} C {v:.2f} V" for c, (_, t, v) in BENCH_CORNERS.items())
             + " "
             "(libs.tech/combined/sky130.lib.spice). Tap/fill/diode: DRC + LVS only.", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        row = [r["cell"].replace("if12t__", ""), str(r.get("sites", "-")),
               f"{r['area_um2']:.2f}" if "area_um2" in r else "-",
               _cell_txt(r, "magic_drc"), _cell_txt(r, "klayout_drc"), _cell_txt(r, "lvs"),
               _cell_txt(r, "func_tt"), _cell_txt(r, "func_ss"), _cell_txt(r, "func_ff"),
               _ps(r, "delay_tt", "tplh_ps"), _ps(r, "delay_tt", "tphl_ps"),
               _ps(r, "delay_ss", "tplh_ps"), _ps(r, "delay_ss", "tphl_ps"),
               _ps(r, "delay_ff", "tplh_ps"), _ps(r, "delay_ff", "tphl_ps"),
               f"{r.get('time_s', 0):.1f}",
               "PASS" if r["result"] == "PASS" else "**FAIL**"]
        lines.append("| " + " | ".join(row) + " |")
    if array:
        lines += ["", "## Library abutment array", "",
                  f"{len(array['cells'])} logic, fill and diode cells, two rows, the upper one mirrored "
                  "(shared VPWR), taps at the row ends and wherever the logic since the "
                  f"last tap would exceed {TAP_SEGMENT_UM:g} um (LU.2/LU.3 want a tap "
                  "within 15 um; with taps at the row ends only, Magic reports LU.2 and "
                  "LU.3 on a long row, as it should). Row: "
                  + " ".join(c.replace("if12t__", "") for c in array.get("row", array["cells"]))
                  + ".", ""]
        for s, v in array["stages"].items():
            lines.append(f"- {s}: {v['status']}"
                         + (f", {v['count']} violations" if "count" in v else "")
                         + (f" {v['by_rule']}" if v.get("by_rule") else "")
                         + (f": {v['error'][:500]}" if v.get("error") else ""))
    fails = [r for r in results if r["result"] != "PASS"]
    if fails:
        lines += ["", "## Failures", ""]
        for r in fails:
            for s in r["failed_stages"]:
                v = r["stages"][s]
                if v["status"] == "NOT RUN" and s != "gen":
                    continue
                err = v.get("error", "").replace("\n", " ")
                lines.append(f"- {r['cell']} {s}: {v['status']}: {err[:600]}")
            notrun = [s for s in r["failed_stages"] if r["stages"][s]["status"] == "NOT RUN"]
            if notrun:
                lines.append(f"- {r['cell']}: not run: {', '.join(notrun)}")
    notes = [(r["cell"], n) for r in results for n in r.get("notes", [])]
    if notes:
        lines += ["", "## Notes", ""] + [f"- {c}: {n}" for c, n in notes]
    lines += ["", "## Timing", ""] + [f"- {k}: {v:.1f} s" for k, v in meta["timing"].items()]
    return "\n".join(lines) + "\n"


def report_facts(text: str) -> list[str]:
    """The lines of a sign-off report that a rerun must reproduce: verdicts, counts,
    sites, areas, delays, the array and the notes; not the date, the `time s` column
    or the Timing section (run times)."""
    out, drop = [], None
    for line in text.splitlines():
        if line.startswith("## Timing"):
            break
        line = re.sub(r" on \d{4}-\d\d-\d\d \d\d:\d\d;", " on <date>;", line)
        if line.startswith("| cell |"):
            drop = [c.strip() for c in line.split("|")].index("time s")
        if drop is not None and line.startswith("|"):
            cols = line.split("|")
            line = "|".join(cols[:drop] + cols[drop + 1:])
        out.append(line)
    return out


def compare_reports(new: Path, committed: Path) -> list[str]:
    """Differences in report_facts between a fresh report and the committed one."""
    return differences(committed, Path(new).read_text(), str(new), facts=report_facts,
                       hint="; `make reports` rewrites it")


# --------------------------------------------------------------- main

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="folder with gds/ (default build)")
    ap.add_argument("--cells", default="cells", help="folder of cell netlists")
    ap.add_argument("--schematics", default="tests/cases/schematics")
    ap.add_argument("--build-log", default=None,
                    help="output of `idealfold build` (default BUILD/build.log if present)")
    ap.add_argument("--work", default=None, help="scratch folder (default BUILD/signoff)")
    ap.add_argument("-j", "--jobs", type=int, default=usable_cores())
    ap.add_argument("--only", nargs="+", metavar="CELL")
    ap.add_argument("--no-array", action="store_true", help="skip the library array")
    ap.add_argument("--no-share", action="store_true",
                    help="simulate the sign-off alone, not on the bench it shares with "
                         "the characterisation (see sim_corner)")
    ap.add_argument("--report", default="build/reports/signoff.md")
    ap.add_argument("--compare", metavar="COMMITTED", default=None,
                    help="fail unless the new report matches this one (report_facts)")
    a = ap.parse_args(argv)
    try:
        require()       # every corner's conditions as the specification states them
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2

    t_all = time.perf_counter()
    cells_dir = Path(a.cells)
    names = sorted(p.stem for p in cells_dir.glob("*.spice"))
    if not names:
        print(f"error: no *.spice in {cells_dir}", file=sys.stderr)
        return 2
    if a.only:
        want = [c if c.startswith("if12t__") else f"if12t__{c}" for c in a.only]
        unknown = [c for c in want if c not in names]
        if unknown:
            print(f"error: unknown cells {unknown}", file=sys.stderr)
            return 2
        names = want
    build = Path(a.build)
    log = a.build_log or (str(build / "build.log") if (build / "build.log").is_file() else None)
    work = Path(a.work or build / "signoff")
    work.mkdir(parents=True, exist_ok=True)

    # the cells with a layout to check (a cell that failed to generate FAILs gen)
    gen_err = _gen_errors(Path(log) if log else None)
    laid_out = [c for c in names
                if (build / "gds" / f"{c}.gds").is_file() and c not in gen_err]
    # the library array: every logic, fill and diode cell that has a GDS (the taps
    # are put in by the array itself)
    array_cells = []
    if not a.no_array and not a.only:
        array_cells = [c for c in laid_out if kind_of(c) != "tap"]

    # the pool already fills the cores: one OpenMP thread per tool (ngspice itself
    # ignores this and is set to one thread by sim.py's .spiceinit)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    results: dict[str, dict] = {}
    left: dict[str, int] = {}
    array = None
    # the DRC of every cell in one run per tool (check_sheet); a cell's verdict waits
    # for it in `held`
    sheet: dict | None = None if laid_out else {"stages": {}, "times": {}}
    held: list[dict] = []
    print(f"signoff: {len(names)} cells, {a.jobs} jobs, work {work}", flush=True)
    # first the DRC sheet, LVS and extraction of every cell; then each (cell, corner)
    # simulation as its own task, so that one big cell's three corners run side by side
    base = {"gen", "lvs", "pex"}
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futs = {}
        if laid_out:
            futs[pool.submit(check_sheet, laid_out, str(build), str(work),
                             2 if a.jobs > 1 else 1)] = "__sheet__"
        if array_cells:
            futs[pool.submit(check_array, array_cells, str(build), str(work),
                             2 if a.jobs > 1 else 1)] = "__array__"
        # biggest cells (most vectors and arcs) first, so no long one is left for last
        for c in sorted(names, key=lambda c: -(cells_dir / f"{c}.spice").stat().st_size):
            futs[pool.submit(check_cell, c, str(build), str(cells_dir), a.schematics,
                             str(work), log, 1, base)] = c
        done, pending = 0, set(futs)
        while pending:
            f = next(as_completed(pending))
            pending.discard(f)
            key = futs[f]
            try:
                res = f.result()
            except Exception as e:  # noqa: BLE001 - a crashed worker is a failure
                if key == "__sheet__":
                    res = {"stages": {}, "times": {}, "error": f"{type(e).__name__}: {e}"}
                else:
                    c = key[0] if isinstance(key, tuple) else key
                    res = {"cell": c, "kind": kind_of(c), "result": "FAIL",
                           "failed_stages": ["worker"], "times": {}, "notes": [],
                           "stages": {"worker": {"status": "ERROR",
                                                 "error": f"{type(e).__name__}: {e}"}}}
            if key == "__array__":
                array = res
                print(f"  array of {len(array_cells)} cells: {res['result']} "
                      + " ".join(f"{s}={v.get('count', v['status'])}"
                                 for s, v in res["stages"].items()), flush=True)
                continue
            if key == "__sheet__":
                sheet = res
                print(f"  DRC sheet of {len(laid_out)} cells: " + " ".join(
                    f"{s} {t:.1f} s" for s, t in res["times"].items())
                    + (f" {res['error']}" if "error" in res else ""), flush=True)
            elif isinstance(key, tuple):       # one corner's simulation of a cell
                _merge_corner(results[key[0]], res, key[1])
                left[key[0]] -= 1
                if left[key[0]]:
                    continue
                held.append(results[key[0]])
            else:
                results[key] = res
                sims = [k for k in CORNERS
                        if res["stages"].get(f"func_{k}", {}).get("status") == "SKIPPED"]
                if res["stages"].get("pex", {}).get("status") == "PASS" and sims:
                    left[key] = len(sims)
                    for k in sims:
                        g = pool.submit(check_cell, key, str(build), str(cells_dir),
                                        a.schematics, str(work), log, 1,
                                        {"pex", f"func_{k}", f"delay_{k}"}, not a.no_share,
                                        (k,))
                        futs[g] = (key, k)
                        pending.add(g)
                    continue
                held.append(res)
            if sheet is None:
                continue
            for res in held:
                res = _verdict(_merge_drc(res, sheet))
                c = res["cell"]
                done += 1
                why = "" if res["result"] == "PASS" else " (" + ", ".join(
                    f"{s}: {res['stages'][s]['status']}" for s in res["failed_stages"]
                    if res["stages"][s]["status"] != "NOT RUN") + ")"
                print(f"  [{done}/{len(names)}] {c}: {res['result']}{why} "
                      f"{res.get('time_s', 0):.1f} s", flush=True)
            held = []

    ordered = [results[c] for c in names]
    timing: dict[str, float] = {}
    for r in ordered:
        for s, t in r.get("times", {}).items():
            timing[s] = timing.get(s, 0.0) + t
    for s, t in (sheet or {}).get("times", {}).items():
        timing[f"sheet_{s}"] = t
    for s, t in (array or {}).get("times", {}).items():
        timing[f"array_{s}"] = t
    timing = {k if k.startswith(("sheet_", "array_")) else f"{k} (sum over cells)": round(v, 1)
              for k, v in timing.items()}
    timing["signoff wall"] = round(time.perf_counter() - t_all, 1)
    passed = sum(r["result"] == "PASS" for r in ordered)
    meta = {"date": time.strftime("%Y-%m-%d %H:%M"), "passed": passed,
            "total": len(ordered), "timing": timing, "jobs": a.jobs,
            "slew_ps": SLEW_PS, "load_ff": LOAD_FF}
    rep = Path(a.report)
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(render(ordered, array, meta))
    rep.with_suffix(".json").write_text(json.dumps(
        {"meta": meta, "cells": ordered, "array": array}, indent=1, default=str))
    for k, v in timing.items():
        print(f"timing: {k} {v:.1f} s")
    ok = passed == len(ordered) and (array is None or array["result"] == "PASS")
    if a.compare:
        diffs = compare_reports(rep, Path(a.compare))
        print("\n".join(diffs) if diffs else
              f"signoff: {rep} equals {a.compare} (verdicts, counts, sites, area, delays)")
        ok = ok and not diffs
    if not a.only and not a.no_array and array is None:
        ok = False
        print("signoff: no library array was checked (no logic cell generated)")
    print(f"signoff: {passed}/{len(ordered)} cells pass"
          + (f", array {array['result']}" if array else "")
          + f" -> {rep} ({'PASS' if ok else 'FAIL'})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
