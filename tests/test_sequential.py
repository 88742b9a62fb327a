"""Sequential cells (latches, flip-flops): the reference model, the Verilog models in
iverilog, the sign-off sequence in ngspice, the Liberty characterisation read by
OpenSTA (report_checks), the re-simulation of its tables and the check of its
latch/ff group, each clean and on damaged copies.

The cells are our own test schematics in tests/cases/seq (a transmission-gate
latch and master-slave flip-flops with reset, set and data enable), simulated as
if they were parasitic netlists. The characterisation here uses reduced indices
(REDUCED) to keep CI short; the full kit indices are timed by hand (see the
report of the sequential views)."""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from idealfold.checks._common import CheckError
from idealfold.checks.seqsim import seqsim, sequences, signoff_stages
from idealfold.views.liberty import cell_block, liberty_text, parse, sta_check
from idealfold.views.seqcheck import check_liberty_function, judge, resimulate
from idealfold.views.seqmodel import SeqModel, SeqSpec, parse_expr, eval_expr, spec_for
from idealfold.views.sequential import characterize_seq
from idealfold.views.seqverilog import check_verilog, seq_module_text

SEQ = Path(__file__).resolve().parent / "cases" / "seq"
CELLS = ["tc_dlxtp_1", "tc_dfrtp_1", "tc_dfstp_1", "tc_edfxtp_1"]
REDUCED = {"delay": ([0.01, 0.1, 0.5], [0.0005, 0.005, 0.02, 0.05]),
           "constraint": ([0.01, 0.5], [0.01, 0.5]), "pulse": [0.01, 0.5]}
# a damaged copy of a test cell: (cell, [(text, replacement)], what)
DAMAGES = [
    ("tc_dlxtp_1", [("XNT1 D GATE n1", "XNT1 D gn n1")],
     "latch TG1 nfet gate on the wrong clock phase (gn)"),
    ("tc_dfrtp_1", [("XNTS1 m2 ck s1", "XNTS1 m2 ckb s1"), ("XPTS1 m2 ckb s1", "XPTS1 m2 ck s1")],
     "flip-flop slave TG on the master's clock phase (transparent flip-flop)"),
    ("tc_dfrtp_1", [("XNS3B ns3 RESET_B", "XNS3B ns3 VPWR"), ("XPS3B s3 RESET_B", "XPS3B s3 VPWR")],
     "reset not reaching the slave (does not override the clock)"),
    ("tc_dfstp_1", [("XNS3B s3 s VGND", "XNS3B s3 VGND VGND"),
                    ("XPS3B s3 s ps3", "XPS3B s3 VGND ps3")],
     "set not reaching the slave"),
    ("tc_edfxtp_1", [("XNTA D DE dm", "XNTA D VPWR dm")],
     "data-enable mux TG always on (DE=0 does not hold)"),
]


def damaged(tmp: Path, cell: str, subs: list) -> Path:
    text = (SEQ / f"{cell}.spice").read_text()
    for a, b in subs:
        assert a in text, a
        text = text.replace(a, b)
    p = tmp / f"{cell}.spice"
    p.write_text(text)
    return p


# ------------------------------------------------------------------ model, Verilog

def test_expressions():
    t = parse_expr("(D&DE) | (IQ&!DE)")
    assert eval_expr(t, {"D": 1, "DE": 0, "IQ": "1"}) == "1"
    assert eval_expr(t, {"D": 1, "DE": "x", "IQ": "0"}) == "x"
    assert eval_expr(parse_expr("A B' + C"), {"A": 1, "B": 0, "C": 0}) == "1"   # Liberty forms
    with pytest.raises(ValueError):
        parse_expr("A & (B")


def test_model():
    ff = SeqModel(spec_for("if12t__dfrtp_1").group())
    s = {"CLK": 0, "D": 1, "RESET_B": 1}
    assert ff.play(s, [("CLK", 1), ("CLK", 0), ("D", 0), ("RESET_B", 0), ("CLK", 1)]) == \
        ["1", "1", "1", "0", "0"]
    latch = SeqModel(spec_for("if12t__hldut_1").group())
    assert latch.play({"CLK": 0, "D": 1}, [("CLK", 1), ("CLK", 0), ("D", 0)]) == ["1", "1", "1"]
    both = SeqModel(SeqSpec("x", "ff", "CLK", clear="RESET_B", preset="SET_B").group())
    assert both.play({"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1},
                     [("SET_B", 0), ("RESET_B", 0), ("RESET_B", 1)]) == ["1", "0", "1"]
    assert spec_for("if12t__inv_1") is None


def test_verilog_models_in_iverilog(say):
    specs = [spec_for(c) for c in CELLS + ["if12t__hldut_1", "if12t__dfxtp_1"]]
    specs.append(SeqSpec("tc_both_1", "ff", "CLK", clear="RESET_B", preset="SET_B"))
    for s in specs:
        assert check_verilog(s) == [], s.name
    ff = spec_for("tc_dfrtp_1")
    good = seq_module_text(ff)
    for what, text in (
            ("clock edge negedge", good.replace("posedge ck", "negedge ck")),
            ("reset missing from the event list", good.replace(" or posedge clr", "")),
            ("reset below the clock", good.replace("if (clr) IQ <= 1'b0;\n        else IQ <= D;",
                                                   "IQ <= D;"))):
        assert text != good, what
        bad = check_verilog(ff, text)
        assert bad, what
        say(f"DAMAGE Verilog dfrtp model: {what} -> caught by the iverilog "
                    f"sequence check: event {bad[0][0]} ({bad[0][1]}): want {bad[0][2]}, "
                    f"got {bad[0][3]}")
    latch = spec_for("tc_dlxtp_1")
    bad = check_verilog(latch, seq_module_text(latch).replace("if (GATE)", "if (!GATE)"))
    assert bad
    say("DAMAGE Verilog latch transparent on GATE=0 -> caught by the iverilog "
                f"sequence check ({len(bad)} events)")


def test_sequences_cover_what_matters():
    for c in CELLS:
        spec = spec_for(c)
        seq = sequences(spec)
        notes = " | ".join(n for _, _, _, n in seq.events)
        want = SeqModel(spec.group()).play(seq.start, [(p, v) for _, p, v, _ in seq.events])
        assert {"0", "1"} <= set(want), c              # both stored values
        assert "just before" in notes or "around the edge" in notes
        if spec.clear:
            assert "RESET_B=0 while CLK=1" in notes and "does not capture" in notes
        if spec.enable:
            assert "DE=0" in notes


# ------------------------------------------------------------------ sign-off sequence

@pytest.fixture(scope="module")
def seqruns():
    """seqsim of every test cell at tt and ss (two ngspice processes at a time)."""
    jobs = [(c, corner) for c in CELLS for corner in ("tt", "ss")]
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda j: seqsim(SEQ / f"{j[0]}.spice", j[0], corner=j[1]), jobs))
    return dict(zip(jobs, res))


def test_seqsim_clean(seqruns, say):
    for (c, corner), r in seqruns.items():
        assert r.ok, (c, corner, r.failures[:3])
        assert r.checked >= 30
        clk = spec_for(c).clock
        assert all(0 < v < 1000 for v in r.delays.values()), r.delays
        assert f"{clk}->Q rise" in r.delays or "D->Q rise" in r.delays
    tt, ss = seqruns[("tc_dfrtp_1", "tt")], seqruns[("tc_dfrtp_1", "ss")]
    assert ss.delays["CLK->Q rise"] > tt.delays["CLK->Q rise"]
    say("seqsim: " + "; ".join(f"{c} {k}: " + ", ".join(
        f"{a} {v:.0f} ps" for a, v in sorted(r.delays.items()))
        for (c, k), r in seqruns.items() if c in ("tc_dlxtp_1", "tc_dfrtp_1")))


def test_seqsim_damaged(say, tmp_path):
    def run(d):
        cell, subs, what = d
        sub = tmp_path / f"{DAMAGES.index(d)}"
        sub.mkdir()
        return seqsim(damaged(sub, cell, subs), cell, corner="tt")
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(run, DAMAGES))
    for (cell, _, what), r in zip(DAMAGES, res):
        assert not r.ok, what
        f = r.failures[0]
        say(f"DAMAGE {cell} {what} -> caught by seqsim tt: {len(r.failures)} events, "
                    f"first '{f['note']}': {f['problems'][0]}")


def test_signoff_stages(tmp_path):
    """The sign-off hook: func/delay stages from seqsim, FAIL on a damaged cell."""
    from idealfold.checks.signoff import StageFail

    def run(netlist):
        r = {"stages": {}, "times": {}, "notes": []}

        def stage(name, fn, timed=True):
            try:
                r["stages"][name] = {"status": "PASS", **(fn() or {})}
            except StageFail as e:
                r["stages"][name] = {"status": "FAIL", "error": str(e)}
        signoff_stages(netlist, "tc_dfrtp_1", spec_for("tc_dfrtp_1"), ("tt",), stage, r, StageFail)
        return r
    good = run(SEQ / "tc_dfrtp_1.spice")
    assert good["stages"]["func_tt"]["status"] == "PASS"
    assert good["stages"]["delay_tt"]["tplh_ps"] > 0 and "sim_tt" in good["times"]
    bad = run(damaged(tmp_path, "tc_dfrtp_1", DAMAGES[1][1]))
    assert bad["stages"]["func_tt"]["status"] == "FAIL"


def test_seqsim_refuses_bad_ports(tmp_path):
    with pytest.raises(CheckError):   # the spec's pins are not the netlist's
        seqsim(SEQ / "tc_dfrtp_1.spice", "tc_dfrtp_1", spec_for("tc_dfstp_1"))


# ------------------------------------------------------------------ characterisation

@pytest.fixture(scope="module")
def chars():
    """Reduced-index characterisation of the test latch and flip-flop at tt."""
    return {c: characterize_seq(SEQ / f"{c}.spice", corner="tt", width_um=10.0, cell=c,
                                jobs=2, indices=REDUCED)
            for c in ("tc_dfrtp_1", "tc_dlxtp_1")}


@pytest.fixture(scope="module")
def libtext(chars):
    return liberty_text(list(chars.values()), "tt")


def test_tables(chars):
    ff, la = chars["tc_dfrtp_1"], chars["tc_dlxtp_1"]
    arcs = {(a["pin"], a["type"]) for a in ff["arcs"]}
    assert arcs == {("CLK", "rising_edge"), ("RESET_B", "clear")}
    assert {(a["pin"], a["type"]) for a in la["arcs"]} == {("GATE", "rising_edge"),
                                                          ("D", "combinational")}
    for r in (ff, la):
        for a in r["arcs"]:
            for edge, g in a["delay"].items():
                assert all(0.01 < x < 2 for row in g for x in row), (a["pin"], edge)
                assert g[0][0] < g[-1][-1]          # slower input, bigger load: later
        for key, c in r["constraints"].items():
            assert len(c["values"]) >= 1 and all(-1.5 < x < 2.6 for row in c["values"]
                                                  for x in row), key
        assert all(v > 0 for v in r["leakage"].values())
        assert all(0.0005 < c[0] < 0.02 for c in r["pin_cap"].values()), r["pin_cap"]
    kinds = {c["type"] for c in ff["constraints"].values()}
    assert kinds == {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                     "min_pulse_width"}
    assert {c["type"] for c in la["constraints"].values()} == {
        "setup_falling", "hold_falling", "min_pulse_width"}
    # 12 (CLK, D, RESET_B, Q) states as the kit's dfrtp_1: Q=1 needs RESET_B=1
    assert len(ff["leakage"]) == 12 and len(la["leakage"]) == 6
    assert set(ff["pin_power"]) == {"CLK", "D", "RESET_B"}


def test_liberty_reads_in_opensta(libtext, tmp_path):
    p = tmp_path / "seq.lib"
    p.write_text(libtext)
    sta_check([p])
    ff = parse(cell_block(libtext, "tc_dfrtp_1"))
    g = ff.one("ff")
    assert g.args == ["IQ", "IQ_N"] and g.attrs == {"clocked_on": "CLK", "next_state": "D",
                                                   "clear": "!RESET_B"}
    assert ff.one("pin", "CLK").attrs["clock"] == "true"
    la = parse(cell_block(libtext, "tc_dlxtp_1"))
    assert la.one("latch").attrs == {"enable": "GATE", "data_in": "D"}


def test_opensta_report_checks(libtext, chars, tmp_path):
    """report_checks on one flip-flop between input and output ports: the setup,
    hold and recovery times OpenSTA reports are our tables at (0.01, 0.01) ns."""
    (tmp_path / "seq.lib").write_text(libtext)
    (tmp_path / "top.v").write_text(
        "module top (clk, d, rb, q);\n  input clk, d, rb;\n  output q;\n"
        "  tc_dfrtp_1 ff (.CLK(clk), .D(d), .RESET_B(rb), .Q(q));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        "read_liberty seq.lib\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 2 [get_ports clk]\n"
        "set_clock_transition 0.01 [get_clocks clk]\n"
        "set_input_delay 0.5 -clock clk [get_ports {d rb}]\n"
        "set_output_delay 0 -clock clk [get_ports q]\n"
        "set_input_transition 0.01 [all_inputs]\n"
        "report_checks -path_delay max -to [get_pins ff/D] -digits 5\n"
        "report_checks -path_delay min -to [get_pins ff/D] -digits 5\n"
        "report_checks -path_delay max -to [get_pins ff/RESET_B] -digits 5\n"
        "report_checks -path_delay min -to [get_pins ff/RESET_B] -digits 5\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120).stdout
    assert not re.search(r"\b(warning|error)\b", out, re.I), out[-2000:]
    got = {}
    for block in out.split("Startpoint:")[1:]:
        edge = "rise" if re.search(r"\^ ff/(D|RESET_B) \(tc_dfrtp_1\)", block) else "fall"
        m = re.search(r"(-?\d+\.\d+)\s+-?\d+\.\d+\s+library (setup|hold|recovery|removal) time",
                      block)
        assert m, block
        got[(m.group(2), edge)] = abs(float(m.group(1)))
    c = chars["tc_dfrtp_1"]["constraints"]
    key = {"setup": "setup_rising:D", "hold": "hold_rising:D",
           "recovery": "recovery_rising:RESET_B", "removal": "removal_rising:RESET_B"}
    assert {k for k, _ in got} == set(key)
    for (kind, edge), v in got.items():
        want = abs(c[f"{key[kind]}:{edge}"]["values"][0][0])
        assert abs(v - want) < 1e-4, (kind, edge, v, want)


def _scale(text: str, cell: str, ttype: str, factor: float) -> str:
    """The Liberty text with the tables of every `ttype` timing group of `cell`
    multiplied by factor."""
    block = cell_block(text, cell)
    new_block = re.sub(r"(timing \(\) \{.*?\n {12}\})",
                       lambda t: _scale_group(t.group(1), ttype, factor), block, flags=re.S)
    assert new_block != block
    return text.replace(block, new_block)


def _scale_group(group: str, ttype: str, factor: float) -> str:
    if f'timing_type : "{ttype}";' not in group:
        return group
    return re.sub(r'values\(([^;]*)\);', lambda m: "values(" + re.sub(
        r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) * factor:.7f}", m.group(1)) + ");",
        group)


def test_tables_resimulated(libtext, say):
    """Re-simulation between table points; damaged tables are caught."""
    sims = {c: resimulate(libtext, SEQ / f"{c}.spice", c, "tt", k=(0, 0), jobs=2)
            for c in ("tc_dfrtp_1", "tc_dlxtp_1")}
    for c, s in sims.items():
        rows, fails = judge(libtext, c, s)
        assert not fails, fails
        assert len(rows) >= 9
    for cell, ttype, factor in (("tc_dfrtp_1", "setup_rising", 2.0),
                                ("tc_dfrtp_1", "hold_rising", 2.0),
                                ("tc_dfrtp_1", "hold_rising", 0.5),
                                ("tc_dfrtp_1", "recovery_rising", 1.5),
                                ("tc_dlxtp_1", "setup_falling", 0.5),
                                ("tc_dlxtp_1", "hold_falling", 2.0),
                                ("tc_dfrtp_1", "min_pulse_width", 0.5),
                                ("tc_dfrtp_1", "rising_edge", 0.8)):
        bad = _scale(libtext, cell, ttype, factor)
        _, fails = judge(bad, cell, sims[cell])
        assert fails, (cell, ttype, factor)
        say(f"DAMAGE Liberty {cell} {ttype} tables x{factor} -> caught by the "
                    f"re-simulation at an off-grid point: {fails[0][1]} {fails[0][2]}: "
                    f"sim {fails[0][3]:.4f} ns, Liberty {fails[0][4]:.4f} ns ({fails[0][5]})")


def test_liberty_group_against_simulation(libtext, say):
    damages = (("tc_dfrtp_1", 'clocked_on : "CLK"', 'clocked_on : "!CLK"', "clocked_on !CLK"),
               ("tc_dfrtp_1", 'clear : "!RESET_B"', 'preset : "!RESET_B"',
                "clear written as preset"),
               ("tc_dlxtp_1", 'enable : "GATE"', 'enable : "!GATE"', "enable !GATE"))
    runs = [(c, libtext, "good") for c in ("tc_dfrtp_1", "tc_dlxtp_1")]
    for cell, a, b, what in damages:
        block = cell_block(libtext, cell)
        assert a in block
        runs.append((cell, libtext.replace(block, block.replace(a, b)), what))
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda r: check_liberty_function(r[1], SEQ / f"{r[0]}.spice", r[0],
                                                           "tt"), runs))
    for (cell, _, what), r in zip(runs, res):
        if what == "good":
            assert r.ok, r.failures[:3]
            continue
        assert not r.ok, what
        say(f"DAMAGE Liberty {cell} {what} -> caught by the Liberty group vs "
                    f"simulation check: {len(r.failures)} events, first "
                    f"'{r.failures[0]['note']}'")


def test_constraint_search_does_not_depend_on_its_guess(chars):
    """A search started at a guess (the last Liberty's value) ends on the grid point of
    the search over the whole bracket: with the right guess, a wrong one (its bracket
    does not pass and fail: the whole bracket follows) and one off by a few steps."""
    from idealfold.views import sequential as S
    cell = "tc_dlxtp_1"
    spec = spec_for(cell)
    model = SeqModel(spec.group())
    ports, norm = S._netlist(SEQ / f"{cell}.spice", cell, spec)
    ci1, ci2 = REDUCED["constraint"]
    p, rs, cs, (key, k, m) = S.constraint_items(spec, model, ci1, ci2, REDUCED["pulse"],
                                                only={"setup_falling:D:rise"})[0]
    load = REDUCED["delay"][1][S.CONSTRAINT_LOAD_INDEX]

    def solve(guess):
        return S.solve_constraint(norm, ports, cell, spec, (p, rs, cs), "tt", load,
                                  guess=guess)
    cold = solve(None)
    assert cold == chars[cell]["constraints"][key]["values"][k][m]
    step = (p.hi - p.lo) / S.GRID
    for guess in (cold, cold + 0.4, cold - 0.4, cold + 3 * step):
        assert solve(guess) == cold, guess


def test_resimulation_of_a_damaged_table_is_not_led_by_it(libtext):
    """The gate's searches start at the table's own value: a damaged table must not
    move what is simulated, so the damage is still caught."""
    cell = "tc_dlxtp_1"
    good = resimulate(libtext, SEQ / f"{cell}.spice", cell, "tt", k=(0, 0), jobs=2)
    bad_text = _scale(libtext, cell, "setup_falling", 0.5)
    bad = resimulate(bad_text, SEQ / f"{cell}.spice", cell, "tt", k=(0, 0), jobs=2)
    assert bad == good
    assert judge(bad_text, cell, bad)[1]


def test_window_starts_name_library_cells_and_corners():
    """sequential.WINDOW_START: each entry a sequential cell of cells/ at a corner of the
    bench, started at a power of 2 above 1 (the factors the retry doubles through)."""
    from idealfold.checks.bench import CORNERS
    from idealfold.views.sequential import WINDOW_START
    cells = {p.stem for p in (Path(__file__).resolve().parents[1] / "cells").glob("*.spice")}
    assert WINDOW_START
    for (cell, corner), f in WINDOW_START.items():
        assert cell in cells and spec_for(cell) is not None, cell
        assert corner in CORNERS, corner
        assert f > 1 and float(f).is_integer() and (int(f) & (int(f) - 1)) == 0, f
