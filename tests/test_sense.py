"""timing_sense of every delay timing group (idealfold.views.sense), both terms:

- the function term, part of the Liberty lint (lint.structure): the committed files are
  clean; a copy with ONE group's sense changed (default and `when` groups; negative to
  positive, positive to negative, to and from non_unate; logic, three-state, latch and
  flip-flop arcs) fails on that group alone, naming file, cell, arc, group and both
  senses, in whichever of the three files it is; a group without a sense, with an
  unknown one, with an unknown timing_type, or in a cell whose function is missing or
  names an unknown pin fails; so does the fault of issue 35 (every group whose related
  pin is not A swapped), on a copy of the committed file and as a planted patch of the
  writer (tests/cases/planted/liberty_sense_swap.patch) applied to a copy of the package;
- the simulation term (views-check): on a real characterisation of mux2i_1 at tt (A0
  and A1 negative, S non_unate, `when` groups of both senses) and on the arc deck of
  dfrtp_1, dfstp_1 and dlxtp_1 (clock, clear, preset and latch data arcs; their LVS
  schematics, one table point), the committed groups are clean and a copy with one
  sense changed fails on that group alone, in whichever of the three files; a
  simulation without its records, or whose output did not move rail to rail, a clock
  simulated on the other edge, a missing `when` group or a group with no simulated arc
  is no pass; the classification's limit (a move of VDD / 2) just inside and just past;
  the union of states in both orders.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.views.liberty import cell_block, parse  # noqa: E402
from idealfold.views.lint import structure  # noqa: E402
from idealfold.views.sense import (cell_rows, count_groups, function_problems,  # noqa: E402
                                   move_sign, report, sim_rows, union)

LIB = REPO / "lib"
TT = LIB / "if12t__tt_025C_1v80.lib"
SS = LIB / "if12t__ss_100C_1v60.lib"
FF = LIB / "if12t__ff_n40C_1v95.lib"
FILES = (TT, SS, FF)
PATCH = REPO / "tests" / "cases" / "planted" / "liberty_sense_swap.patch"


def group_span(text: str, cell: str, pin: str, ttype: str, when: str | None,
               out: str | None = None) -> tuple[int, int]:
    """(start, end) in text of the one timing group of cell with this related pin,
    timing_type and `when` (None: the default group), on output `out` if given."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = c0 + len(cell_block(text[c0:], cell))
    hits = []
    for m in re.finditer(r"timing \(\) \{", text[c0:c1]):
        a, depth, i = c0 + m.start(), 0, c0 + m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
            if depth == 0:
                break
        g = text[a:i]
        ty = re.search(r'timing_type : "([^"]+)";', g)
        w = re.search(r'\bwhen : "([^"]+)";', g)
        if (f'related_pin : "{pin}";' in g and (ty.group(1) if ty else "combinational")
                == ttype and (w.group(1) if w else None) == when):
            pin_start = text.rfind("pin (", c0, a)
            if out is None or text[pin_start:].startswith(f'pin ("{out}")'):
                hits.append((a, i))
    assert len(hits) == 1, (cell, pin, ttype, when, len(hits))
    return hits[0]


def with_sense(text: str, cell: str, pin: str, ttype: str, when, old: str, new: str) -> str:
    """text with that group's timing_sense `old` written as `new` (None: removed)."""
    a, b = group_span(text, cell, pin, ttype, when)
    g = text[a:b]
    line = f'timing_sense : "{old}";'
    assert g.count(line) == 1, (cell, pin, when, old)
    g = g.replace(line, "" if new is None else f'timing_sense : "{new}";')
    return text[:a] + g + text[b:]


def _write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------- the function term (lint)

def test_function_term_committed_clean():
    """Every delay group of the three committed files agrees with its cell's function;
    the files hold the same groups."""
    counts = []
    for f in FILES:
        lib = parse(f.read_text())
        assert [p for c in lib.sub("cell") for p in function_problems(f, c)] == []
        counts.append(count_groups(lib))
    assert counts[0][0] > 0 and counts[0][1] > 0 and counts.count(counts[0]) == 3, counts


# (cell, related pin, timing_type, when, written, changed to, output)
FLIPS = {
    "nand2_1 B->Y default, negative to positive": (
        "if12t__nand2_1", "B", "combinational", None, "negative_unate", "positive_unate"),
    "buf_4 A->X default, positive to negative": (
        "if12t__buf_4", "A", "combinational", None, "positive_unate", "negative_unate"),
    "nor3_1 C->Y default, negative to non_unate": (
        "if12t__nor3_1", "C", "combinational", None, "negative_unate", "non_unate"),
    "mux2_1 S->X default, non_unate to positive": (
        "if12t__mux2_1", "S", "combinational", None, "non_unate", "positive_unate"),
    "aoi21_1 B1->Y when !A1&A2, negative to positive": (
        "if12t__aoi21_1", "B1", "combinational", "!A1&A2", "negative_unate", "positive_unate"),
    "xor2_1 A->X when B, negative to non_unate": (
        "if12t__xor2_1", "A", "combinational", "B", "negative_unate", "non_unate"),
    "xnor2_1 B->Y when A, positive to negative": (
        "if12t__xnor2_1", "B", "combinational", "A", "positive_unate", "negative_unate"),
    "mullerc3_1 CLK->Y three_state_enable, negative to positive": (
        "if12t__mullerc3_1", "CLK", "three_state_enable", None, "negative_unate",
        "positive_unate"),
    "inv2p1n_1 A->Y three_state_disable, positive to negative": (
        "if12t__inv2p1n_1", "A", "three_state_disable", None, "positive_unate",
        "negative_unate"),
    "dfrtp_1 RESET_B->Q clear, positive to negative": (
        "if12t__dfrtp_1", "RESET_B", "clear", None, "positive_unate", "negative_unate"),
    "dfstp_1 SET_B->Q preset, negative to positive": (
        "if12t__dfstp_1", "SET_B", "preset", None, "negative_unate", "positive_unate"),
    "dfxtp_1 CLK->Q rising_edge, non_unate to positive": (
        "if12t__dfxtp_1", "CLK", "rising_edge", None, "non_unate", "positive_unate"),
    "dlxtp_1 D->Q latch data, positive to negative": (
        "if12t__dlxtp_1", "D", "combinational", None, "positive_unate", "negative_unate"),
}
# every case in the tt file; one case each in ss and ff
FLIP_RUNS = [(c, TT) for c in sorted(FLIPS)] + [
    ("nand2_1 B->Y default, negative to positive", SS),
    ("dfrtp_1 RESET_B->Q clear, positive to negative", FF)]


@pytest.mark.parametrize("case,lib", FLIP_RUNS, ids=lambda x: x if isinstance(x, str)
                         else x.name.split("__")[1][:2])
def test_function_term_catches_one_flipped_group(case, lib, tmp_path, say):
    """One group's sense changed in one file: the lint names that group alone (the
    other two files as committed)."""
    cell, pin, ty, when, old, new = FLIPS[case]
    bad = with_sense(lib.read_text(), cell, pin, ty, when, old, new)
    paths = [_write(tmp_path, f.name, bad) if f == lib else f for f in FILES]
    probs = structure(paths)
    group = f'group when "{when}"' if when else "default group"
    assert len(probs) == 1, probs
    p = probs[0]
    assert p.startswith(f"{lib.name}: {cell} {pin}->") and f"{ty}, {group}" in p, p
    assert f"timing_sense {new}, the cell's function gives {old}" in p, p
    say(f"DAMAGE Liberty {lib.name.split('__')[1][:2]} one timing_sense changed ({case}) "
        f"-> caught by the Liberty lint's function term: {p}")


GARBLED = {
    "timing_sense removed": (
        lambda t: with_sense(t, "if12t__nand2_1", "B", "combinational", None,
                             "negative_unate", None), "has no timing_sense"),
    "timing_sense unknown": (
        lambda t: with_sense(t, "if12t__aoi22_1", "A1", "combinational", "A2&!B1&!B2",
                             "negative_unate", "negative_unat"),
        "unknown timing_sense 'negative_unat'"),
    "timing_type unknown": (
        lambda t: _in(t, "if12t__nor2_1", 'timing_type : "combinational";',
                      'timing_type : "combinatorial";'), "unknown timing_type 'combinatorial'"),
    "output function removed": (
        lambda t: _in(t, "if12t__nand2_1", 'function : "!(A&B)";', ""),
        "the output has no function"),
    "function on an unknown pin": (
        lambda t: _in(t, "if12t__nand2_1", 'function : "!(A&B)";', 'function : "!(A&Q)";'),
        "names Q, not an input"),
    "function unreadable": (
        lambda t: _in(t, "if12t__nand2_1", 'function : "!(A&B)";', 'function : "!(A&&B";'),
        "cannot be read"),
    "clear condition removed": (
        lambda t: _in(t, "if12t__dfrtp_1", 'clear : "!RESET_B";', ""),
        "the ff group has no clear"),
    "clock on the other edge": (
        lambda t: _in(t, "if12t__dfxtp_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";'),
        "active on the other edge of CLK"),
}


def _in(text: str, cell: str, old: str, new: str) -> str:
    block = cell_block(text, cell)
    assert old in block, (cell, old)
    return text.replace(block, block.replace(old, new), 1)


@pytest.mark.parametrize("what", sorted(GARBLED))
def test_function_term_refuses_garbled_input(what, tmp_path, say):
    """A group the lint cannot judge is a problem, never a pass."""
    edit, msg = GARBLED[what]
    text = TT.read_text()
    bad = edit(text)
    assert bad != text
    probs = structure([_write(tmp_path, TT.name, bad)])
    hits = [p for p in probs if msg in p]
    assert hits, (what, probs)
    say(f"DAMAGE Liberty tt {what} -> caught by the Liberty lint's function term: "
        f"{hits[0][:160]}")


def swap_not_a(text: str) -> tuple[str, int]:
    """The fault of issue 35 on a copy: positive_unate and negative_unate exchanged in
    every timing group whose related pin is not A; (text, groups changed)."""
    n = 0

    def one(m):
        nonlocal n
        s = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        if m.group(1) == "A" or m.group(2) not in s:
            return m.group(0)
        n += 1
        return m.group(0).replace(m.group(2), s[m.group(2)])
    out = re.sub(r'related_pin : "([^"]+)";\s*timing_sense : "([^"]+)";', one, text)
    return out, n


def test_function_term_catches_the_issue_fault(tmp_path, say):
    """Every group whose related pin is not A swapped: the lint names every one."""
    bad, n = swap_not_a(TT.read_text())
    assert n > 100, n
    probs = structure([_write(tmp_path, TT.name, bad)])
    assert len(probs) == n and all("the cell's function gives" in p for p in probs), \
        (n, len(probs), probs[:3])
    say(f"DAMAGE Liberty tt positive/negative_unate swapped on every arc whose related "
        f"pin is not A -> caught by the Liberty lint's function term: {len(probs)} groups")


# ------------------------------------------------------------- one real characterisation

@pytest.fixture(scope="module")
def mux2i(tmp_path_factory, library_build):
    """mux2i_1 at tt: A0, A1 negative_unate, S non_unate (when groups of both senses).
    Simulated through the build's ngspice cache (keyed by the whole deck): the sign-off
    of `make check` builds the same deck for the same layout and reads it there."""
    from idealfold.cellgen.generate import generate
    from idealfold.checks.extract import shared_pex
    from idealfold.views.characterize import characterize_cell
    d = tmp_path_factory.mktemp("mux2i_1")
    src = REPO / "cells" / "if12t__mux2i_1.spice"
    g = generate(src, d)
    pex = shared_pex(g.gds, "if12t__mux2i_1", d)
    return characterize_cell(src, pex, "tt", g.width_nm / 1000,
                             cache=library_build / "sim")


def mux2i_text() -> str:
    return cell_block(TT.read_text(), "if12t__mux2i_1")


def test_sim_term_clean(mux2i):
    """Every delay group of mux2i_1 (3 default, 6 when) agrees with the simulation."""
    rows = sim_rows(mux2i_text(), [mux2i])
    assert [r for r in rows if r.failed] == []
    assert (len([r for r in rows if "default group" in r.arc]),
            len([r for r in rows if "group when" in r.arc])) == (3, 6), rows
    senses = {r.arc: r.sim for r in rows}
    assert senses["S->Y combinational, default group"] == "non_unate"
    assert senses['S->Y combinational, group when "A0&!A1"'] == "positive_unate"
    assert senses['S->Y combinational, group when "!A0&A1"'] == "negative_unate"
    assert senses["A0->Y combinational, default group"] == "negative_unate"


SIM_FLIPS = {
    "A0->Y default, negative to positive": ("A0", None, "negative_unate", "positive_unate"),
    "S->Y default, non_unate to negative": ("S", None, "non_unate", "negative_unate"),
    "S->Y when A0&!A1, positive to negative": ("S", "A0&!A1", "positive_unate",
                                               "negative_unate"),
    "A1->Y when !A0&S, negative to non_unate": ("A1", "!A0&S", "negative_unate", "non_unate"),
}


@pytest.mark.parametrize("case", sorted(SIM_FLIPS))
def test_sim_term_catches_one_flipped_group(case, mux2i, say):
    pin, when, old, new = SIM_FLIPS[case]
    bad = with_sense(mux2i_text(), "if12t__mux2i_1", pin, "combinational", when, old, new)
    fails = [r for r in sim_rows(bad, [mux2i]) if r.failed]
    group = f'group when "{when}"' if when else "default group"
    assert [(f.arc, f.lib, f.sim) for f in fails] == [
        (f"{pin}->Y combinational, {group}", new, old)], fails
    lines, _ = report(fails, TT)
    assert lines[0] == (f"FAIL timing_sense {TT.name}: if12t__mux2i_1 {pin}->Y "
                        f"combinational, {group}: timing_sense {new}, simulation {old} "
                        f"({fails[0].events} events)"), lines[0]
    say(f"DAMAGE Liberty tt mux2i_1 one timing_sense changed ({case}) -> caught by "
        f"the simulation's sense check: {lines[0]}")


@pytest.mark.parametrize("lib", FILES, ids=lambda p: p.name)
def test_sim_term_one_file_of_three(lib, mux2i):
    """A change in one corner's file fails that file's check alone (the same cell
    simulated at tt stands for every corner: its senses do not change with it)."""
    texts = {f: cell_block(f.read_text(), "if12t__mux2i_1") for f in FILES}
    texts[lib] = with_sense(texts[lib], "if12t__mux2i_1", "A1", "combinational", None,
                            "negative_unate", "positive_unate")
    failed = [f for f in FILES if report(sim_rows(texts[f], [mux2i]), f)[1]]
    assert failed == [lib]


def _drop_moves(r: dict, pin: str, when: str, how) -> dict:
    """A deep copy of a result with one state's simulated moves changed by how(moves)."""
    r = json.loads(json.dumps(r))
    for acc in r["accuracy"]:
        for st in acc["states"]:
            if acc["pin"] == pin and st["when"] == when:
                st["moves"] = how(st["moves"])
    return r


GARBLED_SIM = {
    "timing_sense removed": (lambda t, r: (with_sense(t, "if12t__mux2i_1", "S",
                                                      "combinational", "!A0&A1",
                                                      "negative_unate", None), r),
                             "has no timing_sense"),
    "timing_sense unknown": (lambda t, r: (with_sense(t, "if12t__mux2i_1", "A0",
                                                      "combinational", None,
                                                      "negative_unate", "negative"), r),
                             "unknown timing_sense 'negative'"),
    "records of a state missing": (
        lambda t, r: (t, _drop_moves(r, "S", "A0&!A1", lambda m: None)),
        "cannot classify"),
    "output that did not move": (
        lambda t, r: (t, _drop_moves(r, "S", "A0&!A1", lambda m: {
            e: [[v[0], v[1], v[1]] for v in ms] for e, ms in m.items()})),
        "cannot classify"),
    "when group missing": (
        lambda t, r: (t.replace(t[slice(*group_span(t, "if12t__mux2i_1", "A0",
                                                    "combinational", "A1&!S"))], ""), r),
        "0 such timing groups"),
    "group not simulated": (
        lambda t, r: (t, _drop_arc(r, "A1")), "no simulated arc"),
}


def _drop_arc(r: dict, pin: str) -> dict:
    r = json.loads(json.dumps(r))
    r["accuracy"] = [a for a in r["accuracy"] if a["pin"] != pin]
    return r


@pytest.mark.parametrize("what", sorted(GARBLED_SIM))
def test_sim_term_refuses_garbled_input(what, mux2i, say):
    edit, msg = GARBLED_SIM[what]
    text, r = edit(mux2i_text(), mux2i)
    fails = [f for f in sim_rows(text, [r]) if f.failed]
    hits = [f for f in fails if msg in f.text()]
    assert hits, (what, [f.text() for f in fails])
    say(f"DAMAGE {what} (mux2i_1 tt) -> caught by the simulation's sense check: "
        f"{hits[0].text()[:160]}")


def test_planted_writer_patch(mux2i, tmp_path, say):
    """The writer of issue 35 (tests/cases/planted/liberty_sense_swap.patch, applied to
    a copy of the package) writes mux2i_1: both terms fail on every group it swapped;
    the unpatched writer's text passes both."""
    from idealfold.views.liberty import liberty_text
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug"), text[:80]
    root = tmp_path / "copy"
    shutil.copytree(REPO / "idealfold", root / "idealfold",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", "-p1", str(PATCH)], cwd=root, check=True,
                   capture_output=True, text=True)
    res = tmp_path / "mux2i.json"
    res.write_text(json.dumps([mux2i]))
    out = tmp_path / "bad.lib"
    subprocess.run([sys.executable, "-c",
                    "import json, sys; from idealfold.views.liberty import liberty_text; "
                    "open(sys.argv[2], 'w').write(liberty_text(json.load(open(sys.argv[1])),"
                    " 'tt'))", str(res), str(out)],
                   cwd=root, check=True, capture_output=True, text=True,
                   env={**os.environ, "PYTHONPATH": str(root)})
    good = tmp_path / "good.lib"
    good.write_text(liberty_text([mux2i], "tt"))
    assert structure([good]) == []
    assert not [r for r in sim_rows(good.read_text(), [mux2i]) if r.failed]
    bad = out.read_text()
    # of mux2i_1's 9 groups, S's default is non_unate; the other 8 are swapped
    changed = [(x, y) for x, y in zip(
        re.findall(r'timing_sense : "(\w+)"', good.read_text()),
        re.findall(r'timing_sense : "(\w+)"', bad)) if x != y]
    assert len(changed) == 8, changed
    lint_probs = structure([out])
    sim_fails = [r for r in sim_rows(bad, [mux2i]) if r.failed]
    assert len(lint_probs) == 8 and len(sim_fails) == 8, (lint_probs, sim_fails)
    say(f"DAMAGE Liberty writer swaps positive/negative_unate where the related pin is "
        f"not A (planted patch) -> caught by the Liberty lint ({len(lint_probs)} groups) "
        f"and the simulation's sense check ({len(sim_fails)} groups) on mux2i_1")


# ------------------------------------------------------------- the rules, on records

def test_union_both_orders():
    assert union([True, False]) == union([False, True]) == "non_unate"
    assert union([True, True]) == "positive_unate"
    assert union([False]) == "negative_unate"
    assert union([]) is None


@pytest.mark.parametrize("vdd", [1.6, 1.8, 1.95])
def test_move_sign_limit(vdd):
    """An output move of VDD / 2 is classified, just under it is not (either way)."""
    eps = 1e-9
    assert move_sign("combinational", ("1", 0.0, 0.5 * vdd + eps), vdd) is True
    assert move_sign("combinational", ("1", vdd, 0.5 * vdd - eps), vdd) is False
    assert move_sign("combinational", ("0", 0.0, 0.5 * vdd + eps), vdd) is False
    assert move_sign("combinational", ("0", vdd, 0.5 * vdd - eps), vdd) is True
    assert move_sign("combinational", ("1", 0.0, 0.5 * vdd - eps), vdd) is None
    assert move_sign("combinational", ("1", vdd, 0.5 * vdd + eps), vdd) is None
    assert move_sign("combinational", ("x", 0.0, vdd), vdd) is None
    assert move_sign("combinational", None, vdd) is None
    assert move_sign("three_state_disable", ("1", None, None), vdd) is True
    assert move_sign("three_state_enable", ("0", 0.0, vdd), vdd) is False   # pin fell
    assert move_sign("three_state_enable", ("1", vdd, 0.0), vdd) is True    # pin rose
    assert move_sign("three_state_enable", ("1", None, None), vdd) is None


# ------------------------------------------------------------- latches and flip-flops

SEQ_CELLS = ("if12t__dfrtp_1", "if12t__dfstp_1", "if12t__dlxtp_1")


@pytest.fixture(scope="module")
def seq_sims() -> dict:
    """The arc deck of idealfold.views.sequential on each cell's LVS schematic (the
    same function as its extraction) at tt, one point (53 ps, 5 fF): every arc event
    with the pin's new value and Q before and after it, as the characterisation
    records them at every table point."""
    from idealfold.checks.bench import run_ngspice
    from idealfold.views.seqmodel import SeqModel, spec_for
    from idealfold.views.sequential import _collect_arcs, _netlist, arc_stims, build_arc_deck
    out = {}
    for cell in SEQ_CELLS:
        spec = spec_for(cell)
        model = SeqModel(spec.group())
        ports, norm = _netlist(REPO / "tests" / "cases" / "schematics" / f"{cell}.spice",
                               cell, spec)
        stims = arc_stims(spec, model)
        only = {j for j, s in enumerate(stims) if s.arc}
        deck, names, plan, windows = build_arc_deck(norm, ports, cell, spec, stims, "tt",
                                                    [0.053], [0.005], 1.0, only)
        got, bad = _collect_arcs(spec, stims, run_ngspice(deck, names), plan, windows, 1.8,
                                 [0.053], [0.005], need_caps=False)
        assert not bad, (cell, bad)
        out[cell] = {"name": cell, "seq": spec.group(), "outputs": [spec.out],
                     "corner": "tt", "arcs": got["arcs"]}
    return out


def _seq_cell(text: str, cell: str):
    return parse(cell_block(text, cell))


def test_sim_term_latch_and_flip_flops_clean(seq_sims):
    """dfrtp_1 (CLK rising_edge non_unate, RESET_B clear positive_unate), dfstp_1
    (SET_B preset negative_unate), dlxtp_1 (GATE rising_edge non_unate, D positive_unate):
    every delay group agrees with the simulated moves."""
    text = TT.read_text()
    for cell, r in seq_sims.items():
        rows = cell_rows(_seq_cell(text, cell), r, 1.8)
        assert rows and not [x.text() for x in rows if x.failed], cell
    got = {(c, x.arc): x.sim for c, r in seq_sims.items()
           for x in cell_rows(_seq_cell(text, c), r, 1.8)}
    assert got == {
        ("if12t__dfrtp_1", "CLK->Q rising_edge, default group"): "non_unate",
        ("if12t__dfrtp_1", "RESET_B->Q clear, default group"): "positive_unate",
        ("if12t__dfstp_1", "CLK->Q rising_edge, default group"): "non_unate",
        ("if12t__dfstp_1", "SET_B->Q preset, default group"): "negative_unate",
        ("if12t__dlxtp_1", "GATE->Q rising_edge, default group"): "non_unate",
        ("if12t__dlxtp_1", "D->Q combinational, default group"): "positive_unate"}, got


SEQ_FLIPS = {
    "dfrtp_1 RESET_B->Q clear, positive to negative": (
        "if12t__dfrtp_1", "RESET_B", "clear", "positive_unate", "negative_unate"),
    "dfstp_1 SET_B->Q preset, negative to positive": (
        "if12t__dfstp_1", "SET_B", "preset", "negative_unate", "positive_unate"),
    "dlxtp_1 GATE->Q rising_edge, non_unate to positive": (
        "if12t__dlxtp_1", "GATE", "rising_edge", "non_unate", "positive_unate"),
    "dlxtp_1 D->Q latch data, positive to non_unate": (
        "if12t__dlxtp_1", "D", "combinational", "positive_unate", "non_unate"),
}


@pytest.mark.parametrize("case", sorted(SEQ_FLIPS))
def test_sim_term_catches_one_flipped_sequential_group(case, seq_sims, say):
    cell, pin, ty, old, new = SEQ_FLIPS[case]
    text = with_sense(cell_block(TT.read_text(), cell), cell, pin, ty, None, old, new)
    fails = [x for x in cell_rows(parse(text), seq_sims[cell], 1.8) if x.failed]
    assert [(x.arc, x.lib, x.sim) for x in fails] == [
        (f"{pin}->{'Q'} {ty}, default group", new, old)], [x.text() for x in fails]
    say(f"DAMAGE Liberty tt one timing_sense changed ({case}) -> caught by the "
        f"simulation's sense check: {fails[0].text()}")


def test_sim_term_sequential_records_garbled(seq_sims):
    """dfrtp_1's clock events recorded as falling pin edges, or only the event in which
    Q rises (positive_unate against the group's non_unate), or without their records:
    each fails."""
    cell = _seq_cell(TT.read_text(), "if12t__dfrtp_1")
    r = json.loads(json.dumps(seq_sims["if12t__dfrtp_1"]))
    clk = next(a for a in r["arcs"] if a["pin"] == "CLK")
    moves = clk["moves"]
    clk["moves"] = [[0, m[1], m[2]] for m in moves]
    fails = [x.text() for x in cell_rows(cell, r, 1.8) if x.failed]
    assert any("falling edge, the group is rising_edge" in f for f in fails), fails
    clk["moves"] = [m for m in moves if m[2] > m[1]]
    fails = [x.text() for x in cell_rows(cell, r, 1.8) if x.failed]
    assert fails == ["if12t__dfrtp_1 CLK->Q rising_edge, default group: timing_sense "
                     "non_unate, simulation positive_unate (1 events)"], fails
    clk["moves"] = None
    fails = [x.text() for x in cell_rows(cell, r, 1.8) if x.failed]
    assert len(fails) == 1 and "cannot classify" in fails[0], fails
