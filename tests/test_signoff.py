"""Sign-off driver (idealfold.checks.signoff): a clean run on freshly generated cells,
and damaged layouts that the SAME sign-off code must catch.

Every damage test runs `signoff.check_cell` (the function the sign-off pool runs
for each cell) on a build folder holding the damaged cell, and prints one line
`DAMAGE <what> -> caught by <check>` (conftest's `say`). The damage is a GDS edit of a
copy of a correct cell (tests/planted.py, deliberate test bugs); the generator has no
fault option. A fault made by tests/planted.py says "(planted)" in its <what>, and the
README names each one (tests/test_damage_names.py).
"""
import json
import re
import shutil
from pathlib import Path

import pytest

import planted
from idealfold.cellgen.generate import generate
from idealfold.checks import signoff
from idealfold.views.function import truth_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SCHEMATICS = ROOT / "tests/cases/schematics"
TAP = "if12t__tap_1"
NAND2 = "if12t__nand2_1"
AOI21 = "if12t__aoi21_1"
INV = "if12t__inv_1"
OAI211 = "if12t__oai211_1"
OAI22 = "if12t__oai22_1"


def _gen(cell: str, build: Path) -> Path:
    return generate(CELLS / f"{cell}.spice", build).gds


def _check(cell: str, build: Path, stages: set | None = None) -> dict:
    return signoff.check_cell(cell, str(build), str(CELLS), str(SCHEMATICS),
                              str(build / "work"), stages=stages)


@pytest.fixture(scope="module")
def clean_build(tmp_path_factory):
    """tap_1, inv_1, nand2_1, aoi21_1, oai211_1, oai22_1 generated through the API
    into a fresh folder."""
    b = tmp_path_factory.mktemp("build")
    for c in (TAP, INV, NAND2, AOI21, OAI211, OAI22):
        _gen(c, b)
    return b


def _damaged_build(clean: Path, tmp: Path, cell: str) -> Path:
    """A build folder with the tap and a copy of cell's GDS (to be edited)."""
    (tmp / "gds").mkdir(parents=True)
    for c in (TAP, cell):
        shutil.copy(clean / "gds" / f"{c}.gds", tmp / "gds" / f"{c}.gds")
    return tmp


def _copy(clean: Path, tmp: Path, cell: str) -> Path:
    """The GDS of cell's copy in a fresh damaged build (see _damaged_build)."""
    return _damaged_build(clean, tmp, cell) / "gds" / f"{cell}.gds"


# ------------------------------------------------------------------ clean sign-off

@pytest.fixture(scope="module")
def signed_off(clean_build, tmp_path_factory):
    """The command line on two fresh cells (and the tap), on the shared bench."""
    tmp = tmp_path_factory.mktemp("so")
    rep = tmp / "signoff.md"
    rc = signoff.main(["--build", str(clean_build), "--cells", str(CELLS),
                       "--schematics", str(SCHEMATICS), "--work", str(tmp / "w"),
                       "-j", "3", "--only", "inv_1", "nand2_1", "tap_1",
                       "--report", str(rep)])
    return rc, rep


def test_signoff_clean_cells(signed_off):
    """Every stage PASS, exit 0."""
    rc, rep = signed_off
    data = json.loads(rep.with_suffix(".json").read_text())
    bad = {r["cell"]: {s: v for s, v in r["stages"].items() if v["status"] != "PASS"}
           for r in data["cells"] if r["result"] != "PASS"}
    assert rc == 0 and not bad, bad
    by = {r["cell"]: r for r in data["cells"]}
    for c in (INV, NAND2):
        st = by[c]["stages"]
        assert st["magic_drc"]["count"] == 0 and st["klayout_drc"]["count"] == 0
        assert (st["func_tt"]["checked"] == st["func_ss"]["checked"] == st["func_ff"]["checked"]
                == 2 ** (1 + (c == NAND2)))
        for corner in ("tt", "ss", "ff"):
            assert 5 < st[f"delay_{corner}"]["tplh_ps"] < 1000
            assert 5 < st[f"delay_{corner}"]["tphl_ps"] < 1000
        # ss is slower than tt, ff faster
        assert st["delay_ss"]["tphl_ps"] > st["delay_tt"]["tphl_ps"] > st["delay_ff"]["tphl_ps"]
    assert by[TAP]["stages"]["lvs"]["nets"] == [["VGND", "VNB"], ["VPB", "VPWR"]]
    assert "| nand2_1 | 4 |" in rep.read_text()


def test_signoff_shares_its_simulations_with_the_views(clean_build, signed_off,
                                                       monkeypatch):
    """After the sign-off, the characterisation of the same cells builds the same decks,
    finds their numbers in BUILD/sim and runs no ngspice on them (nor Magic: the
    parasitic netlists are the sign-off's, in BUILD/pex). The one deck a cell and corner
    it runs is the pin capacitance bench's (idealfold.views.pincheck), which the
    sign-off does not simulate (answered here with made-up charges)."""
    import re
    from idealfold.checks import bench, extract
    from idealfold.views import characterize
    runs, magic = [], []

    def fake_ngspice(cmd, cwd, *a, **k):
        deck = (Path(cwd) / "deck.spice").read_text()
        runs.append(deck.splitlines()[0])
        return "\n".join(f"IDF {n} 1e-15" for n in re.findall(r"echo IDF (\S+)", deck))
    monkeypatch.setattr(bench, "run_tool", fake_ngspice)
    monkeypatch.setattr(extract, "run_magic", lambda *a, **k: magic.append(a) or "")
    assert (clean_build / "pex" / f"{NAND2}.pex.spice").is_file()
    res = {c: [characterize.characterize_cell(
        CELLS / f"{n}.spice", clean_build / "pex" / f"{n}.pex.spice", c, 1.0,
        cache=clean_build / "sim") for n in (INV, NAND2)] for c in ("tt", "ss", "ff")}
    assert magic == []
    assert sorted(runs) == sorted(f"* idealfold pin capacitance {n} {c}"
                                  for c in ("tt", "ss", "ff") for n in (INV, NAND2)), runs
    assert all(r["arcs"] and r["corner"] == c for c, rs in res.items() for r in rs)


def test_signoff_array_clean(clean_build, tmp_path):
    r = signoff.check_array([INV, NAND2, AOI21], str(clean_build), str(tmp_path))
    assert r["result"] == "PASS", r
    assert r["stages"]["magic_drc"]["count"] == 0 and r["stages"]["klayout_drc"]["count"] == 0


def test_missing_cell_is_fail_not_crash(clean_build, tmp_path):
    r = _check("if12t__nor2_1", clean_build)  # not generated in clean_build
    assert r["result"] == "FAIL" and r["stages"]["gen"]["status"] == "FAIL"
    # a build log naming the cell as failed makes an existing (stale) GDS a FAIL too
    log = tmp_path / "build.log"
    log.write_text(f"[3/4] error: cells/{NAND2}.spice:3: {NAND2}: cannot route net Y\n")
    r = signoff.check_cell(NAND2, str(clean_build), str(CELLS), str(SCHEMATICS),
                           str(tmp_path / "w"), build_log=str(log), stages={"gen"})
    assert r["result"] == "FAIL" and "stale" in r["stages"]["gen"]["error"]


def test_error_is_never_a_pass(clean_build, tmp_path):
    """A stage whose tool cannot run is ERROR, and the cell FAILs."""
    b = _damaged_build(clean_build, tmp_path, INV)
    (b / "gds" / f"{INV}.gds").write_bytes(b"not a gds")
    r = _check(INV, b)
    assert r["result"] == "FAIL" and r["stages"]["gen"]["status"] == "ERROR"
    # the DRC sheet: an ERROR for the broken cell, the others still checked
    sheet = signoff.check_sheet([INV, TAP], str(b), str(tmp_path))["stages"]
    assert {v["status"] for v in sheet[INV].values()} == {"ERROR"}, sheet[INV]
    assert {v["status"] for v in sheet[TAP].values()} == {"PASS"}, sheet[TAP]


def test_find_arcs():
    arcs, notes = signoff.find_arcs(truth_table(CELLS / f"{NAND2}.spice"))
    assert sorted(signoff.arc_name(a) for a in arcs) == ["A->Y [B=1]", "B->Y [A=1]"]
    arcs, _ = signoff.find_arcs(truth_table(CELLS / f"{AOI21}.spice"))
    # B1 -> Y is sensitised by three side assignments (A1 & A2 = 0)
    assert sum(a["pin"] == "B1" for a in arcs) == 3
    # the C-element has no single-input arc: A, B and C switched together
    arcs, notes = signoff.find_arcs(truth_table(CELLS / "if12t__mullerc3_1.spice"))
    assert {tuple(sorted(a["group"])) for a in arcs if a["pin"] == "A"} == {("A", "B", "C")}
    assert notes


def test_sim_one_ngspice_per_corner(clean_build, monkeypatch):
    """check_cell runs functional + all delay arcs of a corner in ONE ngspice process,
    and still checks every vector and times every sensitising side assignment."""
    from idealfold.checks import bench
    runs = []
    real = bench.run_ngspice
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, names, *a: runs.append(deck)
                        or real(deck, names, *a))
    r = _check(AOI21, clean_build, {"gen", "pex", "func_tt", "func_ss", "func_ff",
                                    "delay_tt", "delay_ss", "delay_ff"})
    bad = {s: v for s, v in r["stages"].items() if v["status"] not in ("PASS", "SKIPPED")}
    assert not bad, bad
    assert len(runs) == 3  # tt, ss and ff
    st = r["stages"]
    arcs, _ = signoff.find_arcs(truth_table(CELLS / f"{AOI21}.spice"))
    for corner in ("tt", "ss", "ff"):
        assert st[f"func_{corner}"]["checked"] == 8
        d = st[f"delay_{corner}"]
        assert sorted(d["arcs"]) == sorted(signoff.arc_name(a) for a in arcs)
        assert d["tplh_ps"] == max(v["tplh_ps"] for v in d["arcs"].values())
        assert d["tphl_ps"] == max(v["tphl_ps"] for v in d["arcs"].values())
    assert st["delay_ss"]["tphl_ps"] > st["delay_tt"]["tphl_ps"] > st["delay_ff"]["tphl_ps"]
    assert "sim_tt" in r["times"] and "sim_ss" in r["times"] and "sim_ff" in r["times"]


# ------------------------------------------------------------------ damage: DRC

@pytest.mark.parametrize("name,layer,space,size,magic_rule,klayout_rule", [
    ("li1", (67, 20), 0.17, (0.17, 0.40), "li.3", "li.3"),
    ("met1", (68, 20), 0.14, (0.20, 0.60), "met1.2", "m1.2"),
])
def test_damage_spacing(clean_build, tmp_path, say, name, layer, space, size,
                        magic_rule, klayout_rule):
    """Caught by the per-cell DRC (check_cell) and, with the same counts and rules, by
    the sign-off's one-run-per-tool sheet (check_sheet), in nand2_1's row alone: the
    clean inv_1 and tap_1 on the same sheet stay at 0."""
    b = _damaged_build(clean_build, tmp_path, NAND2)
    shutil.copy(clean_build / "gds" / f"{INV}.gds", b / "gds" / f"{INV}.gds")
    box = planted.spacing_cut(b / "gds" / f"{NAND2}.gds", NAND2, layer, space, *size)
    r = _check(NAND2, b, {"gen", "magic_drc", "klayout_drc"})
    m, k = r["stages"]["magic_drc"], r["stages"]["klayout_drc"]
    assert m["status"] == "FAIL" and m["count"] > 0, m
    assert k["status"] == "FAIL" and k["count"] > 0, k
    assert any(magic_rule in rule for rule in m["by_rule"]), m["by_rule"]
    assert any(rule == klayout_rule for rule in k["by_rule"]), k["by_rule"]
    assert r["result"] == "FAIL"
    sheet = signoff.check_sheet([INV, NAND2, TAP], str(b), str(tmp_path))["stages"]
    for s in ("magic_drc", "klayout_drc"):
        assert sheet[NAND2][s] == r["stages"][s], (s, sheet[NAND2][s], r["stages"][s])
        for c in (INV, TAP):
            assert sheet[c][s] == {"status": "PASS", "count": 0, "by_rule": {}}, (c, s)
    say(f"DAMAGE nand2_1 {name} spacing cut to {space / 2:.3f} um (planted) -> caught by "
        f"magic_drc {m['by_rule']} and klayout_drc {k['by_rule']}, per cell and on the "
        f"sheet (nand2_1's row only); the added {name} shape: {box} um")


def _kit_spacing(magic_rule: str, klayout_rule: str) -> float:
    """A spacing rule's value (um) as the kit states it to both DRCs: its Magic tech file
    (`spacing ... <nm> touching_ok "... (rule)"`) and its KLayout deck
    (`.space(<um>, euclidian).output("rule"`), which must agree."""
    from idealfold.checks._common import KIT, KLAYOUT_DECK
    tech = (KIT / "libs.tech/magic/sky130A.tech").read_text().replace("\\\n", " ")
    m = re.findall(rf"^\s*spacing\s+\S+\s+\S+\s+(\d+)\s+touching_ok\s+\"[^\"]*"
                   rf"\({re.escape(magic_rule)}\)\"", tech, re.M)
    k = re.findall(rf"\.space\(([\d.]+), euclidian\)\.output\(\"{re.escape(klayout_rule)}\"",
                   KLAYOUT_DECK.read_text())
    assert len(m) == 1 and len(k) == 1, (magic_rule, m, klayout_rule, k)
    assert int(m[0]) / 1000 == float(k[0]), (m, k)
    return float(k[0])


@pytest.mark.parametrize("past", [True, False], ids=["one step under", "at the limit"])
@pytest.mark.parametrize("name,layer,size,magic_rule,klayout_rule", [
    ("li1", (67, 20), (0.17, 0.40), "li.3", "li.3"),
    ("met1", (68, 20), (0.20, 0.60), "met1.2", "m1.2"),
])
def test_spacing_at_the_limit(clean_build, tmp_path, say, name, layer, size, magic_rule,
                              klayout_rule, past):
    """The kit's spacing rule (0.17 um li1, 0.14 um met1; read from its Magic tech file
    and KLayout deck): a shape added one 5 nm grid step closer than the rule to one
    shape of nand2_1, facing it edge to edge, fails both DRCs, per cell and on the
    sheet (nand2_1's row alone); the same shape exactly at the rule passes both.
    Measured on this kit: Magic and KLayout both report a gap below the rule and
    neither reports one equal to it."""
    space = _kit_spacing(magic_rule, klayout_rule)
    assert space == {"li1": 0.17, "met1": 0.14}[name]       # the rules the README names
    gap = round(space - 0.005, 3) if past else space
    b = _damaged_build(clean_build, tmp_path, NAND2)
    shutil.copy(clean_build / "gds" / f"{INV}.gds", b / "gds" / f"{INV}.gds")
    box = planted.spacing_cut(b / "gds" / f"{NAND2}.gds", NAND2, layer, space, *size,
                              gap=gap)
    r = _check(NAND2, b, {"gen", "magic_drc", "klayout_drc"})
    sheet = signoff.check_sheet([INV, NAND2, TAP], str(b), str(tmp_path))["stages"]
    for s in ("magic_drc", "klayout_drc"):
        assert sheet[NAND2][s] == r["stages"][s], (s, sheet[NAND2][s], r["stages"][s])
        for c in (INV, TAP):
            assert sheet[c][s] == {"status": "PASS", "count": 0, "by_rule": {}}, (c, s)
    m, k = r["stages"]["magic_drc"], r["stages"]["klayout_drc"]
    if not past:
        assert m == k == {"status": "PASS", "count": 0, "by_rule": {}}, (m, k)
        return          # (the cell's result stays FAIL: its other stages were SKIPPED)
    assert m["status"] == "FAIL" and m["count"] > 0, m
    assert all(rule.endswith(f"< {space:g}um ({magic_rule})") for rule in m["by_rule"]), m
    assert k["status"] == "FAIL" and set(k["by_rule"]) == {klayout_rule}, k
    assert r["result"] == "FAIL"
    say(f"DAMAGE nand2_1 {name} spacing {gap:.3f} um, one 5 nm step under {klayout_rule} "
        f"(planted) -> caught by magic_drc {m['by_rule']} and klayout_drc {k['by_rule']}, "
        f"per cell and on the sheet (nand2_1's row only); at {space:.3f} um both pass; "
        f"the added {name} shape: {box} um")


def test_sheet_row_without_taps(clean_build, tmp_path, say):
    """Rows far enough apart that no row lends its taps to another: with fill_1 in
    place of the tap, inv_1's row (fill | inv_1 | fill) shows the tapless cell's
    nwell.4/LU.2/LU.3 although the tap_1 row of the same sheet has taps, each row with
    the counts and rules of its own fill | cell | fill."""
    from idealfold.checks.arrays import tap_cell_tap
    from idealfold.checks.klayout_drc import klayout_drc
    from idealfold.checks.magic_drc import magic_drc
    from idealfold.checks.sheet_drc import sheet_drc
    fill = "if12t__fill_1"
    _gen(fill, tmp_path)
    gds = {c: clean_build / "gds" / f"{c}.gds" for c in (INV, TAP)}
    got, _ = sheet_drc([(gds[TAP], TAP), (gds[INV], INV)],
                       tmp_path / "gds" / f"{fill}.gds", fill, tmp_path)
    for c in (TAP, INV):
        one = tap_cell_tap(gds[c], c, tmp_path / "gds" / f"{fill}.gds", fill,
                           tmp_path / f"{c}_fcf.gds", f"{c}_fcf")
        assert got[c]["magic_drc"] == magic_drc(one, f"{c}_fcf"), c
        assert got[c]["klayout_drc"] == klayout_drc(one, f"{c}_fcf"), c
    rules = {r.split("(")[-1].rstrip(")") for r in got[INV]["magic_drc"].by_rule}
    assert {"nwell.4", "LU.2", "LU.3"} <= rules, got[INV]["magic_drc"].by_rule
    assert got[TAP]["magic_drc"].total == 0, got[TAP]["magic_drc"].by_rule
    say(f"DAMAGE inv_1 without taps (fill_1 | inv_1 | fill_1) on a sheet with a tap_1 row "
        f"-> caught by magic_drc {got[INV]['magic_drc'].by_rule} on the sheet, as per cell; "
        "the tap_1 row clean")


# ------------------------------------------------------------------ damage: LVS

def test_lvs_control(clean_build):
    r = _check(NAND2, clean_build, {"gen", "lvs"})
    assert r["stages"]["lvs"]["status"] == "PASS", r["stages"]["lvs"]


def test_damage_dropped_route(clean_build, tmp_path, say):
    """nand2_1 with the in-cell routing of output Y (joining the two pfet drains and the
    nfet drain) removed from a copy: only Y's li1 over its contacts stays."""
    gds = _copy(clean_build, tmp_path, NAND2)
    cut = planted.drop_route(gds, NAND2, "Y")
    r = _check(NAND2, gds.parents[1], {"gen", "lvs"})
    assert r["stages"]["lvs"]["status"] == "FAIL", r["stages"]["lvs"]
    assert r["result"] == "FAIL"
    say(f"DAMAGE nand2_1 routing of output Y removed (planted) -> caught by lvs: "
        f"{r['stages']['lvs']['error'][:160]}; {len(cut)} shapes removed")


def test_damage_removed_licon(clean_build, tmp_path, say):
    """Remove the only licon of input A's poly pad (A's li1 pin no longer reaches its gate)."""
    gds = _copy(clean_build, tmp_path, NAND2)
    box = planted.remove_pad_licon(gds, NAND2, "A")
    r = _check(NAND2, gds.parents[1], {"gen", "lvs"})
    assert r["stages"]["lvs"]["status"] == "FAIL", r["stages"]["lvs"]
    say(f"DAMAGE nand2_1 the licon of pin A removed (planted) -> caught by lvs: "
        f"{r['stages']['lvs']['error'][:160]}; the licon at {box} um")


# ------------------------------------------------------------------ damage: simulation

def test_sim_control(clean_build):
    r = _check(AOI21, clean_build, {"gen", "pex", "func_tt"})
    assert r["stages"]["func_tt"]["status"] == "PASS", r["stages"]["func_tt"]


def test_damage_swapped_pins(clean_build, tmp_path, say):
    """aoi21_1 with the names of its pins A1 and B1 exchanged on a copy (labels only)."""
    gds = _copy(clean_build, tmp_path, AOI21)
    assert planted.swap_labels(gds, AOI21, "A1", "B1") == 4   # li1 and met1 of each
    r = _check(AOI21, gds.parents[1], {"gen", "pex", "func_tt"})
    f = r["stages"]["func_tt"]
    assert f["status"] == "FAIL", f
    assert r["result"] == "FAIL"
    say("DAMAGE aoi21_1 pins A1/B1 swapped (planted) -> caught by func_tt: "
        + f["error"].split(",")[0])


# ------------------------------------------------------------------ planted fault: LVS

@pytest.mark.parametrize("cell", [OAI211, OAI22])
def test_damage_cut_jumper(clean_build, tmp_path, say, cell):
    """One li1 jumper removed from a copy (planted.cut_li1_jumper: the li1 shape that,
    holding no licon, alone joins two contacts at different x; a router's li1 run
    before an li1 rail): LVS must fail, and passes on the clean cell. oai211_1 routes
    on met1 and has no li1 run, so its jumper is an li1 rail; oai22_1's is a run."""
    line = {OAI211: "DAMAGE oai211_1 one li1 jumper removed (planted)",
            OAI22: "DAMAGE oai22_1 one li1 jumper removed (planted)"}[cell]
    assert _check(cell, clean_build, {"gen", "lvs"})["stages"]["lvs"]["status"] == "PASS"
    gds = _copy(clean_build, tmp_path, cell)
    cut = planted.cut_li1_jumper(gds, cell)
    r = _check(cell, gds.parents[1], {"gen", "lvs"})
    lv = r["stages"]["lvs"]
    assert lv["status"] == "FAIL", (cut, lv)
    assert r["result"] == "FAIL"
    say(f"{line} -> caught by lvs: {lv['error'][:160]}; the jumper: "
        f"{'an li1 rail' if cut['rail'] else 'an li1 run'} {cut['box']} um, alone joining "
        f"the contacts at x {cut['x']} um")


def test_damage_inner_node_cut(clean_build, tmp_path, say):
    """oai211_1 with the in-cell routing of inner node n_b (between the A1/A2 and B1
    nfets) removed from a copy: the node is cut into pieces and LVS must fail."""
    gds = _copy(clean_build, tmp_path, OAI211)
    cut = planted.drop_route(gds, OAI211, "n_b")
    r = _check(OAI211, gds.parents[1], {"gen", "lvs"})
    lv = r["stages"]["lvs"]
    assert lv["status"] == "FAIL", lv
    say(f"DAMAGE oai211_1 inner node n_b cut (planted) -> caught by lvs: {lv['error'][:160]}"
        f"; {len(cut)} shapes removed")


def test_damage_li1_over_contact(clean_build, tmp_path, say):
    """oai211_1 with the li1 over one diffusion contact removed from a copy, no
    connection lost (planted.cut_li1_over_contact): the DRCs must fail. LVS is run too
    and its verdict printed; it is not what must catch this."""
    gds = _copy(clean_build, tmp_path, OAI211)
    box = planted.cut_li1_over_contact(gds, OAI211)
    r = _check(OAI211, gds.parents[1], {"gen", "magic_drc", "klayout_drc", "lvs"})
    m, k = r["stages"]["magic_drc"], r["stages"]["klayout_drc"]
    assert m["status"] == "FAIL" and m["count"] > 0, m
    assert k["status"] == "FAIL" and k["count"] > 0, k
    assert r["result"] == "FAIL"
    say(f"DAMAGE oai211_1 li1 over a diffusion contact removed (planted) -> caught by "
        f"magic_drc {m['by_rule']} and klayout_drc {k['by_rule']}; lvs "
        f"{r['stages']['lvs']['status']}; the li1 at {box} um")


# ------------------------------------------------------- committed report comparison

def test_report_compare_ignores_run_times_only(tmp_path, say):
    """`make check` writes build/reports/signoff.md and compares it with the committed
    reports/signoff.md: the date, the time column and the Timing section may differ,
    nothing else."""
    committed = ROOT / "reports" / "signoff.md"
    text = committed.read_text()
    rerun = re.sub(r" on \d{4}-\d\d-\d\d \d\d:\d\d;", " on 2099-01-02 03:04;", text)
    rerun = re.sub(r"\| [\d.]+ \| (PASS|\*\*FAIL\*\*) \|$", r"| 99.9 | \1 |", rerun, flags=re.M)
    rerun = rerun.replace("- signoff wall:", "- signoff wall: 1.0 s\n- was:")
    assert rerun != text
    new = tmp_path / "signoff.md"
    new.write_text(rerun)
    assert signoff.compare_reports(new, committed) == []
    row = next(l for l in rerun.splitlines() if l.startswith("| nand2_1 |"))
    cols = row.split(" | ")
    header = next(l for l in rerun.splitlines() if l.startswith("| cell |")).split(" | ")
    assert len(header) == len(cols)
    for what, bad in (("tPLH tt", "1.0"), ("sites", "5"), ("Magic DRC", "2"),
                      ("LVS", "**FAIL**")):
        i = header.index(what)            # the column the line names is the one damaged
        damaged = cols[:i] + [bad] + cols[i + 1:]
        new.write_text(rerun.replace(row, " | ".join(damaged)))
        diffs = signoff.compare_reports(new, committed)
        assert diffs and "differs" in diffs[0], (what, diffs)
        got = next(d.strip() for d in diffs if d.strip().startswith("+|"))
        say(f"DAMAGE nand2_1 {what} {cols[i]} -> {bad} in the sign-off report -> caught by "
            f"the committed-report comparison: {got[:70]}")
    assert signoff.compare_reports(new, tmp_path / "none.md")


def test_differences_is_the_one_committed_output_comparison(tmp_path):
    """checks._common.differences, used by the sign-off, views, density and seu
    comparisons: equal -> []; a changed byte, a changed line, a missing file -> a
    header naming the committed file and the diff lines, at most `limit`."""
    from idealfold.checks._common import differences
    f = tmp_path / "committed.md"
    f.write_text("a\nb\nc\n")
    assert differences(f, "a\nb\nc\n", "new") == []
    assert differences(f, "a\nb\nc", "new")                  # a lost final newline
    d = differences(f, "a\nB\nc\n", "new", limit=1, hint="; rerun")
    assert d[0] == f"{f} differs from new (5 diff lines; rerun):" and len(d) == 2
    assert differences(tmp_path / "none.md", "x", "new") == [
        f"missing committed file {tmp_path / 'none.md'}"]
    upper = lambda t: [l.upper() for l in t.splitlines()]   # noqa: E731
    assert differences(f, "A\nB\nC\n", "new", facts=upper) == []
