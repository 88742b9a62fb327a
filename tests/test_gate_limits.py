"""The views' gates at their limits (issue 29): for each kind and side a Liberty table
moved just past the gate's tolerance (fails, that row alone) and just inside it
(passes), and a table wrong at one corner alone (that corner fails, the others pass).

The limits are written here as the README states them (Sign-off, the paragraph on the
gates at their limits), not read from the code, so that
a loosened tolerance makes a "just past" case pass and fails this file:
- the sequential re-simulation (idealfold.views.seqcheck.judge): the clock arc within
  max(10 % of |simulated|, 2 ps), setup, hold, recovery, removal and min pulse width
  within max(10 % of |simulated|, 20 ps);
- the accuracy gate (idealfold.views.accuracy.gate_rows over tt, ss and ff): within
  max(10 % of |simulated|, 2 ps).

A table is moved by adding the same amount to the table points that the interpolation
at the checked point reads (two or four, whose weights there sum to 1), so the table's
value there moves by exactly that amount; "just" is 1 fs (1e-6 ns), 20 times the
rounding of a value written with 7 decimals.

The simulated values are real: dfrtp_1 re-simulated (seqcheck.resimulate, on its
extraction from the build, at the committed Liberty's check points) at tt for the pairs
and in the views' gate at tt, ss and ff for the corner cases; inv_1 characterised at tt,
ss and ff (characterize.characterize_cell). Two cases put a constructed simulated value
into a row: the regime that the real values do not reach (a clock arc under 20 ps, where
the 2 ps floor applies; a constraint above 200 ps, where 10 % is more than 20 ps, is
also reached by real values).
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from test_liberty import _edit_table, _group_span
from idealfold.checks.arrays import boundary
from idealfold.checks.extract import shared_pex
from idealfold.views.accuracy import gate_rows
from idealfold.views.characterize import characterize_cell
from idealfold.views.liberty import (CORNER_ORDER, LIB_NAMES, _interp1, cell_block,
                                     liberty_text, parse, table)
from idealfold.views.seqcheck import judge, resimulate
from idealfold.views.seqmodel import spec_for

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
LIB = REPO / "lib"
TOL = 0.10                    # the README's limits (see the module notes)
ARC_FLOOR, CONSTRAINT_FLOOR = 0.002, 0.020
JUST = 1e-6                   # ns
DFRTP, INV = "if12t__dfrtp_1", "if12t__inv_1"


def _limit(sim: float, floor: float) -> float:
    return max(TOL * abs(sim), floor)


def _shifted(i1: list, i2: list, x1: float, x2: float, delta: float):
    """fn(rows) -> rows with delta added to the points that the interpolation at
    (x1, x2) reads (liberty.bilinear: two of a 1-D table, four of a 2-D one)."""
    a, _ = _interp1(i1, x1)
    pts = ({(0, a), (0, a + 1)} if not i2 else
           {(a + i, _interp1(i2, x2)[0] + j) for i in (0, 1) for j in (0, 1)})
    return lambda rows: [[v + delta if (i, j) in pts else v for j, v in enumerate(r)]
                         for i, r in enumerate(rows)]


# ------------------------------------------------- sequential re-simulation (seqcheck)

def _seq_group_span(text: str, cell: str, pin: str, ttype: str) -> tuple[int, int]:
    """(start, end) of the one timing group of `timing_type` ttype in pin `pin` of cell."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = _group_span(text, c0)
    hits = []
    for p in re.finditer(r'\bpin \("([^"]+)"\) \{', text[c0:c1]):
        if p.group(1) != pin:
            continue
        p0 = c0 + p.start()
        p1 = _group_span(text, p0)
        for t in re.finditer(r"timing \(\) \{", text[p0:p1]):
            a = p0 + t.start()
            b = _group_span(text, a)
            if f'timing_type : "{ttype}";' in text[a:b]:
                hits.append((a, b))
    assert len(hits) == 1, (cell, pin, ttype, len(hits))
    return hits[0]


def _seq_edit(text: str, cell: str, row: tuple, delta: float) -> str:
    """The Liberty text with the table of one re-simulation row (seqcheck.resimulate:
    kind, key, table, x1, x2, value) moved by delta at the row's point."""
    kind, key, name, x1, x2, _ = row
    pin, ttype = (spec_for(cell).out, "rising_edge") if kind == "arc" else (
        key.split(":")[1], key.split(":")[0])
    a, b = _seq_group_span(text, cell, pin, ttype)
    g = text[a:b]
    i1, i2, _ = table(parse(g).sub(name)[0])
    m = re.search(rf"\b{name} \(\"[^\"]+\"\) \{{.*?values\((.*?)\);", g, re.S)
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
    new = ", \\\n".join('"' + ", ".join(f"{v:.7f}" for v in r) + '"'
                        for r in _shifted(i1, i2, x1, x2, delta)(rows))
    return text[:a] + g[:m.start(1)] + new + g[m.end(1):] + text[b:]


def _seq_kind(row: tuple) -> str:
    if row[0] == "arc":
        return "clock arc"
    return next(k for k in ("setup", "hold", "recovery", "removal", "min_pulse_width")
                if row[1].startswith(k))


@pytest.fixture(scope="module")
def dfrtp_pex(library_build, tmp_path_factory):
    """(dfrtp_1's extraction from the build, the ngspice cache: the build's own, which
    `make views` and `make views-check` use, so that a deck run here is not run again
    by the fixtures below nor by the views' accuracy gate after this stage (the gate on
    dfrtp_1 with the committed Liberty builds the same decks); a cache entry is keyed by
    the whole deck, see idealfold.checks.bench)."""
    tmp = tmp_path_factory.mktemp("dfrtp")
    return shared_pex(library_build / "gds" / f"{DFRTP}.gds", DFRTP, tmp), \
        library_build / "sim"


@pytest.fixture(scope="module")
def dfrtp(dfrtp_pex):
    """(committed tt Liberty text, re-simulated rows of dfrtp_1 at tt, judge's rows of
    the unedited text)."""
    pex, cache = dfrtp_pex
    text = (LIB / f"{LIB_NAMES['tt']}.lib").read_text()
    sims = resimulate(text, pex, DFRTP, "tt", jobs=1, cache=cache)
    return text, sims, judge(text, DFRTP, sims)[0]


def test_seq_resimulation_clean(dfrtp):
    """The starting point of the cases below: the committed tables pass, and every kind
    is checked (two points per constraint table, five per clock-arc table)."""
    text, sims, rows = dfrtp
    assert [r for r in rows if r[5]] == []
    kinds = {_seq_kind(s) for s in sims}
    assert kinds == {"clock arc", "setup", "hold", "recovery", "removal",
                     "min_pulse_width"}, kinds


@pytest.mark.parametrize("kind", ["clock arc", "setup", "hold", "recovery", "removal",
                                  "min_pulse_width"])
def test_seq_tables_at_their_limits(dfrtp, kind, say):
    """Every re-simulated point of this kind, its table above and below the simulated
    value by 1 fs past the limit (that row alone fails) and 1 fs inside it (no row
    fails). The regime of each (10 % or the floor) is the simulated value's."""
    text, sims, rows0 = dfrtp
    floor = ARC_FLOOR if kind == "clock arc" else CONSTRAINT_FLOOR
    mine = [n for n, s in enumerate(sims) if _seq_kind(s) == kind]
    assert mine
    regimes = set()
    for n in mine:
        sim, lib = sims[n][5], rows0[n][4]
        lim = _limit(sim, floor)
        regimes.add("floor" if lim == floor else "10 %")
        for side in (1, -1):
            for past in (True, False):
                target = sim + side * (lim + (JUST if past else -JUST))
                bad = _seq_edit(text, DFRTP, sims[n], target - lib)
                rows, fails = judge(bad, DFRTP, sims)
                assert abs(rows[n][4] - target) < 1e-7, (rows[n], target)
                if past:
                    assert [f[:3] for f in fails] == [rows0[n][:3]], (side, rows0[n], fails)
                else:
                    assert fails == [], (side, rows0[n], fails)
    say(f"DAMAGE Liberty tt dfrtp_1 {kind} tables 1 fs past the re-simulation's limit, "
        f"above and below, at each of {len(mine)} points -> caught by seqcheck.judge "
        f"(that row alone; 1 fs inside passes; limit {sorted(regimes)} of the simulated "
        "value)")


@pytest.mark.parametrize("kind", ["clock arc", "setup"])
def test_seq_limit_at_a_constructed_value(dfrtp, kind, say):
    """A regime at a constructed simulated value: the clock arc's 2 ps floor, which its
    real values do not reach (a table and a simulated value near 10 ps, 10 % of which
    is 1 ps), and a constraint's 10 % side at 400 ps (10 % = 40 ps > 20 ps), whatever
    regimes the real values reach. The value is put into the row; the table is moved
    to it."""
    text, sims, _ = dfrtp
    n = next(i for i, s in enumerate(sims) if _seq_kind(s) == kind)
    floor, sim = (ARC_FLOOR, 0.010) if kind == "clock arc" else (CONSTRAINT_FLOOR, 0.400)
    lim = _limit(sim, floor)
    assert lim == (floor if kind == "clock arc" else TOL * sim)
    lib = judge(text, DFRTP, [sims[n]])[0][0][4]
    got = {}
    for side in (1, -1):
        for past in (True, False):
            target = sim + side * (lim + (JUST if past else -JUST))
            row = sims[n][:5] + (sim,)
            rows, fails = judge(_seq_edit(text, DFRTP, sims[n], target - lib), DFRTP, [row])
            assert abs(rows[0][4] - target) < 1e-7
            got[(side, past)] = bool(fails)
    assert got == {(1, True): True, (-1, True): True, (1, False): False, (-1, False): False}
    say(f"DAMAGE Liberty tt dfrtp_1 {kind} table 1 fs past the limit at a constructed "
        "simulated value (the clock arc's 2 ps floor, a constraint's 10 %), above and "
        "below -> caught by seqcheck.judge; "
        "1 fs inside passes")


@pytest.fixture(scope="module")
def dfrtp_gate(dfrtp_pex):
    """The views' gate (accuracy.gate_rows) on dfrtp_1 at tt, ss and ff with the
    committed Liberty texts: (texts, results, cache, {corner: rows}). A result holds what
    the gate reads of a flip-flop's characterisation (name, corner, extraction). The
    first run re-simulates (about 90 s); the cache serves later runs whose decks are the
    same (a clock-arc deck does not depend on the table's values)."""
    pex, cache = dfrtp_pex
    texts = {c: (LIB / f"{LIB_NAMES[c]}.lib").read_text() for c in CORNER_ORDER}
    results = {c: [{"name": DFRTP, "corner": c, "pex": pex, "seq": {}}]
               for c in CORNER_ORDER}
    return texts, results, cache, gate_rows(texts, results, 1, cache)


def test_seq_gate_one_corner_alone(dfrtp_gate, say):
    """In the views' gate over tt, ss and ff: dfrtp_1's clock-arc cell_fall at ss alone
    1 fs past the limit, later or earlier (fails ss alone, that row alone), or 1 fs
    inside (passes); its hold table at ff alone 1 fs past, below the simulated hold
    (fails ff alone)."""
    texts, results, cache, rows0 = dfrtp_gate
    assert {c: [r for r in rs if r.failed()] for c, rs in rows0.items()} == \
        {c: [] for c in CORNER_ORDER}
    pex = results["tt"][0]["pex"]
    sims = {c: resimulate(texts[c], pex, DFRTP, c, cache=cache) for c in ("ss", "ff")}
    pick = {"ss": next(n for n, s in enumerate(sims["ss"]) if s[2] == "cell_fall"),
            "ff": next(n for n, s in enumerate(sims["ff"]) if _seq_kind(s) == "hold")}
    for corner, side, past in (("ss", 1, True), ("ss", -1, True), ("ss", 1, False),
                               ("ss", -1, False), ("ff", -1, True)):
        n = pick[corner]
        row, sim = rows0[corner][n], sims[corner][n]
        floor = ARC_FLOOR if sim[0] == "arc" else CONSTRAINT_FLOOR
        assert (row.table, row.sim) == (sim[2], sim[5]), (row, sim)
        target = row.sim + side * (_limit(row.sim, floor) + (JUST if past else -JUST))
        bad = dict(texts, **{corner: _seq_edit(texts[corner], DFRTP, sim, target - row.lib)})
        by = gate_rows(bad, results, 1, cache)
        assert abs(by[corner][n].lib - target) < 1e-7, (by[corner][n], target)
        fails = {c: [(f.arc, f.table) for f in rs if f.failed()] for c, rs in by.items()}
        want = {c: [] for c in CORNER_ORDER}
        if past:
            want[corner] = [(row.arc, row.table)]
        assert fails == want, (corner, side, past, fails)
    say("DAMAGE Liberty dfrtp_1 clock-arc cell_fall at ss alone 1 fs past the limit, later "
        "and earlier, and its hold table at ff alone 1 fs below it -> caught by the views' "
        "gate at that corner alone (the other corners pass; 1 fs inside passes)")


# ------------------------------------------- accuracy gate: one corner failing alone

@pytest.fixture(scope="module")
def inv_corners(library_build, tmp_path_factory):
    """inv_1 characterised at tt, ss and ff on its extraction from the build, and the
    committed Liberty text of each corner with inv_1's block as the characterisation
    writes it (liberty_text), so that the three start from the same simulation."""
    tmp = tmp_path_factory.mktemp("inv1")
    gds = library_build / "gds" / f"{INV}.gds"
    top = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[INV]
    x0, _, x1, _ = boundary(top)
    pex = shared_pex(gds, INV, tmp)
    res, texts = {}, {}
    for c in CORNER_ORDER:
        res[c] = characterize_cell(CELLS / f"{INV}.spice", pex, c, x1 - x0,
                                   cache=library_build / "sim")   # as dfrtp_pex
        text = (LIB / f"{LIB_NAMES[c]}.lib").read_text()
        texts[c] = text.replace(cell_block(text, INV),
                                cell_block(liberty_text([res[c]], c), INV))
    return res, texts


def _middle_row(rows: list, point: tuple):
    got = [r for r in rows if r.arc == "A->Y" and not r.when and r.table == "cell_fall"
           and r.point == point]
    assert len(got) == 1, got
    return got[0]


def test_accuracy_gate_three_corners_clean(inv_corners):
    res, texts = inv_corners
    by = gate_rows(texts, {c: [r] for c, r in res.items()})
    assert set(by) == set(CORNER_ORDER)
    assert {c: [r for r in rs if r.failed()] for c, rs in by.items()} == \
        {c: [] for c in CORNER_ORDER}


@pytest.mark.parametrize("corner", list(CORNER_ORDER))
def test_accuracy_gate_one_corner_alone(inv_corners, corner, say):
    """inv_1 A->Y cell_fall at the middle point of the table, at one corner alone: 1 fs
    past the limit, later or earlier than simulated, fails that corner alone (that row
    alone); 1 fs inside passes at every corner."""
    res, texts = inv_corners
    results = {c: [r] for c, r in res.items()}
    r = res[corner]
    point = r["accuracy_points"][0]
    row0 = _middle_row(gate_rows(texts, results)[corner], point)
    lim = _limit(row0.sim, ARC_FLOOR)
    for side, word in ((1, "later"), (-1, "earlier")):
        for past in (True, False):
            target = row0.sim + side * (lim + (JUST if past else -JUST))
            fn = _shifted(r["index_1"], r["index_2"], *point, target - row0.lib)
            bad = dict(texts, **{corner: _edit_table(texts[corner], INV, "A", "cell_fall",
                                                     fn)})
            by = gate_rows(bad, results)
            assert abs(_middle_row(by[corner], point).lib - target) < 1e-7
            fails = {c: [(f.arc, f.table, f.point) for f in rs if f.failed()]
                     for c, rs in by.items()}
            want = {c: [] for c in CORNER_ORDER}
            if past:
                want[corner] = [("A->Y", "cell_fall", point)]
            assert fails == want, (word, past, fails)
        say(f"DAMAGE Liberty inv_1 A->Y cell_fall at {corner} alone, {word} by 1 fs past "
            "the limit -> caught by the accuracy gate at that corner alone (the other "
            "corners pass; 1 fs inside passes)")
