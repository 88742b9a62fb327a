"""Issue 13: row split, fold-aware sizing candidates, the density report and its
bound check (damaged copies must fail it)."""
import copy
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.cellgen.builder import BuildOptions, build_cell  # noqa: E402
from idealfold.netlist import read_subckt  # noqa: E402
from idealfold.placement.split import column_bound, min_fingers, ranked_splits  # noqa: E402
from idealfold.tech import template as T  # noqa: E402
from idealfold.tech.rows import DEFAULT, Rows, all_splits  # noqa: E402
from idealfold.views import density  # noqa: E402

CELLS = REPO / "cells"


def test_default_split_is_the_template():
    assert (DEFAULT.n_max, DEFAULT.p_max) == (T.N_MAX, T.P_MAX)
    assert (DEFAULT.pad_lo, DEFAULT.pad_hi, DEFAULT.npc) == (T.PAD_LO, T.PAD_HI,
                                                             (T.NPC_Y0, T.NPC_Y1))


def test_split_range_keeps_well_rules():
    rs = all_splits()
    assert rs[0].n_max == T.N_MAX_LO and rs[-1].n_max == T.N_MAX_HI
    for r in rs:
        # band height constant, rows end at the fixed nwell edge's rule distances
        assert r.pad_lo - (T.N_Y0 + r.n_max) == T.PAD_LO - (T.N_Y0 + T.N_MAX)
        assert T.N_Y0 + r.n_max + 340 <= T.NWELL_Y0 <= T.P_Y1 - r.p_max - 180
    for bad in (T.N_MAX_LO - 5, T.N_MAX_HI + 5, T.N_MAX + 1):
        with pytest.raises(ValueError):
            Rows(bad)


def test_nand4_split_takes_its_nfets_in_one_finger():
    sub = read_subckt(CELLS / "if12t__nand4_1.spice")
    assert min_fingers(sub, DEFAULT)["n"] == 8        # 1.12 um nfets fold at 1.00
    cols, r = column_bound(sub)
    assert cols == 4 and r.n_max >= 1120
    width, best = ranked_splits(sub)[0]
    assert best.n_max >= 1120 and width == 6 * T.SITE_W


def test_moved_split_keeps_wells_and_implants_at_the_edge():
    sub = read_subckt(CELLS / "if12t__nand4_1.spice")
    cell = build_cell(sub)
    by = {}
    for r in cell.rects:
        by.setdefault(r.layer, []).append(r)
    assert [(r.y0, r.x0, r.x1) for r in by["nwell"]] == [(T.NWELL_Y0, 0, cell.width)]
    assert [(r.y1, r.x0) for r in by["nsdm"]] == [(T.NWELL_Y0, 0)]
    assert [(r.y0, r.x0) for r in by["psdm"]] == [(T.NWELL_Y0, 0)]
    npc = by["npc"][0]
    assert npc.y0 > T.NPC_Y0 and (npc.x0, npc.x1) == (0, cell.width)  # band moved up
    ndiff = [r for r in by["diff"] if r.y0 == T.N_Y0]
    assert max(r.y1 for r in ndiff) - T.N_Y0 >= 1120
    # forcing the default split folds the nfets again: wider
    assert build_cell(sub, BuildOptions(split=DEFAULT)).width > cell.width


def test_fold_fit_finds_a_boundary_without_ngspice():
    from idealfold.sizing import foldfit, sizer
    from idealfold.sizing.spice import parse
    f = CELLS / "if12t__nor2_1.spice"
    sub, rule = parse(f), sizer.read_rule(CELLS / "SIZING.md")
    rule.fold = {}
    foldfit.TEXTS[sub.name] = f.read_text()

    def widths_at(k):
        s = (rule.scale_of(sub.name, "n") * k, rule.scale_of(sub.name, "p") * k)
        return {x.device: x.w for x in sizer.size_cell(sub, rule, s)}
    c = foldfit.candidates(sub, widths_at)
    assert c[1.0] == 6 and min(c.values()) < 6
    f_narrow = max(k for k in c if k < 1)
    # just under the boundary: one step wider folds again
    assert foldfit.sites(sub, widths_at(round(f_narrow + foldfit.F_STEP, 2))) == c[1.0]


# ------------------------------------------------------------- density report

@pytest.fixture(scope="module")
def committed_rows():
    """The rows of the committed lib/ and cells/, read once (about 10 s)."""
    return density.rows(REPO / "lib/if12t.lef", REPO / "lib", CELLS)


def test_report_is_committed_and_bounds_hold(committed_rows):
    # (the CLI on the same files, `density --check --gate`, is a step of `make views-check`)
    rs = committed_rows
    assert density.problems(rs, gate=True) == []
    text = density.render(rs)
    assert (REPO / "reports/density.md").read_text() == text
    m = [r for r in rs if r["kit"]]
    logic = [r for r in m if r["logic"]]
    assert len(logic) == 25 and len(m) == 45
    assert f"**{density.geomean(r['ratio'] for r in logic):.3f}x**" in text
    assert f"**{density.geomean(r['ratio'] for r in m):.3f}x**" in text


def _damaged_lef(tmp_path, cell, sites):
    text = (REPO / "lib/if12t.lef").read_text()
    pat = re.compile(rf"(MACRO {cell}\n.*?SIZE )([\d.]+)( BY)", re.S)
    assert pat.search(text)
    lef = tmp_path / "if12t.lef"
    lef.write_text(pat.sub(lambda m: f"{m.group(1)}{sites * 0.46:.3f}{m.group(3)}", text, 1))
    return lef


def test_damaged_width_below_bound_is_caught(tmp_path, say):
    # a cell claiming fewer sites than its bound: the width is read from the LEF and the
    # Liberty area must agree with it, so the damage shows up as a stale Liberty
    lef = _damaged_lef(tmp_path, "if12t__nand4_1", 2)
    with pytest.raises(ValueError, match="does not match the LEF"):
        density.rows(lef, REPO / "lib", CELLS)
    # with a Liberty that agrees (both damaged), the bound check catches it
    lib = tmp_path / "lib"
    lib.mkdir()
    for p in (REPO / "lib").glob("*.lib"):
        t = p.read_text()
        shutil.copy(p, lib / p.name)
    tt = lib / f"{density.LIB_NAMES['tt']}.lib"
    t = tt.read_text()
    i = t.index('cell ("if12t__nand4_1")')
    t = t[:i] + re.sub(r"area : [\d.]+", f"area : {2 * 0.46 * 4.08:.4f}", t[i:], count=1)
    tt.write_text(t)
    errs = density.problems(density.rows(lef, lib, CELLS))
    assert any("nand4_1: 2 sites, below its lower bound" in e for e in errs), errs
    say("DAMAGE nand4_1 shrunk to 2 sites in the LEF -> caught by density: Liberty "
        "area mismatch, and (Liberty damaged too) below its lower bound")


def test_damaged_netlist_raises_the_bound(tmp_path, say):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    f = cells / "if12t__nor3_1.spice"
    f.write_text(re.sub(r"(pfet_01v8 w=)[\d.]+", r"\g<1>9.00", f.read_text()))
    errs = density.problems(density.rows(REPO / "lib/if12t.lef", REPO / "lib", cells))
    assert any(e.startswith("if12t__nor3_1:") and "below its lower bound" in e
               for e in errs), errs
    say("DAMAGE nor3_1 pfets widened to 9 um in cells/ (layout unchanged) -> caught by "
        "density: sites below the bound")


def test_gate_fails_a_cell_above_two(committed_rows, say):
    rs = copy.deepcopy(committed_rows)
    r = next(r for r in rs if r["cell"] == "if12t__nor3_1")
    r["ratio"] = 2.25
    errs = density.problems(rs, gate=True)
    assert any("nor3_1: 2.25x" in e for e in errs), errs
    say("DAMAGE nor3_1 at 2.25x the kit's width -> caught by density --gate")


def test_gate_fails_a_logic_geomean_above_goal(committed_rows, say):
    rs = copy.deepcopy(committed_rows)
    for r in rs:
        if r["kit"] and r["logic"]:
            r["ratio"] *= 1.06          # 1.19x -> 1.26x, no cell above 2.0x
    errs = density.problems(rs, gate=True)
    assert any("geometric mean width ratio of the logic cells" in e for e in errs), errs
    say("DAMAGE logic cells 6 % wider -> caught by density --gate: " + errs[-1])


# ------------------------------------------------------------- the gate at its limits
# The limits as the README states them (not read from density.py, so that a loosened
# limit fails here): no cell above 2.0x the kit's width, a geometric mean of the logic
# cells' width ratios of at most 1.25. Widths are changed in copies of lib/if12t.lef
# (and the tt Liberty's area with them); a LEF width lies on the 0.005 um grid, so one
# grid step is the least a real cell can be past a limit.
LIMIT_ONE, LIMIT_MEAN, GRID = 2.0, 1.25, 0.005


def _widths_in_copies(tmp_path, widths: dict) -> tuple:
    """(LEF, lib folder): copies of lib/if12t.lef and the tt Liberty with each cell's
    width set (um): the LEF's SIZE and the Liberty's area (width x row height)."""
    lef_text = (REPO / "lib/if12t.lef").read_text()
    name = f"{density.LIB_NAMES['tt']}.lib"
    lib_text = (REPO / "lib" / name).read_text()
    for cell, w in widths.items():
        pat = re.compile(rf"(MACRO {cell}\n.*?SIZE )([\d.]+)( BY)", re.S)
        assert pat.search(lef_text), cell
        lef_text = pat.sub(lambda m: f"{m.group(1)}{w:.12f}{m.group(3)}", lef_text, 1)
        i = lib_text.index(f'cell ("{cell}")')
        lib_text = lib_text[:i] + re.sub(r"area : [\d.]+",
                                         f"area : {w * T.HEIGHT / 1000:.12f}",
                                         lib_text[i:], count=1)
    lef, lib = tmp_path / "if12t.lef", tmp_path / "lib"
    lib.mkdir()
    lef.write_text(lef_text)
    (lib / name).write_text(lib_text)
    return lef, lib


@pytest.mark.parametrize("past", [True, False], ids=["one grid step past", "at the limit"])
def test_gate_one_cell_at_its_limit(committed_rows, tmp_path, say, past):
    """nor3_1 made exactly 2.0x its kit cell's width (passes), or one 0.005 um LEF grid
    step wider (fails, that cell alone)."""
    assert density.MAX_RATIO == LIMIT_ONE
    r = next(r for r in committed_rows if r["cell"] == "if12t__nor3_1")
    kit = density.lef_widths(density.KIT_LEF)[r["kit"]]
    lef, lib = _widths_in_copies(tmp_path, {r["cell"]: LIMIT_ONE * kit + GRID * past})
    rs = density.rows(lef, lib, CELLS)
    got = next(x for x in rs if x["cell"] == r["cell"])["ratio"]
    errs = density.problems(rs, gate=True)
    if not past:
        assert got == pytest.approx(LIMIT_ONE, abs=1e-12) and errs == [], (got, errs)
        return
    assert got > LIMIT_ONE + 1e-4 and len(errs) == 1 and errs[0].startswith(
        "if12t__nor3_1: ") and "the kit's width" in errs[0], (got, errs)
    say(f"DAMAGE nor3_1 one 0.005 um grid step past 2.0x the kit's width ({got:.4f}x) -> "
        "caught by density --gate (that cell alone); exactly 2.0x passes")


@pytest.mark.parametrize("past", [True, False], ids=["one grid step past", "at the limit"])
def test_gate_geomean_at_its_limit(committed_rows, tmp_path, say, past):
    """The logic cells' geometric mean width ratio brought to exactly 1.25 (passes) by
    widening the narrowest cells, each to 1.99x at the most, then one of them one
    0.005 um LEF grid step wider (fails, the mean alone; no cell past 2.0x)."""
    assert density.GOAL_GEOMEAN == LIMIT_MEAN
    logic = [r for r in committed_rows if r["kit"] and r["logic"]]
    kit = density.lef_widths(density.KIT_LEF)
    need = len(logic) * math.log(LIMIT_MEAN) - sum(math.log(r["ratio"]) for r in logic)
    assert need > 0, "the mean is at or past its limit already"
    widths = {}
    for r in sorted(logic, key=lambda r: (r["ratio"], r["cell"])):
        step = min(need, math.log(1.99 / r["ratio"]))
        widths[r["cell"]] = kit[r["kit"]] * r["ratio"] * math.exp(step)
        need -= step
        if need <= 0:
            break
    assert need <= 1e-12, need
    last = r["cell"]
    widths[last] += GRID * past
    lef, lib = _widths_in_copies(tmp_path, widths)
    rs = density.rows(lef, lib, CELLS)
    mean = density.geomean(x["ratio"] for x in rs if x["kit"] and x["logic"])
    errs = density.problems(rs, gate=True)
    if not past:
        assert mean == pytest.approx(LIMIT_MEAN, abs=1e-12) and errs == [], (mean, errs)
        return
    assert mean > LIMIT_MEAN + 1e-6 and len(errs) == 1 and errs[0].startswith(
        "geometric mean width ratio of the logic cells"), (mean, errs)
    say(f"DAMAGE logic cells' geometric mean width ratio one 0.005 um grid step past 1.25 "
        f"({mean:.6f}x; the narrowest cells widened, the last of them by one step more) "
        "-> caught by density --gate; exactly 1.25 passes")
