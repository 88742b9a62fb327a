"""Generator: diffusion sharing, folding, template, determinism, .mag round trip."""
import os
import subprocess
from pathlib import Path

import gdstk
import pytest

from functools import lru_cache

from _groups import groups
from idealfold.cellgen.generate import generate
from idealfold.cellgen.generate import make_cell as _make_cell
from idealfold.compose import is_composed, read_composed
from idealfold.geometry.shapes import Rect
from idealfold.netlist import read_subckt
from idealfold.placement import common_order, fold, place_columns
from idealfold.tech import template as T
from idealfold.views.lef import read_layout

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


@lru_cache(maxsize=None)
def make_cell(path):
    return _make_cell(path)


def _components(rects):
    """Number of connected groups of touching rectangles."""
    return len(set(groups(len(rects), lambda i, j: rects[i].touches(rects[j]))))


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "nor2_1", "nand3_1", "mullerc3_1"])
def test_euler_path_shares_diffusion(name, library_build):
    """Series/parallel cells with an Euler path get one unbroken diffusion per row
    (read from the cell `make cells` built)."""
    diff = [Rect("diff", *r) for r in
            read_layout(library_build / "gds" / f"if12t__{name}.gds").rects["diff"]]
    n = [r for r in diff if r.y1 <= T.NWELL_Y0]
    p = [r for r in diff if r.y0 >= T.NWELL_Y0]
    assert _components(n) == 1 and _components(p) == 1


def test_break_only_where_no_path():
    """aoi21 folds P into 2 fingers and keeps N whole: the order still shares diffusion."""
    sub = read_subckt(CELLS / "if12t__aoi21_1.spice")
    order = common_order(fold(sub, {"n": T.N_MAX, "p": T.P_MAX}))
    breaks = sum(1 for _, sp, sn in order[1:] for s in (sp, sn) if s is not None and not s.shares_left)
    assert breaks == 0


def test_folding_respects_row_limits():
    sub = read_subckt(CELLS / "if12t__inv_4.spice")
    fingers = fold(sub, {"n": T.N_MAX, "p": T.P_MAX})
    p = [f for f in fingers if f.kind == "p"]
    n = [f for f in fingers if f.kind == "n"]
    assert sum(f.w for f in p) == 5040 and all(f.w <= T.P_MAX for f in p) and len(p) == 4
    assert sum(f.w for f in n) == 2000 and all(f.w <= T.N_MAX for f in n)
    pl = place_columns(common_order(fingers))
    assert len(pl.columns) == 4


def template_errors(gds: Path, netlist: Path) -> list[str]:
    """What the template promises, read back from a built cell's GDS (`make cells`
    made it with the generator of this commit): 4.08 um high, whole sites, one
    boundary at the origin, the met1 rails, no taps outside tap_1, a li1 pin for
    every signal, every coordinate on the 5 nm grid."""
    lay = read_layout(gds, gds.stem)      # raises unless one boundary (81/4) at (0, 0)
    errs = []
    if lay.height != T.HEIGHT or lay.width % T.SITE_W:
        errs.append(f"boundary {lay.width} x {lay.height} nm: not whole sites x {T.HEIGHT}")

    def holding(layer, x, y):
        return [r for r in lay.rects.get(layer, []) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
    rails = {t: r for l, t, x, y in lay.labels if l == "met1.label"
             for r in holding("met1", x, y) if r[0] == 0 and r[2] == lay.width and r[3] - r[1] == 480}
    if rails.get("VGND", (0, 0))[1] != -240 or rails.get("VPWR", (0, 0, 0, 0))[3] != T.HEIGHT + 240:
        errs.append(f"rails {rails}: want VGND from y -240 and VPWR to y {T.HEIGHT + 240}")
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == gds.stem).copy("flat").flatten()
    if "tap_1" not in gds.stem and any((p.layer, p.datatype) == (65, 44) for p in cell.polygons):
        errs.append("tap (65/44) in a logic cell")
    sub = read_composed(netlist).flat() if is_composed(netlist) else read_subckt(netlist)
    pins = {t for l, t, x, y in lay.labels if l == "li1.label" and holding("li1.pin", x, y)}
    unnamed = [r for r in lay.rects.get("li1.pin", [])
               if not any(l == "li1.label" and r[0] <= x <= r[2] and r[1] <= y <= r[3]
                          for l, _, x, y in lay.labels)]
    if pins != set(sub.inputs) | set(sub.outputs) or unnamed:
        errs.append(f"li1 pins {sorted(pins)} (unlabelled {unnamed}): want the signals "
                    f"{sorted(set(sub.inputs) | set(sub.outputs))}")
    off = [(p.layer, p.datatype, float(x), float(y)) for p in cell.polygons for x, y in p.points * 1000
           if abs(x - round(x)) > 1e-6 or abs(y - round(y)) > 1e-6 or round(x) % 5 or round(y) % 5]
    if off:
        errs.append(f"{len(off)} vertices off the 5 nm grid, e.g. {off[0]}")
    return errs


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda p: p.stem)
def test_template(path, library_build):
    assert template_errors(library_build / "gds" / f"{path.stem}.gds", path) == []


def test_template_catches_damaged_cells(library_build, tmp_path, say):
    """Each promise of test_template broken on a copy of nand2_1's GDS."""
    name = "if12t__nand2_1"
    src, net = library_build / "gds" / f"{name}.gds", CELLS / f"{name}.spice"

    def off_grid(c):      # on nsdm, a layer read_layout does not read
        next(p for p in c.polygons if (p.layer, p.datatype) == (93, 44)).translate(0.002, 0)

    def rail_lost(c):
        c.remove(*[l for l in c.labels if l.text == "VPWR" and (l.layer, l.texttype) == (68, 5)])

    def pin_unnamed(c):
        c.remove(*[l for l in c.labels if l.text == "A" and (l.layer, l.texttype) == (67, 5)])

    def tap_added(c):
        c.add(gdstk.rectangle((0.2, 0.2), (0.5, 0.5), layer=65, datatype=44))

    for damage in (off_grid, rail_lost, pin_unnamed, tap_added):
        lib = gdstk.read_gds(str(src))
        damage(next(c for c in lib.cells if c.name == name))
        out = tmp_path / damage.__name__ / f"{name}.gds"
        out.parent.mkdir()
        lib.write_gds(str(out))
        errs = template_errors(out, net)
        assert errs, damage.__name__
        say(f"DAMAGE {name} GDS {damage.__name__} -> caught by test_template: {errs[0][:100]}")


def test_inv_1_is_three_sites():
    assert make_cell(CELLS / "if12t__inv_1.spice").width == 3 * T.SITE_W


def test_generation_is_deterministic(tmp_path):
    a = generate(CELLS / "if12t__aoi21_1.spice", tmp_path / "a")
    b = generate(CELLS / "if12t__aoi21_1.spice", tmp_path / "b")
    assert a.gds.read_bytes() == b.gds.read_bytes()
    assert a.mag.read_bytes() == b.mag.read_bytes()


XOR = r'''
import sys, klayout.db as db
a, b, top = sys.argv[1:4]
la, lb = db.Layout(), db.Layout(); la.read(a); lb.read(b)
bad = 0
for l, d in [(64,20),(65,20),(65,44),(66,20),(66,44),(67,20),(67,44),(68,20)]:
    ra = db.Region(la.cell(top).begin_shapes_rec(la.layer(l, d)))
    rb = db.Region(lb.cell(top).begin_shapes_rec(lb.layer(l, d))).transformed(db.ICplxTrans(lb.dbu / la.dbu))
    if ra.is_empty() and rb.is_empty() and (l, d) != (65, 44):
        raise SystemExit(f"layer {l}/{d} empty on both sides")
    n = (ra ^ rb).area()
    print(f"{l}/{d} xor {n}")
    bad += n > 0
print("DIFF" if bad else "EQUAL")
'''


def _mag_to_gds(mag: Path, top: str, out: Path):
    rc = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/magic/sky130A.magicrc"
    script = mag.parent / "m2g.tcl"
    script.write_text(f"load {top}\ngds write {out}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=mag.parent,
                   capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert out.exists(), "Magic wrote no GDS from our .mag"


def _xor(a: Path, b: Path, top: str) -> str:
    r = subprocess.run(["/usr/bin/python3", "-c", XOR, str(a), str(b), top],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_mag_writer_round_trip(tmp_path):
    """Magic reads our .mag and writes the same drawn geometry as our GDS."""
    g = generate(CELLS / "if12t__nand2_1.spice", tmp_path)
    out = tmp_path / "from_mag.gds"
    _mag_to_gds(g.mag, g.name, out)
    assert _xor(g.gds, out, g.name).strip().endswith("EQUAL")


def test_mag_round_trip_catches_a_damaged_mag(tmp_path):
    g = generate(CELLS / "if12t__nand2_1.spice", tmp_path)
    lines = g.mag.read_text().splitlines()
    i = lines.index("<< metal1 >>")
    del lines[i + 1]                                   # drop one metal1 rectangle
    g.mag.write_text("\n".join(lines) + "\n")
    out = tmp_path / "from_mag.gds"
    _mag_to_gds(g.mag, g.name, out)
    assert _xor(g.gds, out, g.name).strip().endswith("DIFF")


def test_fill_keeps_wells_and_implants_continuous():
    """fill_1 carries nwell and both implants at the logic cells' heights, edge to edge."""
    fill = make_cell(CELLS / "if12t__fill_1.spice")
    inv = make_cell(CELLS / "if12t__inv_1.spice")
    for layer in ("nwell", "nsdm", "psdm"):
        f = [(r.y0, r.y1) for r in fill.on(layer) if r.x0 == 0 and r.x1 == fill.width]
        i = [(r.y0, r.y1) for r in inv.on(layer) if r.x0 == 0 and r.x1 == inv.width]
        assert f and f == i, layer
    assert not fill.on("diff") and not fill.on("poly")


def test_tap_ties_wells_to_rails():
    tap = make_cell(CELLS / "if12t__tap_1.spice")
    taps = sorted(tap.on("tap"), key=lambda r: r.y0)
    assert [r.net for r in taps] == ["VGND", "VPWR"]
    nw = [r for r in tap.on("nwell")]
    assert any(r.y0 <= taps[1].y0 - 180 and r.y1 >= taps[1].y1 + 180 for r in nw)
    assert taps[0].y1 + 130 <= min(r.y0 for r in nw)          # difftap.11
    # each tap reaches its rail through li1
    li = tap.on("li1")
    assert any(r.net == "VGND" and r.y0 < 0 and r.y1 > taps[0].y0 for r in li)
    assert any(r.net == "VPWR" and r.y1 > tap.height and r.y0 < taps[1].y1 for r in li)


def test_notch_filling():
    from idealfold.routing.cleanup import close_notches
    a = Rect("li1", 0, 0, 170, 500, "n")
    b = Rect("li1", 230, 300, 400, 800, "n")      # 0.06 gap beside a: a notch
    c = Rect("li1", 0, 0, 400, 170, "n")
    added = close_notches([a, b, c], {"li1": 170, "met1": 140})
    assert any(r.touches(a) and r.touches(b) for r in added)
    other = Rect("li1", 230, 300, 400, 800, "m")  # another net: not ours to fill
    assert close_notches([a, other], {"li1": 170, "met1": 140}) == []


def test_generator_has_no_fault_option():
    """The generator builds correct cells only: these options are all it has, each a way
    of building a correct cell (a composed cell's pieces: landings, split, placement;
    layers; negotiate). A damaged cell is a copy that a test edits (tests/planted.py)."""
    import inspect
    from dataclasses import fields
    from idealfold.cellgen.builder import BuildOptions
    assert {f.name for f in fields(BuildOptions)} == {"landings", "split", "layers",
                                                      "placement", "negotiate"}
    assert list(inspect.signature(generate).parameters) == ["netlist", "out_dir", "name"]
    assert list(inspect.signature(_make_cell).parameters) == ["netlist"]
