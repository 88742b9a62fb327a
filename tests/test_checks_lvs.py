"""Extraction and netgen LVS: match on kit cells, mismatch on damaged layouts/schematics,
and the body-pin labelling rule (README.md) for tapless cells."""
import gdstk
import pytest

from idealfold.checks._common import CheckError, subckt_body
from idealfold.checks._kit import kit_cell_gds
from idealfold.checks.extract import extract_lvs, extract_pex
from idealfold.checks.lvs import lvs, lvs_gds

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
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
    assert lvs_gds(kit / "nand.gds", NAND, kit / "nand.sch").match
    r = lvs_gds(kit / "inv.gds", INV, kit / "inv.sch")
    assert r.match, r.details


def test_lvs_wrong_width_is_mismatch(kit):
    r = lvs_gds(kit / "inv.gds", INV, kit / "inv_w.sch")
    assert not r.match and any("properties" in d for d in r.details)


def test_lvs_missing_licon_is_mismatch(kit, tmp_path):
    # drop the two licons joining the nfet drain to Y
    def keep(p):
        (x0, y0), _ = p.bounding_box()
        return not ((p.layer, p.datatype) == (66, 44) and abs(x0 - 0.8) < 1e-6 and y0 < 1)
    bad = _edit(kit / "inv.gds", tmp_path / "bad.gds", INV, keep=keep)
    r = lvs_gds(bad, INV, kit / "inv.sch")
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
    r = lvs_gds(g, "cellx", sch)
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
