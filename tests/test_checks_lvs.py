"""Extraction and netgen LVS: match on kit cells, mismatch on damaged layouts/schematics,
the body-pin labelling rule (README.md) for tapless cells, and on our cells the
schematic's port order against cells/ and W/L at the kit set-up's tolerance
(the outside case tests/cases/outside/c-lvs-ports), judged by the LVS check alone."""
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from idealfold.checks._common import KIT, NETGEN_SETUP, CheckError, subckt_body
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.extract import extract_lvs, extract_pex
from idealfold.checks.lvs import CELLS, lvs, lvs_gds, port_order_problems, subckt_ports

REPO = Path(__file__).resolve().parents[1]
SCH = REPO / "tests" / "cases" / "schematics"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
# the kit's netlist of its cells: the reference port order of the kit cells below
KIT_SPICE = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INV_SCH = """.subckt {cell} A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
NAND_SCH = """.subckt {cell} A B VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
BODY_LAYERS = [(122, 16), (64, 16), (64, 59), (64, 5)]


def _edit(src, dst, cell, new_name=None, keep=lambda p: True, labels=None):
    """Copy src to dst keeping polygons where keep(p); optionally replace body labels."""
    lib = gdstk.read_gds(str(src))
    c = lib[cell]
    for p in [p for p in c.polygons if not keep(p)]:
        c.remove(p)
    if labels is not None:
        for lb in [lb for lb in c.labels if (lb.layer, lb.texttype) in BODY_LAYERS]:
            c.remove(lb)
        for text, (l, d), xy, box in labels:
            c.add(gdstk.Label(text, xy, layer=l, texttype=d))
            if box:
                x, y = xy
                c.add(gdstk.rectangle((x - .085, y - .085), (x + .085, y + .085), layer=l, datatype=d))
    if new_name:
        c.name = new_name
    lib.write_gds(str(dst))
    return dst


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    kit_cell_gds(INV, d / "inv.gds")
    kit_cell_gds(NAND, d / "nand.gds")
    (d / "inv.sch").write_text(INV_SCH.format(cell=INV, wn=0.65))
    (d / "inv_w.sch").write_text(INV_SCH.format(cell=INV, wn=0.6))
    (d / "nand.sch").write_text(NAND_SCH.format(cell=NAND))
    return d


def test_extract_lvs_netlist(kit, tmp_path):
    sp = extract_lvs(kit / "nand.gds", NAND, tmp_path)
    ports, body = subckt_body(sp.read_text(), NAND)
    assert set(ports) == {"A", "B", "Y", "VGND", "VPWR", "VNB", "VPB"}
    assert sum("sky130_fd_pr__" in l for l in body) == 4
    assert sorted(p.name for p in tmp_path.iterdir()) == [sp.name]  # no leftovers


def test_extract_pex_has_caps(kit, tmp_path):
    text = extract_pex(kit / "inv.gds", INV, tmp_path).read_text()
    _, body = subckt_body(text, INV)
    assert any(l.startswith("C") for l in body)


def test_extract_errors_on_missing_cell(kit, tmp_path):
    with pytest.raises(CheckError):
        extract_lvs(kit / "inv.gds", "nope", tmp_path)
    assert not list(tmp_path.iterdir())


def test_lvs_match(kit):
    assert lvs_gds(kit / "nand.gds", NAND, kit / "nand.sch", reference=KIT_SPICE).match
    r = lvs_gds(kit / "inv.gds", INV, kit / "inv.sch", reference=KIT_SPICE)
    assert r.match, r.details
    assert r.port_order == f"checked against {KIT_SPICE}"


def test_lvs_wrong_width_is_mismatch(kit):
    r = lvs_gds(kit / "inv.gds", INV, kit / "inv_w.sch", reference=KIT_SPICE)
    assert not r.match and any("properties" in d for d in r.details)


def test_lvs_missing_licon_is_mismatch(kit, tmp_path):
    # drop the two licons joining the nfet drain to Y
    def keep(p):
        (x0, y0), _ = p.bounding_box()
        return not ((p.layer, p.datatype) == (66, 44) and abs(x0 - 0.8) < 1e-6 and y0 < 1)
    bad = _edit(kit / "inv.gds", tmp_path / "bad.gds", INV, keep=keep)
    r = lvs_gds(bad, INV, kit / "inv.sch", reference=KIT_SPICE)
    assert not r.match, r.details


def test_lvs_layout_netlist_without_cell_errors(kit, tmp_path):
    sp = extract_lvs(kit / "inv.gds", INV, tmp_path)
    with pytest.raises(CheckError):
        lvs(sp, kit / "nand.sch", INV)


# Body pins of a tapless cell (see idealfold/checks/README.md)
VNB_RAIL, VPB_RAIL = (0.23, 0.0), (0.23, 2.72)


@pytest.mark.parametrize("name,labels,ok", [
    ("pin_text", [("VNB", (122, 16), VNB_RAIL, False), ("VPB", (64, 16), VPB_RAIL, False)], True),
    ("kit_style", [("VNB", (64, 59), VNB_RAIL, False), ("VNB", (122, 16), VNB_RAIL, True),
                   ("VPB", (64, 5), VPB_RAIL, False), ("VPB", (64, 16), VPB_RAIL, True)], True),
    ("text_only", [("VNB", (64, 59), VNB_RAIL, False), ("VPB", (64, 5), VPB_RAIL, False)], False),
    ("vpb_outside_nwell", [("VNB", (122, 16), VNB_RAIL, False), ("VPB", (64, 16), VNB_RAIL, False)], False),
])
def test_body_pin_labels(kit, tmp_path, name, labels, ok):
    g = _edit(kit / "inv.gds", tmp_path / f"{name}.gds", INV, new_name="cellx",
              keep=lambda p: (p.layer, p.datatype) not in BODY_LAYERS, labels=labels)
    sch = tmp_path / "cellx.sch"
    sch.write_text(INV_SCH.format(cell="cellx", wn=0.65))
    ref = tmp_path / "cellx.ref"        # the kit inv_1's port order, under the new name
    ref.write_text(f".subckt cellx {' '.join(subckt_ports(KIT_SPICE, INV))}\n.ends\n")
    r = lvs_gds(g, "cellx", sch, reference=ref)
    assert r.match == ok, r.details


# ---- the parasitic netlist of a composed cell: flat, and the same on every run

COMPOSED = "if12t__hldut_1"     # the cell whose hierarchical extraction varied (3 in 16)


def test_pex_of_composed_cell_is_flat_and_reproducible(library_build, tmp_path):
    """hldut_1 extracted six times gives one canonical netlist (hierarchically, 3 of 16
    runs gave CLKB-VPWR 0.89162f instead of 0.89161f), with no node named through an
    instance."""
    from concurrent.futures import ThreadPoolExecutor
    from idealfold.checks.bench import canonical_pex
    gds = library_build / "gds" / f"{COMPOSED}.gds"
    assert gdstk.read_gds(str(gds))[COMPOSED].references, "hldut_1 is no longer composed"
    with ThreadPoolExecutor(6) as ex:
        outs = list(ex.map(lambda i: extract_pex(gds, COMPOSED, tmp_path / str(i)).read_text(),
                           range(6)))
    assert len({canonical_pex(t) for t in outs}) == 1
    _, body = subckt_body(outs[0], COMPOSED)
    assert not any("/" in l.split()[1] for l in body if l[0] in "CX")
    assert {"S1", "S2", "S3", "S4", "S5", "S6", "CLKB"} <= {
        n for l in body if l[0] == "C" for n in l.split()[1:3]}


def test_pex_without_flatten_is_refused(library_build, tmp_path, monkeypatch, say):
    """Damage: extraction with the flattening step removed -> verify_flat refuses it."""
    from idealfold.checks import extract
    monkeypatch.setattr(extract, "flatten_top", lambda top: "")
    with pytest.raises(CheckError, match="not flat"):
        extract.extract_pex(library_build / "gds" / f"{COMPOSED}.gds", COMPOSED, tmp_path)
    assert not (tmp_path / f"{COMPOSED}.pex.spice").exists()
    say(f"DAMAGE {COMPOSED} extracted hierarchically (no flatten) -> caught by "
        "checks.extract.verify_flat")


# ---- our cells: the schematic's port order against cells/, and W/L at the kit
# set-up's tolerance, each judged by the LVS check alone (issue 28)

AOI = "if12t__aoi21_1"
PORTS_CASE = REPO / "tests" / "cases" / "outside" / "c-lvs-ports"
_ROW = re.compile(r"^\| (\S+\.spice) \| (.+?) \| (PASS|FAIL) \|$")
_WL = re.compile(r"^(\w+) ([wl]) ([0-9.]+) -> ([0-9.]+) \(([+-][0-9.]+) %\)$")
_SWAP = re.compile(r"^\.SUBCKT line: (\w+) and (\w+) exchanged$")
CASE_ROWS = [m.groups() for line in (PORTS_CASE / "README.md").read_text().splitlines()
             if (m := _ROW.match(line.strip()))]
WL_ROWS = [r for r in CASE_ROWS if _WL.match(r[1])]


def _kit_tolerance(model: str) -> dict:
    """{'w': .., 'l': ..}: the tolerance the kit's netgen set-up gives `model` (the
    `tolerance` line of the `foreach dev $devices` loop whose list holds it)."""
    devices: list = []
    for line in NETGEN_SETUP.read_text().splitlines():
        s = line.strip()
        if s.startswith("set devices"):
            devices = []
        elif s.startswith("lappend devices"):
            devices += s.split()[2:]
        elif model in devices and "tolerance" in s:
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.]+)\}", s)}
    raise AssertionError(f"no tolerance for {model} in {NETGEN_SETUP}")


def _lvs_cli(gds, schematic, cell, *extra):
    """`python -m idealfold.checks.lvs GDS SCHEMATIC CELL`, as a user runs it."""
    return subprocess.run([sys.executable, "-m", "idealfold.checks.lvs", str(gds),
                           str(schematic), cell, *extra], cwd=REPO, capture_output=True,
                          text=True, timeout=600)


def _one_line_changed(path: Path) -> tuple[str, str]:
    """(old, new): the one line in which path differs from the committed schematic of
    aoi21_1; fails on any other difference (SPICE comment lines, `*`, aside: the
    outside copies keep the header line of the schematic as it stood then)."""
    a = [l for l in (SCH / f"{AOI}.spice").read_text().splitlines() if not l.startswith("*")]
    b = [l for l in path.read_text().splitlines() if not l.startswith("*")]
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(changed) == 1, (
        f"{path} must differ from {SCH / (AOI + '.spice')} in one line only "
        f"(remake it from the current schematic): {len(a)} vs {len(b)} lines, {changed}")
    return changed[0]


def _check_change(path: Path, change: str) -> str:
    """The README's change is the file's one difference from the committed schematic,
    relative to the cell's real W or L there now; returns the LVS detail that must
    name it."""
    old, new = _one_line_changed(path)
    ot, nt = old.split(), new.split()
    moved = [i for i, (x, y) in enumerate(zip(ot, nt)) if x != y]
    assert len(ot) == len(nt), (old, new)
    if m := _WL.match(change):
        dev, key, frm, to, pct = m.groups()
        assert ot[0] == dev and len(moved) == 1, (change, old, new)
        assert ot[moved[0]] == f"{key}={frm}" and nt[moved[0]] == f"{key}={to}", (
            f"{path.name}: README says {change}, the file changes {ot[moved[0]]} -> "
            f"{nt[moved[0]]} (the schematic's real {key} moved: remake the copy)")
        rel = (float(to) - float(frm)) / float(frm)
        assert abs(100 * rel - float(pct)) < 0.01, (change, rel)
        return "properties"
    m = _SWAP.match(change)
    assert m, f"README row not understood: {change!r}"
    assert ot[0].lower() == ".subckt" and ot[:2] == nt[:2] and sorted(ot) == sorted(nt)
    assert sorted(ot[i] for i in moved) == sorted(m.groups()) and len(moved) == 2, (old, new)
    return "port order: schematic"


def test_lvs_ports_case_lists_every_file():
    assert len(CASE_ROWS) == 5 and len(WL_ROWS) == 4
    assert sorted(r[0] for r in CASE_ROWS) == sorted(p.name for p in PORTS_CASE.glob("*.spice"))


@pytest.mark.parametrize("name,change,verdict", CASE_ROWS, ids=[r[0] for r in CASE_ROWS])
def test_lvs_ports_case(library_build, say, name, change, verdict):
    """Each file of c-lvs-ports against build/gds/if12t__aoi21_1.gds, by the LVS command
    alone, with the verdict its README writes: exit 0 for PASS, 1 for FAIL (2, an
    error, is neither), a FAIL for the README's reason and no other."""
    path = PORTS_CASE / name
    reason = _check_change(path, change)
    if m := _WL.match(change):      # the README's verdict is the kit set-up's
        tol = _kit_tolerance("sky130_fd_pr__nfet_01v8")[m.group(2)]
        rel = abs(float(m.group(5))) / 100
        assert (rel > tol) == (verdict == "FAIL") and 0.5 * tol < rel < 1.5 * tol, (tol, rel)
    out = _lvs_cli(library_build / "gds" / f"{AOI}.gds", path, AOI)
    text = out.stdout + out.stderr
    assert out.returncode == {"PASS": 0, "FAIL": 1}[verdict], (
        f"{name}: README says {verdict}, LVS exit {out.returncode}:\n{text[-3000:]}")
    assert f"port order: checked against {CELLS / (AOI + '.spice')}" in out.stdout
    problems = [line for line in out.stdout.splitlines()
                if not line.startswith(("port order: checked", "LVS ", "netgen report says"))]
    if verdict == "PASS":
        assert "LVS MATCH" in out.stdout and not problems, text
        return
    assert problems and all(reason in p for p in problems), text
    say(f"DAMAGE aoi21_1 schematic, {change} (c-lvs-ports/{name}) -> caught by "
        f"checks.lvs ({reason.split(':')[0]})")


@pytest.mark.parametrize("name,change,verdict", WL_ROWS, ids=[r[0] for r in WL_ROWS])
def test_lvs_wl_other_side(library_build, tmp_path, say, name, change, verdict):
    """The other side of each W/L row: the same device's W or L made smaller by the
    README's fraction of its real value (read from the committed schematic)."""
    dev, key, _, _, pct = _WL.match(change).groups()
    text = (SCH / f"{AOI}.spice").read_text()
    line = next(l for l in text.splitlines() if l.split()[:1] == [dev])
    real = float(re.search(rf"\b{key}=([0-9.]+)", line).group(1))
    new = round(real * (1 - abs(float(pct)) / 100), 4)
    rel = (real - new) / real
    tol = _kit_tolerance("sky130_fd_pr__nfet_01v8")[key]
    assert (rel > tol) == (verdict == "FAIL"), (real, new, tol)
    bad = tmp_path / f"{key}_minus.spice"
    bad.write_text(text.replace(line, re.sub(rf"\b{key}=[0-9.]+", f"{key}={new:g}", line)))
    _one_line_changed(bad)
    r = lvs_gds(library_build / "gds" / f"{AOI}.gds", AOI, bad, tmp_path / "lvs")
    assert r.match == (verdict == "PASS"), r.details
    if not r.match:
        assert all("properties" in d or "Property errors" in d for d in r.details), r.details
        say(f"DAMAGE aoi21_1 schematic, {dev} {key} made {-100 * rel:+.2f} % ({real:g} to "
            f"{new:g}) -> caught by checks.lvs (properties)")


def _swap_ports(text: str, cell: str, i: int, j: int) -> str:
    """text with ports i and j of the `.subckt cell` line exchanged."""
    def swap(m):
        p = m.group(2).split()
        p[i], p[j] = p[j], p[i]
        return m.group(1) + " ".join(p)
    out = re.sub(rf"^(\.subckt {cell} )(.*)$", swap, text, count=1, flags=re.M | re.I)
    assert out != text
    return out


def test_every_schematic_follows_its_cell_netlist(tmp_path):
    """The port order of every committed schematic is its cells/ netlist's, and a copy
    with the last two ports exchanged is refused (no tool needed)."""
    cells = sorted(CELLS.glob("if12t__*.spice"))
    assert len(cells) > 50
    for p in cells:
        assert port_order_problems(SCH / p.name, p.stem, p) == [], p.stem
        bad = tmp_path / p.name
        bad.write_text(_swap_ports((SCH / p.name).read_text(), p.stem, -1, -2))
        assert port_order_problems(bad, p.stem, p), p.stem


# a composed flip-flop, tap and fill (judged from the .ext), the antenna diode
SWAP_CELLS = ["if12t__dfrtp_1", "if12t__tap_1", "if12t__fill_1", "if12t__diode_2"]
SWAP_SAY = {   # the names the documents use (tests/test_damage_names.py)
    "if12t__dfrtp_1": "DAMAGE dfrtp_1 schematic, first two .subckt ports exchanged",
    "if12t__tap_1": "DAMAGE tap_1 schematic, first two .subckt ports exchanged",
    "if12t__fill_1": "DAMAGE fill_1 schematic, first two .subckt ports exchanged",
    "if12t__diode_2": "DAMAGE diode_2 schematic, first two .subckt ports exchanged",
}


@pytest.mark.parametrize("cell", SWAP_CELLS)
def test_lvs_port_swap_every_kind(library_build, tmp_path, say, cell):
    """Each kind of cell: its schematic passes, the first two ports exchanged fail
    on the port order alone (for the tap, VGND and VNB are one net)."""
    gds = library_build / "gds" / f"{cell}.gds"
    ok = lvs_gds(gds, cell, SCH / f"{cell}.spice", tmp_path / "ok")
    assert ok.match, ok.details
    bad = tmp_path / f"{cell}.spice"
    bad.write_text(_swap_ports((SCH / f"{cell}.spice").read_text(), cell, 0, 1))
    r = lvs_gds(gds, cell, bad, tmp_path / "bad")
    assert not r.match and len(r.details) == 1 and "port order" in r.details[0], r.details
    ports = subckt_ports(CELLS / f"{cell}.spice", cell)
    say(f"{SWAP_SAY[cell]} ({ports[0]} and {ports[1]}) -> caught by checks.lvs "
        f"(port order, {ok.method})")


def test_lvs_without_reference_says_so(library_build, tmp_path):
    """lvs() on two netlists without a reference does not check the port order and
    says so; with the cell's netlist it refuses the port swap."""
    lay = extract_lvs(library_build / "gds" / f"{AOI}.gds", AOI, tmp_path)
    swap = PORTS_CASE / "aoi21_portswap.spice"
    r = lvs(lay, swap, AOI)
    assert r.match and r.port_order.startswith("not checked"), r
    r = lvs(lay, swap, AOI, reference=CELLS / f"{AOI}.spice")
    assert not r.match and "port order" in r.details[0]


GARBLED = [
    ("no ports", lambda t: re.sub(r"^(\.SUBCKT \S+) .*$", r"\1", t, flags=re.M)),
    ("a port twice", lambda t: t.replace("A1 A2 B1 VGND", "A1 A1 B1 VGND", 1)),
    ("a parameter", lambda t: t.replace("VPWR Y\n", "VPWR Y w=1\n", 1)),
    ("a broken name", lambda t: t.replace("A2 B1 VGND", "A2 (B1 VGND", 1)),
    ("a stray continuation", lambda t: "+ A1\n" + t),
    ("no .ends", lambda t: t.replace(".ENDS", "")),
    ("no .subckt of the cell", lambda t: t.replace(f".SUBCKT {AOI}", ".SUBCKT if12t__other")),
    ("two .subckt of the cell", lambda t: t + t),
]


@pytest.mark.parametrize("what,edit", GARBLED, ids=[g[0] for g in GARBLED])
def test_lvs_garbled_schematic_is_an_error(library_build, tmp_path, say, what, edit):
    """A schematic whose .subckt line cannot be read is an error (exit 2), never a pass."""
    text = (SCH / f"{AOI}.spice").read_text()
    bad = tmp_path / "garbled.spice"
    bad.write_text(edit(text))
    assert bad.read_text() != text
    gds = library_build / "gds" / f"{AOI}.gds"
    with pytest.raises(CheckError, match=re.escape(str(bad))):
        lvs_gds(gds, AOI, bad, tmp_path / "lvs")
    out = _lvs_cli(gds, bad, AOI)
    assert out.returncode == 2 and "ERROR:" in out.stderr, out.stdout + out.stderr
    say(f"DAMAGE aoi21_1 schematic garbled, {what} -> caught by checks.lvs (error, exit 2)")


def test_lvs_missing_input_is_an_error(library_build, tmp_path, say):
    """No schematic, no reference netlist, a cell without a netlist in cells/: errors."""
    gds = library_build / "gds" / f"{AOI}.gds"
    sch = SCH / f"{AOI}.spice"
    with pytest.raises(CheckError, match="missing netlist"):
        lvs_gds(gds, AOI, tmp_path / "none.spice")
    with pytest.raises(CheckError, match="no reference netlist"):
        lvs_gds(gds, AOI, sch, reference=tmp_path / "none.spice")
    other = tmp_path / "other.spice"          # a cell that cells/ does not hold
    other.write_text(sch.read_text().replace(AOI, "if12t__nosuch"))
    with pytest.raises(CheckError, match="no reference netlist"):
        lvs_gds(gds, "if12t__nosuch", other)
    for args in ([tmp_path / "none.spice", AOI], [sch, AOI, "--reference", tmp_path / "x"],
                 [other, "if12t__nosuch"]):
        out = _lvs_cli(gds, *args)
        assert out.returncode == 2 and "ERROR:" in out.stderr, (args, out.stdout, out.stderr)
    say(f"DAMAGE aoi21_1 LVS without schematic / without reference netlist -> caught by "
        "checks.lvs (error, exit 2)")
