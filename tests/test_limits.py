"""Issue 38: the generator's searches stop at a count the README states ("Limits").

- the outside case c-fa28 (a 28-device full adder) run through `idealfold generate`
  within 60 s: a layout passing both DRC decks and LVS, or a non-zero exit whose
  message names the netlist and a limit of the README;
- each limit with a netlist that needs exactly the limit (passes) and one step more
  (fails, naming the file, the search and the limit): the limit set to what a
  library netlist needs, and to one less;
- the README's limits equal the constants, and its trial table (tests/cases/limits)
  holds: the states each netlist's gate-order search computes, or the limit it stops at;
- placing row splits only when reached (placement.split.iter_splits) keeps the order
  of placing them all.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

import idealfold.netlist.switch as switch
import idealfold.placement.euler as euler
from idealfold.cellgen.builder import build_cell
from idealfold.limits import SearchLimit
from idealfold.netlist import NetlistError, read_subckt
from idealfold.placement import fold
from idealfold.placement.columns import place_columns
from idealfold.placement.split import iter_splits
from idealfold.tech.rows import all_splits

REPO = Path(__file__).resolve().parents[1]
README = (REPO / "README.md").read_text()
CELLS = REPO / "cells"
FA28 = REPO / "tests" / "cases" / "outside" / "c-fa28" / "if12t__fa_1.spice"
TRIALS = REPO / "tests" / "cases" / "limits"
CONSTANTS = {"ORDER_STATES": euler, "DIRECTION_STEPS": switch}
_LIMIT_ROW = re.compile(r"^\| .+? \| (\d+) (\w+) \| `(\w+)` \|")


def readme_limits() -> dict:
    """{constant: (value, unit)} from the README's table of limits."""
    rows = [m.groups() for line in README.splitlines() if (m := _LIMIT_ROW.match(line))]
    return {name: (int(v), unit) for v, unit, name in rows}


def test_readme_states_each_limit():
    lim = readme_limits()
    assert sorted(lim) == sorted(CONSTANTS), lim
    for name, mod in CONSTANTS.items():
        assert lim[name][0] == getattr(mod, name), name


def _run_generate(netlist: Path, out: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "idealfold", "generate", str(netlist),
                           "-o", str(out)], capture_output=True, text=True, timeout=60,
                          cwd=REPO)


def test_fa28_gives_a_clean_layout_or_names_a_readme_limit(tmp_path):
    """The outside case c-fa28 within 60 s (subprocess timeout: a time-out fails)."""
    p = _run_generate(FA28, tmp_path)
    gds = tmp_path / "gds" / "if12t__fa_1.gds"
    if p.returncode == 0:
        _assert_drc_lvs_clean(gds, "if12t__fa_1", FA28, tmp_path)
        return
    stops = [(name, v, unit) for name, (v, unit) in readme_limits().items()
             if f"stopped at its limit of {v} {unit} ({name}, README" in p.stderr]
    assert stops, p.stderr
    assert str(FA28) in p.stderr, p.stderr
    assert not gds.exists() and not (tmp_path / "mag" / "if12t__fa_1.mag").exists()


def _assert_drc_lvs_clean(gds: Path, cell: str, netlist: Path, work: Path) -> None:
    """Both DRC decks on tap|cell|tap and LVS against the netlist (as the sign-off)."""
    from idealfold.checks.arrays import tap_cell_tap
    from idealfold.checks.klayout_drc import klayout_drc
    from idealfold.checks.lvs import lvs_gds
    from idealfold.checks.magic_drc import magic_drc
    from idealfold.cellgen.generate import generate
    tap = generate(CELLS / "if12t__tap_1.spice", work / "tap").gds
    ttc = tap_cell_tap(gds, cell, tap, "if12t__tap_1", work / "ttc.gds", f"{cell}_ttc")
    assert magic_drc(ttc, f"{cell}_ttc").total == 0
    assert klayout_drc(ttc, f"{cell}_ttc").total == 0
    res = lvs_gds(gds, cell, netlist, work / "lvs", reference=netlist)
    assert res.match, res.details


# ---- the gate-order search: a netlist needing exactly the limit, and one state more

def _order_states(sub) -> int:
    """States the builder's gate-order search computes for `sub`."""
    import idealfold.limits as limits
    limits.RECORD = []
    try:
        build_cell(sub)
        made = [c for c in limits.RECORD if c.name == "ORDER_STATES"]
    finally:
        limits.RECORD = None
    assert len(made) == 1
    return made[0].steps


@pytest.mark.parametrize("cell", ["if12t__aoi22_1", "if12t__xnor2_1"])
def test_order_limit_pair(cell, monkeypatch):
    path = CELLS / f"{cell}.spice"
    need = _order_states(read_subckt(path))
    assert need > 100
    monkeypatch.setattr(euler, "ORDER_STATES", need)
    build_cell(read_subckt(path))                       # exactly the limit: passes
    monkeypatch.setattr(euler, "ORDER_STATES", need - 1)
    with pytest.raises(NetlistError) as e:
        build_cell(read_subckt(path))                   # one state more: stops
    msg = str(e.value)
    assert msg.startswith(f"{path}:") and cell in msg
    assert f"gate-order search (placement.euler) stopped at its limit of {need - 1} " \
           "states (ORDER_STATES" in msg


def test_order_search_counts_one_netlist_over_its_foldings():
    """One search for every folding and variant: the states of a folding are computed
    once (a second call costs none), and the count is the table's size."""
    sub = read_subckt(CELLS / "if12t__mux2i_1.spice")
    fingers = fold(sub, all_splits()[0].limits())
    s = euler.OrderSearch()
    first = [euler.common_order(fingers, v, search=s) for v in range(8)]
    n = s.count.steps
    assert n == len(s.programme(fingers, True).table) > 0
    again = [euler.common_order(fingers, v, search=s) for v in range(8)]
    assert s.count.steps == n and again == first
    with pytest.raises(SearchLimit):
        euler.common_order(fingers, search=euler.OrderSearch(n - 1))
    assert euler.common_order(fingers, 3, search=euler.OrderSearch(n)) == first[3]


# ---- the port-direction search

def test_direction_limit_pair(monkeypatch):
    path = CELLS / "if12t__mux2_1.spice"
    sub = read_subckt(path)
    steps = []
    real = switch.Count

    def counted(*a):
        c = real(*a)
        steps.append(c)
        return c
    monkeypatch.setattr(switch, "Count", counted)
    want = switch.port_directions(sub.ports, sub.devices, limit=10 ** 9)
    need = steps[-1].steps
    assert need > 10
    assert switch.port_directions(sub.ports, sub.devices, limit=need) == want
    with pytest.raises(SearchLimit):
        switch.port_directions(sub.ports, sub.devices, limit=need - 1)
    monkeypatch.setattr(switch, "DIRECTION_STEPS", need - 1)
    with pytest.raises(NetlistError) as e:
        read_subckt(path).inputs
    assert str(e.value).startswith(f"{path}:") and f"limit of {need - 1} relaxations " \
        "(DIRECTION_STEPS" in str(e.value)
    monkeypatch.setattr(switch, "DIRECTION_STEPS", need)
    assert (read_subckt(path).inputs, read_subckt(path).outputs) == want


# ---- the README's trial table: the rows of `python -m idealfold.cellgen.census`

def trial_rows() -> dict:
    """{netlist: row without its seconds} of the README's census rows of trials."""
    return {m.group(1): line.rsplit("|", 2)[0] for line in README.splitlines()
            if (m := re.match(r"^\| `(lim__\w+)` \|", line))}


def test_trial_table_lists_every_trial_netlist():
    assert sorted(trial_rows()) == sorted(p.stem for p in TRIALS.glob("*.spice"))


@pytest.mark.parametrize("name", sorted(trial_rows()))
def test_trial_row_holds(name):
    """The census of the netlist now gives the README's row (all but the seconds):
    devices, outputs, the states of its gate-order search, the relaxations of its
    port-direction search, and a layout or the limit it stops at."""
    from idealfold.cellgen.census import census
    assert census(str(TRIALS / f"{name}.spice")).rsplit("|", 2)[0] == trial_rows()[name]


# ---- row splits placed only when reached keep the order of placing them all

def _eager(sub, limit=4, tried=6):
    """The order of placing every folding (ranked_splits before issue 38)."""
    by_fold = {}
    for r in sorted(all_splits(), key=lambda r: abs(r.shift)):
        try:
            fingers = fold(sub, r.limits())
        except NetlistError:
            continue
        by_fold.setdefault(tuple(sorted((f.device, f.w) for f in fingers)), (r, fingers))
    items = sorted(by_fold.values(), key=lambda it: (
        max(sum(f.kind == k for f in it[1]) for k in "np"), abs(it[0].shift)))[:tried]
    scored = sorted(((place_columns(euler.common_order(f)).width, abs(r.shift), i, r)
                     for i, (r, f) in enumerate(items)), key=lambda t: t[:3])
    return [(w, r) for w, _, _, r in scored[:limit]]


@pytest.mark.parametrize("cell", ["if12t__buf_8", "if12t__nand2_8", "if12t__nor2_8",
                                  "if12t__clkbuf_8", "if12t__inv_8", "if12t__aoi21_1",
                                  "if12t__mullerc3_1"])
@pytest.mark.parametrize("limit", [1, 2, 4])
def test_splits_placed_when_reached_keep_the_order(cell, limit):
    sub = read_subckt(CELLS / f"{cell}.spice")
    assert list(iter_splits(sub, limit)) == _eager(sub, limit)
