"""Liberty: arcs from the truth tables, a real characterisation, OpenSTA and abc reading
the committed files, determinism, and the interpolation check (clean and damaged)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.cellgen.generate import generate  # noqa: E402
from idealfold.checks.extract import extract_pex  # noqa: E402
from idealfold.views.characterize import (analyse, characterize_cell,  # noqa: E402
                                          check_interpolation, kit_indices)
from idealfold.views.liberty import (bilinear, cell_block, liberty_text, parse,  # noqa: E402
                                     sta_check, sta_read, table)

CELLS = REPO / "cells"
LIB = REPO / "lib"
TT = LIB / "if12t__tt_025C_1v80.lib"
SS = LIB / "if12t__ss_100C_1v60.lib"
needs_sta = pytest.mark.skipif(not shutil.which("sta"), reason="no OpenSTA")


def committed():
    if not (TT.is_file() and SS.is_file()):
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
    # both edges of an arc share one stimulus: the pin toggles with the sides held
    st = a["stims"][a["arcs"][0]["edges"]["rise"][0]]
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
        assert set(got[(p, "combinational")]["edges"]) == {"rise", "fall"}
    assert got[("CLK", "three_state_enable")]["sense"] == "negative_unate"
    assert set(got[("CLK", "three_state_enable")]["edges"]) == {"rise"}
    assert set(got[("CLK", "three_state_disable")]["edges"]) == {"fall"}   # 1 -> Z
    assert got[("CLKB", "three_state_enable")]["sense"] == "positive_unate"
    assert set(got[("CLKB", "three_state_disable")]["edges"]) == {"rise"}  # 0 -> Z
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
    assert set(got[("C", "combinational")]["edges"]) == {"fall"}
    assert ("A", "three_state_enable") in got and ("A", "three_state_disable") in got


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


def test_bilinear():
    i1, i2, rows = [0, 1], [0, 2], [[0, 2], [10, 12]]
    assert bilinear(i1, i2, rows, 0.5, 1) == pytest.approx(6)
    assert bilinear(i1, i2, rows, 2, 0) == pytest.approx(20)   # extrapolates


# ------------------------------------------------------------- one real characterisation

@pytest.fixture(scope="module")
def inv1(tmp_path_factory):
    d = tmp_path_factory.mktemp("inv1")
    g = generate(CELLS / "if12t__inv_1.spice", d)
    pex = extract_pex(g.gds, "if12t__inv_1", d)
    return characterize_cell(CELLS / "if12t__inv_1.spice", pex, "tt", g.width_nm / 1000)


def test_inv1_tables(inv1):
    (arc,) = inv1["arcs"]
    assert arc["type"] == "combinational" and arc["sense"] == "negative_unate"
    for k in ("delay", "slew"):
        for e in ("rise", "fall"):
            g = arc[k][e]
            assert len(g) == 7 and all(len(r) == 7 for r in g)
            assert all(v > 0 for r in g for v in r)
            for r in g:   # more load, more delay
                assert all(b > a for a, b in zip(r, r[1:]))
    c = inv1["pin_cap"]["A"]
    assert 0.0015 < c[0] < 0.005 and 0.0015 < c[1] < 0.005   # pF
    assert set(inv1["leakage"]) == {"0", "1"} and all(v > 0 for v in inv1["leakage"].values())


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
    assert "IDF_CELLS 84" in out


def test_committed_content():
    committed()
    for path, corner, v, t in ((TT, "tt", "1.80", "25.0"), (SS, "ss", "1.60", "100.0")):
        text = path.read_text()
        assert f"nom_voltage : {v};" in text and f"nom_temperature : {t};" in text
        assert "libs.tech/combined/sky130.lib.spice" in text
        lib = parse(text)
        cells = {c.args[0]: c for c in lib.sub("cell")}
        assert len(cells) == 42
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
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, rows = table(tim.one(k))
            assert len(i1) == 7 and len(i2) == 7 and len(rows) == 7
        assert len(inv.sub("leakage_power")) == 2
        for c in cells.values():   # no negative leakage anywhere
            assert float(c.attrs.get("cell_leakage_power", 0)) >= 0, c.args
            assert all(float(l.attrs["value"]) >= 0 for l in c.sub("leakage_power")), c.args
        assert inv.one("pin", "Y").sub("internal_power")


def test_abc_reads_function_cells():
    """abc maps with the 33 cells that have a function and no three_state."""
    committed()
    if not shutil.which("yosys-abc"):
        pytest.skip("no yosys-abc")
    p = subprocess.run(["yosys-abc", "-c", f"read_lib -v {TT}; print_lib"],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    m = re.search(r"has (\d+) cells", out)
    assert m and int(m.group(1)) == 33, out[:2000]
    for c in ("aoi211_1", "oai22_1", "nand4_1", "conb_1"):
        assert f"if12t__{c}" in out
    for c in ("mullerc3_1", "inv2p1n_1"):
        assert f"if12t__{c}" not in out


# ------------------------------------------------------------- interpolation check

@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    d = tmp_path_factory.mktemp("ib")
    for c in ("inv_1", "nand2_1"):
        generate(CELLS / f"if12t__{c}.spice", d)
    return d


def test_interpolation_clean(small_build):
    committed()
    rows, fails = check_interpolation(TT, small_build, CELLS, "tt", jobs=2)
    assert len(rows) == 8 and fails == []


def _halve(text, cell, kind, i, j):
    block = cell_block(text, cell)
    m = re.search(rf"{kind} \(\"del_1_7_7\"\) \{{.*?values\((.*?)\);", block, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    vals = [[float(v) for v in r.split(",")] for r in rows]
    vals[i][j] /= 2
    new = m.group(0).replace(m.group(1), ", \\\n".join(
        '"' + ", ".join(f"{v:.7f}" for v in r) + '"' for r in vals))
    return text.replace(block, block.replace(m.group(0), new, 1), 1)


def test_interpolation_fails_on_halved_value(small_build, tmp_path, say):
    """inv_1 cell_fall[4][4] (a corner of the cell the check lands in) halved."""
    committed()
    bad = tmp_path / "bad.lib"
    bad.write_text(_halve(TT.read_text(), "if12t__inv_1", "cell_fall", 4, 4))
    rows, fails = check_interpolation(bad, small_build, CELLS, "tt", jobs=2)
    assert [(f[0], f[2]) for f in fails] == [("if12t__inv_1", "cell_fall")], fails
    f = fails[0]
    say(f"DAMAGE Liberty tt inv_1 cell_fall[4][4] halved -> caught by the "
        f"re-simulation check: table {f[4]:.4f} ns vs ngspice {f[3]:.4f} ns")


def test_regeneration_check_fails_on_halved_value(tmp_path, say):
    """The same damaged file against the regenerated one (views all --check compares
    the fresh files with the committed ones through _compare)."""
    from idealfold.views.__main__ import _compare
    committed()
    bad = tmp_path / TT.name
    bad.write_text(_halve(TT.read_text(), "if12t__inv_1", "cell_fall", 4, 4))
    diffs = _compare(TT, bad)
    assert diffs and "differs" in diffs[0], diffs
    say(f"DAMAGE Liberty tt inv_1 cell_fall[4][4] halved -> caught by the "
        f"regeneration check: {diffs[0]}")
