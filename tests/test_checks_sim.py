"""ngspice checks on Magic pex netlists of kit cells."""
import pytest

from idealfold.checks._common import CheckError
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.extract import extract_pex
from idealfold.checks.sim import delays, functional, normalise_netlist

A21OI = "sky130_fd_sc_hd__a21oi_1"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
NAND = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def pex(tmp_path_factory):
    d = tmp_path_factory.mktemp("pex")
    return {c: extract_pex(kit_cell_gds(c, d / f"{c}.gds"), c, d) for c in (A21OI, EBUFN, NAND)}


def a21oi(v):
    return {"Y": str(int(not ((v["A1"] and v["A2"]) or v["B1"])))}


def test_functional_pass(pex):
    r = functional(pex[A21OI], A21OI, ["A1", "A2", "B1"], ["Y"], a21oi, "tt")
    assert r.ok and r.checked == 8, r.mismatches


def test_functional_swapped_inputs_fail(pex):
    swapped = lambda v: a21oi({"A1": v["B1"], "A2": v["A2"], "B1": v["A1"]})  # noqa: E731
    r = functional(pex[A21OI], A21OI, ["A1", "A2", "B1"], ["Y"], swapped, "tt")
    assert not r.ok and len(r.mismatches) == 2


def test_functional_tristate_ss(pex):
    truth = lambda v: {"Z": "z" if v["TE_B"] else str(v["A"])}  # noqa: E731
    assert functional(pex[EBUFN], EBUFN, ["A", "TE_B"], ["Z"], truth, "ss").ok
    # claiming the disabled output drives 0 must fail
    wrong = lambda v: {"Z": "0" if v["TE_B"] else str(v["A"])}  # noqa: E731
    assert not functional(pex[EBUFN], EBUFN, ["A", "TE_B"], ["Z"], wrong, "ss").ok


def test_functional_unknown_port_errors(pex):
    with pytest.raises(CheckError):
        functional(pex[A21OI], A21OI, ["A1", "A2"], ["Y"], a21oi, "tt")


def test_delays_nand2(pex):
    arcs = [("A", "Y", {"B": 1}), ("B", "Y", {"A": 1})]
    tt = delays(pex[NAND], NAND, arcs, "tt")
    for arc in tt.values():  # kit Liberty: about 45-100 ps at 53 ps, 9.5 fF
        assert 20 < arc["tplh_ps"] < 300 and 20 < arc["tphl_ps"] < 300, tt
    ss = delays(pex[NAND], NAND, arcs[:1], "ss")
    assert ss["A->Y"]["tplh_ps"] > tt["A->Y"]["tplh_ps"]


def test_normalise_units():
    net = (".subckt c A VGND\nX0 A A VGND VGND sky130_fd_pr__nfet_01v8 "
           "w=0.65u l=1.5e-07 ad=0.169p as=0.169 pd=1.82u ps=1.82\n.ends\n")
    text, sizes = normalise_netlist(net)
    assert sizes == [(0.65, 0.15)]
    assert "ad=0.169 " in text and "pd=1.82 " in text
    with pytest.raises(CheckError):
        normalise_netlist(net.replace("w=0.65u", "w=650"))
