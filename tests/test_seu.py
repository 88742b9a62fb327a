"""The soft-error bench (idealfold.seu): parsing, the polarity rule, and that it
finds upsets where they exist: dlxtp_1 IS upset (the damage test of the bench),
and a broken hldut fails a double upset the correct one survives."""
import math
import re
import shutil
from pathlib import Path

import pytest

from idealfold.checks._common import CheckError
from idealfold.seu import bench, deck, pulse
from idealfold.seu.__main__ import main as seu_main, verdict
from idealfold.seu.cells import PRESETS, LatchSpec, parse_nodes, strike_sets
from idealfold.seu.deck import Case
from idealfold.seu.netlist import injectable

CASES = Path(__file__).parent / "cases"
SCH = CASES / "schematics"
HLDUT = SCH / "if12t__hldut_1.spice"
DLXTP = SCH / "if12t__dlxtp_1.spice"


# ---------------------------------------------------------------- parsing

def test_parse_nodes():
    assert parse_nodes("S1,~S2, Q") == (("S1", "S2", "Q"), frozenset({"S2"}))
    for bad in ("", "S1,S1", "S1,~"):
        with pytest.raises(ValueError):
            parse_nodes(bad)


def test_strike_sets_are_singles_then_every_pair():
    s = strike_sets(PRESETS["if12t__hldut_1"].nodes)
    assert len(s) == 7 + 21 and s[0] == ("S1",) and ("S1", "Q") in s and ("S6", "Q") in s


def test_injectable_adds_sources_inside_the_subckt():
    text, ports = injectable(HLDUT, "if12t__hldut_1", ["S1", "S2", "Q"])
    # in the canonical order of checks.bench.canonical_pex: sorted
    assert ports == sorted(["D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"])
    copy = text[text.index(".subckt if12t__hldut_1__seu"):]
    head = copy.splitlines()[0].split()
    # internal nodes come out as ports to be probed; Q is a port already
    assert head[2:] == ports + ["S1", "seu_dn_S1", "seu_up_S1", "S2", "seu_dn_S2",
                                "seu_up_S2", "seu_dn_Q", "seu_up_Q"]
    body = copy.split(".ends")[0]
    assert "Gseu_dn_S1 S1 VNB seu_dn_S1 0 1" in body       # out of the node
    assert "Gseu_up_S2 VPB S2 seu_up_S2 0 1" in body       # into the node
    # the schematic has no diffusion: estimates are added (junctions clamp, leak)
    assert "ad=" in body and ".end\n" not in text.replace(".ends", "")


def test_injectable_on_extraction_shaped_netlist():
    text, ports = injectable(CASES / "seu/pex_like.spice", "pexlike", ["n1", "n2", "n3", "Q"])
    assert ports == sorted(["VGND", "VNB", "VPB", "VPWR", "D", "GATE", "Q"])
    copy = text[text.index(".subckt pexlike__seu"):]
    assert re.search(r"^C\d+ n1 n2 0.05f$", copy, re.M) and "Gseu_dn_n1 n1 VNB" in copy
    assert copy.count("ad=") == 12          # kept as extracted, none added


def test_injectable_errors_name_the_file():
    with pytest.raises(CheckError, match="if12t__hldut_1.spice.*S9"):
        injectable(HLDUT, "if12t__hldut_1", ["S1", "S9"])
    with pytest.raises(CheckError, match="no .subckt nosuch"):
        injectable(HLDUT, "nosuch", ["S1"])
    with pytest.raises(CheckError, match="no such netlist"):
        injectable(CASES / "nonexistent.spice", "x", ["S1"])


# ---------------------------------------------------------------- polarity, pulse

def test_polarity_rule():
    assert pulse.polarity(1) == "dn" and pulse.polarity(0) == "up"
    with pytest.raises(ValueError):
        pulse.polarity(2)


def test_pair_gets_the_polarity_that_upsets_each_node():
    spec = PRESETS["if12t__hldut_1"]
    job = bench.make_job(spec, "tt_025C_1v80", bench.SHORT)
    job.cases = [Case(("S1", "S2"), 1), Case(("S1", "S2"), 0), Case(("S2", "Q"), 1)]
    _, ports = injectable(HLDUT, spec.cell, list(spec.nodes))
    lines = {l.split()[0]: l.split() for l in deck.netlist_part(job, ports).splitlines()}
    from idealfold.seu.netlist import probe_ports
    order = probe_ports(ports, list(spec.nodes))

    def conn(k, port):
        return lines[f"X{k}"][1 + order.index(port)]
    # stored 1: S1 = 1 is discharged, S2 = 0 is charged; both from the case's source
    assert conn(0, "seu_dn_S1") == "c0" and conn(0, "seu_up_S2") == "c0"
    assert conn(0, "seu_up_S1") == "0" and conn(0, "seu_dn_S2") == "0"
    # stored 0: the opposite
    assert conn(1, "seu_up_S1") == "c1" and conn(1, "seu_dn_S2") == "c1"
    # stored 1: Q = 1 is discharged
    assert conn(2, "seu_dn_Q") == "c2" and conn(2, "seu_up_S2") == "c2"


def test_pulse_carries_its_charge():
    q, n, dt = 100e-15, 200000, 1e-14
    total = sum(pulse.current(i * dt, q) for i in range(n)) * dt
    assert math.isclose(total, q, rel_tol=1e-3)
    assert math.isclose(pulse.gain_per_fc() * (pulse.TAU_FALL - pulse.TAU_RISE), 1e-15)


def test_cli_unknown_cell_needs_a_spec():
    with pytest.raises(CheckError, match="no preset"):
        seu_main(["--netlist", f"other={DLXTP}"])


# ---------------------------------------------------------------- simulation

def test_dlxtp_is_upset(capsys):
    """The bench's damage test: a traditional latch must be upset by a single strike
    on a storage node (and not by one on its buffered output alone)."""
    spec = PRESETS["if12t__dlxtp_1"]
    job = bench.make_job(spec, "tt_025C_1v80", bench.SHORT, ladder=(10, 30, 100, 1000), steps=3)
    jr = bench.run_job(DLXTP, job)
    single = {(r.case.nodes[0], r.case.stored): r for r in jr.cases if len(r.case.nodes) == 1}
    for n in ("n1", "n2", "n3"):
        for v in (0, 1):
            qc = single[(n, v)].qcrit
            assert qc is not None and 10 < qc < 300, (n, v, qc)
    assert single[("Q", 0)].qcrit is None and single[("Q", 1)].qcrit is None
    ok, msg = verdict(spec, [jr], "upset")
    assert ok, msg
    ok, msg = verdict(spec, [jr], "survive")
    assert not ok
    with capsys.disabled():
        print("\nDAMAGE unhardened latch dlxtp_1 (the bench's own damage test) -> caught "
              f"by the SEU bench: Qcrit n1 = {single[('n1', 1)].qcrit:.0f} fC; "
              f"--expect survive: {msg}")


def _broken_hldut(tmp_path) -> Path:
    """hldut_1 with its C-element replaced by a plain inverter of S2."""
    lines = [l for l in HLDUT.read_text().splitlines() if not l.startswith("XMCE_")]
    i = lines.index(".ENDS")
    lines[i:i] = ["XBAD_P Q S2 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12",
                  "XBAD_N Q S2 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41"]
    p = tmp_path / "if12t__hldut_1.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_broken_hldut_fails_a_double_upset_the_correct_one_survives(tmp_path, capsys):
    spec = PRESETS["if12t__hldut_1"]
    # <S2,S3> on a stored 1 is a type-2 upset: S2 stays wrong, the C-element blocks
    cases = [Case(("S2", "S3"), 1), Case(("S2",), 1)]
    out = {}
    for tag, net in (("good", HLDUT), ("broken", _broken_hldut(tmp_path))):
        job = bench.make_job(spec, "tt_025C_1v80", bench.SHORT, ladder=(100, 1000), steps=0)
        job.cases = cases
        out[tag] = {r.case: r for r in bench.run_job(net, job).cases}
    good, broken = out["good"], out["broken"]
    assert all(good[c].held(q, 10e-9, 1.8) for c in cases for q in (100, 1000))
    assert not broken[cases[0]].held(1000, 10e-9, 1.8)
    with capsys.disabled():
        print("\nDAMAGE hldut_1 C-element replaced by an inverter of S2 -> caught by the "
              "SEU bench: <S2,S3> D=1 at 1 pC leaves Q wrong 10 ns later "
              f"(V(Q) = {broken[cases[0]].q[(1000, 10e-9)]:.2f} V; correct cell "
              f"{good[cases[0]].q[(1000, 10e-9)]:.2f} V)")


def test_report_compare_and_extracted_netlist(tmp_path, capsys, library_build):
    """`make seu`'s form: dlxtp_1 on its extraction (CELL=pex, extracted from BUILD/gds:
    here a copy of the built cell's), the report compared with a committed copy; one
    changed critical charge fails."""
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    shutil.copy(library_build / "gds" / "if12t__dlxtp_1.gds", build / "gds")
    args = ["--netlist", "if12t__dlxtp_1=pex", "--build", str(build), "--short",
            "tt_025C_1v80", "--long", "", "--ladder", "30,300", "--steps", "1",
            "--report", str(tmp_path / "seu.md")]
    assert seu_main(args) == 0
    assert (build / "pex" / "if12t__dlxtp_1.pex.spice").is_file()
    good = (tmp_path / "seu.md").read_text()
    assert "build/pex/if12t__dlxtp_1.pex.spice" in good
    committed = tmp_path / "committed.md"
    args[-1] = str(tmp_path / "again.md")
    row = next(l for l in good.splitlines() if l.startswith("| n1 |"))
    committed.write_text(good.replace(row, row.replace("| n1 |", "| n1 | 1", 1)))
    assert seu_main(args + ["--compare", str(committed)]) == 1
    # the rerun equals the first run, so the changed row alone failed it (a rerun
    # compared with an equal committed report exits 0: that is `make seu` itself)
    assert (tmp_path / "again.md").read_text() == good
    with pytest.raises(CheckError, match="--compare needs --report"):
        seu_main(["--netlist", f"if12t__dlxtp_1={DLXTP}", "--compare", str(committed)])
    with capsys.disabled():
        print("\nDAMAGE committed reports/seu.md with one critical charge changed -> caught "
              "by `make seu` (--compare)")
