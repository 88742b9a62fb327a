"""The netlist reader: good cells parse; bad input names file, line and reason."""
from pathlib import Path

import pytest

from idealfold.cellgen.generate import generate
from idealfold.compose import is_composed
from idealfold.netlist import NetlistError, read_subckt

ROOT = Path(__file__).resolve().parents[1]
BAD = ROOT / "tests" / "cases" / "bad"


def test_every_cell_netlist_parses():
    """Every transistor netlist parses (the composed flip-flops, piece instances,
    are read by idealfold.compose: tests/test_compose.py)."""
    cells = [p for p in sorted((ROOT / "cells").glob("*.spice")) if not is_composed(p)]
    assert len(cells) == 47
    for p in cells:
        sub = read_subckt(p)
        assert sub.name == p.stem
        assert {"VGND", "VNB", "VPB", "VPWR"} <= set(sub.ports)


def test_nand2_structure():
    sub = read_subckt(ROOT / "cells" / "if12t__nand2_1.spice")
    assert sub.inputs == ["A", "B"] and sub.outputs == ["Y"]
    assert sorted(d.kind for d in sub.devices) == ["n", "n", "p", "p"]


@pytest.mark.parametrize("name,line,words", [
    ("unknown_device", 4, "unknown device model"),
    ("missing_port", 2, "missing port VPB"),
    ("floating_gate", 4, "floating"),
    ("malformed", 4, "needs 4 terminals"),
    ("too_narrow", 4, "below the 0.42 um minimum"),
    ("no_ends", 2, "has no .ends"),
    ("bad_number", 3, "is not a number"),
    ("too_wide_to_fold", 5, "does not fit even folded"),
])
def test_bad_input_is_named(tmp_path, name, line, words):
    path = BAD / f"{name}.spice"
    with pytest.raises(NetlistError) as e:
        generate(path, tmp_path)
    msg = str(e.value)
    assert msg.startswith(f"{path}:{line}:"), msg
    assert words in msg, msg
    # nothing half-written
    assert not any(tmp_path.rglob("*.gds")) and not any(tmp_path.rglob("*.mag"))


def test_unreadable_file(tmp_path):
    with pytest.raises(NetlistError) as e:
        read_subckt(tmp_path / "absent.spice")
    assert "cannot read" in str(e.value)


def test_subckt_cards_names_file_and_line():
    from idealfold.netlist.reader import subckt_cards
    name, ports, cards = subckt_cards(".subckt c A Q\nXa A Q p\n+ w=1\n.ends\n", "f.sp", "x")
    assert (name, ports) == ("c", ["A", "Q"]) and cards == [(2, ["Xa", "A", "Q", "p", "w=1"])]
    with pytest.raises(NetlistError, match=r"f\.sp:2: unsupported card 'R1'"):
        subckt_cards(".subckt c A\nR1 A 0 1k\n.ends\n", "f.sp", "x")
    with pytest.raises(NetlistError, match=r"f\.sp:1: no \.subckt"):
        subckt_cards("Xa A Q p\n", "f.sp", "x")
