"""The pin capacitance check (idealfold.views.pincheck): its limits just past and just
inside on each side, the Liberty damaged in a copy (the least state written, the mean
over states, halved, doubled; the attribute or the cell removed), and a missing input."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from idealfold.checks._common import CheckError
from idealfold.checks.extract import shared_pex
from idealfold.views import pincheck
from idealfold.views.liberty import cell_block

REPO = Path(__file__).resolve().parents[1]
TT = REPO / "lib" / "if12t__tt_025C_1v80.lib"
DLX = "if12t__dlxtp_1"


def test_row_limits_both_sides():
    """Below the greatest static state by more than 5 % fails, above the greater of
    both benches by more than 5 % fails; 1e-6 pF either side of each limit."""
    R = lambda lib, sim, top=None: pincheck.Row("c", "A", "capacitance", lib, sim, {},
                                                top=top)
    e = 1e-6
    sim = 0.0077
    assert R(0.95 * sim - e, sim).failed() and not R(0.95 * sim + e, sim).failed()
    assert R(1.05 * sim + e, sim, sim).failed() and not R(1.05 * sim - e, sim, sim).failed()
    top = 0.0085          # the stimuli drew more than any static state
    assert not R(1.05 * top - e, sim, top).failed() and R(1.05 * top + e, sim, top).failed()
    assert R(0.95 * sim - e, sim, top).failed()      # the lower bound stays the state's
    # top below the static state: the static state is the upper bound
    assert R(1.05 * sim + e, sim, 0.5 * sim).failed()
    assert not R(1.05 * sim - e, sim, 0.5 * sim).failed()
    # no characterisation results: the upper bound is not judged, the lower one is
    assert not R(2 * sim, sim).failed() and R(0.5 * sim, sim).failed()
    assert R(None, sim).failed() and R(sim, None).failed()


@pytest.fixture(scope="module")
def dlxtp(library_build, tmp_path_factory):
    pex = shared_pex(library_build / "gds" / f"{DLX}.gds", DLX,
                     tmp_path_factory.mktemp("pc"))
    return pincheck.measure(pex, DLX, ["D", "GATE"], "tt")


def test_states_measured_and_ordered(dlxtp):
    """Every state of the other input, and the open latch's D is the greatest (in the
    order the states come: GATE=0 first, so max() must not take the first or last)."""
    d = dlxtp["D"]
    assert [s for s, _, _ in d] == [{"GATE": "0"}, {"GATE": "1"}]
    assert d[1][1] > 3 * d[0][1] and d[1][2] > 3 * d[0][2], d
    rows = pincheck.rows(TT.read_text(), DLX, {"D": list(reversed(d))})
    assert {r.state["GATE"] for r in rows} == {"1"}, rows


def _set_attr(text, cell, pin, attr, fn):
    block = cell_block(text, cell)
    m = re.search(rf'pin \("{pin}"\) \{{.*?\n\s*{attr} : ([0-9.eE+-]+);', block, re.S)
    new = block[:m.start(1)] + f"{fn(float(m.group(1))):.7f}" + block[m.end(1):]
    return text.replace(block, new, 1)


def _drop_attr(text, cell, pin, attr):
    block = cell_block(text, cell)
    new = re.sub(rf'(pin \("{pin}"\) \{{.*?)\n\s*{attr} : [^;]+;', r"\1", block, count=1,
                 flags=re.S)
    return text.replace(block, new, 1)


DAMAGES = {   # deliberate test damage to a copy of the committed tt Liberty
    "capacitance of the least state (GATE=0)": lambda t, d: _set_attr(
        t, DLX, "D", "capacitance", lambda v: max(d[0][1], d[0][2])),
    "capacitance the mean over states": lambda t, d: _set_attr(
        t, DLX, "D", "capacitance", lambda v: sum(max(x[1], x[2]) for x in d) / len(d)),
    "capacitance halved": lambda t, d: _set_attr(t, DLX, "D", "capacitance",
                                                 lambda v: v / 2),
    "capacitance doubled": lambda t, d: _set_attr(t, DLX, "D", "capacitance",
                                                  lambda v: 2 * v),
    "rise_capacitance halved": lambda t, d: _set_attr(t, DLX, "D", "rise_capacitance",
                                                      lambda v: v / 2),
    "fall_capacitance removed": lambda t, d: _drop_attr(t, DLX, "D", "fall_capacitance"),
    "cell removed": lambda t, d: t.replace(cell_block(t, DLX), ""),
}


@pytest.mark.parametrize("what", sorted(DAMAGES))
def test_damaged_liberty_fails(dlxtp, what, say):
    text = TT.read_text()
    d = {"D": dlxtp["D"]}
    # D's stimuli drew no more than its greatest static state (the Liberty's value, the
    # greater of both benches, is the static one): the upper bound is that state
    top = {"D": (max(x[1] for x in d["D"]), max(x[2] for x in d["D"]))}
    clean = pincheck.rows(text, DLX, d, top)
    assert len(clean) == 3 and not [r for r in clean if r.failed()], clean
    bad = DAMAGES[what](text, dlxtp["D"])
    assert bad != text
    fails = [r for r in pincheck.rows(bad, DLX, d, top) if r.failed()]
    assert fails, what
    assert all(r.pin in ("D", "-") for r in fails), fails
    f = fails[0]
    why = f.problem or f"{f.lib} pF against the greatest state's {f.sim:.5f} pF"
    say(f"DAMAGE Liberty tt dlxtp_1 D {what} -> caught by the pin capacitance check: "
        f"{f.attr} {why}")


def test_missing_extraction_is_an_error(tmp_path):
    with pytest.raises((CheckError, FileNotFoundError)):
        pincheck.measure(tmp_path / "none.pex.spice", DLX, ["D", "GATE"], "tt")


def test_missing_liberty_is_an_error(library_build, tmp_path):
    with pytest.raises(CheckError, match="no Liberty file"):
        pincheck.check(tmp_path, library_build, REPO / "cells", ["tt"], jobs=1)


def test_stimuli_without_the_pin_fail(dlxtp):
    """The gate's upper bound needs the characterisation's value of every pin: a result
    without it is a failure of that pin, not a pass."""
    rows = pincheck.rows(TT.read_text(), DLX, {"D": dlxtp["D"]}, {})
    assert len(rows) == 3 and all(r.failed() and "no characterisation value" in r.problem
                                  for r in rows), rows


def test_with_static_caps_takes_the_greater_both_orders(monkeypatch):
    """The Liberty's capacitance is the greater of the stimuli's and the static states'
    greatest, whichever bench is larger and in whichever order the states come."""
    from idealfold.views import characterize
    monkeypatch.setattr(pincheck, "measure", lambda *a, **k: {
        "A": [({"B": "0"}, 0.002, 0.003), ({"B": "1"}, 0.004, 0.001)]})
    for stim, want in (((0.003, 0.002), (0.004, 0.003)),     # the states larger
                       ((0.005, 0.0035), (0.005, 0.0035)),   # the stimuli larger
                       ((0.0045, 0.0025), (0.0045, 0.003))):  # one of each
        r = {"name": "c", "inputs": ["A"], "pin_cap": {"A": stim}}
        out = characterize.with_static_caps(r, "pex", "tt")
        assert out["pin_cap"]["A"] == want, (stim, out["pin_cap"])
        assert out["pin_cap_stimuli"]["A"] == stim
        assert out["pin_cap_states"]["A"] == (0.004, 0.003)


def test_row_text_without_values():
    """A row without a Liberty or a bench value (a cell missing from the file) still
    prints, with its FAIL and problem."""
    r = pincheck.Row("c", "-", "-", None, None, {}, "cell missing from the library")
    assert r.text().endswith("FAIL cell missing from the library"), r.text()
    ok = pincheck.Row("c", "A", "capacitance", 0.0077, 0.0077, {"B": "1"}, top=0.0077)
    assert "lib 7.700 fF  bench 7.700 fF (B=1) +0.0%" in ok.text() and "FAIL" not in ok.text()
