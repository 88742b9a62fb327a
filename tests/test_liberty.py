"""Liberty: arcs and their states from the truth tables, real characterisations, the
state-dependent (`when`) arcs, input power, OpenSTA and abc reading the committed files,
determinism, the Liberty lint and the accuracy gate (clean and on damaged copies)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.cellgen.generate import generate  # noqa: E402
from idealfold.checks.extract import shared_pex  # noqa: E402
from idealfold.views.accuracy import rows as accuracy_rows  # noqa: E402
from idealfold.views.characterize import (analyse, characterize_cell,  # noqa: E402
                                          kit_indices, table_index)
from idealfold.views.liberty import (bilinear, cell_block, liberty_text, parse,  # noqa: E402
                                     sta_check, table)
from idealfold.views.lint import lint, structure  # noqa: E402

CELLS = REPO / "cells"
LIB = REPO / "lib"
TT = LIB / "if12t__tt_025C_1v80.lib"
SS = LIB / "if12t__ss_100C_1v60.lib"
FF = LIB / "if12t__ff_n40C_1v95.lib"
needs_sta = pytest.mark.skipif(not shutil.which("sta"), reason="no OpenSTA")


def committed():
    if not (TT.is_file() and SS.is_file() and FF.is_file()):
        pytest.skip("lib/*.lib not written yet")


# ------------------------------------------------------------- arcs (no simulation)

def arcs(cell):
    return {(a["pin"], a["type"]): a for a in analyse(CELLS / f"if12t__{cell}.spice")["arcs"]}


def test_combinational_arcs():
    a = analyse(CELLS / "if12t__aoi21_1.spice")
    assert a["function"] == {"Y": "!((A1&A2)|B1)"} and a["three_state"] == {}
    assert {(x["pin"], x["type"], x["sense"]) for x in a["arcs"]} == {
        ("A1", "combinational", "negative_unate"), ("A2", "combinational", "negative_unate"),
        ("B1", "combinational", "negative_unate")}
    # both edges of an arc state share one stimulus: the pin toggles, the sides held
    st = a["stims"][a["arcs"][0]["states"][0]["edges"]["rise"][0]]
    assert [e[2] for e in st["events"]] == ["main", "main"]
    b = analyse(CELLS / "if12t__buf_2.spice")
    assert b["function"] == {"X": "A"} and b["arcs"][0]["sense"] == "positive_unate"


def test_mullerc3_three_state():
    a = analyse(CELLS / "if12t__mullerc3_1.spice")
    assert a["function"] == {"Y": "!A"}
    assert a["three_state"] == {"Y": "!((!A&!B&!C&!CLK)|(A&B&C&CLKB))"}
    got = arcs("mullerc3_1")
    for p in "ABC":
        assert got[(p, "combinational")]["sense"] == "negative_unate"
        assert got[(p, "combinational")]["edges"] == {"rise", "fall"}
    assert got[("CLK", "three_state_enable")]["sense"] == "negative_unate"
    assert got[("CLK", "three_state_enable")]["edges"] == {"rise"}
    assert got[("CLK", "three_state_disable")]["edges"] == {"fall"}   # 1 -> Z
    assert got[("CLKB", "three_state_enable")]["sense"] == "positive_unate"
    assert got[("CLKB", "three_state_disable")]["edges"] == {"rise"}  # 0 -> Z
    assert ("CLK", "combinational") not in got


def test_held_stimulus_never_drives_the_new_value():
    """The C-element's output is first driven to the old value, then all steps keep it
    in high impedance until the measured edge."""
    from idealfold.views.function import truth_table
    info = analyse(CELLS / "if12t__mullerc3_1.spice")
    t = truth_table(CELLS / "if12t__mullerc3_1.spice")
    col = {b: o["Y"] for b, o in t.rows}
    ins = info["inputs"]
    for st in info["stims"]:
        vec = st["v0"]
        seq = [col[vec]]
        for p, v, kind, edge in st["events"]:
            i = ins.index(p)
            vec = vec[:i] + v + vec[i + 1:]
            seq.append(col[vec])
        if st["events"][-1][2] == "main":
            new = "1" if st["events"][-1][3] == "rise" else "0"
            assert seq[-1] == new and seq[0] != new
            assert all(s == "z" for s in seq[1:-1]), seq


def test_split_inverters():
    a = analyse(CELLS / "if12t__inv2p1n_1.spice")
    assert a["function"] == {"Y": "!C"} and a["three_state"] == {"Y": "!((!A&!B)|C)"}
    assert "011" in a["states"] and "001" not in a["states"]   # contention state left out
    got = arcs("inv2p1n_1")
    assert got[("C", "combinational")]["edges"] == {"fall"}
    assert ("A", "three_state_enable") in got and ("A", "three_state_disable") in got


def test_every_sensitising_state_is_an_arc_state():
    """oai211_1 C1 -> Y is sensitised by (A1|A2)&B1: three side states, each a `when`
    arc; the single-state arcs get no `when`."""
    got = arcs("oai211_1")
    c1 = got[("C1", "combinational")]
    assert [s["side"] for s in c1["states"]] == ["011", "101", "111"]   # A1 A2 B1
    assert [s["when"] for s in c1["states"]] == ["!A1&A2&B1", "A1&!A2&B1", "A1&A2&B1"]
    assert all(set(s["edges"]) == {"rise", "fall"} for s in c1["states"])
    (a1,) = got[("A1", "combinational")]["states"]
    assert a1["when"] is None and a1["side"] == "011"
    from idealfold.views.arcs import sdf_cond
    assert sdf_cond("101", ["A1", "A2", "B1"]) == "A1==1'b1 && A2==1'b0 && B1==1'b1"
    # the sign-off times the same side states
    from idealfold.checks.signoff import find_arcs
    from idealfold.views.function import truth_table
    so, _ = find_arcs(truth_table(CELLS / "if12t__oai211_1.spice"))
    assert sorted("".join(str(a["side"][p]) for p in ("A1", "A2", "B1"))
                  for a in so if a["pin"] == "C1") == ["011", "101", "111"]


def test_input_power_stimuli():
    """One pin toggle per input that holds the output (the kit's multi-input cells carry
    input internal power; its inverters and buffers do not)."""
    p = analyse(CELLS / "if12t__nand2_1.spice")["power_stims"]
    assert [(s["pin"], s["v0"]) for s in p] == [("A", "00"), ("B", "00")]
    assert analyse(CELLS / "if12t__inv_1.spice")["power_stims"] == []
    assert analyse(CELLS / "if12t__buf_2.spice")["power_stims"] == []
    assert analyse(CELLS / "if12t__mullerc3_1.spice")["power_stims"] == []   # 'z' outputs
    assert len(analyse(CELLS / "if12t__oai211_1.spice")["power_stims"]) == 4


def test_conb_and_tap():
    a = analyse(CELLS / "if12t__conb_1.spice")
    assert a["function"] == {"HI": "1", "LO": "0"} and a["arcs"] == []
    t = analyse(CELLS / "if12t__tap_1.spice")
    assert t["inputs"] == [] and t["outputs"] == [] and t["arcs"] == []


def test_kit_indices():
    i1, i2 = kit_indices("if12t__inv_1")
    assert i1 == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert i2[0] == 0.0005 and abs(i2[-1] - 0.181284) < 1e-6 and len(i2) == 7
    _, t2 = kit_indices("if12t__mullerc3_1", tristate=True)   # ebufn_1
    assert abs(t2[0] - 0.0027599) < 1e-7


def test_table_index_keeps_the_kit_points():
    i1, i2 = table_index("if12t__inv_1")
    k1, k2 = kit_indices("if12t__inv_1")
    assert set(k1) <= set(i1) and set(k2) <= set(i2) and len(i1) > len(k1)
    assert i1 == sorted(i1) and i1[2] == k1[2]   # pin capacitance point unchanged


def test_bilinear():
    i1, i2, rows = [0, 1], [0, 2], [[0, 2], [10, 12]]
    assert bilinear(i1, i2, rows, 0.5, 1) == pytest.approx(6)
    assert bilinear(i1, i2, rows, 2, 0) == pytest.approx(20)   # extrapolates


# ------------------------------------------------------------- one real characterisation

def _char(tmp_path_factory, cell, build):
    """A fresh layout of the cell characterised at tt, through the build's ngspice cache
    (keyed by the whole deck: the sign-off of `make check` builds the same deck for the
    same layout and reads it there)."""
    d = tmp_path_factory.mktemp(cell)
    g = generate(CELLS / f"if12t__{cell}.spice", d)
    pex = shared_pex(g.gds, f"if12t__{cell}", d)
    return characterize_cell(CELLS / f"if12t__{cell}.spice", pex, "tt", g.width_nm / 1000,
                             cache=build / "sim")


@pytest.fixture(scope="module")
def inv1(tmp_path_factory, library_build):
    return _char(tmp_path_factory, "inv_1", library_build)


@pytest.fixture(scope="module")
def oai21(tmp_path_factory, library_build):
    """oai21_1 at tt: B1 -> Y has three states (A1|A2)."""
    return _char(tmp_path_factory, "oai21_1", library_build)


def test_inv1_tables(inv1):
    (arc,) = inv1["arcs"]
    assert arc["type"] == "combinational" and arc["sense"] == "negative_unate"
    n1, n2 = len(inv1["index_1"]), len(inv1["index_2"])
    for k in ("delay", "slew"):
        for e in ("rise", "fall"):
            g = arc[k][e]
            assert len(g) == n1 and all(len(r) == n2 for r in g)
            assert all(v > 0 for r in g for v in r)
            for r in g:   # more load, more delay
                assert all(b > a for a, b in zip(r, r[1:]))
    c = inv1["pin_cap"]["A"]
    assert 0.0015 < c[0] < 0.005 and 0.0015 < c[1] < 0.005   # pF
    assert set(inv1["leakage"]) == {"0", "1"} and all(v > 0 for v in inv1["leakage"].values())
    assert inv1["pin_power"] == {}


def test_default_arc_is_the_worst_state(oai21):
    (b1,) = [a for a in oai21["arcs"] if a["pin"] == "B1"]
    assert [s["when"] for s in b1["states"]] == ["!A1&A2", "A1&!A2", "A1&A2"]
    for k in ("delay", "slew", "power"):
        for e in ("rise", "fall"):
            grids = [s[k][e] for s in b1["states"]]
            assert b1[k][e] == [[max(g[i][j] for g in grids) for j in range(len(grids[0][0]))]
                                for i in range(len(grids[0]))]
    # the first state in binary order (what the Liberty used to carry) is not the worst
    first, worst = b1["states"][0]["delay"]["fall"], b1["delay"]["fall"]
    assert any(w > f * 1.05 for rw, rf in zip(worst, first) for w, f in zip(rw, rf))


def test_input_power(oai21):
    n1 = len(oai21["index_1"])
    assert sorted(oai21["pin_power"]) == ["A1", "A2", "B1"]
    for p in oai21["pin_power"].values():
        assert len(p["rise"]) == len(p["fall"]) == n1
        # energy from VPWR of an edge that does not switch the output: small, both signs
        assert all(abs(v) < 0.02 for v in p["rise"] + p["fall"])   # pJ


@needs_sta
def test_when_arcs_written_and_read(oai21, tmp_path):
    text = liberty_text([oai21], "tt")
    assert text.count('when : "A1&!A2";') == 1
    assert "sdf_cond : \"A1==1'b1 && A2==1'b0\";" in text
    assert 'fall_power ("power_inputs_' in text
    p = tmp_path / "oai21.lib"
    p.write_text(text)
    sta_check([p])
    assert structure([p]) == []


@needs_sta
def test_inv1_liberty_reads_and_is_deterministic(inv1, tmp_path):
    text = liberty_text([inv1], "tt")
    assert text == liberty_text([dict(inv1)], "tt")
    assert "combined/sky130.lib.spice" in text
    assert not re.search(r"20\d\d-\d\d-\d\d|\d\d:\d\d:\d\d", text)   # no timestamps
    p = tmp_path / "inv1.lib"
    p.write_text(text)
    sta_check([p])


@needs_sta
def test_sta_check_catches_warnings(inv1, tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text(liberty_text([inv1], "tt").replace('"negative_unate"', '"negative_unat"'))
    with pytest.raises(RuntimeError, match="timing_sense"):
        sta_check([p])


def test_inv1_matches_committed(inv1):
    """The committed tt Liberty holds exactly what a fresh run gives for inv_1."""
    committed()
    fresh = cell_block(liberty_text([inv1], "tt"), "if12t__inv_1")
    assert fresh == cell_block(TT.read_text(), "if12t__inv_1")


# ------------------------------------------------------------- committed files

@needs_sta
def test_committed_read_by_opensta():
    committed()
    out = sta_check([TT, SS])
    n = {p: p.read_text().count('\n    cell ("') for p in (TT, SS, FF)}
    assert f"IDF_CELLS {n[TT] + n[SS]}" in out
    assert f"IDF_CELLS {n[TT] + n[SS] + n[FF]}" in sta_check([TT, SS, FF])


def test_committed_content():
    committed()
    for path, corner, v, t in ((TT, "tt", "1.80", "25.0"), (SS, "ss", "1.60", "100.0"),
                               (FF, "ff", "1.95", "-40.0")):
        text = path.read_text()
        assert f"nom_voltage : {v};" in text and f"nom_temperature : {t};" in text
        assert "libs.tech/combined/sky130.lib.spice" in text
        lib = parse(text)
        cells = {c.args[0]: c for c in lib.sub("cell")}
        assert sorted(cells) == sorted(c.stem for c in CELLS.glob("if12t__*.spice"))
        for name in ("if12t__tap_1", "if12t__fill_1"):
            assert not cells[name].sub("pin") and len(cells[name].sub("pg_pin")) == 4
        conb = cells["if12t__conb_1"]
        assert conb.one("pin", "HI").attrs["function"] == "1"
        assert conb.one("pin", "LO").attrs["function"] == "0"
        y = cells["if12t__mullerc3_1"].one("pin", "Y")
        assert "three_state" in y.attrs
        types = {(t.attrs["related_pin"], t.attrs["timing_type"]) for t in y.sub("timing")}
        assert ("CLK", "three_state_enable") in types and ("CLKB", "three_state_disable") in types
        assert ("A", "combinational") in types
        inv = cells["if12t__inv_1"]
        assert inv.one("pin", "Y").attrs["function"] == "!A"
        tim = inv.one("pin", "Y").one("timing")
        n1, n2 = (len(x) for x in table_index("if12t__inv_1"))
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, rows = table(tim.one(k))
            assert len(i1) == n1 and len(i2) == n2 and len(rows) == n1
        assert len(inv.sub("leakage_power")) == 2
        for c in cells.values():   # no negative leakage anywhere
            assert float(c.attrs.get("cell_leakage_power", 0)) >= 0, c.args
            assert all(float(l.attrs["value"]) >= 0 for l in c.sub("leakage_power")), c.args
        assert inv.one("pin", "Y").sub("internal_power")
        assert not inv.one("pin", "A").sub("internal_power")   # as the kit's inverters
        oai = cells["if12t__oai211_1"]
        assert oai.one("pin", "C1").sub("internal_power")
        whens = [t.attrs.get("when") for t in oai.one("pin", "Y").sub("timing")
                 if t.attrs["related_pin"] == "C1"]
        assert whens == [None, "!A1&A2&B1", "A1&!A2&B1", "A1&A2&B1"]


def _abc_cells(lib) -> set:
    """Cells abc maps with: an output with a function, no three_state, no ff/latch."""
    out = set()
    for c in lib.sub("cell"):
        if c.sub("ff") or c.sub("latch"):
            continue
        outs = [p for p in c.sub("pin") if p.attrs.get("direction") == "output"]
        if outs and all("function" in p.attrs and "three_state" not in p.attrs for p in outs):
            out.add(c.args[0])
    return out


def test_abc_reads_function_cells():
    """abc maps with exactly the cells that have a function and no three_state."""
    committed()
    if not shutil.which("yosys-abc"):
        pytest.skip("no yosys-abc")
    want = _abc_cells(parse(TT.read_text()))
    assert {"if12t__mux2_1", "if12t__conb_1"} <= want and "if12t__dfxtp_1" not in want
    p = subprocess.run(["yosys-abc", "-c", f"read_lib -v {TT}; print_lib"],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    m = re.search(r"has (\d+) cells", out)
    assert m and int(m.group(1)) == len(want), out[:2000]
    for c in ("aoi211_1", "oai22_1", "nand4_1", "conb_1"):
        assert f"if12t__{c}" in out
    for c in ("mullerc3_1", "inv2p1n_1"):
        assert f"if12t__{c}" not in out


# ------------------------------------------------------------- damaged copies

def _group_span(text: str, start: int) -> int:
    """Index just past the group whose '{' is at or after start."""
    i, depth = text.index("{", start), 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return i


def _timing(text: str, cell: str, pin: str, when: str | None = None) -> tuple[int, int]:
    """(start, end) of the timing group of pin (default or `when`) in cell."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = _group_span(text, c0)
    for m in re.finditer(r"timing \(\) \{", text[c0:c1]):
        a = c0 + m.start()
        b = _group_span(text, a)
        g = text[a:b]
        if f'related_pin : "{pin}";' in g and (f'when : "{when}";' in g if when
                                               else "when :" not in g):
            return a, b
    raise KeyError((cell, pin, when))


def _edit_table(text, cell, pin, kind, fn, when=None):
    """Apply fn(rows) -> rows to one table of one timing group."""
    a, b = _timing(text, cell, pin, when)
    g = text[a:b]
    m = re.search(rf"{kind} \(\"[^\"]+\"\) \{{.*?values\((.*?)\);", g, re.S)
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
    new = ", \\\n".join('"' + ", ".join(f"{v:.7f}" for v in r) + '"' for r in fn(rows))
    g = g[:m.start(1)] + new + g[m.end(1):]
    return text[:a] + g + text[b:]


def _around(r, x1, x2):
    """The four table points around (x1, x2): the ones interpolation reads."""
    i1, i2 = r["index_1"], r["index_2"]
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x1)
    b = max(k for k in range(len(i2) - 1) if i2[k] <= x2)
    return [(a, b), (a, b + 1), (a + 1, b), (a + 1, b + 1)]


def test_accuracy_gate_clean(oai21):
    committed()
    rs = accuracy_rows(TT.read_text(), [oai21])
    assert rs and not [r for r in rs if r.failed()], [r for r in rs if r.failed()]
    # the default arc and every `when` arc of B1, delays and transitions, both edges,
    # at each of the five points
    assert len([r for r in rs if r.arc == "B1->Y"]) == 5 * 4 * 4


@pytest.mark.parametrize("where", ["around the point", "whole table"])
def test_accuracy_gate_catches_optimistic_table(oai21, where, tmp_path, say):
    """B1 -> Y cell_fall of the default arc made 20 % faster: the four values the gate's
    point reads, or the whole table (then still a well-formed, monotonic table that
    only the re-simulation can find wrong)."""
    committed()
    pts = _around(oai21, *oai21["accuracy_points"][0])

    def faster(rows):
        return [[v * 0.8 if (i, j) in pts or where == "whole table" else v
                 for j, v in enumerate(r)] for i, r in enumerate(rows)]
    bad = _edit_table(TT.read_text(), "if12t__oai21_1", "B1", "cell_fall", faster)
    fails = [r for r in accuracy_rows(bad, [oai21]) if r.failed()]
    assert {(f.arc, f.when, f.table) for f in fails} == {("B1->Y", "", "cell_fall")}, fails
    # around the middle point: that point alone; the whole table: each of the five
    points = [tuple(p) for p in oai21["accuracy_points"]]
    assert sorted(f.point for f in fails) == sorted(
        points if where == "whole table" else points[:1]), fails
    if where == "whole table":
        assert structure([_write(tmp_path, bad)]) == []
    say(f"DAMAGE Liberty tt oai21_1 B1->Y cell_fall 20 % optimistic ({where}) "
              f"-> caught by the accuracy gate: table {fails[0].lib:.4f} ns vs "
              f"ngspice {fails[0].sim:.4f} ns ({100 * fails[0].err:+.1f} %)")


def test_accuracy_row_limits_both_sides():
    """Row.failed: 10 % of the simulated value either way, at least 2 ps; each just past
    (fails) and just inside (passes), optimistic and pessimistic, and a row that was not
    compared fails."""
    from idealfold.views.accuracy import Row
    row = lambda sim, lib, scale=None: Row("c", "A->Y", "", "cell_fall", sim, lib,
                                           scale=scale)
    eps = 1e-7
    for sim in (0.100, -0.100, 0.0201):
        lim = 0.1 * abs(sim)
        for side in (1, -1):
            assert row(sim, sim + side * (lim + eps)).failed()
            assert not row(sim, sim + side * (lim - eps)).failed()
    for sim in (-0.0054, 0.0, 0.0037):      # near 0: the 2 ps floor
        for side in (1, -1):
            assert row(sim, sim + side * (0.002 + eps)).failed()
            assert not row(sim, sim + side * (0.002 - eps)).failed()
    # a disable row against the table's first value (scale)
    assert row(-0.4, -0.4 + 0.1 * 0.05 + eps, scale=0.05).failed()
    assert not row(-0.4, -0.4 + 0.1 * 0.05 - eps, scale=0.05).failed()
    assert row(0.1, None).failed() and row(None, 0.1).failed()


def _corner_row(rs, arc, table_, point):
    got = [r for r in rs if r.arc == arc and not r.when and r.table == table_
           and r.point == point]
    assert len(got) == 1, (arc, table_, point, got)
    return got[0]


@pytest.mark.parametrize("side", ["later", "earlier"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_accuracy_gate_at_the_slow_light_corner(inv1, side, past, say):
    """inv_1 A->Y cell_fall at tt: the table's value at its slowest input and smallest
    load moved so that the interpolation at the gate's point in that corner cell lies
    1 fs past (fails, that row alone) or inside (clean) the gate's limit, later or
    earlier than simulated (a negative delay written as 0 is the 'later' kind)."""
    committed()
    text = TT.read_text()
    i1, i2 = inv1["index_1"], inv1["index_2"]
    point = inv1["accuracy_points"][1]
    assert point[0] > i1[-2] and point[1] < i2[1], point    # the slow, light corner cell
    r0 = _corner_row(accuracy_rows(text, [inv1]), "A->Y", "cell_fall", point)
    limit = max(0.1 * abs(r0.sim), 0.002)
    target = r0.sim + (1 if side == "later" else -1) * (limit + (1e-6 if past else -1e-6))
    last = len(i1) - 1

    def moved(delta):
        return lambda rows: [[v + delta if (i, j) == (last, 0) else v
                              for j, v in enumerate(r)] for i, r in enumerate(rows)]
    one = _corner_row(accuracy_rows(_edit_table(text, "if12t__inv_1", "A", "cell_fall",
                                                moved(1e-3)), [inv1]),
                      "A->Y", "cell_fall", point).lib
    w = (one - r0.lib) / 1e-3              # the corner value's weight at the point
    bad = _edit_table(text, "if12t__inv_1", "A", "cell_fall", moved((target - r0.lib) / w))
    fails = [r for r in accuracy_rows(bad, [inv1]) if r.failed()]
    if not past:
        assert not fails, fails
        return
    assert [(f.arc, f.table, f.point) for f in fails] == [("A->Y", "cell_fall", point)]
    say(f"DAMAGE Liberty tt inv_1 A->Y cell_fall at its slowest input and smallest load, "
        f"{side} by just over the limit -> caught by the accuracy gate's corner point: "
        f"table {fails[0].lib:.5f} ns vs ngspice {fails[0].sim:.5f} ns")


def test_accuracy_gate_catches_missing_when_arc(oai21, say):
    committed()
    text = TT.read_text()
    a, b = _timing(text, "if12t__oai21_1", "B1", "A1&!A2")
    fails = [r for r in accuracy_rows(text[:a] + text[b:], [oai21]) if r.failed()]
    assert fails and {(f.when, f.problem) for f in fails} == {
        ("A1&!A2", "no `when : A1&!A2` timing group")}, fails
    say(f"DAMAGE Liberty tt oai21_1 `when : A1&!A2` arc of B1 removed -> caught by "
              f"the accuracy gate ({len(fails)} rows: {fails[0].problem})")


def _write(tmp_path, text, name="if12t__tt_025C_1v80.lib"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_lint_committed_clean():
    committed()
    assert lint([TT, SS, FF]) == []


def _in_cell(text: str, cell: str, old: str, new: str) -> str:
    """text with the first `old` inside cell's group replaced."""
    block = cell_block(text, cell)
    return text.replace(block, block.replace(old, new, 1), 1)


def _neg(rows):
    """Row 0 (input transition 0.01 ns) starts at -0.01 ns: before the input's ramp
    begins (-0.01 / 1.2 = -0.00833 ns)."""
    rows[0][0] = -0.01
    return rows


def _nonmono(rows):
    rows[3][2], rows[3][3] = rows[3][3], rows[3][2]
    return rows


DAMAGES = {
    "delay before the input's ramp begins": lambda t: _edit_table(
        t, "if12t__nand2_1", "A", "cell_fall", _neg),
    "negative transition": lambda t: _edit_table(t, "if12t__nand2_1", "A", "fall_transition",
                                                 _neg),
    "non-monotonic delay row": lambda t: _edit_table(
        t, "if12t__nor2_1", "B", "cell_rise", _nonmono),
    "missing pg_pin": lambda t: t.replace(
        'pg_pin ("VNB") {\n            pg_type : "pwell";\n            voltage_name : "VNB";\n'
        '            physical_connection : "device_layer";\n        }\n', "", 1),
    "time unit 1ps": lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
    "voltage_map VPWR 1.2": lambda t: re.sub(r'voltage_map \("VPWR", [\d.]+\);',
                                             'voltage_map ("VPWR", 1.20);', t),
    "related_power_pin VPB": lambda t: t.replace('related_power_pin : "VPWR";',
                                                 'related_power_pin : "VPB";', 1),
    "when without sdf_cond": lambda t: re.sub(r'\n\s*sdf_cond : "[^"]*";', "", t, count=1),
    "when on the arc's own pin": lambda t: _in_cell(t, "if12t__oai211_1",
                                                    'when : "!A1&A2&B1";',
                                                    'when : "!A1&A2&B1&C1";'),
    "leakage when on an unknown pin": lambda t: _in_cell(t, "if12t__oai21_1",
                                                         'when : "!A1&A2&B1";',
                                                         'when : "!A1&A2&B1&C1";'),
    "function on an unknown pin": lambda t: _in_cell(t, "if12t__nand2_1",
                                                     'function : "!(A&B)";',
                                                     'function : "!(A&Q)";'),
    "unknown timing_sense": lambda t: t.replace('"negative_unate"', '"negative_unat"', 1),
    "negative leakage of a state": lambda t: re.sub(r"(leakage_power \(\) \{\s*value : )",
                                                    r"\1-", t, count=1),
}


def _set(k, j, fn):
    """rows -> rows with rows[k][j] = fn(rows[k]) (the rest as written)."""
    def edit(rows):
        rows[k][j] = fn(rows[k])
        return rows
    return edit


# (cell, pin, table, edit, must fail): each table rule of the lint just past its limit
# and just inside it, on one table of one cell of the tt file (the rest as committed).
# The values are written with 7 decimals (1e-7 ns): each case is 3e-7 ns from its limit.
LAST = 9     # the slowest input of the 10-point index (1.5 ns: floor -1.25 ns)
EDGE_CASES = {
    "delay just before the ramp's start, slowest input": (
        "if12t__inv_2", "A", "cell_fall", _set(LAST, 0, lambda r: -1.5 / 1.2 - 3e-7), True),
    "delay just after the ramp's start, slowest input": (
        "if12t__inv_2", "A", "cell_fall", _set(LAST, 0, lambda r: -1.5 / 1.2 + 3e-7), False),
    "delay just before the ramp's start, fastest input": (
        "if12t__inv_2", "A", "cell_rise", _set(0, 0, lambda r: -0.01 / 1.2 - 3e-7), True),
    "delay just after the ramp's start, fastest input": (
        "if12t__inv_2", "A", "cell_rise", _set(0, 0, lambda r: -0.01 / 1.2 + 3e-7), False),
    "delay row falling by 1e-7 ns": (
        "if12t__nor2_1", "B", "cell_rise", _set(4, 5, lambda r: r[4] - 1e-7), True),
    "delay row flat": ("if12t__nor2_1", "B", "cell_rise", _set(4, 5, lambda r: r[4]), False),
    "transition just below 0": (
        "if12t__inv_2", "A", "fall_transition", _set(0, 0, lambda r: -1e-7), True),
    "transition 0": ("if12t__inv_2", "A", "fall_transition", _set(0, 0, lambda r: 0.0), False),
}


@pytest.mark.parametrize("case", sorted(EDGE_CASES))
def test_lint_table_rules_at_their_limits(case, tmp_path, say):
    """Each table rule of the lint on one value just past its limit (fails, naming that
    table alone) and just inside it (clean): the delay floor -T / 1.2 at the slowest and
    the fastest input, delay rows non-decreasing, transitions not below 0."""
    committed()
    cell, pin, kind, edit, fails = EDGE_CASES[case]
    text = TT.read_text()
    bad = _edit_table(text, cell, pin, kind, edit)
    assert bad != text or not fails, case
    probs = structure([_write(tmp_path, bad)])
    if not fails:
        assert probs == [], (case, probs)
        return
    assert len(probs) == 1 and cell in probs[0] and kind in probs[0], (case, probs)
    say(f"DAMAGE Liberty tt {cell} {kind}: {case} -> caught by the Liberty lint: "
        f"{probs[0][:140]}")


def test_lint_first_dip_both_orders():
    """first_dip names the value below the largest before it, whichever order the rise
    and the dip come in; a rising row has none."""
    from idealfold.views.lint import first_dip
    assert first_dip([1.0, 2.0, 1.5]) == (2, 2.0)
    assert first_dip([2.0, 1.5, 3.0]) == (1, 2.0)
    assert first_dip([1.0, 2.0, 3.0]) is None
    assert first_dip([1.0, 0.975, 2.0], 0.03) is None
    assert first_dip([1.0, 0.969, 2.0], 0.03) == (1, 1.0)
    assert first_dip([-0.06, -0.044, -0.011]) is None      # negative delays, rising


@needs_sta
@pytest.mark.parametrize("what", sorted(DAMAGES))
def test_lint_catches_damage(what, tmp_path, say):
    committed()
    text = TT.read_text()
    bad = DAMAGES[what](text)
    assert bad != text, what
    probs = lint([_write(tmp_path, bad), SS, FF])
    assert probs, what
    if what == "function on an unknown pin":   # Yosys' abc refuses the library
        assert any(": yosys" in p for p in probs), probs
    say(f"DAMAGE Liberty tt {what} -> caught by the Liberty lint: {probs[0][:150]}")


def test_regeneration_check_fails_on_changed_value(tmp_path, say):
    """A changed table value against the regenerated file (views all --check compares
    the fresh files with the committed ones through _compare)."""
    from idealfold.views.__main__ import _compare
    committed()
    bad = tmp_path / TT.name
    bad.write_text(_edit_table(TT.read_text(), "if12t__inv_1", "A", "cell_fall",
                               lambda r: [[v / 2 for v in row] for row in r]))
    diffs = _compare(TT, bad)
    assert diffs and "differs" in diffs[0], diffs
    say(f"DAMAGE Liberty tt inv_1 cell_fall halved -> caught by the "
              f"regeneration check: {diffs[0]}")


def _fake_seq(lib_text, r, cache=None):
    """Stands in for a sequential re-simulation (module level: sent to the pool)."""
    from idealfold.views.accuracy import Row
    return [Row(r["name"], f"seq {r['corner']}", "", "x", 1.0, 1.0, "", judged=True)]


def test_gate_rows_parallel_keeps_order(monkeypatch):
    """The gate sends each latch's or flip-flop's re-simulation to the process pool
    (all corners at once) and keeps every corner's rows in cell order; the
    combinational rows come from the characterisation's own runs."""
    import idealfold.views.accuracy as A
    seen = []
    def fake_cell(lib_text, r):
        seen.append(r["name"])
        return [A.Row(r["name"], "comb", "", "x", 1.0, 1.0, "")]
    monkeypatch.setattr(A, "seq_rows", _fake_seq)
    monkeypatch.setattr(A, "cell_rows", fake_cell)
    res = {c: [{"name": "a", "corner": c}, {"name": "ff", "corner": c, "seq": {}},
               {"name": "z", "corner": c}] for c in ("tt", "ss")}
    out = A.gate_rows({"tt": "", "ss": ""}, res, jobs=2)
    for c in ("tt", "ss"):
        assert [(r.cell, r.arc) for r in out[c]] == [("a", "comb"), ("ff", f"seq {c}"),
                                                      ("z", "comb")]
    assert sorted(seen) == ["a", "a", "z", "z"]
