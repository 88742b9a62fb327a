"""Switch-level truth tables of every combinational cell and the generated Verilog
(latches and flip-flops: their models come from idealfold.views.seqverilog)."""
import itertools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.sizing.sizer import CELLS  # noqa: E402
from idealfold.views.function import (eval_expr, evaluate, function,  # noqa: E402
                                      load, truth_table)
from idealfold.views.seqmodel import spec_for  # noqa: E402
from idealfold.views.verilog import module_text, write_verilog  # noqa: E402

b = int

# Expected behaviour, written from the cell definitions (not from the netlists)
COMB = {
    "inv_1": (["A"], lambda A: not A),
    "inv_2": (["A"], lambda A: not A),
    "inv_4": (["A"], lambda A: not A),
    "buf_2": (["A"], lambda A: A),
    "buf_4": (["A"], lambda A: A),
    "inv_8": (["A"], lambda A: not A),
    "buf_8": (["A"], lambda A: A),
    "clkinv_1": (["A"], lambda A: not A),
    "clkinv_2": (["A"], lambda A: not A),
    "clkinv_4": (["A"], lambda A: not A),
    "clkbuf_1": (["A"], lambda A: A),
    "clkbuf_2": (["A"], lambda A: A),
    "clkbuf_4": (["A"], lambda A: A),
    "clkbuf_8": (["A"], lambda A: A),
    "dlygate4sd3_1": (["A"], lambda A: A),
    "nand2_1": (["A", "B"], lambda A, B: not (A and B)),
    **{f"nand2_{d}": (["A", "B"], lambda A, B: not (A and B)) for d in (2, 4, 8)},
    **{f"nor2_{d}": (["A", "B"], lambda A, B: not (A or B)) for d in (2, 4, 8)},
    "nand3_1": (["A", "B", "C"], lambda A, B, C: not (A and B and C)),
    "nand4_1": (["A", "B", "C", "D"], lambda A, B, C, D: not (A and B and C and D)),
    "nor2_1": (["A", "B"], lambda A, B: not (A or B)),
    "nor3_1": (["A", "B", "C"], lambda A, B, C: not (A or B or C)),
    "aoi21_1": (["A1", "A2", "B1"], lambda A1, A2, B1: not ((A1 and A2) or B1)),
    "aoi22_1": (["A1", "A2", "B1", "B2"],
                lambda A1, A2, B1, B2: not ((A1 and A2) or (B1 and B2))),
    "aoi211_1": (["A1", "A2", "B1", "C1"],
                 lambda A1, A2, B1, C1: not ((A1 and A2) or B1 or C1)),
    "oai21_1": (["A1", "A2", "B1"], lambda A1, A2, B1: not ((A1 or A2) and B1)),
    "oai22_1": (["A1", "A2", "B1", "B2"],
                lambda A1, A2, B1, B2: not ((A1 or A2) and (B1 or B2))),
    "oai211_1": (["A1", "A2", "B1", "C1"],
                 lambda A1, A2, B1, C1: not ((A1 or A2) and B1 and C1)),
    "mux2_1": (["A0", "A1", "S"], lambda A0, A1, S: A1 if S else A0),
    "mux2i_1": (["A0", "A1", "S"], lambda A0, A1, S: not (A1 if S else A0)),
    "xor2_1": (["A", "B"], lambda A, B: A != B),
    "xnor2_1": (["A", "B"], lambda A, B: A == B),
}


def resolve(pull_up, pull_down):
    return {(1, 0): "1", (0, 1): "0", (1, 1): "x", (0, 0): "z"}[(b(pull_up), b(pull_down))]


TRI = {
    # pull-up: series pfets A,B; pull-down: nfet C
    "inv2p1n_1": (["A", "B", "C"], lambda A, B, C: resolve(not A and not B, C)),
    # pull-up: pfet A; pull-down: series nfets B,C
    "inv1p2n_1": (["A", "B", "C"], lambda A, B, C: resolve(not A, B and C)),
    # pfets CLK,A,B,C in series to VPWR; nfets CLKB,A,B,C in series to VGND
    "mullerc3_1": (["A", "B", "C", "CLK", "CLKB"],
                   lambda A, B, C, CLK, CLKB: resolve(not (CLK or A or B or C),
                                                      CLKB and A and B and C)),
}


def path(name):
    return CELLS / f"if12t__{name}.spice"


def expected(name):
    if name in COMB:
        ins, f = COMB[name]
        return ins, lambda *v: "1" if f(*v) else "0"
    return TRI[name]


@pytest.mark.parametrize("name", sorted(COMB) + sorted(TRI))
def test_truth_table(name):
    ins, f = expected(name)
    t = truth_table(path(name))
    assert t.inputs == ins
    assert len(t.rows) == 2 ** len(ins)
    for bits, outs in t.rows:
        (out,) = outs.values()
        assert out == f(*(c == "1" for c in bits)), (name, bits)


def test_conb_tap_fill():
    t = truth_table(path("conb_1"))
    assert t.inputs == [] and t.outputs == ["HI", "LO"]
    assert t.rows == [("", {"HI": "1", "LO": "0"})]
    assert function(path("conb_1")) == {"HI": "1", "LO": "0"}
    for n in ("tap_1", "fill_1", "fill_2", "fill_4", "fill_8"):
        t = truth_table(path(n))
        assert t.inputs == [] and t.outputs == [] and load(path(n)).devices == []
    t = truth_table(path("diode_2"))          # an input, no output, no transistor
    assert t.inputs == ["DIODE"] and t.outputs == [] and load(path("diode_2")).devices == []


PHYSICAL = ("conb_1", "tap_1", "fill_1", "fill_2", "fill_4", "fill_8", "diode_2")
# latches and flip-flops: no truth table
SEQ = ("dlxtp_1", "dfxtp_1", "dfxtp_2", "dfrtp_1", "dfrtp_2", "dfstp_1", "edfxtp_1", "hldut_1")


def test_cell_count():
    assert len(COMB) + len(TRI) + len(PHYSICAL) + len(SEQ) == 54
    assert len(list(CELLS.glob("if12t__*.spice"))) == 54
    assert all(spec_for(f"if12t__{n}") is not None for n in SEQ)


def test_mullerc3_complementary_clocks():
    t = truth_table(path("mullerc3_1"))
    for a, bb, c in itertools.product("01", repeat=3):
        held = t[a + bb + c + "01"]["Y"]      # CLK=0, CLKB=1: evaluate
        off = t[a + bb + c + "10"]["Y"]       # CLK=1, CLKB=0: transparent phase
        assert off == "z"
        assert held == ({"000": "1", "111": "0"}.get(a + bb + c, "z"))


def test_contention_is_x():
    assert truth_table(path("inv2p1n_1"))["001"]["Y"] == "x"
    assert truth_table(path("inv1p2n_1"))["011"]["Y"] == "x"


def test_internal_node_of_buffer():
    v = evaluate(load(path("buf_2")), {"A": "1"})
    assert v["A_N"] == "0" and v["X"] == "1"


@pytest.mark.parametrize("name", sorted(COMB))
def test_function_string(name):
    f = function(path(name))
    (expr,) = f.values()
    ins, g = COMB[name]
    for bits in itertools.product("01", repeat=len(ins)):
        want = "1" if g(*(c == "1" for c in bits)) else "0"
        assert eval_expr(expr, dict(zip(ins, bits))) == want


def test_function_strings_readable():
    assert function(path("nand2_1")) == {"Y": "!(A&B)"}
    assert function(path("aoi21_1")) == {"Y": "!((A1&A2)|B1)"}
    assert function(path("oai22_1")) == {"Y": "!((A1|A2)&(B1|B2))"}
    assert function(path("buf_4")) == {"X": "A"}
    assert function(path("inv_1")) == {"Y": "!A"}
    for n in TRI:
        assert function(path(n)) == {"Y": None}


IVERILOG = shutil.which("iverilog") and shutil.which("vvp")


def _tb(sub, table):
    ins, outs = sub.inputs, sub.outputs
    lines = ["`timescale 1ns/1ps", "module tb;"]
    if ins:
        lines.append(f"  reg [{len(ins) - 1}:0] v;")
    for o in outs:
        lines.append(f"  wire {o};")
    conns = [f".{p}(v[{len(ins) - 1 - i}])" for i, p in enumerate(ins)]
    conns += [f".{o}({o})" for o in outs]
    lines.append(f"  {sub.name} dut({', '.join(conns)});")
    lines.append("  integer i;")
    lines.append("  initial begin")
    show = ", ".join(outs) if outs else ""
    fmt = " ".join(["%b"] * len(outs))
    if ins:
        lines.append(f"    for (i = 0; i < {2 ** len(ins)}; i = i + 1) begin")
        lines.append(f"      v = i; #1 $display(\"%b {fmt}\", v{', ' + show if show else ''});")
        lines.append("    end")
    else:
        lines.append(f"    #1 $display(\"- {fmt}\"{', ' + show if show else ''});")
    lines.append("    $finish;\n  end\nendmodule")
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(not IVERILOG, reason="iverilog not on PATH")
@pytest.mark.parametrize("power", [False, True])
def test_verilog_matches_truth_table(tmp_path, power):
    files = write_verilog(tmp_path / "verilog")
    assert len(files) == len(list(CELLS.glob("if12t__*.spice"))) + 1   # and the library file
    for f in sorted(CELLS.glob("if12t__*.spice")):
        if f.stem.split("__")[1] in SEQ:
            continue
        sub = load(f)
        table = truth_table(sub)
        tb = tmp_path / f"tb_{sub.name}.v"
        src = _tb(sub, table)
        if power:  # tie the power pins when they are in the port list
            src = src.replace(" dut(", " dut(.VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), ")
            src = src.replace("(, ", "(").replace(", )", ")")
        tb.write_text(src)
        exe = tmp_path / f"{sub.name}.vvp"
        cmd = ["iverilog", "-g2005", "-o", str(exe), str(tb),
               str(tmp_path / "verilog" / f"{sub.name}.v")]
        if power:
            cmd.insert(1, "-DUSE_POWER_PINS")
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        got = [ln.split() for ln in r.stdout.splitlines() if ln and "$finish" not in ln]
        if not sub.inputs and not sub.outputs:
            continue
        want = [([bits or "-"] + [o[n] for n in table.outputs]) for bits, o in table.rows]
        assert got == want, sub.name


def test_write_verilog_default_location():
    files = write_verilog()
    assert files[0].parent == REPO / "build" / "verilog"
    text = module_text(path("mullerc3_1"))
    assert "module if12t__mullerc3_1 (" in text and "`ifdef USE_POWER_PINS" in text
    assert "1'bz" in text
