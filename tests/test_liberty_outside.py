"""The committed Liberty files against simulations made outside the project
(tests/cases/outside/, copies of the cases filed with issues 24, 26, 35 and 37).

- c-negdelay: ff delays at the slow-input, light-load edge of the tables (where the
  output crosses 50 % before the input: negative delays), simulated with a 1 ps step on
  the cells' Magic extractions. Each table's value there (bilinear, as STA reads it; the
  points lie on the grid) must be within 5 % or 2 ps, whichever is larger.
- c-pincap: input capacitance by state at tt (charge from an ideal ramp source / VDD).
  A pin's `capacitance` must not lie more than 5 % below the greatest of its states.
- c-sense: the timing_sense of 72 combinational arcs, from an outside simulation of
  every sensitising state. The default timing group (no `when`) of each listed arc
  must carry that sense in all three files; a copy with one sense changed fails.
- c-ssref: ss delays (the kit's `ss` model section, 100 C, 1.60 V) of 6 arcs at 2 grid
  points each of the cell's ss tables, both edges, on arcs with one sensitising state.
  The ss Liberty's cell_rise and cell_fall at that exact grid point (no interpolation;
  a point that is no grid point of the table fails) must be within 5 % or 2 ps,
  whichever is larger. A slow corner simulated on the `tt` models wrote tables 12.5 to
  21.9 % below these values.

The expected values hold for the cells as they were when the outside check simulated
them: each case names the netlists' SHA-256 (first 16 digits) below, and a test fails
when a netlist changed, so that the values are made again outside the project.
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

import pytest

from _md import md_rows
from idealfold.views.liberty import bilinear, cell_block, parse, table
from test_sense import with_sense

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "outside"
LIB = REPO / "lib"
FF = LIB / "if12t__ff_n40C_1v95.lib"
TT = LIB / "if12t__tt_025C_1v80.lib"
SS = LIB / "if12t__ss_100C_1v60.lib"
SSREF_HEAD = ["cell", "arc", "side inputs", "input transition ns", "load pF", "cell_rise ps",
              "cell_fall ps"]
# cells/<cell>.spice as simulated by the outside checks (main cebe752)
NETLIST_SHA = {
    "if12t__inv_1": "aa6d8422eaced154", "if12t__inv_2": "d0176870791e626a",
    "if12t__inv_8": "48174513d56d4a66", "if12t__clkinv_4": "7776629d060440bd",
    "if12t__nand2_1": "70831f4754d7a077", "if12t__aoi21_1": "e70813c798bebc66",
    "if12t__dlxtp_1": "22700bc22244bcb8", "if12t__hldut_1": "51c3ad0f44c29942",
    "if12t__xor2_1": "7cc0e3975a583772", "if12t__mux2_1": "6b45079a59fd3759",
    # c-ssref names no commit: these are the netlists of 18a8224, where lib/ lies within
    # 1.1 % of every value, as the case says of the commit it was filed against
    "if12t__nor3_1": "fc337511e02fe46b", "if12t__buf_4": "6b8d15e759245aee",
    "if12t__nand4_1": "c871e7ecd2fc38d5", "if12t__nor2_1": "4bd5e99cb6b89dc8",
}


def negdelay_points() -> list:
    """[(cell, pin, out, side {pin: '0'|'1'}, slew ns, load pF, fall ps, rise ps)]."""
    out = []
    for cell, arc, side, slew, load, fall, rise in md_rows(CASES / "c-negdelay" / "README.md"):
        pin, o = arc.split("->")
        held = {} if side == "-" else dict(s.split("=") for s in side.split(","))
        out.append((cell, pin, o, held, float(slew), float(load), float(fall), float(rise)))
    return out


def ssref_points(path: Path = CASES / "c-ssref" / "README.md") -> list:
    """[(cell, pin, out, side {pin: '0'|'1'}, slew ns, load pF, rise ps, fall ps)]; a row
    that cannot be read is an error naming the file and the row."""
    out = []
    for row in md_rows(path, SSREF_HEAD):
        cell, arc, side, *nums = row
        try:
            pin, o = arc.split("->")
            held = {} if side == "-" else dict(s.strip().split("=") for s in side.split(","))
            slew, load, rise, fall = (float(x) for x in nums)
        except ValueError as e:
            raise ValueError(f"{path}: row {row}: {e}") from None
        if not (cell.startswith("if12t__") and pin and o and slew > 0 and load > 0
                and all(v in ("0", "1") for v in held.values())):
            raise ValueError(f"{path}: row {row}: not a cell, arc, side inputs and values")
        out.append((cell, pin, o, held, slew, load, rise, fall))
    return out


def grid_value(t, kind: str, slew: float, load: float) -> float:
    """A table's value (ps) at a point that must be one of its grid points."""
    i1, i2, rows = table(t.sub(kind)[0])
    a = [k for k, x in enumerate(i1) if abs(x - slew) <= 1e-9 * max(1.0, x)]
    b = [k for k, x in enumerate(i2) if abs(x - load) <= 1e-9 * max(1.0, x)]
    assert a and b, f"{kind}: {slew} ns, {load} pF is no grid point ({i1}; {i2})"
    return 1000 * rows[a[0]][b[0]]


def ssref_misses(cell_of, points: list) -> tuple:
    """([table lines], [misses]) of the c-ssref points against cell_of(name) (a parsed
    ss Liberty cell)."""
    lines, bad = [], []
    for cell, pin, out, held, slew, load, rise, fall in points:
        t = timing_group(cell_of(cell), pin, out, held)
        for kind, exp in (("cell_rise", rise), ("cell_fall", fall)):
            v = grid_value(t, kind, slew, load)
            ok = within(v, exp)
            lines.append(f"{cell} {pin}->{out} {slew} ns {load} pF {kind}: outside {exp:.1f} "
                         f"ps, lib {v:.1f} ps, {100 * (v - exp) / exp:+.2f} %"
                         + ("" if ok else "  MISS"))
            if not ok:
                bad.append(lines[-1])
    return lines, bad


def pincap_points() -> list:
    """[(cell, pin, held {pin: value}, rise fF, fall fF)]."""
    out = []
    for cell, pin, held, c in md_rows(CASES / "c-pincap" / "README.md"):
        h = {} if held == "-" else dict(s.strip().split("=") for s in held.split(","))
        r, f = (float(x) for x in c.split("/"))
        out.append((cell, pin, h, r, f))
    return out


def _cell(lib: Path, name: str):
    block = cell_block(lib.read_text(), name)
    assert block is not None, f"{name} is not in {lib.name}"
    return parse(block)


def when_of(held: dict) -> str:
    """A Liberty `when` for held side inputs ({'B': '1'} -> 'B'), in pin order."""
    return "&".join(p if v == "1" else f"!{p}" for p, v in sorted(held.items()))


def timing_group(cell, pin: str, out: str, held: dict):
    """The arc's timing group for these side inputs: its `when` group where the cell
    has one, else the default group (an arc with a single sensitising state)."""
    groups = [t for t in cell.one("pin", out).sub("timing")
              if t.attrs.get("related_pin") == pin]
    w = when_of(held)
    exact = [t for t in groups if t.attrs.get("when") == w]
    default = [t for t in groups if "when" not in t.attrs]
    assert exact or default, f"{cell.args[0]} {pin}->{out}: no timing group"
    return (exact or default)[0]


def within(lib_ps: float, exp_ps: float, rel: float = 0.05, abs_ps: float = 2.0) -> bool:
    return abs(lib_ps - exp_ps) <= max(rel * abs(exp_ps), abs_ps)


def test_outside_netlists_unchanged():
    cells = ({p[0] for p in negdelay_points()} | {p[0] for p in pincap_points()}
             | {p[0] for p in ssref_points()})
    assert cells <= set(NETLIST_SHA), sorted(cells - set(NETLIST_SHA))
    changed = [c for c in sorted(cells) if hashlib.sha256(
        (REPO / "cells" / f"{c}.spice").read_bytes()).hexdigest()[:16] != NETLIST_SHA[c]]
    assert not changed, (f"{changed}: netlist changed since the outside simulation; the "
                         "expected values must be made again outside the project")


@pytest.mark.parametrize("pt", negdelay_points(), ids=lambda p: f"{p[0]}-{p[4]}-{p[5]}")
def test_negdelay_ff_table_matches_outside_simulation(pt):
    cell, pin, out, held, slew, load, fall, rise = pt
    t = timing_group(_cell(FF, cell), pin, out, held)
    bad = []
    for tab, exp in (("cell_fall", fall), ("cell_rise", rise)):
        v = 1000 * bilinear(*table(t.sub(tab)[0]), slew, load)
        if not within(v, exp):
            bad.append(f"{tab} {v:.1f} ps, outside simulation {exp:.1f} ps")
    assert not bad, f"{cell} {pin}->{out} at {slew} ns, {load} pF: {bad}"


def test_ssref_ss_table_matches_outside_simulation():
    """Every c-ssref value (24: 12 points, both edges) within 5 % or 2 ps of the ss
    Liberty at that grid point; the comparison table is printed."""
    points = ssref_points()
    assert len(points) == 12
    lines, bad = ssref_misses(lambda c: _cell(SS, c), points)
    print("\n".join(lines))
    assert not bad, "ss Liberty against c-ssref:\n" + "\n".join(bad)


def _scaled(cell, kind: str, factor: float, at=None):
    """A parsed cell whose `kind` tables are multiplied by factor (every value, or only
    the grid point at=(slew, load)): the ss tables of a copy, changed in memory."""
    import copy
    c = copy.deepcopy(cell)
    for pin in c.sub("pin"):
        for t in pin.sub("timing"):
            for g in t.sub(kind):
                i1, i2, rows = table(g)
                new = [[v * factor if at is None or (x1 == at[0] and x2 == at[1]) else v
                        for x2, v in zip(i2, r)] for x1, r in zip(i1, rows)]
                g.complex["values"] = [[", ".join(f"{v:.7f}" for v in r) for r in new]]
    return c


def test_ssref_catches_ss_on_typical_models():
    """The issue's copy: ss tables 12.5 to 21.9 % fast. Every table scaled by 0.875
    (the least of those) misses all 24 values; by 0.94 (6 % fast) too."""
    points = ssref_points()
    for f in (0.875, 0.94):
        _, bad = ssref_misses(lambda c: _scaled(_scaled(_cell(SS, c), "cell_rise", f),
                                                "cell_fall", f), points)
        assert len(bad) == 24, (f, len(bad))


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_ssref_limit_each_side(kind):
    """One value of one table moved to just past 5 % (each side) fails alone, the rest
    pass; just inside passes. Every c-ssref value is above 40 ps, so 5 % (not 2 ps)
    is the limit here; test_within_bounds steps across the 2 ps term."""
    points = ssref_points()
    cell, pin, out, held, slew, load, rise, fall = points[1]        # inv_1, 292.9/338.0 ps
    exp = rise if kind == "cell_rise" else fall
    lib = grid_value(timing_group(_cell(SS, cell), pin, out, held), kind, slew, load)
    for target, n in ((1.0501, 1), (0.9499, 1), (1.0499, 0), (0.9501, 0)):
        f = target * exp / lib
        moved = _scaled(_cell(SS, cell), kind, f, at=(slew, load))
        _, bad = ssref_misses(lambda c: moved if c == cell else _cell(SS, c), points)
        assert len(bad) == n, (target, bad)
        assert not n or f"{cell} {pin}->{out} {slew} ns {load} pF {kind}" in bad[0]


def test_ssref_point_off_the_grid_fails():
    """A point that is no grid point of the table is refused, never interpolated."""
    cell, pin, out, held, slew, load, *_ = ssref_points()[0]
    t = timing_group(_cell(SS, cell), pin, out, held)
    with pytest.raises(AssertionError, match="no grid point"):
        grid_value(t, "cell_rise", slew * 1.01, load)
    with pytest.raises(AssertionError, match="no grid point"):
        grid_value(t, "cell_fall", slew, load * 0.99)


GARBLED_SSREF = [
    ("a column missing", lambda t: t.replace("| 73.3 | 87.6 |", "| 73.3 |")),
    ("a word for a number", lambda t: t.replace("| 73.3 |", "| fast |")),
    ("an arc without ->", lambda t: t.replace("| B->Y | A=1 | 0.0531329", "| BY | A=1 | 0.0531329")),
    ("side inputs garbled", lambda t: t.replace("| A=0,B=0 | 0.0531329", "| A0,B=0 | 0.0531329")),
    ("edges swapped in the header", lambda t: t.replace("cell_rise ps | cell_fall ps",
                                                        "cell_fall ps | cell_rise ps")),
    ("no table", lambda t: t.split("| cell |")[0]),
]


@pytest.mark.parametrize("what,garble", GARBLED_SSREF, ids=[g[0] for g in GARBLED_SSREF])
def test_ssref_garbled_case_fails(tmp_path, what, garble):
    text = (CASES / "c-ssref" / "README.md").read_text()
    bad = garble(text)
    assert bad != text, what
    p = tmp_path / "README.md"
    p.write_text(bad)
    with pytest.raises(ValueError, match=re.escape(str(p))):
        ssref_points(p)


def test_within_bounds():
    """The c-negdelay tolerance (5 % or 2 ps, the larger) just inside and just past,
    both signs, and a table that wrote 0 for a negative delay."""
    assert within(-42.7 + 2.134, -42.7) and within(-42.7 - 2.134, -42.7)
    assert not within(-42.7 + 2.136, -42.7) and not within(-42.7 - 2.136, -42.7)
    assert within(-6.2 + 1.999, -6.2) and not within(-6.2 + 2.001, -6.2)
    assert not within(0.0, -22.2)


def test_md_rows_refuses_a_garbled_table(tmp_path):
    p = tmp_path / "README.md"
    p.write_text("| a | b |\n|---|---|\n| 1 | 2 | 3 |\n")
    with pytest.raises(ValueError, match="3 columns"):
        md_rows(p)
    p.write_text("no table here\n")
    with pytest.raises(ValueError, match="no table rows"):
        md_rows(p)


def pincap_pins() -> dict:
    """{(cell, pin): [(held, rise fF, fall fF)]} of c-pincap."""
    out: dict = {}
    for cell, pin, held, r, f in pincap_points():
        out.setdefault((cell, pin), []).append((held, r, f))
    return out


def exhaustive(cell: str, pin: str, states: list) -> bool:
    """The listed states hold every other input at both levels (so the greatest listed is
    the greatest there is): inv_1 A, dlxtp_1 D, hldut_1 D, xor2_1 A; not aoi21_1 A1 or
    mux2_1 A0, whose cases list two of four side-input states."""
    keys = {tuple(sorted(h)) for h, _, _ in states}
    if len(keys) != 1:
        return False
    n = len(next(iter(keys)))
    return len({tuple(sorted(h.items())) for h, _, _ in states}) == 2 ** n


@pytest.mark.parametrize("key", sorted(pincap_pins()), ids=lambda k: f"{k[0]}-{k[1]}")
def test_pincap_tt_not_below_greatest_state(key):
    """capacitance >= 0.95 x the greatest of the pin's states (rise or fall), and
    rise_/fall_capacitance >= 0.95 x the greatest rise/fall; where the listed states are
    every state of the other inputs, also <= 1.05 x (a factor of 2 either way, or the
    least state written for the greatest, fails)."""
    cell, pin = key
    states = pincap_pins()[key]
    p = _cell(TT, cell).one("pin", pin)
    got = {k: 1000 * float(p.attrs[k]) for k in ("capacitance", "rise_capacitance",
                                                 "fall_capacitance")}
    want = {"capacitance": max(max(r, f) for _, r, f in states),
            "rise_capacitance": max(r for _, r, _ in states),
            "fall_capacitance": max(f for _, _, f in states)}
    full = exhaustive(cell, pin, states)
    bad = [f"{k} {got[k]:.3f} fF, greatest state {want[k]:.3f} fF" for k in want
           if got[k] < 0.95 * want[k] or (full and got[k] > 1.05 * want[k])]
    assert not bad, f"{cell} {pin}: {bad}"


def test_pincap_rule_both_orders():
    """greatest_caps takes the greatest whichever order the states come in, and the
    exhaustive-state rule reads the cases as listed."""
    from idealfold.views.characterize import greatest_caps
    assert greatest_caps({"rise": [2.0, 7.7], "fall": [7.7, 2.0]}) == (7.7, 7.7)
    assert greatest_caps({"rise": [7.7, 2.0], "fall": []}) == (7.7, 7.7)
    pins = pincap_pins()
    assert exhaustive("if12t__dlxtp_1", "D", pins[("if12t__dlxtp_1", "D")])
    assert not exhaustive("if12t__aoi21_1", "A1", pins[("if12t__aoi21_1", "A1")])


# ------------------------------------------------------------- c-sense

SENSES = ("positive_unate", "negative_unate", "non_unate")


def sense_rows() -> list:
    """[(cell, pin, out, states, expected sense)] of c-sense; the table must hold as
    many arcs and cells as its text says, every sense one of the three."""
    path = CASES / "c-sense" / "README.md"
    rows = [(c, p, o, int(n), s) for c, p, o, n, s in md_rows(path)]
    m = re.search(r"(\d+) arcs of (\d+) cells", path.read_text())
    assert m, f"{path}: no 'N arcs of M cells' line"
    arcs_, cells_ = int(m.group(1)), int(m.group(2))
    assert (len(rows), len({r[0] for r in rows})) == (arcs_, cells_), (len(rows), arcs_)
    bad = [r for r in rows if r[4] not in SENSES or r[3] < 1]
    assert not bad, bad
    return rows


def default_senses(lib_text: str, rows: list) -> list:
    """Mismatches of the default (no `when`) combinational timing group of each listed
    arc: [(cell, arc, written, expected)]; a cell, pin or group missing, or two default
    groups, is a mismatch too."""
    out = []
    cells = {c.args[0]: c for c in parse(lib_text).sub("cell")}
    for cell, pin, o, _, want in rows:
        groups = [] if cell not in cells else [
            t for p in cells[cell].sub("pin", o) for t in p.sub("timing")
            if t.attrs.get("related_pin") == pin and "when" not in t.attrs
            and t.attrs.get("timing_type", "combinational") == "combinational"]
        got = (groups[0].attrs.get("timing_sense", "no timing_sense") if len(groups) == 1
               else f"{len(groups)} default groups")
        if got != want:
            out.append((cell, f"{pin}->{o}", got, want))
    return out


@pytest.mark.parametrize("lib", [TT, SS, FF], ids=lambda p: p.name)
def test_sense_default_groups_match_outside_simulation(lib):
    """c-sense: every listed arc's default group carries the sense the outside
    simulation shows, in each of the three committed files."""
    bad = default_senses(lib.read_text(), sense_rows())
    assert not bad, f"{lib.name}: {len(bad)} arcs differ from c-sense: {bad}"


# one default group per case, on different cells: negative -> positive, positive ->
# negative, unate -> non_unate, non_unate -> unate
SENSE_FLIPS = {
    "nand2_1 B->Y negative to positive": ("if12t__nand2_1", "B", "negative_unate",
                                          "positive_unate"),
    "buf_2 A->X positive to negative": ("if12t__buf_2", "A", "positive_unate",
                                        "negative_unate"),
    "nor3_1 C->Y negative to non_unate": ("if12t__nor3_1", "C", "negative_unate",
                                          "non_unate"),
    "xor2_1 B->X non_unate to positive": ("if12t__xor2_1", "B", "non_unate",
                                          "positive_unate"),
}


@pytest.mark.parametrize("case", sorted(SENSE_FLIPS))
@pytest.mark.parametrize("lib", [TT, SS, FF], ids=lambda p: p.name)
def test_sense_case_catches_one_flipped_group(case, lib, say):
    """A copy of a committed file with one listed default group's sense changed fails
    the c-sense check on that arc alone."""
    cell, pin, old, new = SENSE_FLIPS[case]
    bad = default_senses(with_sense(lib.read_text(), cell, pin, "combinational", None,
                                     old, new), sense_rows())
    out = {"if12t__buf_2": "X", "if12t__xor2_1": "X"}.get(cell, "Y")
    assert bad == [(cell, f"{pin}->{out}", new, old)], bad
    if lib == TT:
        say(f"DAMAGE Liberty tt one default timing_sense changed ({case}) -> caught by "
            f"the c-sense case: {bad[0]}")


def test_sense_case_refuses_a_missing_group():
    """A listed arc whose default group is gone (or whose sense attribute is) is a
    mismatch, not a pass."""
    text = TT.read_text()
    block = cell_block(text, "if12t__nand2_1")
    gone = text.replace(block, block.replace('timing_sense : "negative_unate";', "", 1), 1)
    assert ("if12t__nand2_1", "A->Y", "no timing_sense", "negative_unate") in \
        default_senses(gone, sense_rows())
    assert default_senses(text.replace(block, "", 1), sense_rows())[:1] == [
        ("if12t__nand2_1", "A->Y", "0 default groups", "negative_unate")]
