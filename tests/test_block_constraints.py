"""The proof blocks' constraints (issue 27): the specification, and everything that must
equal it; the slew, capacitance and fanout limits of the block STA, judged.

- tests/cases/block_constraints.txt is read strictly: a missing, empty or garbled copy
  fails with its file and line.
- Both SDCs, as OpenSTA reads them (on a netlist of their RTL's ports), equal the spec;
  copies with one value changed (each kind; one port alone) differ; a spec copy with one
  value changed differs from the real SDC.
- The platform (corners, Liberty files, RCX rules, setRC.tcl, derate.tcl) equals the
  spec; copies with one thing changed are refused by check_flow_config before ORFS.
- The Liberty files hold the limits the spec states.
- block.sta (OpenSTA and OpenRCX replaced by stand-ins that record the scripts and answer
  with real report text) reads each corner's Liberty with the SPEF of the spec's RC
  corner, applies no derate, and fails a block whose limit report fails at one corner.
- The limit report: real OpenSTA output (a small netlist on lib/ at each corner) just past
  the slew and the capacitance limit fails, just inside passes; one corner failing alone
  fails; an unparsed line, a missing section or marker fails; the worst row is taken
  whatever the order.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from idealfold.checks import block as B
from idealfold.checks import constraints as C
from idealfold.checks import stalimits as L
from idealfold.checks._common import CheckError, run_tool

REPO = B.REPO
SPEC = C.SPEC
TOOLS = shutil.which("sta") and shutil.which("yosys")
needs_tools = pytest.mark.skipif(not TOOLS, reason="sta or yosys not on PATH")
BUG = "# deliberate test bug (tests/test_block_constraints.py): "


@pytest.fixture(scope="module")
def spec():
    return C.read_spec()


def planted(text: str, old: str | None, new: str, what: str, dest: Path) -> Path:
    """A copy of `text` at dest with `old` replaced by `new` once (appended when old is
    empty), headed by the deliberate-test-bug line."""
    if old:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    else:
        text += new + "\n"
    dest.write_text(BUG + what + "\n" + text)
    return dest


# ----------------------------------------------------------------- the spec file
def test_spec_states_the_corners_the_views_write(spec):
    from idealfold.views.liberty import CORNER_ORDER, LIB_NAMES
    assert list(spec.corners) == list(CORNER_ORDER)
    assert {c: lib for c, (lib, _) in spec.corners.items()} == LIB_NAMES
    # slow library with the most RC, fast with the least
    assert {c: rc for c, (_, rc) in spec.corners.items()} == {"tt": "nom", "ss": "max",
                                                              "ff": "min"}
    for rc in spec.rc_rules:
        assert spec.rules_file(rc).is_file(), spec.rules_file(rc)
    assert set(spec.blocks) == {"block", "block_sync"}


GARBLES = [
    ("missing", None),
    ("empty", lambda t: ""),
    ("no clock line", lambda t: re.sub(r"^block\s+clock .*\n", "", t, flags=re.M)),
    ("a line twice", lambda t: t + "block output_load 0.005\n"),
    ("unknown key", lambda t: t.replace("block       uncertainty", "block       uncertanity")),
    ("not a number", lambda t: t.replace("vclk 20.0 virtual", "vclk twenty virtual")),
    ("negative", lambda t: t.replace("output_load   0.005", "output_load   -0.005")),
    ("value missing", lambda t: t.replace("if12t__buf_2 X 0.0 ", "if12t__buf_2 X ")),
    ("unknown scope", lambda t: t.replace("all         max_fanout", "every       max_fanout")),
    ("RC corner without rules", lambda t: re.sub(r"^rc\s+max .*\n", "", t, flags=re.M)),
    ("a derate", lambda t: t.replace("derate           none", "derate           1.05")),
    ("no corner", lambda t: re.sub(r"^corner .*\n", "", t, flags=re.M)),
    ("corner conditions missing", lambda t: t.replace("max   ss  100   1.60", "max")),
    ("corner VDD missing", lambda t: t.replace("max   ss  100   1.60", "max   ss  100")),
    ("corner temperature a word", lambda t: t.replace("max   ss  100   1.60",
                                                      "max   ss  hot   1.60")),
    ("corner section tt, name ss", lambda t: t.replace("max   ss  100   1.60",
                                                       "max   tt  100   1.60")),
    ("corner 101 C, name 100C", lambda t: t.replace("max   ss  100   1.60",
                                                    "max   ss  101   1.60")),
    ("corner 1.61 V, name 1v60", lambda t: t.replace("max   ss  100   1.60",
                                                     "max   ss  100   1.61")),
    ("corner name and conditions ss on tt", lambda t: t.replace(
        "if12t__ss_100C_1v60  max   ss  100   1.60", "if12t__tt_100C_1v60  max   tt  100   1.60")),
    ("corner 100.5 C", lambda t: t.replace("max   ss  100   1.60", "max   ss  100.5 1.60")),
]


@pytest.mark.parametrize("what,garble", GARBLES, ids=[g[0] for g in GARBLES])
def test_garbled_spec_fails(tmp_path, say, what, garble):
    p = tmp_path / "block_constraints.txt"
    if garble is not None:
        text = garble(SPEC.read_text())
        assert text != SPEC.read_text() or what == "empty"
        p.write_text(BUG + what + "\n" + text)
    with pytest.raises(CheckError, match=re.escape(str(p))):
        C.read_spec(p)
    say(f"DAMAGE constraint spec {what} -> caught by checks.constraints.read_spec")


# ----------------------------------------------------------------------- SDCs
@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    """{block: (ports-only netlist, top)} from each block's RTL (Yosys)."""
    if not TOOLS:
        pytest.skip("sta or yosys not on PATH")
    out = {}
    for block in ("block", "block_sync"):
        v = B.flow_vars(REPO / "tests" / "cases" / block / "config.mk", "VERILOG_FILES",
                        "DESIGN_NAME")
        top = v["DESIGN_NAME"][0]
        out[block] = (C.rtl_ports_netlist([Path(p) for p in v["VERILOG_FILES"]], top,
                                          tmp_path_factory.mktemp(block) / "ports.v"), top)
    return out


def _read(block, sdc, ports, tmp_path, spec):
    net, top = ports[block]
    return C.sdc_as_read(sdc, net, top, REPO / "lib" / f"{spec.corners['tt'][0]}.lib",
                         tmp_path)


@needs_tools
@pytest.mark.parametrize("block", ["block", "block_sync"])
def test_sdc_equals_the_spec(block, ports, tmp_path, spec):
    f = _read(block, REPO / "tests" / "cases" / block / "constraint.sdc", ports, tmp_path,
              spec)
    assert C.compare_sdc(f, spec, block) == []
    b = spec.blocks[block]
    # the facts are the block's, not empty: every data input, every output
    assert len(f.outs) > 10 and len(f.in_delay) == len([p for p in f.ins if p != b.source])
    assert set(f.load) == set(f.outs) and f.clocks[b.clock][0] == b.period
    # the routed SDC of a block with a clock tree must propagate its clock
    assert bool(C.compare_sdc(f, spec, block, routed=True)) == b.clock_tree


# (block, what, old text, new text): one value changed in a copy of the SDC
SDC_EDITS = [
    ("block", "period", "set clk_period 20.0", "set clk_period 20.5"),
    ("block", "input delay", "set_input_delay  [expr $clk_period * 0.2]",
     "set_input_delay  [expr $clk_period * 0.21]"),
    ("block", "output delay", "set_output_delay [expr $clk_period * 0.2]",
     "set_output_delay [expr $clk_period * 0.19]"),
    ("block", "output load", "set_load 0.005", "set_load 0.0051"),
    ("block", "driving cell", "-lib_cell if12t__buf_2", "-lib_cell if12t__buf_4"),
    ("block", "driving cell gone", "set_driving_cell", "# set_driving_cell"),
    ("block", "one input's delay", "", "set_input_delay 4.5 -clock vclk [get_ports {a[3]}]"),
    ("block", "one output's load", "", "set_load 0.006 [get_ports {y[0]}]"),
    ("block", "a derate", "", "set_timing_derate -late 1.05"),
    ("block", "a slew limit", "", "set_max_transition 1.0 [current_design]"),
    ("block", "a capacitance limit", "", "set_max_capacitance 0.1 [current_design]"),
    ("block", "a fanout limit", "", "set_max_fanout 10 [current_design]"),
    ("block", "a real clock", "create_clock -name vclk -period $clk_period",
     "create_clock -name vclk -period $clk_period [get_ports {a[0]}]"),
    ("block_sync", "period", "set clk_period 10.0", "set clk_period 9.9"),
    ("block_sync", "uncertainty", "set_clock_uncertainty 0.1", "set_clock_uncertainty 0.15"),
    ("block_sync", "input delay", "set_input_delay  [expr $clk_period * 0.2]",
     "set_input_delay  [expr $clk_period * 0.25]"),
    ("block_sync", "output load", "set_load 0.005", "set_load 0.004"),
    ("block_sync", "propagated in the source SDC", "", "set_propagated_clock [all_clocks]"),
    ("block_sync", "an input delay on the clock", "",
     "set_input_delay 2.0 -clock clk [get_ports clk]"),
]


@needs_tools
@pytest.mark.parametrize("block,what,old,new", SDC_EDITS,
                         ids=[f"{e[0]}-{e[1]}" for e in SDC_EDITS])
def test_changed_sdc_fails(block, what, old, new, ports, tmp_path, spec, say):
    sdc = planted((REPO / "tests" / "cases" / block / "constraint.sdc").read_text(), old, new,
                  what, tmp_path / "constraint.sdc")
    try:        # a copy OpenSTA warns on is refused as it is read: a failure too
        diff = C.compare_sdc(_read(block, sdc, ports, tmp_path, spec), spec, block)
    except CheckError as e:
        diff = [f"not read: {str(e).splitlines()[0][-90:]}"]
    assert diff, what
    say(f"DAMAGE {block} SDC {what} -> caught by checks.constraints ({diff[0]})")


SPEC_EDITS = [
    ("block", "period", "vclk 20.0 virtual", "vclk 20.5 virtual"),
    ("block", "output load", "block       output_load   0.005",
     "block       output_load   0.0051"),
    ("block_sync", "uncertainty", "uncertainty   0.1", "uncertainty   0.11"),
    ("block_sync", "driving cell", "block_sync  driving_cell  if12t__buf_2",
     "block_sync  driving_cell  if12t__buf_4"),
    ("block_sync", "input delay", "block_sync  input_delay   2.0",
     "block_sync  input_delay   2.5"),
]


@needs_tools
@pytest.mark.parametrize("block,what,old,new", SPEC_EDITS,
                         ids=[f"{e[0]}-{e[1]}" for e in SPEC_EDITS])
def test_changed_spec_value_fails(block, what, old, new, ports, tmp_path, spec, say):
    p = planted(SPEC.read_text(), old, new, what, tmp_path / "block_constraints.txt")
    f = _read(block, REPO / "tests" / "cases" / block / "constraint.sdc", ports, tmp_path,
              spec)
    assert C.compare_sdc(f, spec, block) == []
    assert C.compare_sdc(f, C.read_spec(p), block), what
    say(f"DAMAGE spec {block} {what} changed -> caught by checks.constraints.compare_sdc")


@needs_tools
def test_supply_ports_carry_no_constraint(ports, tmp_path, spec):
    """The routed STA reads the power-aware netlist with the flow's SDC (written per port
    before the supplies existed): VDD and VSS are inout ports that all_inputs and
    all_outputs hold; a constraint on one is a difference."""
    net, top = ports["block"]
    pwr = tmp_path / "pwr.v"
    pwr.write_text(net.read_text().replace(f"module {top} (", f"module {top} (\ninout VDD,"))
    _read("block", REPO / "tests" / "cases" / "block" / "constraint.sdc", ports,
          tmp_path / "src", spec)
    sdc = tmp_path / "src" / f"{top}_as_read.sdc"      # per port, as 6_final.sdc
    lib = REPO / "lib" / f"{spec.corners['tt'][0]}.lib"
    f = C.sdc_as_read(sdc, pwr, top, lib, tmp_path / "a")
    assert f.inouts == ["VDD"] and "VDD" not in f.ins + f.outs
    assert C.compare_sdc(f, spec, "block") == []
    bad = tmp_path / "bad.sdc"
    bad.write_text(BUG + "a load on a supply\n" + sdc.read_text()
                   + "set_load 0.005 [get_ports VDD]\n")
    assert any("VDD" in d for d in
               C.compare_sdc(C.sdc_as_read(bad, pwr, top, lib, tmp_path / "b"), spec,
                             "block"))


def test_unknown_sdc_line_is_a_difference(spec):
    f = C.sdc_facts("IDF_PORT input a\nIDF_PORT output y\n",
                    "current_design if12t_block\ncreate_clock -name vclk -period 20.0\n"
                    "set_clock_latency 0.2 [get_clocks {vclk}]\n")
    assert any("set_clock_latency" in d for d in C.compare_sdc(f, spec, "block"))
    with pytest.raises(CheckError, match="no port"):
        C.sdc_facts("", "current_design x\n")


# -------------------------------------------------------------------- platform
PLATFORM_EDITS = [
    ("corner order", "config.mk", "?= tt ss ff", "?= tt ff ss"),
    ("ss Liberty", "config.mk", "SS_LIB_FILES = $(IF12T_LIB_DIR)/if12t__ss_100C_1v60.lib",
     "SS_LIB_FILES = $(IF12T_LIB_DIR)/if12t__tt_025C_1v80.lib"),
    ("RCX rules", "config.mk", "sky130hd/rcx_patterns.rules", "sky130hd/rcx_patterns2.rules"),
    ("setRC per corner", "setRC.tcl", "set_layer_rc -layer met1 ",
     "set_layer_rc -corner ss -layer met1 "),
    ("a layer parasitics file", "config.mk", "export KLAYOUT_TECH_FILE",
     "export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl\nexport KLAYOUT_TECH_FILE"),
    ("a derate.tcl", "derate.tcl", None, "set_timing_derate -late 1.05"),
]


def test_platform_equals_the_spec(spec):
    for block in spec.blocks:
        assert C.compare_platform(spec, REPO / "tests" / "cases" / block / "config.mk") == []
        B.check_flow_config(REPO / "tests" / "cases" / block / "config.mk")


@pytest.mark.parametrize("what,file,old,new", PLATFORM_EDITS,
                         ids=[e[0] for e in PLATFORM_EDITS])
def test_changed_platform_fails(tmp_path, spec, say, what, file, old, new):
    plat = tmp_path / "platform"
    shutil.copytree(REPO / "platform", plat)
    planted((plat / file).read_text() if old else "", old, new, what, plat / file)
    cfg = tmp_path / "config.mk"
    cfg.write_text(f"include {REPO / 'tests' / 'cases' / 'block' / 'config.mk'}\n"
                   f"export PLATFORM_DIR = {plat}\n")
    assert C.compare_platform(spec, cfg), what
    with pytest.raises(CheckError, match="constraint specification"):
        B.check_flow_config(cfg)
    say(f"DAMAGE platform {what} -> caught by checks.block.check_flow_config "
        "(constraints.compare_platform) before ORFS runs")


def test_liberty_limits_are_the_specs(spec):
    """Slew: default_max_transition and every pin's max_transition are the spec's; no
    fanout limit (spec none); capacitance: every output pin has its max_capacitance."""
    from idealfold.views.liberty import parse
    for c, lib in B.sta_libs(REPO / "lib", spec).items():
        g = parse(lib.read_text())
        assert float(g.attrs["default_max_transition"]) == spec.max_slew, lib
        assert "default_max_fanout" not in g.attrs
        outputs = 0
        for cell in g.sub("cell"):
            for pin in cell.sub("pin"):
                if "max_transition" in pin.attrs:
                    assert float(pin.attrs["max_transition"]) == spec.max_slew, (cell.args, pin.args)
                assert "max_fanout" not in pin.attrs
                if pin.attrs.get("direction") == "output" and pin.sub("timing"):
                    outputs += 1
                    assert float(pin.attrs.get("max_capacitance", 0)) > 0, (cell.args, pin.args)
        assert outputs > 40, (lib, outputs)


# ------------------------------------------------------- real limit reports
_NET = """module lim (a, y);
  input a; output y; wire n1;
  if12t__inv_1 u1 (.A(a), .Y(n1));
  if12t__{cell} u2 (.A(n1), .Y(y));
endmodule
"""


def _max_cap(lib: Path, cell: str, pin: str) -> float:
    from idealfold.views.liberty import parse
    g = parse(lib.read_text())
    return float(g.one("cell", f"if12t__{cell}").one("pin", pin).attrs["max_capacitance"])


def limit_report(tmp_path: Path, lib: Path, tr: float, load: float, cell: str = "inv_4",
                 extra: str = "") -> str:
    """OpenSTA's limit report (stalimits.LIMITS_TCL) on inv_1 -> <cell> -> y, with the
    input transition `tr` at a and the load `load` on y."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "lim.v").write_text(_NET.format(cell=cell))
    tcl = tmp_path / "lim.tcl"
    tcl.write_text("\n".join([f"read_liberty {{{lib}}}", "read_verilog lim.v",
                              "link_design lim", "create_clock -name vclk -period 20",
                              f"set_input_transition {tr!r} [get_ports a]",
                              f"set_load {load!r} [get_ports y]", extra, *L.LIMITS_TCL]) + "\n")
    return L.report_text(run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                                  tmp_path), lib.stem)


@pytest.fixture(scope="module")
def reports(tmp_path_factory, spec):
    """Real reports at each corner: {corner: {case: text}}; cases: inside (just inside
    both limits), slew_past (input transition 0.0002 ns past the slew limit), cap_past
    (load 0.0002 pF past inv_4's max_capacitance at that corner), slew_in, cap_in (the
    same 0.0002 inside)."""
    if not shutil.which("sta"):
        pytest.skip("sta not on PATH")
    out = {}
    d = 0.0002
    for c, lib in B.sta_libs(REPO / "lib", spec).items():
        cap = _max_cap(lib, "inv_4", "Y")
        t = tmp_path_factory.mktemp(c)
        out[c] = {"slew_past": limit_report(t / "sp", lib, spec.max_slew + d, 0.01),
                  "slew_in": limit_report(t / "si", lib, spec.max_slew - d, 0.01),
                  "cap_past": limit_report(t / "cp", lib, 0.05, cap + d),
                  "cap_in": limit_report(t / "ci", lib, 0.05, cap - d)}
        out[c]["inside"] = out[c]["cap_in"]
    return out


@needs_tools
@pytest.mark.parametrize("kind", ["slew", "cap"])
def test_just_past_fails_just_inside_passes(reports, spec, say, kind):
    sec = {"slew": "max slew", "cap": "max capacitance"}[kind]
    for c in reports:
        worst, fail = L.judge_limits({c: reports[c][f"{kind}_in"]}, spec)
        assert fail == [], (c, reports[c][f"{kind}_in"])
        assert 0 < worst[c][sec].slack <= 0.0003, worst[c][sec]
        worst, fail = L.judge_limits({c: reports[c][f"{kind}_past"]}, spec)
        assert len(fail) == 1 and sec in fail[0] and c in fail[0], fail
        assert -0.0003 <= worst[c][sec].slack < 0, worst[c][sec]
    say(f"DAMAGE {sec} 0.0002 past its limit (real OpenSTA report, each corner) -> caught "
        "by checks.stalimits.judge_limits; 0.0002 inside passes")


@needs_tools
@pytest.mark.parametrize("kind", ["slew", "cap"])
def test_one_corner_failing_alone_fails(reports, spec, say, kind):
    for bad in reports:
        got = {c: reports[c][f"{kind}_past" if c == bad else "inside"] for c in reports}
        worst, fail = L.judge_limits(got, spec)
        assert len(fail) == 1 and fail[0].startswith(f"sta {bad}:"), (bad, fail)
        assert set(worst) == set(reports)
    say(f"DAMAGE {kind} limit violated at one corner alone (tt, ss, ff in turn) -> caught "
        "by checks.stalimits.judge_limits")


@needs_tools
def test_limit_report_garbled_fails(reports, spec, say):
    good = reports["tt"]["inside"]
    L.judge_limits({"tt": good}, spec)
    rows = [l for l in good.splitlines() if "(MET)" in l]
    assert len(rows) == 2
    cases = {
        "unparsed line": good.replace(rows[0], rows[0] + "\nsomething OpenSTA did not say"),
        "capacitance section missing": good[:good.index("max capacitance")],
        "slew section missing": good[good.index("max capacitance"):],
        "row missing": good.replace(rows[1], ""),
        "empty": "",
        "header changed": good.replace("Slew", "Slope"),
        "slack not limit - value": good.replace(rows[0], re.sub(r"(\d+\.\d+) \(MET",
                                                                r"9.9999 (MET", rows[0])),
    }
    for what, text in cases.items():
        assert text != good, what
        with pytest.raises(CheckError):
            L.judge_limits({"tt": text}, spec)
    with pytest.raises(CheckError, match="no slew/capacitance report"):
        L.report_text("IDF_DONE\n", "tt")
    say("DAMAGE limit report garbled (unparsed line, section or row missing, empty, wrong "
        "header, inconsistent slack, no markers) -> caught by checks.stalimits")


@needs_tools
def test_fanout_limit_not_in_spec_fails(tmp_path, spec):
    """A max fanout section (a limit the spec, max_fanout none, does not state) fails."""
    lib = B.sta_libs(REPO / "lib", spec)["tt"]
    text = limit_report(tmp_path, lib, 0.05, 0.01,
                        extra="set_max_fanout 1 [current_design]")
    assert "max fanout" in text
    _, fail = L.judge_limits({"tt": text}, spec)
    assert any("limits the spec does not state" in f for f in fail), fail


@needs_tools
def test_worst_row_whatever_the_order(reports, spec):
    """Two rows in a section, in both orders: the worst is the lower slack, and a
    violation in either row fails."""
    def cap_row(text):
        sec = text[text.index("max capacitance"):]
        return [l for l in sec.splitlines() if l.endswith(("(MET)", "(VIOLATED)"))][0]

    inside = reports["ss"]["inside"]
    row_in, row_past = cap_row(inside), cap_row(reports["ss"]["cap_past"])
    assert "(VIOLATED)" in row_past and "(MET)" in row_in
    for first, second in ((row_in, row_past), (row_past, row_in)):
        text = inside.replace(row_in, first + "\n" + second)
        worst, fail = L.judge_limits({"ss": text}, spec)
        assert worst["ss"]["max capacitance"].slack < 0 and len(fail) == 1, (first, second)
    # two passing rows of unequal slack (the second in OpenSTA's columns): the lower
    lim = float(row_in.split()[1])
    roomy = f"{'u9/Y':<40}{lim:>6.4f}{lim / 2:>10.4f}{lim - lim / 2:>10.4f} (MET)"
    for a, b in ((row_in, roomy), (roomy, row_in)):
        worst, _ = L.judge_limits({"ss": inside.replace(row_in, a + "\n" + b)}, spec)
        assert worst["ss"]["max capacitance"].pin == row_in.split()[0], (a, b)
        assert worst["ss"]["max capacitance"].slack == float(row_in.split()[3])


# ----------------------------------------------- block.sta with stand-in tools
@pytest.fixture(scope="module")
def routed_sdc(ports, spec, tmp_path_factory):
    """{block: (as-read SDC text of the routed form, IDF_PORT lines)}: the source SDC as
    OpenSTA writes it, with the clock propagated where the spec builds a tree."""
    out = {}
    for block in spec.blocks:
        t = tmp_path_factory.mktemp(f"sdc_{block}")
        f = _read(block, REPO / "tests" / "cases" / block / "constraint.sdc", ports, t, spec)
        text = (t / f"{ports[block][1]}_as_read.sdc").read_text()
        b = spec.blocks[block]
        if b.clock_tree:
            text += f"set_propagated_clock [get_clocks {{{b.clock}}}]\n"
        out[block] = (text, "\n".join([f"IDF_PORT input {p}" for p in f.ins]
                                      + [f"IDF_PORT output {p}" for p in f.outs]))
    return out


def _fake_sta(block, routed_sdc, limit_texts, calls, slacks=None):
    """A stand-in for run_tool: OpenRCX writes a SPEF naming its rules; OpenSTA writes
    the block's SDC and answers with slacks (slacks: {corner: (setup, hold)} as OpenSTA
    prints them, default 1.0000 and 0.5000) and the limit report of its corner."""
    def run(cmd, cwd, timeout=600):
        script = Path(cmd[-1]).read_text()
        calls.append((cmd[0], Path(cmd[-1]).name, script))
        if cmd[0] == "openroad":
            rules = re.search(r"-ext_model_file \{(.+?)\}", script).group(1)
            spef = re.search(r"write_spef \{(.+?)\}", script).group(1)
            Path(spef).write_text(f"*SPEF from {rules}\n")
            return "[INFO RCX-0045] Extract 12 nets, 40 rsegs\nIDF_DONE\n"
        lib = Path(re.search(r"read_liberty \{(.+?)\}", script).group(1)).stem
        corner = {v[0]: c for c, v in C.read_spec().corners.items()}[lib]
        Path(re.search(r"write_sdc -digits 6 \{(.+?)\}", script).group(1)).write_text(
            routed_sdc[block][0])
        ws, wh = (slacks or {}).get(corner, ("1.0000", "0.5000"))
        return "\n".join([routed_sdc[block][1], f"IDF_WS {ws}", f"IDF_WH {wh}",
                          "tns max 0.0000", "IDF_PATH_BEGIN", "Startpoint: a", "IDF_PATH_END",
                          L.BEGIN, limit_texts[corner].rstrip("\n"), L.END, "IDF_DONE", ""])
    return run


def _run_sta(block, tmp_path, monkeypatch, routed_sdc, limit_texts, spec=None,
             slacks=None):
    calls: list = []
    monkeypatch.setattr(B, "run_tool", _fake_sta(block, routed_sdc, limit_texts, calls,
                                                 slacks))
    results = tmp_path / "results"
    results.mkdir(parents=True)
    (results / "6_final.odb").write_text("stand-in")
    out = tmp_path / "out"
    out.mkdir()
    res = B.BlockResult()
    B.sta(results, REPO / "lib", out, res, top=B.TOP if block == "block" else B.SYNC_TOP,
          block=block, spec=spec)
    return res, out, calls


def pairs_in_scripts(out: Path) -> dict:
    """{corner: (Liberty name, RC rules file, derates)} read back from the STA and RCX
    scripts block.sta wrote (independently of block.py's own code)."""
    rules = {}
    for t in out.glob("rcx_*.tcl"):
        s = t.read_text()
        rules[re.search(r"write_spef \{(.+?)\}", s).group(1)] = \
            re.search(r"-ext_model_file \{(.+?)\}", s).group(1)
    got = {}
    for t in out.glob("sta_*.tcl"):
        s = t.read_text()
        lib = Path(re.search(r"read_liberty \{(.+?)\}", s).group(1)).stem
        spef = re.search(r"read_spef \{(.+?)\}", s).group(1)
        got[t.stem[4:]] = (lib, rules.get(spef), s.count("set_timing_derate"))
    return got


def spec_pairs(spec) -> dict:
    return {c: (lib, str(spec.rules_file(rc)), 0) for c, (lib, rc) in spec.corners.items()}


@needs_tools
@pytest.mark.parametrize("block", ["block", "block_sync"])
def test_sta_runs_follow_the_spec(block, tmp_path, monkeypatch, routed_sdc, reports, spec,
                                  say):
    inside = {c: r["inside"] for c, r in reports.items()}
    res, out, calls = _run_sta(block, tmp_path, monkeypatch, routed_sdc, inside)
    assert res.failures == [], res.failures
    assert pairs_in_scripts(out) == spec_pairs(spec)
    assert res.rc == {c: rc for c, (_, rc) in spec.corners.items()}
    assert set(res.limits) == set(spec.corners)
    assert [k for k, *_ in calls].count("openroad") == len(spec.rc_rules)
    # planted: the ss run reads the nom SPEF (a copy of its script) -> differs from spec
    s = (out / "sta_ss.tcl").read_text()
    (out / "sta_ss.tcl").write_text(BUG + "ss timed with nom RC\n"
                                    + s.replace("6_final_max.spef", "6_final_nom.spef"))
    assert pairs_in_scripts(out) != spec_pairs(spec)
    (out / "sta_ss.tcl").write_text(BUG + "a derate\n" + s + "set_timing_derate -late 1.05\n")
    assert pairs_in_scripts(out) != spec_pairs(spec)
    say(f"DAMAGE {block} STA script with ss on the nom SPEF, or with a derate -> differs "
        "from the spec (tests/test_block_constraints.py pairs_in_scripts)")


@needs_tools
def test_sta_follows_a_changed_spec(tmp_path, monkeypatch, routed_sdc, reports, spec):
    """block.sta takes its pairs from the spec: with ss paired with nom in a copy, its
    scripts say so, and they differ from the committed spec."""
    old = "corner      ss  if12t__ss_100C_1v60  max"
    p = planted(SPEC.read_text(), old, old[:-3] + "nom", "ss with nom", tmp_path / "spec.txt")
    inside = {c: r["inside"] for c, r in reports.items()}
    _, out, _ = _run_sta("block", tmp_path, monkeypatch, routed_sdc, inside, C.read_spec(p))
    assert pairs_in_scripts(out)["ss"][1].endswith("nom.calibre")
    assert pairs_in_scripts(out) != spec_pairs(spec)


@needs_tools
@pytest.mark.parametrize("kind", ["slew", "cap"])
def test_block_fails_when_one_corner_fails(kind, tmp_path, monkeypatch, routed_sdc,
                                           reports, spec, say):
    for bad in reports:
        texts = {c: r[f"{kind}_past" if c == bad else "inside"] for c, r in reports.items()}
        res, _, _ = _run_sta("block_sync", tmp_path / bad, monkeypatch, routed_sdc, texts)
        assert len(res.failures) == 1 and res.failures[0].startswith(f"sta {bad}:"), \
            res.failures
        assert not res.clean and "BLOCK FAIL" in B.summary(res)
    say(f"DAMAGE {kind} limit 0.0002 past at one corner (each in turn) -> caught by "
        "checks.block.sta: BLOCK FAIL")


@needs_tools
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_slack_at_zero(kind, tmp_path, monkeypatch, routed_sdc, reports, spec, say):
    """The worst slack as OpenSTA prints it (sta::format_time, 4 digits, ns), judged
    by checks.block.sta: at one corner alone (tt, ss, ff in turn) -0.0010 ns fails the
    block naming that corner, and so do -0.0001 and -0.0000 (what format_time prints
    for a slack between -0.05 ps and 0: measured, -4e-14 s gives -0.0000); 0.0000
    passes, at one corner and at all three."""
    inside = {c: r["inside"] for c, r in reports.items()}
    word = "slack" if kind == "setup" else "hold slack"

    def run(slacks: dict, where: str):
        pair = {c: (v, "0.5000") if kind == "setup" else ("1.0000", v)
                for c, v in slacks.items()}
        res, _, _ = _run_sta("block_sync", tmp_path / where, monkeypatch, routed_sdc,
                             inside, slacks=pair)
        return res
    for bad in spec.corners:
        for value in ("-0.0010", "-0.0001", "-0.0000", "0.0000"):
            slacks = {c: value if c == bad else "0.5000" for c in spec.corners}
            res = run(slacks, f"{bad}{value}")
            if value == "0.0000":
                assert res.failures == [] and res.clean, (bad, res.failures)
            else:
                assert res.failures == [f"sta {bad}: worst {word} {value} ns"], res.failures
                assert "BLOCK FAIL" in B.summary(res)
    res = run({c: "0.0000" for c in spec.corners}, "all0")
    assert res.failures == [] and res.clean, res.failures
    say(f"DAMAGE block_sync worst {kind} slack -0.0010 ns at one corner alone (tt, ss, ff "
        "in turn) -> caught by checks.block.sta: BLOCK FAIL naming that corner; -0.0001 "
        "and -0.0000 too; 0.0000 passes")


@needs_tools
def test_slack_garbled_fails(tmp_path, monkeypatch, routed_sdc, reports, spec, say):
    """A worst-slack line missing, not a number, or nan at one corner: never a pass."""
    inside = {c: r["inside"] for c, r in reports.items()}
    ok = ("1.0000", "0.5000")
    for n, (ws, wh) in enumerate((("", "0.5000"), ("1.0000", ""))):
        with pytest.raises(CheckError, match="no worst (hold )?slack for corner ss"):
            _run_sta("block", tmp_path / str(n), monkeypatch, routed_sdc, inside,
                     slacks={"tt": ok, "ss": (ws, wh), "ff": ok})
    with pytest.raises(ValueError):
        _run_sta("block", tmp_path / "word", monkeypatch, routed_sdc, inside,
                 slacks={"tt": ok, "ss": ("slack", "0.5000"), "ff": ok})
    res, _, _ = _run_sta("block", tmp_path / "nan", monkeypatch, routed_sdc, inside,
                         slacks={"tt": ok, "ss": ok, "ff": ("1.0000", "nan")})
    assert res.failures == ["sta ff: worst hold slack nan ns"], res.failures
    say("DAMAGE block STA worst slack line missing, not a number or nan at one corner -> "
        "caught by checks.block.sta (CheckError, ValueError, BLOCK FAIL)")


@needs_tools
def test_block_fails_on_a_routed_sdc_not_the_spec(tmp_path, monkeypatch, routed_sdc,
                                                  reports, spec, say):
    """The routed SDC without the propagated clock (ideal clock after CTS), or with
    another period, fails the block."""
    inside = {c: r["inside"] for c, r in reports.items()}
    text, ports_log = routed_sdc["block_sync"]
    for what, bad in (("no propagated clock", re.sub(r"set_propagated_clock.*\n", "", text)),
                      ("period", text.replace("-period 10.000000", "-period 12.000000"))):
        assert bad != text
        sdcs = dict(routed_sdc, block_sync=(BUG + what + "\n" + bad, ports_log))
        res, _, _ = _run_sta("block_sync", tmp_path / what.replace(" ", "_"), monkeypatch,
                             sdcs, inside)
        assert any("6_final.sdc differs" in f for f in res.failures), (what, res.failures)
        say(f"DAMAGE routed SDC {what} -> caught by checks.block.sta (constraints."
            "compare_sdc, routed)")


def test_missing_rc_rules_fail(tmp_path, monkeypatch, spec):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckError, match="RC rules missing"):
        B.check_inputs(REPO / "lib")
