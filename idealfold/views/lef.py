"""Library LEF of the if12t cells, written from their GDS, and a LEF-vs-GDS pin check.

Writer (`write_lef`): one file with the SITE and every MACRO.
- Signal pins: every li1 label (67/5) names a pin. Its PORT is the net the label
  sits on: its met1 shapes where the net has a met1 pad (the li1 of that net then
  goes to OBS), else all its li1 shapes. The cell netlist (cells/<cell>.spice) gives the direction.
  Outputs that can be high impedance (truth table holds 'z') are OUTPUT TRISTATE.
- VPWR / VGND: the met1 rails (the met1 shapes connected to the 68/5 label),
  USE POWER / GROUND, SHAPE ABUTMENT.
- VPB: the nwell (64/20) shape under the VPB label, LAYER nwell, USE POWER.
  VNB: the pwell pin boxes (122/16) under the VNB label, LAYER pwell, USE GROUND
  (the kit's body-pin convention; the tech LEF has both masterslice layers).
- OBS: every other li1 and met1 shape.
- ANTENNAGATEAREA (inputs): poly-over-diff area of the poly connected to the pin;
  ANTENNADIFFAREA (outputs, and the pin of an antenna diode cell, CLASS CORE
  ANTENNACELL): diffusion area (diff minus poly) contacted by the net.
- Rectangles are the union of the drawn shapes, cut into horizontal slabs and
  merged vertically: no overlaps, sorted, in um with 3 decimals. Same GDS in,
  same bytes out.

Connectivity here is a union-find over the drawn rectangles (touching or
overlapping; mcon joins li1 and met1, licon joins li1 to poly and diff).

Check (`check_lef`): independent of the writer's code, it merges each layer with
gdstk booleans, finds the merged li1/met1 polygons that hold each label, grows
the net through mcon, and fails if any PIN rectangle is not covered by its own
net's geometry on its layer, if pins and labels differ, or if SIZE differs from
the cell boundary (81/4).
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..checks._common import kind_of
from ..tech import template as T

GDS = {  # name: (layer, datatype)
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "boundary": (81, 4),
}
_BY_NUM = {v: k for k, v in GDS.items()}
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


class LefError(RuntimeError):
    """The layout cannot be turned into a LEF macro (missing label, pin, boundary)."""


# ------------------------------------------------------------------ layout reading

@dataclass
class Layout:
    name: str
    rects: dict = field(default_factory=dict)   # layer name -> [(x0, y0, x1, y1)] nm
    labels: list = field(default_factory=list)  # (layer name, text, x, y) nm
    width: int = 0
    height: int = 0


def _nm(v: float) -> int:
    return int(round(v * 1000))


def read_layout(gds: str | Path, top: str | None = None) -> Layout:
    """The rectangles and labels of one GDS top cell, in integer nm (flattened)."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top is None:
        tops = lib.top_level()
        if len(tops) != 1:
            raise LefError(f"{gds}: {len(tops)} top cells; name one")
        cell = tops[0]
    elif top in cells:
        cell = cells[top]
    else:
        raise LefError(f"{gds}: no cell {top}")
    scale = lib.unit / 1e-6  # user unit in um
    flat = cell.copy(cell.name + "_flat").flatten()
    lay = Layout(cell.name)
    for p in flat.polygons:
        name = _BY_NUM.get((p.layer, p.datatype))
        if name is None:
            continue
        pts = [(_nm(x * scale), _nm(y * scale)) for x, y in p.points]
        xs, ys = sorted({x for x, _ in pts}), sorted({y for _, y in pts})
        if len(pts) != 4 or len(xs) != 2 or len(ys) != 2:
            raise LefError(f"{cell.name}: non-rectangular {name} polygon {pts}")
        lay.rects.setdefault(name, []).append((xs[0], ys[0], xs[1], ys[1]))
    for lb in flat.labels:
        name = _BY_NUM.get((lb.layer, lb.texttype))
        if name is None:
            continue
        lay.labels.append((name, lb.text, _nm(lb.origin[0] * scale), _nm(lb.origin[1] * scale)))
    for k in lay.rects:
        lay.rects[k].sort()
    lay.labels.sort()
    b = lay.rects.get("boundary", [])
    if len(b) != 1:
        raise LefError(f"{cell.name}: {len(b)} boundary (81/4) shapes, need 1")
    x0, y0, x1, y1 = b[0]
    if (x0, y0) != (0, 0):
        raise LefError(f"{cell.name}: boundary does not start at the origin: {b[0]}")
    lay.width, lay.height = x1, y1
    return lay


# ------------------------------------------------------------------ rectangle helpers

def _touch(a, b) -> bool:
    """Overlap or share an edge segment (a corner alone does not connect)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def _overlap(a, b) -> bool:
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _inside(pt, r) -> bool:
    return r[0] <= pt[0] <= r[2] and r[1] <= pt[1] <= r[3]


def slabs(rects) -> list:
    """Union of rectangles as non-overlapping rectangles: horizontal slabs between
    consecutive y edges, then slabs with equal x spans merged vertically."""
    rects = [r for r in rects if r[2] > r[0] and r[3] > r[1]]
    ys = sorted({y for r in rects for y in (r[1], r[3])})
    bands = []
    for ya, yb in zip(ys, ys[1:]):
        spans = sorted((r[0], r[2]) for r in rects if r[1] <= ya and r[3] >= yb)
        merged = []
        for a, b in spans:
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        bands.append((ya, yb, [tuple(m) for m in merged]))
    out, open_ = [], {}  # (x0, x1) -> y0 of the rectangle still growing
    prev_y = None
    for ya, yb, spans in bands:
        cur = set(spans)
        for span in list(open_):
            if span not in cur or prev_y != ya:
                out.append((span[0], open_.pop(span), span[1], prev_y))
        for span in spans:
            open_.setdefault(span, ya)
        prev_y = yb
    for span, y0 in open_.items():
        out.append((span[0], y0, span[1], prev_y))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _area(rects) -> int:
    return sum((r[2] - r[0]) * (r[3] - r[1]) for r in slabs(rects))


def _subtract(rects, holes) -> list:
    """rects minus holes, as non-overlapping rectangles (grid of all edges)."""
    xs = sorted({v for r in list(rects) + list(holes) for v in (r[0], r[2])})
    ys = sorted({v for r in list(rects) + list(holes) for v in (r[1], r[3])})
    out = []
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            c = (xa, ya, xb, yb)
            if any(_overlap(c, r) for r in rects) and not any(_overlap(c, h) for h in holes):
                out.append(c)
    return slabs(out)


def _intersect(rects, others) -> list:
    out = []
    for a in rects:
        for b in others:
            if _overlap(a, b):
                out.append((max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])))
    return slabs(out)


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, x):
        self.p.setdefault(x, x)
        while self.p[x] != x:
            self.p[x] = self.p[self.p[x]]
            x = self.p[x]
        return x

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[max(ra, rb)] = min(ra, rb)


def nets(lay: Layout) -> tuple[dict, dict, dict]:
    """Union-find connectivity over li1, met1, poly and diff source/drain islands.
    Returns ({(layer, index): root}, {root: set of label texts}, {layer: [rects]})."""
    uf = _UF()
    layers = {k: lay.rects.get(k, []) for k in ("li1", "met1", "poly")}
    diff = _subtract(lay.rects.get("diff", []), lay.rects.get("poly", []))
    layers["sd"] = diff
    for name, rs in layers.items():
        for i in range(len(rs)):
            uf.find((name, i))
            for j in range(i):
                if _touch(rs[i], rs[j]):
                    uf.union((name, i), (name, j))
    for via, (la, lb) in (("mcon", ("li1", "met1")), ("licon", ("li1", "poly")),
                          ("licon", ("li1", "sd"))):
        for v in lay.rects.get(via, []):
            ta = [(la, i) for i, r in enumerate(layers[la]) if _overlap(v, r)]
            tb = [(lb, i) for i, r in enumerate(layers[lb]) if _overlap(v, r)]
            if la == "li1" and lb == "sd" and any(_overlap(v, p) for p in layers["poly"]):
                continue  # a poly contact is not a diffusion contact
            for t in ta[1:] + tb:
                if ta:
                    uf.union(ta[0], t)
    names: dict = {}
    for lname, text, x, y in lay.labels:
        base = lname.split(".")[0]
        if base not in ("li1", "met1"):
            continue
        for i, r in enumerate(layers[base]):
            if _inside((x, y), r):
                names.setdefault(uf.find((base, i)), set()).add(text)
    comp = {(n, i): uf.find((n, i)) for n, rs in layers.items() for i in range(len(rs))}
    return comp, names, layers


# ------------------------------------------------------------------ cell info

@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: list        # [(name, direction, use, shape_abutment, [(layer, [rects])], antenna)]
    obs: list         # [(layer, [rects])]
    cls: str = "CORE"


def _cell_ports(name: str, cells_dir: Path):
    from .function import load, truth_table
    f = Path(cells_dir) / f"{name}.spice"
    if not f.is_file():
        raise LefError(f"no netlist {f} for the pin directions")
    sub = load(f)
    tri = set()
    if sub.inputs:
        t = truth_table(sub)
        tri = {o for o in t.outputs if "z" in t.column(o)}
    else:
        tri = set()
    return sub.inputs, sub.outputs, tri


# the LEF CLASS of each kind of cell (checks._common.kind_of); a logic cell is CORE,
# conb_1 too: one cell with both HI and LO, as the kit's conb_1
MACRO_CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "diode": "CORE ANTENNACELL",
               "logic": "CORE"}


def macro_class(name: str) -> str:
    return MACRO_CLASS[kind_of(name)]


def build_macro(gds: str | Path, cells_dir: str | Path, top: str | None = None) -> Macro:
    lay = read_layout(gds, top)
    ins, outs, tri = _cell_ports(lay.name, Path(cells_dir))
    comp, names, layers = nets(lay)
    by_label = {}
    for root, texts in names.items():
        for t in texts:
            by_label.setdefault(t, set()).add(root)
    for t, roots in by_label.items():
        if len(roots) > 1:
            raise LefError(f"{lay.name}: label {t} on {len(roots)} unconnected shapes")
    for root, texts in names.items():
        if len(texts) > 1:
            raise LefError(f"{lay.name}: labels {sorted(texts)} short together")

    def net_rects(layer, root):
        return [r for i, r in enumerate(layers[layer]) if comp[(layer, i)] == root]

    used = {"li1": set(), "met1": set()}
    pins = []
    for p in ins + outs:
        if p not in by_label:
            raise LefError(f"{lay.name}: pin {p} has no label on li1/met1")
        root = next(iter(by_label[p]))
        if not net_rects("li1", root):
            raise LefError(f"{lay.name}: pin {p} has no li1 shape")
        # A pin with a met1 pad is offered on met1 only: the router lands on the
        # pad without a via of its own, and the pin's li1 goes to OBS. A router
        # mcon dropped on our li1 beside the pad's mcon would break ct.1 / li.3.
        layer = "met1" if net_rects("met1", root) else "li1"
        used[layer] |= {i for i, _ in enumerate(layers[layer]) if comp[(layer, i)] == root}
        shapes = [(layer, slabs(net_rects(layer, root)))]
        if p in ins and macro_class(lay.name) == "CORE ANTENNACELL":
            ant = ("ANTENNADIFFAREA", _area(net_rects("sd", root)))
            direction = "INPUT"
        elif p in ins:
            poly = net_rects("poly", root)
            gate = _area(_intersect(poly, lay.rects.get("diff", [])))
            ant = ("ANTENNAGATEAREA", gate)
            direction = "INPUT"
        else:
            ant = ("ANTENNADIFFAREA", _area(net_rects("sd", root)))
            direction = "OUTPUT TRISTATE" if p in tri else "OUTPUT"
        pins.append((p, direction, "SIGNAL", False, shapes, ant))
    for p, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        if p not in by_label:
            raise LefError(f"{lay.name}: no {p} label")
        root = next(iter(by_label[p]))
        rs = net_rects("met1", root)
        if not rs:
            raise LefError(f"{lay.name}: {p} has no met1 rail")
        used["met1"] |= {i for i, _ in enumerate(layers["met1"]) if comp[("met1", i)] == root}
        pins.append((p, "INOUT", use, True, [("met1", slabs(rs))], None))
    # body pins: the well under the label
    lab = {(l, t): (x, y) for l, t, x, y in lay.labels}
    vpb = lab.get(("nwell.label", "VPB")) or lab.get(("nwell.pin", "VPB"))
    if vpb is None:
        raise LefError(f"{lay.name}: no VPB label (64/5)")
    nw = [r for r in lay.rects.get("nwell", []) if _inside(vpb, r)]
    if not nw:
        raise LefError(f"{lay.name}: VPB label not on nwell")
    nw_all = lay.rects.get("nwell", [])
    grp = set(nw)
    changed = True
    while changed:
        changed = False
        for r in nw_all:
            if r not in grp and any(_touch(r, g) for g in grp):
                grp.add(r)
                changed = True
    pins.append(("VPB", "INOUT", "POWER", False, [("nwell", slabs(grp))], None))
    vnb = lab.get(("pwell.label", "VNB")) or lab.get(("pwell.pin", "VNB"))
    if vnb is None:
        raise LefError(f"{lay.name}: no VNB label (64/59)")
    pw = [r for r in lay.rects.get("pwell.pin", []) if _inside(vnb, r)]
    if not pw:
        raise LefError(f"{lay.name}: VNB label not on a pwell pin box (122/16)")
    pins.append(("VNB", "INOUT", "GROUND", False, [("pwell", slabs(pw))], None))
    pins.sort(key=lambda p: p[0])
    obs = []
    for layer in ("li1", "met1"):
        rs = [r for i, r in enumerate(layers[layer]) if i not in used[layer]]
        if rs:
            obs.append((layer, slabs(rs)))
    return Macro(lay.name, lay.width, lay.height, pins, obs, macro_class(lay.name))


# ------------------------------------------------------------------ writing

def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(r) -> str:
    return f"RECT {_um(r[0])} {_um(r[1])} {_um(r[2])} {_um(r[3])} ;"


def macro_text(m: Macro) -> str:
    L = [f"MACRO {m.name}", f"  CLASS {m.cls} ;", f"  FOREIGN {m.name} ;",
         "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(m.width)} BY {_um(m.height)} ;",
         "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    for name, direction, use, abut, shapes, ant in m.pins:
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if abut:
            L.append("    SHAPE ABUTMENT ;")
        if ant is not None:
            L.append(f"    {ant[0]} {ant[1] / 1e6:.6f} ;")
        L.append("    PORT")
        for layer, rs in shapes:
            L.append(f"      LAYER {layer} ;")
            L += [f"        {_rect(r)}" for r in rs]
        L += ["    END", f"  END {name}"]
    if m.obs:
        L.append("  OBS")
        for layer, rs in m.obs:
            L.append(f"    LAYER {layer} ;")
            L += [f"      {_rect(r)}" for r in rs]
        L.append("  END")
    L.append(f"END {m.name}")
    return "\n".join(L) + "\n"


def lef_text(macros: list) -> str:
    head = ["# if12t standard cells: library LEF written by idealfold.views.lef from the",
            "# cells' GDS. Use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef).",
            "VERSION 5.7 ;", 'DIVIDERCHAR "/" ;',
            'BUSBITCHARS "[]" ;', "",
            f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_um(T.SITE_W)} BY {_um(T.HEIGHT)} ;", f"END {T.SITE_NAME}", ""]
    body = [macro_text(m) for m in sorted(macros, key=lambda m: m.name)]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def _macro_job(args):
    return build_macro(*args)


def write_lef(build: str | Path, out: str | Path, cells_dir: str | Path = "cells",
              jobs: int = 1) -> Path:
    """build/gds/*.gds -> one library LEF at out."""
    gds = sorted(Path(build, "gds").glob("*.gds"))
    if not gds:
        raise LefError(f"no GDS in {Path(build, 'gds')}")
    args = [(g, cells_dir, g.stem) for g in gds]
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(jobs) as pool:
            macros = list(pool.map(_macro_job, args))
    else:
        macros = [_macro_job(a) for a in args]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = lef_text(macros)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


# ------------------------------------------------------------------ reading LEF

@dataclass
class LefMacro:
    name: str
    cls: str = ""
    size: tuple = (0, 0)
    site: str = ""
    pins: dict = field(default_factory=dict)  # name -> {"direction", "use", "rects": [(layer, rect)]}
    obs: list = field(default_factory=list)   # [(layer, rect)]


def read_lef(path: str | Path) -> tuple[dict, dict]:
    """({macro name: LefMacro}, {site name: (w, h) nm}) from a LEF (our subset)."""
    toks = re.findall(r"[^\s;]+|;", re.sub(r"#[^\n]*", "", Path(path).read_text()))
    macros, sites = {}, {}
    i = 0

    def stmt():
        nonlocal i
        s = []
        while toks[i] != ";":
            s.append(toks[i])
            i += 1
        i += 1
        return s

    while i < len(toks):
        t = toks[i]
        if t == "SITE":
            name = toks[i + 1]
            i += 2
            while not (toks[i] == "END" and toks[i + 1] == name):
                s = stmt()
                if s[0] == "SIZE":
                    sites[name] = (_nm(float(s[1])), _nm(float(s[3])))
            i += 2
        elif t == "MACRO":
            m = LefMacro(toks[i + 1])
            i += 2
            while not (toks[i] == "END" and toks[i + 1] == m.name):
                if toks[i] == "PIN":
                    pname = toks[i + 1]
                    pin = {"direction": "", "use": "", "rects": []}
                    i += 2
                    layer = None
                    while not (toks[i] == "END" and toks[i + 1] == pname):
                        if toks[i] in ("PORT", "END"):
                            i += 1
                            continue
                        s = stmt()
                        if s[0] == "DIRECTION":
                            pin["direction"] = " ".join(s[1:])
                        elif s[0] == "USE":
                            pin["use"] = s[1]
                        elif s[0] == "LAYER":
                            layer = s[1]
                        elif s[0] == "RECT":
                            pin["rects"].append((layer, tuple(_nm(float(v)) for v in s[1:5])))
                    i += 2
                    m.pins[pname] = pin
                elif toks[i] == "OBS":
                    i += 1
                    layer = None
                    while toks[i] != "END":
                        s = stmt()
                        if s[0] == "LAYER":
                            layer = s[1]
                        elif s[0] == "RECT":
                            m.obs.append((layer, tuple(_nm(float(v)) for v in s[1:5])))
                    i += 1
                else:
                    s = stmt()
                    if s[0] == "CLASS":
                        m.cls = " ".join(s[1:])
                    elif s[0] == "SIZE":
                        m.size = (_nm(float(s[1])), _nm(float(s[3])))
                    elif s[0] == "SITE":
                        m.site = s[1]
            i += 2
            macros[m.name] = m
        else:
            i += 1
    return macros, sites


# ------------------------------------------------------------------ check

def _poly(r):
    return gdstk.rectangle((r[0], r[1]), (r[2], r[3]))


def _merged(rects):
    return gdstk.boolean([_poly(r) for r in rects], [], "or") if rects else []


def _holding(polys, pt):
    return [p for p in polys if gdstk.inside([pt], p)[0]]


def _net_geometry(lay: Layout, text: str) -> dict:
    """{layer: [merged polygons]} of the net whose label is text (li1/met1 through mcon;
    nwell for VPB; pwell pin boxes for VNB). Independent of nets()."""
    m = {k: _merged(lay.rects.get(k, [])) for k in ("li1", "met1", "nwell", "pwell.pin")}
    mcon = [_poly(r) for r in lay.rects.get("mcon", [])]
    got = {"li1": [], "met1": [], "nwell": [], "pwell": []}
    for lname, t, x, y in lay.labels:
        if t != text:
            continue
        if lname in ("li1.label", "li1.pin"):
            got["li1"] += [p for p in _holding(m["li1"], (x, y)) if p not in got["li1"]]
        elif lname in ("met1.label", "met1.pin"):
            got["met1"] += [p for p in _holding(m["met1"], (x, y)) if p not in got["met1"]]
        elif lname in ("nwell.label", "nwell.pin"):
            got["nwell"] += _holding(m["nwell"], (x, y))
        elif lname in ("pwell.label", "pwell.pin"):
            got["pwell"] += _holding(m["pwell.pin"], (x, y))
    grow = True
    while grow:   # through mcon: li1 <-> met1
        grow = False
        for a, b in (("li1", "met1"), ("met1", "li1")):
            for v in mcon:
                if got[a] and gdstk.boolean(v, got[a], "and"):
                    for p in m[b]:
                        if p not in got[b] and gdstk.boolean(v, p, "and"):
                            got[b].append(p)
                            grow = True
    return got


def check_macro(lm: LefMacro, lay: Layout) -> list[str]:
    errs = []
    if lm.size != (lay.width, lay.height):
        errs.append(f"{lm.name}: SIZE {lm.size} but boundary {(lay.width, lay.height)}")
    # a layout pin: a label on a pin shape of its layer (internal nets carry plain
    # text labels, for extraction, and are no pins)
    pin_boxes = {l: lay.rects.get(l.replace(".label", ".pin"), [])
                 for l in ("li1.label", "met1.label")}
    labelled = {t for l, t, x, y in lay.labels if l in pin_boxes and any(
        r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in pin_boxes[l])}
    for p in sorted(labelled - set(lm.pins)):
        errs.append(f"{lm.name}: layout pin {p} missing from the LEF")
    for pname, pin in sorted(lm.pins.items()):
        if not pin["rects"]:
            errs.append(f"{lm.name}/{pname}: no shapes")
        geo = _net_geometry(lay, pname)
        if not any(geo.values()):
            errs.append(f"{lm.name}/{pname}: no label {pname} in the layout")
            continue
        for layer, r in pin["rects"]:
            own = geo.get(layer)
            if not own:
                errs.append(f"{lm.name}/{pname}: {layer} {r} but net {pname} has no {layer}")
                continue
            left = gdstk.boolean(_poly(r), own, "not")
            if left and sum(p.area() for p in left) > 1e-6:
                errs.append(f"{lm.name}/{pname}: {layer} RECT {[v / 1000 for v in r]} "
                            f"is not on net {pname}")
    return errs


def check_lef(lef: str | Path, gds_dir: str | Path) -> list[str]:
    """Every MACRO against build/gds/<macro>.gds; [] when clean."""
    macros, sites = read_lef(lef)
    errs = []
    if sites.get(T.SITE_NAME) != (T.SITE_W, T.HEIGHT):
        errs.append(f"SITE {T.SITE_NAME} is {sites.get(T.SITE_NAME)}")
    gds = {g.stem: g for g in Path(gds_dir).glob("*.gds")}
    if not macros:
        errs.append(f"no MACRO in {lef}")
    for name in sorted(set(gds) - set(macros)):
        errs.append(f"{name}: GDS has no MACRO")
    for name, lm in sorted(macros.items()):
        if name not in gds:
            errs.append(f"{name}: no GDS {name}.gds")
            continue
        errs += check_macro(lm, read_layout(gds[name], name))
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="if12t library LEF: write, or check against GDS")
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("-o", "--out", default="lib/if12t.lef")
    ap.add_argument("--check", metavar="LEF", help="check LEF pins against build/gds")
    a = ap.parse_args(argv)
    if a.check:
        errs = check_lef(a.check, Path(a.build, "gds"))
        for e in errs:
            print("FAIL", e)
        print("LEF pins match the layout" if not errs else f"{len(errs)} LEF errors")
        return 1 if errs else 0
    print(write_lef(a.build, a.out, a.cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
