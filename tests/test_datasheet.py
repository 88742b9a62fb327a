"""Datasheets: the committed pages (`make views-check` proves them current) and the
bound verdict logic."""
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from idealfold.views.datasheet import BOUND, verdict  # noqa: E402

DOCS = REPO / "docs" / "datasheets"
NO_MATCH = ("inv2p1n_1", "inv1p2n_1", "mullerc3_1")


@pytest.fixture(scope="module")
def pages():
    """The committed pages: `make views-check` regenerates them from lib/ in another
    process and fails on any difference, which also shows they are deterministic."""
    if not DOCS.is_dir():
        pytest.skip("docs/datasheets not written yet")
    return DOCS


def test_summary_rows(pages):
    text = (pages / "README.md").read_text()
    assert "**Bound.**" in text and f"{BOUND:.2f} x" in text
    rows = [l for l in text.splitlines() if l.startswith("| [if12t__")]
    assert len(rows) == len(list((REPO / "cells").glob("if12t__*.spice")))
    for c in NO_MATCH:
        (row,) = [r for r in rows if f"[if12t__{c}]" in r]
        assert "no kit match" in row and "| none |" in row
    (inv,) = [r for r in rows if "[if12t__inv_1]" in r]
    assert "sky130_fd_sc_hd__inv_1" in inv and ("pass" in inv or "FAIL" in inv)


def test_cell_page(pages):
    t = (pages / "if12t__nand2_1.md").read_text()
    for s in ("Function: `Y = !(A&B)`", "sky130_fd_sc_hd__nand2_1", "## Pins",
              "## Delays after extraction", "**tt**", "**ss**", "**ff**", "## Energy and leakage",
              "Input pin internal energy",
              "## Bound"):
        assert s in t
    m = (pages / "if12t__mullerc3_1.md").read_text()
    assert "High impedance when" in m and "no bound applies" in m


def _fig(ours, kit):
    return {"arcs": [{"tplh": o[0], "tphl": o[1], "kit": None if k is None else
                      {"tplh": k[0], "tphl": k[1]}} for o, k in zip(ours, kit)]}


def test_verdict():
    # balanced cell, slower fall than the kit but faster worst edge: pass
    assert verdict(_fig([(0.10, 0.10)], [(0.20, 0.06)])) == ("pass", pytest.approx(0.5))
    # worst edge 1.2 x the kit's worst edge: fail
    v, r = verdict(_fig([(0.10, 0.12)], [(0.10, 0.08)]))
    assert v == "fail" and r == pytest.approx(1.2)
    # the worst arc decides
    assert verdict(_fig([(0.1, 0.1), (0.3, 0.1)], [(0.2, 0.1), (0.2, 0.1)]))[0] == "fail"
    assert verdict(_fig([(0.1, 0.1)], [None]))[0] == "no match"


def test_flip_flop_page_has_constraints_and_clock_energy(pages):
    """A flip-flop's page gives setup and hold at every corner (numbers, from the
    Liberty's constraint tables) and its energy per clock cycle with D toggling
    above the one with D still."""
    import re
    text = (pages / "if12t__dfrtp_1.md").read_text()
    sec = text.split("## Timing constraints", 1)[1].split("##", 1)[0]
    for kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                 "min_pulse_width"):
        row = next(l for l in sec.splitlines() if f"| {kind} |" in l)
        assert len(re.findall(r"-?\d+\.\d", row)) >= 3, row   # a value at each corner
    m = re.search(r"\| D toggling / D still \| ([\d.]+) / ([\d.]+) \|", text)
    assert m and float(m.group(1)) > float(m.group(2)) > 0
    inv = (pages / "if12t__inv_1.md").read_text()
    assert "## Timing constraints" not in inv and "D toggling" not in inv
