"""Not a kit cell: our cells equal no kit cell; copies of kit cells are reported through
edits that leave their transistor channels alone (c-kitcopy, issue 34, and more), and
not when one channel changes by one database unit or one grid step.

The copies are made from the kit's GDS when the tests run (tests/kitcopy.py, under a
Python with klayout.db); none is committed."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from _md import md_rows
from idealfold.checks.kit_xor import kit_xor, klayout_python, std_cell_libs

HD = "sky130_fd_sc_hd"
INV = f"{HD}__inv_1"
ROOT = Path(__file__).resolve().parents[1]
KITCOPY = ROOT / "tests" / "kitcopy.py"
CASE = ROOT / "tests" / "cases" / "outside" / "c-kitcopy" / "README.md"
LAYER_NAMES = ("diff", "poly", "li1", "met1")

pytestmark = pytest.mark.skipif(HD not in std_cell_libs(), reason="no sky130_fd_sc_hd kit")


@pytest.fixture(scope="module")
def built(library_build):
    return library_build


def _make(tmp: Path, copies: dict) -> dict:
    """{id: spec} -> {id: folder}: each copy written as <tmp>/<id>/gds/<name>.gds by
    tests/kitcopy.py (one run for all)."""
    specs, folders = [], {}
    for cid, spec in copies.items():
        folders[cid] = tmp / cid
        (folders[cid] / "gds").mkdir(parents=True)
        specs.append(dict(spec, out=str(folders[cid] / "gds" / f"{spec['name']}.gds")))
    js = tmp / "copies.json"
    js.write_text(json.dumps(specs))
    r = subprocess.run([klayout_python(), str(KITCOPY), str(std_cell_libs()[HD]), str(js)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return folders


def _cli(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "idealfold.checks.kit_xor", "--lib", HD,
                           "--build", str(folder)], capture_output=True, text=True, cwd=ROOT)


def _equal_lines(out: str) -> list[str]:
    return [l for l in out.splitlines() if l.startswith("EQUAL: ")]


def _xor_of(line: str) -> tuple:
    """The four XOR areas (dbu^2) of an EQUAL line, in LAYER_NAMES order."""
    m = re.search(r"XOR dbu\^2 in that placement: diff (\d+), poly (\d+), li1 (\d+), "
                  r"met1 (\d+)\)$", line)
    assert m, line
    return tuple(int(v) for v in m.groups())


def _case_rows() -> list:
    """c-kitcopy as its README states: [(variant, added [layer, dt, x0, y0, x1, y1] or
    None, XOR areas, kit cell expected)]."""
    out = []
    for variant, rect, layer, xor, verdict in md_rows(CASE):
        add = None
        if rect != "none":
            ld = re.search(r"\((\d+)/(\d+)\)", layer)
            assert ld, layer
            add = [int(ld[1]), int(ld[2])] + [float(v) for v in rect.split()]
            assert len(add) == 6, rect
        kit = re.match(r"equal to (\S+)", verdict)
        assert kit, verdict
        out.append((variant, add, tuple(int(v) for v in xor.split(" / ")), kit[1]))
    return out


def test_c_kitcopy(tmp_path, say):
    """Each row of c-kitcopy: exit 1 and an EQUAL line naming the kit's inv_1, with the
    XOR areas that the case's own KLayout run measured."""
    rows = _case_rows()
    assert [r[0] for r in rows] == ["exact", "li1dot", "met1land"]
    folders = _make(tmp_path, {v: {"kit": INV, "name": "if12t__inv_1",
                                   **({"add": [add]} if add else {})}
                               for v, add, _, _ in rows})
    for variant, _, xor, kit in rows:
        assert kit == INV
        r = _cli(folders[variant])
        assert r.returncode == 1, r.stdout + r.stderr
        lines = [l for l in _equal_lines(r.stdout) if f"== {HD}/{kit} (" in l]
        assert len(lines) == 1 and lines[0].startswith("EQUAL: if12t__inv_1 == "), r.stdout
        assert "(channels equal, r0, shift 0.000,0.000 um;" in lines[0]
        assert _xor_of(lines[0]) == xor, (variant, lines[0])
        say(f"DAMAGE c-kitcopy {variant}: kit inv_1 copied as if12t__inv_1 -> caught by "
            f"kit XOR (exit 1): {lines[0]}")


# Copies that must each be found equal to the kit cell named, with the XOR areas that
# show the edit was made ({layer: dbu^2} in the placement reported; the rest 0).
INV1_A_PIN_LI1 = [67, 20, 0.4, 1.2]            # the li1 of input A of the kit's inv_1
COPIES = {
    "li1_and_met1": ({"kit": INV, "add": [[67, 20, 0.05, 1.90, 0.22, 2.07],
                                          [68, 20, 0.20, 1.00, 0.49, 1.33]]},
                     INV, {"li1": 28900, "met1": 95700}),
    "diff_poly_free": ({"kit": INV, "add": [[65, 20, 1.10, 1.00, 1.30, 1.30],
                                            [66, 20, 0.05, 1.45, 0.20, 2.40]]},
                       INV, {"diff": 60000, "poly": 142500}),
    "li1_removed": ({"kit": INV, "remove": [INV1_A_PIN_LI1]}, INV, {"li1": 79200}),
    "met1_nudged": ({"kit": INV, "move": [[68, 20, 0.5, 0.0, 0.0, 0.005]]}, INV,
                    {"met1": 13800}),
    "mirrored_shifted": ({"kit": INV, "add": [[68, 20, 0.20, 1.00, 0.49, 1.33]],
                          "trans": [0, 1, 3.21, -1.7]}, INV, {"met1": 95700}),
    "shifted": ({"kit": INV, "trans": [0, 0, 3.21, -1.7]}, INV, None),
    "nand2_r90_met1": ({"kit": f"{HD}__nand2_1", "add": [[68, 20, 0.1, 1.0, 0.45, 1.33]],
                        "trans": [1, 0, 0, 0]}, f"{HD}__nand2_1", {"met1": 115500}),
    "dfxtp_r180_met1_li1": ({"kit": f"{HD}__dfxtp_1",
                             "add": [[68, 20, 1.0, 1.0, 1.4, 1.3],
                                     [67, 20, 0.05, 1.9, 0.22, 2.07]],
                             "trans": [2, 0, 10, 10]}, f"{HD}__dfxtp_1", {"li1": 21250, "met1": 120000}),
    # no channel: the diode's diff, the tap's tap and the tie cell's poly are compared
    "diode_li1": ({"kit": f"{HD}__diode_2", "add": [[67, 20, 0.05, 1.0, 0.1, 1.1]]},
                  f"{HD}__diode_2", {"li1": 3500}),
    "tap_met1": ({"kit": f"{HD}__tap_1", "add": [[68, 20, 0.1, 1.0, 0.3, 1.3]]},
                 f"{HD}__tap_1", {"met1": 60000}),
    "conb_li1_removed": ({"kit": f"{HD}__conb_1", "remove": [[67, 20, 0.3, 1.0]]},
                         f"{HD}__conb_1", {"li1": 772200}),
    # no device layer at all: the fill's li1 and met1 are compared
    "fill_shifted": ({"kit": f"{HD}__fill_1", "trans": [0, 0, 2.0, 0.0]}, f"{HD}__fill_1",
                     None),
    # just inside the limit: a 1-dbu poly strip beside the nfet gate that only touches
    # the diff (no overlap), a diff added touching the poly pad (no overlap)
    "poly_touching_diff": ({"kit": INV, "add": [[66, 20, 0.750, 0.885, 0.751, 0.990]]},
                           INV, {"poly": 105}),
    "diff_touching_poly": ({"kit": INV, "add": [[65, 20, 0.20, 1.10, 0.320, 1.30]]},
                           INV, {"diff": 24000}),
}
# Just past the limit: one channel changed by one dbu or one 5 nm grid step; for a cell
# without a channel, its diff, tap or poly, and for a fill its li1 or met1, by one dbu.
# None of these may be equal to any kit cell.
PAST = {
    "nfet_gate_widened_1dbu": {"kit": INV, "add": [[66, 20, 0.750, 0.884, 0.751, 0.990]]},
    "diff_onto_poly_1dbu": {"kit": INV, "add": [[65, 20, 0.20, 1.10, 0.321, 1.30]]},
    "nand2_gate_moved_5nm": {"kit": f"{HD}__nand2_1",
                             "move": [[66, 20, 0.9, 0.5, 0.005, 0.0]]},
    "diode_diff_widened_1dbu": {"kit": f"{HD}__diode_2",
                                "add": [[65, 20, 0.785, 0.5, 0.786, 0.6]]},
    "tap_widened_1dbu": {"kit": f"{HD}__tap_1", "add": [[65, 44, 0.315, 0.4, 0.316, 0.5]]},
    "conb_poly_widened_1dbu": {"kit": f"{HD}__conb_1",
                               "add": [[66, 20, 0.585, 0.5, 0.586, 0.6]]},
    "fill_li1_lengthened_1dbu": {"kit": f"{HD}__fill_1",
                                 "add": [[67, 20, 0.46, 0.0, 0.461, 0.05]]},
    "fill_met1_lengthened_1dbu": {"kit": f"{HD}__fill_1",
                                  "add": [[68, 20, 0.46, 0.0, 0.461, 0.1]]},
}


def test_copies_through_edits_are_equal(tmp_path, say):
    folders = _make(tmp_path, {cid: dict(spec, name=f"if12t__{cid}")
                               for cid, (spec, _, _) in COPIES.items()})
    r = kit_xor([folders[c] / "gds" / f"if12t__{c}.gds" for c in COPIES], [HD])
    assert r["our_cells"] == len(COPIES)
    for cid, (spec, kit, changed) in COPIES.items():
        hits = [e for e in r["equal"] if e["ours"] == f"if12t__{cid}" and e["kit"] == kit]
        assert len(hits) == 1, (cid, [e for e in r["equal"] if e["ours"] == f"if12t__{cid}"])
        x = hits[0]["xor_dbu2"]
        assert x == {k: (changed or {}).get(k, 0) for k in LAYER_NAMES}, (cid, x)
        if kit == INV:
            edit = f"({cid})"
            say(f"DAMAGE kit inv_1 copied as our cell {edit} -> caught by kit XOR: "
                f"equal to {kit} ({hits[0]['orient']}), XOR dbu^2 {x}")
    others = [c for c, (_, kit, _) in COPIES.items() if kit != INV]
    say(f"DAMAGE kit cells copied as our cells, edited off their channels ({', '.join(others)}) "
        f"-> caught by kit XOR: each equal to its kit cell")


def test_one_channel_changed_is_not_equal(tmp_path, say):
    folders = _make(tmp_path, {cid: dict(spec, name=f"if12t__{cid}")
                               for cid, spec in PAST.items()})
    r = kit_xor([folders[c] / "gds" / f"if12t__{c}.gds" for c in PAST], [HD])
    assert r["our_cells"] == len(PAST)
    assert r["equal"] == []
    say(f"LIMIT kit XOR: {', '.join(PAST)}: equal to no kit cell (exact device sets)")


def test_our_cells_are_not_kit_cells(built, say):
    """Against every standard-cell library under $PDK_ROOT/sky130A/libs.ref."""
    gds = sorted((built / "gds").glob("*.gds"))
    assert len(gds) == len(list((ROOT / "cells").glob("*.spice")))
    libs = std_cell_libs()
    r = kit_xor(gds, libs, no_filter=True)   # every pair XORed in all 8 orientations
    assert r["our_cells"] == len(gds)
    assert r["libs"][HD]["kit_cells"] > 400
    assert r["pairs"] == r["our_cells"] * sum(v["kit_cells"] for v in r["libs"].values())
    assert r["pairs_xored"] == r["pairs"]
    assert r["equal"] == []
    say(f"KIT XOR: {r['our_cells']} cells x "
        + ", ".join(f"{k} ({v['kit_cells']} cells)" for k, v in r["libs"].items())
        + f" = {r['pairs']} pairs, device sets (channels; else diff/tap/poly; else "
        f"li1/met1) XORed in 8 orientations; equal: {len(r['equal'])}")


def test_cli_exit_codes(tmp_path, built):
    folders = _make(tmp_path, {"copy": {"kit": INV, "name": "if12t__inv_1",
                                        "trans": [0, 0, 1.0, 1.0]}})
    bad = _cli(folders["copy"])
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert f"EQUAL: if12t__inv_1 == {HD}/{INV} (" in bad.stdout
    # exit 0 on one of our cells (the whole library: test_our_cells_are_not_kit_cells)
    ours = tmp_path / "ours" / "gds"
    ours.mkdir(parents=True)
    (ours / "if12t__inv_1.gds").write_bytes((built / "gds" / "if12t__inv_1.gds").read_bytes())
    good = _cli(ours.parent)
    assert good.returncode == 0, good.stdout + good.stderr
    assert "0 equal pairs" in good.stdout
    # no GDS, and a garbled one: exit 2
    assert _cli(tmp_path / "nothing").returncode == 2
    garbled = tmp_path / "garbled" / "gds"
    garbled.mkdir(parents=True)
    (garbled / "if12t__inv_1.gds").write_bytes(
        (built / "gds" / "if12t__inv_1.gds").read_bytes()[:200])
    g = _cli(garbled.parent)
    assert g.returncode == 2, g.stdout + g.stderr
    assert "ERROR:" in g.stderr
