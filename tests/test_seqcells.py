"""Issue 11 cells and block: flip-flop netlists (composed cells, pieces, flat LVS
schematics, schematic-level ngspice), the antenna diode and the fillers, the
platform's CDL and `make drc` deck, and the synchronous block's RTL against its
reference. Every check also runs on a damaged copy that it must catch."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests"))

import seqbench as SB  # noqa: E402
from idealfold.cellgen.generate import generate  # noqa: E402
from idealfold.checks._common import CheckError  # noqa: E402
from idealfold.checks.lvs import lvs, lvs_gds  # noqa: E402
from idealfold.compose import is_composed  # noqa: E402
from idealfold.netlist import read_subckt  # noqa: E402
from idealfold.sizing.sizer import FIXED, W_MIN, cell_files, read_rule, size_cell  # noqa: E402
from idealfold.tech import template as T  # noqa: E402
from idealfold.sizing.spice import parse  # noqa: E402

CELLS = REPO / "cells"
SCH = REPO / "tests" / "cases" / "schematics"
SYNC = REPO / "tests" / "cases" / "block_sync"
COMPOSED = sorted(p.stem for p in CELLS.glob("if12t__*.spice") if is_composed(p))
LATCHES = ["if12t__hldut_1"]      # composed on planned trunks (tests/test_trunks.py)
PIECES = sorted((CELLS / "pieces").glob("*.spice"))
HAVE = {t: shutil.which(t) for t in ("netgen", "ngspice", "iverilog", "magic", "klayout")}


def need(*tools):
    missing = [t for t in tools if not HAVE[t]]
    if missing and os.environ.get("CI") == "true":
        pytest.fail(f"tools missing under CI: {missing}")
    return pytest.mark.skipif(bool(missing), reason=f"{missing} not on PATH")


# ------------------------------------------------------------------ pieces

def test_flop_set_complete():
    assert COMPOSED == sorted(list(SB.FLOPS) + LATCHES)
    for c in COMPOSED:
        assert (SCH / f"{c}.spice").is_file(), c


@pytest.mark.parametrize("path", PIECES, ids=[p.stem for p in PIECES])
def test_piece_rules(path):
    """A piece is a valid cell netlist (reader: models, bodies, l=0.15, ports). A
    sized piece has at most 12 transistors, sized by the sizer's rule (scale 1); a
    `sizing: fixed` piece (the HLDUT pieces: the paper's W/L) is left alone by the
    sizer, says why, and draws every device as one finger of the template."""
    sub = read_subckt(path)
    sp = parse(path)
    if FIXED.search(path.read_text()):
        assert path not in cell_files(CELLS)
        assert re.search(r"sizing: fixed\. \S+", path.read_text()), "no reason given"
        lim = {"n": T.N_MAX / 1000, "p": T.P_MAX / 1000}
        for d in sub.devices:
            assert W_MIN <= d.w <= lim[d.kind], (d.name, d.w)
        return
    assert 0 < len(sub.devices) <= 12
    rule = read_rule(CELLS / "SIZING.md")
    want = {s.device: s.w for s in size_cell(sp, rule, (1.0, 1.0))}
    assert {d.name: d.w for d in sp.devices} == want


def test_composed_cells_use_known_pieces():
    for c in COMPOSED:
        flat, _ = SB.flatten(c)
        assert len(flat.devices) in ((52,) if c in LATCHES else (28, 32, 36)), \
            (c, len(flat.devices))
    bad = "XQ SL VGND VNB VPB VPWR Q if12t_p__nosuch\n"
    text = (CELLS / "if12t__dfxtp_1.spice").read_text()
    with pytest.raises(SB.ComposedError):
        SB.flatten("if12t__dfxtp_1", re.sub(r"XQ .*\n", bad, text))


# ------------------------------------------------------------------ LVS

def _flat_lvs(tmp_path, cell, text=None):
    lay = tmp_path / f"{cell}_flat.spice"
    lay.write_text(SB.flat_subckt_text(cell, text=text, diffusion=False) + "\n")
    return lvs(lay, SCH / f"{cell}.spice", cell, reference=CELLS / f"{cell}.spice")


@need("netgen")
@pytest.mark.parametrize("cell", COMPOSED)
def test_composed_matches_hand_schematic(tmp_path, cell):
    """The composed netlist, flattened, against the flat schematic of tests/cases/schematics."""
    res = _flat_lvs(tmp_path, cell)
    assert res.match, res.details


@need("netgen")
def test_composed_lvs_catches_damage(tmp_path):
    text = (CELLS / "if12t__dfrtp_1.spice").read_text()
    # the slave latch on the master's clock phase
    bad = text.replace("XS M CLKP CLKN RESET_B", "XS M CLKN CLKP RESET_B")
    assert bad != text
    res = _flat_lvs(tmp_path, "if12t__dfrtp_1", bad)
    assert not res.match
    print("DAMAGE dfrtp_1 slave clock phases swapped -> caught by LVS vs flat schematic")
    # the 2x output stage replaced by the 1x one
    text = (CELLS / "if12t__dfxtp_2.spice").read_text()
    res = _flat_lvs(tmp_path, "if12t__dfxtp_2", text.replace("if12t__inv_2", "if12t__inv_1"))
    assert not res.match
    print("DAMAGE dfxtp_2 output inverter 1x -> caught by LVS (widths)")


# ------------------------------------------------------------------ simulation

def _damaged_flops() -> dict:
    def comp(c):
        return (CELLS / f"{c}.spice").read_text()
    return {
        # slave on the master's phase: a pair of latches open together
        "bad_dfxtp_phase": ("if12t__dfxtp_1",
                            comp("if12t__dfxtp_1").replace("XS M CLKP CLKN", "XS M CLKN CLKP")),
        # reset does not reach the slave: a plain latch there
        "bad_dfrtp_slave": ("if12t__dfrtp_1",
                            comp("if12t__dfrtp_1").replace(
                                "XS M CLKP CLKN RESET_B VGND VNB VPB VPWR SL if12t_p__latchr",
                                "XS M CLKP CLKN VGND VNB VPB VPWR SL if12t_p__latch")),
        # enable mux inputs swapped: DE=1 keeps, DE=0 loads
        "bad_edfxtp_mux": ("if12t__edfxtp_1",
                           comp("if12t__edfxtp_1").replace("XMX Q D DE", "XMX D Q DE")),
    }


@need("ngspice")
def test_flops_functional_tt_and_damage():
    """Every flip-flop at tt against the cycle model (capture on the rising edge,
    hold otherwise, asynchronous reset/set overriding the clock, enable), and
    three damaged copies in the same run, each with mismatches."""
    bad = _damaged_flops()
    for v in bad.values():
        assert v[1] != (CELLS / f"{v[0]}.spice").read_text()
    res = SB.functional("tt", extra=bad)
    for c in SB.FLOPS:
        assert res[c]["checked"] >= 70, (c, res[c]["checked"])
        assert res[c]["mismatches"] == [], (c, res[c]["mismatches"][:3])
    for name in bad:
        assert res[name]["mismatches"], name
        print(f"DAMAGE {name} -> caught by seqbench.functional "
              f"({len(res[name]['mismatches'])} of {res[name]['checked']} samples)")


def test_cycle_model():
    """The bench's model: a reset pulse over an edge wins; DE=0 keeps Q."""
    plan = {"d": [1] * SB.CYCLES, "de": None, "kind": "reset", "ctrl": "RESET_B",
            "pulses": [(3.4 * SB.PERIOD, 4.2 * SB.PERIOD)]}
    P = SB.PERIOD
    assert SB.expected(plan, 3.3 * P) == 1
    assert SB.expected(plan, 3.6 * P) == 0          # forced, edge at 3.5 P ignored
    assert SB.expected(plan, 4.3 * P) == 0          # released, no edge since
    assert SB.expected(plan, 4.6 * P) == 1          # edge at 4.5 P captures D
    plan = {"d": [k % 2 for k in range(SB.CYCLES)], "de": [1, 1, 0, 0] + [1] * 36,
            "kind": "enable", "ctrl": "DE", "pulses": []}
    assert SB.expected(plan, 1.6 * P) == 1 and SB.expected(plan, 2.6 * P) == 1
    assert SB.expected(plan, 3.6 * P) == 1 and SB.expected(plan, 4.6 * P) == 0


# ------------------------------------------------------------------ diode and fillers

@need("magic", "netgen")
def test_diode_lvs_and_lef(tmp_path):
    from idealfold.views.lef import build_macro
    g = generate(CELLS / "if12t__diode_2.spice", tmp_path)
    res = lvs_gds(g.gds, "if12t__diode_2", SCH / "if12t__diode_2.spice", tmp_path / "lvs")
    assert res.match, res.details
    m = build_macro(g.gds, CELLS)
    assert m.cls == "CORE ANTENNACELL"
    pin = [p for p in m.pins if p[0] == "DIODE"][0]
    assert pin[1] == "INPUT" and pin[5][0] == "ANTENNADIFFAREA"
    assert pin[5][1] == 385 * 1280                      # nm^2 of the drawn diffusion
    # damaged schematic: a diode of the wrong size (netgen compares area, perimeter)
    sch = (SCH / "if12t__diode_2.spice").read_text().replace("area=4.928e+11", "area=3.5e+11")
    bad = tmp_path / "bad_diode.spice"
    bad.write_text(sch)
    res = lvs_gds(g.gds, "if12t__diode_2", bad, tmp_path / "lvs_bad")
    assert not res.match
    print("DAMAGE diode_2 schematic area -29 % -> caught by netgen LVS (properties)")
    # damaged schematic: no diode at all
    bad.write_text(re.sub(r"^Xant .*\n", "", sch, flags=re.M))
    try:
        caught = not lvs_gds(g.gds, "if12t__diode_2", bad, tmp_path / "lvs_bad2").match
    except CheckError:
        caught = True
    assert caught
    print("DAMAGE diode_2 schematic without the diode -> caught by LVS")


@need("magic")
@pytest.mark.parametrize("n", [2, 4, 8])
def test_fill_widths_and_ports(tmp_path, n):
    cell = f"if12t__fill_{n}"
    g = generate(CELLS / f"{cell}.spice", tmp_path)
    assert g.width_nm == n * 460 and g.height_nm == 4080
    res = lvs_gds(g.gds, cell, SCH / f"{cell}.spice", tmp_path)
    assert res.match and res.method == "ext (no devices)", res.details


# ------------------------------------------------------------------ platform

def test_platform_cdl_up_to_date(tmp_path):
    from idealfold.platform import cdl
    assert (REPO / "platform" / "cdl" / "if12t.cdl").read_text() == cdl.cdl_text()
    # damaged: a schematic changed after the CDL was written
    d = tmp_path / "sch"
    shutil.copytree(SCH, d)
    f = d / "if12t__inv_1.spice"
    f.write_text(f.read_text().replace("w=1.26", "w=1.30"))
    assert cdl.cdl_text(d) != cdl.cdl_text()
    f.unlink()
    with pytest.raises(cdl.CdlError):
        cdl.cdl_text(d)
    print("DAMAGE schematic edited / missing -> caught by the platform CDL check")


def test_platform_config_names_existing_cells():
    cfg = (REPO / "platform" / "config.mk").read_text()
    active = "\n".join(l.split("#")[0] for l in cfg.splitlines())
    from idealfold.views.liberty import LIB_NAMES          # the Liberty files' names
    names = set(re.findall(r"\bif12t__\w+", active)) - set(LIB_NAMES.values())
    have = {p.stem for p in CELLS.glob("if12t__*.spice")}
    assert names <= have, names - have
    for v in ("CTS_BUF_LIST", "FILL_CELLS", "KLAYOUT_DRC_FILE", "CDL_FILE", "HOLD_BUF_CELL"):
        assert re.search(rf"^export {v}\b", cfg, re.M), v


@need("klayout")
def test_platform_drc_deck(tmp_path):
    """platform/drc/if12t_kit.drc run as ORFS `make drc` runs it: clean on a clean
    tap|cell|tap, and the kit deck's violations counted on a damaged copy."""
    import gdstk
    from idealfold.checks.arrays import tap_cell_tap
    g = generate(CELLS / "if12t__clkinv_1.spice", tmp_path)
    t = generate(CELLS / "if12t__tap_1.spice", tmp_path)
    ttc = tap_cell_tap(g.gds, "if12t__clkinv_1", t.gds, "if12t__tap_1",
                       tmp_path / "ttc.gds", "ttc")
    lib = gdstk.read_gds(str(ttc))
    lib.top_level()[0].add(gdstk.rectangle((0.3, 2.0), (0.35, 2.05), layer=67, datatype=20))
    lib.write_gds(str(tmp_path / "bad.gds"))
    counts = {}
    for name in ("ttc", "bad"):
        rep = tmp_path / f"{name}.lyrdb"
        subprocess.run(["klayout", "-zz", "-rd", f"in_gds={tmp_path / (name + '.gds')}",
                        "-rd", f"report_file={rep}", "-r",
                        str(REPO / "platform" / "drc" / "if12t_kit.drc")],
                       check=True, capture_output=True, timeout=300)
        text = rep.read_text()
        assert "li.1" in text          # the kit deck's rule set ran (feol/beol on)
        counts[name] = text.count("<value>")
    assert counts["ttc"] == 0 and counts["bad"] > 0, counts
    print(f"DAMAGE li1 sliver -> caught by platform make-drc deck ({counts['bad']} values)")


# ------------------------------------------------------------------ synchronous block

def _sync_sim(tmp_path, rtl: Path, seed=1, cycles=20000):
    """The RTL (its instantiated 2x flip-flops simulated with our cell models)
    against the reference."""
    from idealfold.views.verilog import write_verilog
    models = tmp_path / "models"
    lib_v = models / "if12t.v"
    if not lib_v.is_file():
        lib_v = [p for p in write_verilog(models) if p.name == "if12t.v"][0]
    out = tmp_path / f"sim_{rtl.stem}_{seed}"
    subprocess.run(["iverilog", "-g2012", f"-DSEED={seed}", f"-DCYCLES={cycles}", "-o",
                    str(out), str(SYNC / "tb_sync.v"), str(rtl), str(SYNC / "uart_crc_ref.v"),
                    str(lib_v)], check=True, capture_output=True, timeout=300)
    log = subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True,
                         text=True, timeout=600).stdout
    m = re.search(r"IDF_SIM cycles (\d+) mismatches (\d+) bytes_rx (\d+) bytes_tx (\d+)", log)
    c = re.search(r"IDF_COVER rx_full (\d+) tx_full (\d+) overflow (\d+) frame_err (\d+) "
                  r"resets (\d+) en_off (\d+)", log)
    assert m and c, log[-2000:]
    return [int(x) for x in m.groups()], [int(x) for x in c.groups()]


@need("iverilog")
def test_sync_rtl_matches_reference(tmp_path):
    # the block stage's 40000 cycles: with 4-byte FIFOs 20000 read only 100 bytes (seed 7)
    for seed in (1, 7):
        (cyc, bad, nrx, ntx), cover = _sync_sim(tmp_path, SYNC / "uart_crc.v", seed, 40000)
        assert cyc == 40000 and bad == 0 and nrx > 100 and ntx > 100
        assert all(x > 0 for x in cover), cover     # full FIFOs, errors, resets, en=0


@need("iverilog")
@pytest.mark.parametrize("what,old,new", [
    ("crc polynomial", "16'h1021", "16'h1031"),
    ("fifo full flag", "assign full = n[2];", "assign full = n[1];"),
    ("start-bit recheck", "rstate <= rx_s ? R_IDLE : R_DATA;", "rstate <= R_DATA;"),
    ("enable on the TX FIFO pop", "assign tx_pop = en && !tbusy", "assign tx_pop = !tbusy"),
])
def test_sync_sim_catches_damaged_rtl(tmp_path, what, old, new):
    text = (SYNC / "uart_crc.v").read_text()
    assert old in text
    bad = tmp_path / "uart_crc.v"
    bad.write_text(text.replace(old, new))
    (cyc, nbad, _, _), _ = _sync_sim(tmp_path, bad)
    assert nbad > 0
    print(f"DAMAGE block_sync RTL {what} -> caught by tb_sync ({nbad} of {cyc} cycles)")


@need("magic", "ngspice")
def test_diode_pin_capacitance(tmp_path):
    """The diode's Liberty pin capacitance comes from ngspice on its extracted
    junction (Magic's area/perimeter units converted): a diode of half the area
    (damaged copy) must measure clearly less."""
    from idealfold.checks.extract import extract_pex
    from idealfold.views.characterize import analyse, pin_caps
    g = generate(CELLS / "if12t__diode_2.spice", tmp_path)
    pex = extract_pex(g.gds, "if12t__diode_2", tmp_path / "pex")
    info = analyse(CELLS / "if12t__diode_2.spice")
    c = pin_caps(info, pex, "tt", 0.0531329)["DIODE"]
    assert 0.0003 < c[0] < 0.003 and 0.0003 < c[1] < 0.003, c     # pF: about 1 fF
    half = tmp_path / "half.spice"
    half.write_text(pex.read_text().replace("area=4.928e+11", "area=2.464e+11"))
    assert half.read_text() != pex.read_text()
    ch = pin_caps(info, half, "tt", 0.0531329)["DIODE"]
    assert ch[0] < 0.8 * c[0], (ch, c)
    print(f"DAMAGE diode area halved -> pin capacitance {ch[0]*1e3:.2f} fF vs {c[0]*1e3:.2f} fF")


@need("magic")
def test_diode_mag_round_trip(tmp_path):
    """The .mag writer's ndiode/ndiodec types: Magic reads our .mag and writes the
    same drawn geometry as our GDS, areaid.diode (81/23) included."""
    import gdstk
    from test_generator import _mag_to_gds
    g = generate(CELLS / "if12t__diode_2.spice", tmp_path)
    out = tmp_path / "from_mag.gds"
    _mag_to_gds(g.mag, g.name, out)

    def layers(path):
        c = [x for x in gdstk.read_gds(str(path)).cells if x.name == g.name][0]
        got = {}
        for p in c.flatten().polygons:
            got.setdefault((p.layer, p.datatype), []).append(p)
        return got
    a, b = layers(g.gds), layers(out)
    for ld in ((64, 20), (65, 20), (66, 44), (67, 20), (67, 44), (68, 20), (81, 23)):
        assert a.get(ld), ld
        xor = gdstk.boolean(a[ld], b.get(ld, []), "xor", precision=1e-4)
        assert sum(p.area() for p in xor) < 1e-6, ld
    assert round(sum(p.area() for p in a[(81, 23)]), 4) == round(0.385 * 1.28, 4)
    # damaged .mag: the diode drawn as plain n-diffusion (no areaid.diode from Magic)
    t = g.mag.read_text().replace("<< ndiodec >>", "<< ndiffc >>").replace(
        "<< ndiode >>", "<< ndiff >>")
    assert t != g.mag.read_text()
    g.mag.write_text(t)
    bad = tmp_path / "bad_from_mag.gds"
    _mag_to_gds(g.mag, g.name, bad)
    assert not layers(bad).get((81, 23))
    print("DAMAGE diode .mag as plain ndiff -> caught by the areaid.diode comparison")
