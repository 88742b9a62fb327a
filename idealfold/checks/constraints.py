"""The proof blocks' constraints (tests/cases/block_constraints.txt) and what must equal them.

- `read_spec(path) -> Spec`: the specification, read strictly (CheckError naming file,
  line and reason on anything it does not know, a value missing, twice or malformed);
  its `corner` lines also give each library corner's simulation conditions (model
  section, temperature, VDD; compared with the code by idealfold.checks.corners).
- `condition_name(section, temp, vdd)`: the kit's spelling of conditions (ss_100C_1v60).
- `SDC_FACTS_TCL`: OpenSTA lines that print, after `read_sdc`, the constraints as OpenSTA
  holds them (`write_sdc`) and the design's ports; `sdc_facts(log, sdc_text)` reads them
  back; `compare_sdc(facts, spec, block, routed)` lists every difference from the spec.
- `sdc_as_read(sdc, rtl, top, lib, work)`: a block's SDC read by OpenSTA on a netlist of
  its RTL's ports only (no flow needed), as `sdc_facts`.
- `compare_platform(spec, design_config)`: the platform (corners, Liberty files, RCX
  rules, setRC.tcl, derate.tcl) against the spec.

    python3 -m idealfold.checks.constraints [--spec FILE]   # both SDCs and the platform

Exit 0: every value as the spec states it; 1: a difference; 2: the check could not run.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ._common import CheckError, cli, run_tool

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "tests" / "cases" / "block_constraints.txt"
BLOCK_KEYS = ("design", "clock", "uncertainty", "clock_tree", "input_delay", "output_delay",
              "output_load", "driving_cell")
ALL_KEYS = ("derate", "max_slew", "max_capacitance", "max_fanout")
FLOW_KEYS = ("rcx_rules", "set_rc")
TOL = 1e-6          # ns / pF: write_sdc prints 6 digits


@dataclass
class BlockSpec:
    design: str
    clock: str
    period: float
    source: str | None          # the clock's port, None for a virtual clock
    uncertainty: float
    clock_tree: bool            # True: the routed block's SDC propagates the clock
    input_delay: float
    output_delay: float
    output_load: float
    driving_cell: tuple         # (cell, pin, transition at its input)


@dataclass
class Spec:
    path: Path
    blocks: dict = field(default_factory=dict)        # folder name -> BlockSpec
    max_slew: float = 0.0
    max_fanout: int | None = None
    corners: dict = field(default_factory=dict)       # corner -> (Liberty name, RC corner)
    conditions: dict = field(default_factory=dict)    # corner -> (model section, C, VDD V)
    where: dict = field(default_factory=dict)         # corner -> "file:line" of its line
    rc_rules: dict = field(default_factory=dict)      # RC corner -> path under $PDK_ROOT
    flow_rcx_rules: str = ""                          # path under $FLOW_HOME
    flow_set_rc: str = ""

    def rules_file(self, rc: str) -> Path:
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.rc_rules[rc]


def _number(tok: str, where: str, what: str, integer: bool = False) -> float:
    try:
        v = int(tok) if integer else float(tok)
    except ValueError:
        raise CheckError(f"{where}: {what} must be a number, not {tok!r}") from None
    if v < 0 or not math.isfinite(v):
        raise CheckError(f"{where}: {what} must be a finite number >= 0, not {tok!r}")
    return v


def condition_name(section: str, temp: float, vdd: float) -> str:
    """Conditions as the kit's Liberty names spell them: ss_100C_1v60, ff_n40C_1v95."""
    t = round(temp)
    return f"{section}_{f'n{-t:02d}' if t < 0 else f'{t:03d}'}C_{vdd:.2f}".replace(".", "v")


def _corner(vals: list, where: str, key: str) -> tuple:
    """((Liberty name, RC corner), (section, temperature, VDD)) of a `corner` line."""
    lib, rc, section, temp, vdd = vals
    if not re.fullmatch(r"[a-z][a-z0-9_]*", section):
        raise CheckError(f"{where}: corner {key}: model section {section!r} is not a name")
    if section != key:
        raise CheckError(f"{where}: corner {key} with model section {section}: a library "
                         "corner is named for the kit's model section it is simulated on")
    try:
        t, v = float(temp), float(vdd)
    except ValueError:
        raise CheckError(f"{where}: corner {key}: temperature and VDD must be numbers, not "
                         f"{temp!r} {vdd!r}") from None
    if not (math.isfinite(t) and -273.15 < t < 1000 and math.isfinite(v) and 0 < v < 10):
        raise CheckError(f"{where}: corner {key}: temperature {temp} C, VDD {vdd} V")
    if t != round(t) or v != round(v, 2):
        raise CheckError(f"{where}: corner {key}: {temp} C, {vdd} V: the Liberty name spells "
                         "whole degrees and VDD to 10 mV")
    name = f"if12t__{condition_name(section, t, v)}"
    if lib != name:
        raise CheckError(f"{where}: corner {key}: Liberty name {lib}, but section {section}, "
                         f"{t:g} C, {v:.2f} V spell {name}")
    return (lib, rc), (section, t, v)


def read_spec(path: Path = SPEC) -> Spec:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: constraint specification missing")
    spec = Spec(path)
    seen: dict = {}
    raw: dict = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split("#", 1)[0].split()
        if not tok:
            continue
        where = f"{path}:{n}"
        if len(tok) < 3:
            raise CheckError(f"{where}: want `<scope> <key> <value>...`, got {line.strip()!r}")
        scope, key, vals = tok[0], tok[1], tok[2:]
        if (scope, key) in seen:
            raise CheckError(f"{where}: {scope} {key} stated twice (first on line "
                             f"{seen[scope, key]})")
        seen[scope, key] = n
        want = {"all": ALL_KEYS, "flow": FLOW_KEYS}.get(scope, BLOCK_KEYS)
        if scope in ("corner", "rc"):
            nvals = {"corner": 5, "rc": 1}[scope]
            if len(vals) != nvals:
                raise CheckError(f"{where}: {scope} {key} wants {nvals} value(s), got {vals}")
            if scope == "corner":
                spec.corners[key], spec.conditions[key] = _corner(vals, where, key)
                spec.where[key] = where
            else:
                spec.rc_rules[key] = vals[0]
            continue
        if scope not in ("all", "flow") and not re.fullmatch(r"block\w*", scope):
            raise CheckError(f"{where}: unknown scope {scope!r} (a block folder, all, "
                             "corner, rc, flow)")
        if key not in want:
            raise CheckError(f"{where}: unknown key {key!r} for {scope} (one of {want})")
        nvals = {"clock": 3, "driving_cell": 3}.get(key, 1)
        if len(vals) != nvals:
            raise CheckError(f"{where}: {scope} {key} wants {nvals} value(s), got {vals}")
        raw.setdefault(scope, {})[key] = (vals, where)
    for scope in ("all", "flow"):
        want = ALL_KEYS if scope == "all" else FLOW_KEYS
        got = raw.pop(scope, {})
        if set(got) != set(want):
            raise CheckError(f"{path}: {scope}: missing {sorted(set(want) - set(got))}")
        if scope == "flow":
            spec.flow_rcx_rules, spec.flow_set_rc = (got["rcx_rules"][0][0],
                                                     got["set_rc"][0][0])
            if spec.flow_set_rc != "one_set":
                raise CheckError(f"{got['set_rc'][1]}: flow set_rc: only `one_set` is known")
            continue
        (v, w) = got["derate"]
        if v[0] != "none":
            raise CheckError(f"{w}: derate {v[0]!r}: block.py applies none, so only `none` "
                             "can be stated")
        spec.max_slew = _number(got["max_slew"][0][0], got["max_slew"][1], "max_slew")
        (v, w) = got["max_capacitance"]
        if v[0] != "liberty":
            raise CheckError(f"{w}: max_capacitance {v[0]!r}: only `liberty` (each pin's "
                             "Liberty max_capacitance) is known")
        (v, w) = got["max_fanout"]
        spec.max_fanout = None if v[0] == "none" else int(_number(v[0], w, "max_fanout", True))
    for scope, got in raw.items():
        if set(got) != set(BLOCK_KEYS):
            raise CheckError(f"{path}: {scope}: missing {sorted(set(BLOCK_KEYS) - set(got))}")
        num = {k: _number(got[k][0][0], got[k][1], k) for k in
               ("uncertainty", "input_delay", "output_delay", "output_load")}
        name, period, source = got["clock"][0]
        tree, w = got["clock_tree"]
        if tree[0] not in ("none", "cts"):
            raise CheckError(f"{w}: clock_tree {tree[0]!r}: `none` or `cts`")
        cell, pin, tr = got["driving_cell"][0]
        spec.blocks[scope] = BlockSpec(
            got["design"][0][0], name, _number(period, got["clock"][1], "period"),
            None if source == "virtual" else source, num["uncertainty"], tree[0] == "cts",
            num["input_delay"], num["output_delay"], num["output_load"],
            (cell, pin, _number(tr, got["driving_cell"][1], "driving transition")))
    if not spec.blocks:
        raise CheckError(f"{path}: no block stated")
    if not spec.corners:
        raise CheckError(f"{path}: no corner stated")
    for c, (lib, rc) in spec.corners.items():
        if rc not in spec.rc_rules:
            raise CheckError(f"{path}: corner {c} is timed with RC corner {rc!r}, which no "
                             "`rc` line gives rules for")
    return spec


# ------------------------------------------------------------------- SDC as read
def sdc_facts_tcl(out_sdc: Path) -> list[str]:
    """OpenSTA lines, after read_sdc: the constraints as OpenSTA holds them, and the
    design's ports (IDF_PORT input|output|bidirect NAME; all_inputs and all_outputs
    both hold the inout ports)."""
    return [f"write_sdc -digits 6 {{{out_sdc}}}",
            "foreach p [concat [all_inputs] [all_outputs]] "
            '{ puts "IDF_PORT [get_property $p direction] [get_full_name $p]" }']


@dataclass
class SdcFacts:
    design: str = ""
    ins: list = field(default_factory=list)
    outs: list = field(default_factory=list)
    inouts: list = field(default_factory=list)       # the power-aware netlist's supplies
    clocks: dict = field(default_factory=dict)        # name -> (period, [source ports])
    uncertainty: dict = field(default_factory=dict)   # clock -> value
    propagated: set = field(default_factory=set)
    in_delay: dict = field(default_factory=dict)      # port -> [(clock, value, options)]
    out_delay: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)          # port -> pF
    driving: dict = field(default_factory=dict)       # port -> (cell, pin, rise tr, fall tr)
    limits: dict = field(default_factory=dict)        # set_max_* -> value
    other: list = field(default_factory=list)         # lines no rule here knows: differences


_NUM = r"(-?[\d.]+(?:e-?\d+)?)"
_PORT = r"\[get_ports \{([^}]+)\}\]"
_SDC_LINES = [
    ("design", re.compile(r"current_design (\S+)$")),
    ("clock", re.compile(rf"create_clock -name (\S+) -period {_NUM}(?: \[get_ports \{{([^}}]+)\}}\])?$")),
    ("uncertainty", re.compile(rf"set_clock_uncertainty {_NUM} (\S+)$")),
    ("propagated", re.compile(r"set_propagated_clock \[get_clocks \{([^}]+)\}\]$")),
    ("in_delay", re.compile(rf"set_input_delay {_NUM} -clock \[get_clocks \{{([^}}]+)\}}\] (.*?){_PORT}$")),
    ("out_delay", re.compile(rf"set_output_delay {_NUM} -clock \[get_clocks \{{([^}}]+)\}}\] (.*?){_PORT}$")),
    ("load", re.compile(rf"set_load -pin_load {_NUM} {_PORT}$")),
    ("driving", re.compile(rf"set_driving_cell -lib_cell (\S+) -pin \{{(\S+)\}} -input_transition_rise {_NUM} -input_transition_fall {_NUM} {_PORT}$")),
    ("limit", re.compile(rf"(set_max_transition|set_max_capacitance|set_max_fanout) {_NUM} \[current_design\]$")),
]


def sdc_facts(log: str, sdc_text: str) -> SdcFacts:
    """The IDF_PORT lines of an OpenSTA log and the text `write_sdc` wrote. A line of the
    SDC that no rule here reads goes to `other` (a difference, never dropped)."""
    f = SdcFacts()
    for m in re.finditer(r"^IDF_PORT (\S+) (\S+)$", log, re.M):
        if m.group(1) not in ("input", "output", "bidirect"):
            raise CheckError(f"port {m.group(2)}: direction {m.group(1)!r}")
        ports = {"input": f.ins, "output": f.outs, "bidirect": f.inouts}[m.group(1)]
        if m.group(2) not in ports:
            ports.append(m.group(2))
    if not f.ins and not f.outs:
        raise CheckError("OpenSTA printed no port of the design (IDF_PORT)")
    for line in sdc_text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for kind, rx in _SDC_LINES:
            m = rx.match(line)
            if m:
                break
        else:
            f.other.append(line)
            continue
        g = m.groups()
        if kind == "design":
            f.design = g[0]
        elif kind == "clock":
            f.clocks[g[0]] = (float(g[1]), g[2].split() if g[2] else [])
        elif kind == "uncertainty":
            f.uncertainty[g[1]] = float(g[0])
        elif kind == "propagated":
            f.propagated.add(g[0])
        elif kind in ("in_delay", "out_delay"):
            getattr(f, kind).setdefault(g[3], []).append((g[1], float(g[0]), g[2].split()))
        elif kind == "load":
            f.load[g[1]] = float(g[0])
        elif kind == "driving":
            f.driving[g[4]] = (g[0], g[1], float(g[2]), float(g[3]))
        else:
            f.limits[g[0]] = float(g[1])
    return f


def compare_sdc(f: SdcFacts, spec: Spec, block: str, routed: bool = False) -> list[str]:
    """Every way the SDC as OpenSTA read it (`f`) differs from the spec of `block`.
    routed: the routed block's SDC (6_final.sdc), in which a clock the spec gives a tree
    (`clock_tree cts`) must be propagated; in the source SDC no clock is. Inout ports
    (VDD, VSS of the power-aware netlist) must carry no constraint."""
    b = spec.blocks[block]
    d: list[str] = []

    def ne(x, y):
        return abs(x - y) > TOL

    if f.design != b.design:
        d.append(f"current_design {f.design or '(none)'}, spec {b.design}")
    if set(f.clocks) != {b.clock}:
        d.append(f"clocks {sorted(f.clocks)}, spec [{b.clock}]")
    if b.clock in f.clocks:
        period, src = f.clocks[b.clock]
        if ne(period, b.period):
            d.append(f"clock {b.clock} period {period:g} ns, spec {b.period:g}")
        if src != ([b.source] if b.source else []):
            d.append(f"clock {b.clock} source {src or 'virtual'}, spec {b.source or 'virtual'}")
    want_unc = {b.clock: b.uncertainty} if b.uncertainty else {}
    if set(f.uncertainty) != set(want_unc) or \
            any(ne(v, want_unc[k]) for k, v in f.uncertainty.items()):
        d.append(f"clock uncertainty {f.uncertainty or 0}, spec {b.uncertainty:g} on "
                 f"{b.clock}")
    want_prop = {b.clock} if (routed and b.clock_tree) else set()
    if f.propagated != want_prop:
        d.append(f"propagated clocks {sorted(f.propagated)}, spec {sorted(want_prop)} "
                 f"({'routed' if routed else 'source'} SDC, clock_tree "
                 f"{'cts' if b.clock_tree else 'none'})")
    data_in = [p for p in f.ins if p != b.source]
    for kind, ports, want in (("input delay", data_in, b.input_delay),
                              ("output delay", f.outs, b.output_delay)):
        got = f.in_delay if kind == "input delay" else f.out_delay
        bad = [p for p in ports if [(c, round(v, 6), o) for c, v, o in got.get(p, [])]
               != [(b.clock, round(want, 6), ["-add_delay"])]]
        bad += [p for p in got if p not in ports]
        if bad:
            ex = bad[0]
            d.append(f"{kind} on {len(bad)} port(s), e.g. {ex}: {got.get(ex, 'none')}, "
                     f"spec {want:g} ns against {b.clock} on every "
                     f"{'input but the clock' if kind == 'input delay' else 'output'}")
    bad = [p for p in f.outs if p not in f.load or ne(f.load[p], b.output_load)]
    bad += [p for p in f.load if p not in f.outs]
    if bad:
        d.append(f"load on {len(bad)} port(s), e.g. {bad[0]}: {f.load.get(bad[0], 'none')}, "
                 f"spec {b.output_load:g} pF on every output")
    cell, pin, tr = b.driving_cell
    bad = [p for p in data_in if p not in f.driving or f.driving[p][:2] != (cell, pin)
           or ne(f.driving[p][2], tr) or ne(f.driving[p][3], tr)]
    bad += [p for p in f.driving if p not in data_in]
    if bad:
        d.append(f"driving cell on {len(bad)} port(s), e.g. {bad[0]}: "
                 f"{f.driving.get(bad[0], 'none')}, spec {cell}/{pin} (input transition "
                 f"{tr:g} ns) on every input but the clock")
    want_lim = {} if spec.max_fanout is None else {"set_max_fanout": float(spec.max_fanout)}
    if f.limits != want_lim:
        d.append(f"design-rule limits in the SDC {f.limits or 'none'}, spec "
                 f"{want_lim or 'none'} (slew {spec.max_slew:g} ns and capacitance from "
                 "the Liberty files)")
    for line in f.other:
        d.append(f"SDC line the spec does not state (derate none): {line}")
    return d


def rtl_ports_netlist(rtl: list[Path], top: str, out: Path) -> Path:
    """A Verilog module with the ports of `top` (Yosys `portlist -m` on its RTL) and
    nothing inside: enough for OpenSTA to read the block's SDC without a flow."""
    out.parent.mkdir(parents=True, exist_ok=True)
    log = run_tool(["yosys", "-q", "-p",
                    "read_verilog " + " ".join(str(p) for p in rtl)
                    + f"; hierarchy -top {top}; tee -q -o {out} portlist -m"], out.parent)
    text = out.read_text() if out.is_file() else ""
    if f"module {top} (" not in text:
        raise CheckError(f"yosys wrote no port list of {top} from {rtl}:\n{log[-1500:]}")
    out.write_text(text.replace("[0:0] ", ""))      # scalar ports, as in the netlists
    return out


def sdc_as_read(sdc: Path, netlist: Path, top: str, lib: Path, work: Path) -> SdcFacts:
    """The SDC as OpenSTA reads it on `netlist` (Liberty `lib` for its driving cell)."""
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}_as_read.sdc"
    tcl = work / f"{top}_sdc.tcl"
    tcl.write_text("\n".join([f"read_liberty {{{lib}}}", f"read_verilog {{{netlist}}}",
                              f"link_design {top}", f"read_sdc {{{sdc}}}",
                              *sdc_facts_tcl(out), 'puts "IDF_DONE"']) + "\n")
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work)
    if "IDF_DONE" not in log or not out.is_file():
        raise CheckError(f"OpenSTA did not read {sdc}:\n{log[-1500:]}")
    warn = [l for l in log.splitlines() if l.startswith(("Warning", "Error"))]
    if warn:
        raise CheckError(f"OpenSTA on {sdc}: " + "; ".join(warn[:3]))
    return sdc_facts(log, out.read_text())


# --------------------------------------------------------------------- platform
def compare_platform(spec: Spec, design_config: Path) -> list[str]:
    """Every way the platform, as make reads it with `design_config`, differs from the
    spec: CORNERS and each corner's Liberty file, RCX_RULES, no LAYER_PARASITICS_FILE, no
    derate.tcl, setRC.tcl one set (no -corner)."""
    from .block import flow_vars
    names = [f"{c.upper()}_LIB_FILES" for c in spec.corners]
    v = flow_vars(design_config, "CORNERS", "PLATFORM_DIR", "RCX_RULES", "FLOW_HOME",
                  "LAYER_PARASITICS_FILE", *names)
    d: list[str] = []
    if v["CORNERS"] != list(spec.corners):
        d.append(f"CORNERS = {' '.join(v['CORNERS'])}, spec {' '.join(spec.corners)}")
    for c, n in zip(spec.corners, names):
        libs = [Path(x).name for x in v[n]]
        if libs != [spec.corners[c][0] + ".lib"]:
            d.append(f"{n} = {libs}, spec {spec.corners[c][0]}.lib")
    if not v["FLOW_HOME"]:
        return d + ["FLOW_HOME is not set: RCX_RULES cannot be compared"]
    want = str(Path(v["FLOW_HOME"][0]) / spec.flow_rcx_rules)
    if v["RCX_RULES"] != [want]:
        d.append(f"RCX_RULES = {' '.join(v['RCX_RULES'])}, spec {want}")
    if v["LAYER_PARASITICS_FILE"]:
        d.append(f"LAYER_PARASITICS_FILE = {v['LAYER_PARASITICS_FILE']}: ORFS would read it "
                 "in place of setRC.tcl")
    plat = Path(v["PLATFORM_DIR"][0]) if v["PLATFORM_DIR"] else None
    if plat is None:
        return d + ["PLATFORM_DIR empty"]
    if (plat / "derate.tcl").exists():
        d.append(f"{plat / 'derate.tcl'} exists (ORFS sources it): spec derate none")
    rc = plat / "setRC.tcl"
    if not rc.is_file():
        d.append(f"{rc} missing")
    else:
        for n, line in enumerate(rc.read_text().splitlines(), 1):
            if re.search(r"-corner\b", line.split("#", 1)[0]):
                d.append(f"{rc}:{n}: -corner: spec set_rc one_set (one set for every corner)")
            if re.match(r"\s*set_timing_derate\b", line):
                d.append(f"{rc}:{n}: set_timing_derate: spec derate none")
    return d


# ------------------------------------------------------------------------ CLI
def block_sdc_differences(spec: Spec, block: str, work: Path, lib_dir: Path) -> list[str]:
    """The SDC of tests/cases/<block> as OpenSTA reads it on its RTL's ports, against
    the spec (with the tt Liberty of lib_dir for the driving cell)."""
    from .block import flow_vars
    case = REPO / "tests" / "cases" / block
    v = flow_vars(case / "config.mk", "VERILOG_FILES", "SDC_FILE", "DESIGN_NAME")
    top = v["DESIGN_NAME"][0]
    lib = lib_dir / f"{spec.corners[next(iter(spec.corners))][0]}.lib"
    net = rtl_ports_netlist([Path(p) for p in v["VERILOG_FILES"]], top,
                            work / f"{top}_ports.v")
    f = sdc_as_read(Path(v["SDC_FILE"][0]), net, top, lib, work)
    return [f"{block}: {x}" for x in compare_sdc(f, spec, block)]


def main(argv: list[str] | None = None) -> int:
    import tempfile
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--lib-dir", type=Path, default=REPO / "lib")
    a = ap.parse_args(argv)
    spec = read_spec(a.spec)
    d: list[str] = []
    with tempfile.TemporaryDirectory(prefix="idf_sdc_") as tmp:
        for block in spec.blocks:
            d += block_sdc_differences(spec, block, Path(tmp) / block, a.lib_dir)
            d += [f"{block} platform: {x}" for x in
                  compare_platform(spec, REPO / "tests" / "cases" / block / "config.mk")]
    for x in d:
        print(f"DIFF {x}")
    print(f"constraints: {len(d)} difference(s) from {a.spec}")
    return 1 if d else 0


if __name__ == "__main__":
    sys.exit(cli(main))
