"""ngspice checks on Magic pex netlists of kit cells."""
import pytest

from idealfold.checks._common import CheckError
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.extract import extract_pex
from idealfold.checks import bench
from idealfold.checks.sim import delays, functional, normalise_netlist, simulate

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


def test_delays_group_arc(pex):
    """An input group switched together (as the sign-off times the C-element)."""
    d = delays(pex[NAND], NAND, [(["A", "B"], "Y", {}), ("A+B", "Y", {})], "tt")
    arc = d["A+B->Y"]
    assert 10 < arc["tplh_ps"] < 300 and 10 < arc["tphl_ps"] < 300, d


def test_simulate_one_process(pex, monkeypatch):
    """functional + every arc in ONE ngspice run, same answers as the separate calls."""
    runs = []
    real = bench.run_ngspice
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, names, *a: runs.append(1)
                        or real(deck, names, *a))
    arcs = [("A1", "Y", {"A2": 1, "B1": 0}), ("A2", "Y", {"A1": 1, "B1": 0}),
            ("B1", "Y", {"A1": 0, "A2": 0}), ("B1", "Y", {"A1": 1, "A2": 0})]
    got = simulate(pex[A21OI], A21OI, ["A1", "A2", "B1"], ["Y"], a21oi, arcs, "ss")
    assert len(runs) == 1
    assert got["functional"].ok and got["functional"].checked == 8
    assert len(got["delays"]) == 4  # two B1 arcs, both kept
    f = functional(pex[A21OI], A21OI, ["A1", "A2", "B1"], ["Y"], a21oi, "ss")
    assert [v for lv in f.levels for v in lv["Y"]] == pytest.approx(
        [v for lv in got["functional"].levels for v in lv["Y"]], abs=1e-6)
    sep = delays(pex[A21OI], A21OI, arcs[:2], "ss")
    for d in got["delays"][:2]:
        s = sep[f"{d['pin']}->Y"]
        assert d["tplh_ps"] == pytest.approx(s["tplh_ps"], rel=0.02)
        assert d["tphl_ps"] == pytest.approx(s["tphl_ps"], rel=0.02)


def test_normalise_units():
    net = (".subckt c A VGND\nX0 A A VGND VGND sky130_fd_pr__nfet_01v8 "
           "w=0.65u l=1.5e-07 ad=0.169p as=0.169 pd=1.82u ps=1.82\n.ends\n")
    text, sizes = normalise_netlist(net)
    assert sizes == [(0.65, 0.15)]
    assert "ad=0.169 " in text and "pd=1.82 " in text
    with pytest.raises(CheckError):
        normalise_netlist(net.replace("w=0.65u", "w=650"))


def test_ngspice_single_thread(monkeypatch):
    """ngspice defaults to 2 OpenMP threads (OMP_NUM_THREADS is ignored); under a
    process pool on every core that made each run ~20x slower. Keep it at one."""
    seen = {}

    def fake(cmd, cwd, timeout=600):
        seen["init"] = (cwd / ".spiceinit").read_text()
        return "IDF x 1\n"
    monkeypatch.setattr(bench, "run_tool", fake)
    assert bench.run_ngspice("* deck\n.end\n", ["x"]) == {"x": 1.0}
    assert "set num_threads=1" in seen["init"].splitlines()


def test_ngspice_cache(tmp_path, monkeypatch):
    """A deck simulated before is read from the cache (the sign-off's numbers serve the
    characterisation); a different deck is simulated."""
    calls = []

    def fake(cmd, cwd, timeout=600):
        calls.append((cwd / "deck.spice").read_text())
        return "IDF x 1\n"
    monkeypatch.setattr(bench, "run_tool", fake)
    deck = "* deck\n.end\n"
    assert bench.run_ngspice(deck, ["x"], cache=tmp_path) == {"x": 1.0}
    assert bench.run_ngspice(deck, ["x"], cache=tmp_path) == {"x": 1.0}
    assert len(calls) == 1
    bench.run_ngspice(deck.replace("deck", "other deck"), ["x"], cache=tmp_path)
    assert len(calls) == 2
    # a cached run that lacks a name now expected is simulated again
    monkeypatch.setattr(bench, "run_tool", lambda *a, **k: calls.append(1) or "IDF x 1\nIDF y 2\n")
    assert bench.run_ngspice(deck, ["x", "y"], cache=tmp_path)["y"] == 2.0
    assert len(calls) == 3


def test_shared_pex_follows_the_gds(tmp_path, monkeypatch):
    """BUILD/pex holds one extraction per layout; a changed GDS is extracted again."""
    import gdstk
    from idealfold.checks import extract
    from idealfold.checks._kit import kit_cell_gds
    g = kit_cell_gds(NAND, tmp_path / "nand.gds")
    runs = []
    real = extract.run_magic
    monkeypatch.setattr(extract, "run_magic", lambda *a, **k: runs.append(1) or real(*a, **k))
    p = extract.shared_pex(g, NAND, tmp_path / "b")
    assert p == tmp_path / "b" / "pex" / f"{NAND}.pex.spice"
    assert extract.shared_pex(g, NAND, tmp_path / "b") == p and len(runs) == 1
    lib = gdstk.read_gds(str(g))
    lib.name = "changed"               # other bytes, same cell
    lib.write_gds(str(g))
    assert extract.shared_pex(g, NAND, tmp_path / "b") == p and len(runs) == 2
