"""DELIBERATE TEST BUGS: each function below damages, on purpose, a copy of a correct
cell's GDS, so that a test can show that a check catches the damage.

The generator (idealfold/cellgen) has no fault option; these edits are made by the tests
alone, on copies in a temporary folder, never on build/ or on a committed file. Each
function reads the GDS, edits its top cell in place and writes the file back; it returns
what it changed (boxes in um), and raises AssertionError when the layout offers nothing
to damage by its rule, so that a test never goes on with an undamaged copy.

The shapes are chosen by rules computed from the layout, not by coordinates:
connectivity on li1, mcon and met1, pin shapes (67/16, 68/16) counted as conductors as
Magic reads them; a licon is a diffusion contact where it overlaps diff or tap, a poly
contact where it overlaps poly.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from _groups import groups
from idealfold.checks.arrays import boundary

LI1_PIN, MET1_PIN = (67, 16), (68, 16)
CONDUCTORS = {(67, 20): "li1", LI1_PIN: "li1", (67, 44): "mcon", (68, 20): "met1",
              MET1_PIN: "met1"}
LICON, DIFFS, POLY = (66, 44), ((65, 20), (65, 44)), (66, 20)
LABELS = {(67, 5): "li1", (68, 5): "met1"}


def _box(p: gdstk.Polygon) -> tuple:
    """The polygon's box in nm; every shape the generator writes is a rectangle."""
    if len(p.points) != 4:
        raise AssertionError(f"layer {p.layer}/{p.datatype}: a polygon of {len(p.points)} "
                             "points where a rectangle was expected")
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v * 1000) for v in (x0, y0, x1, y1))


def um(b: tuple) -> tuple:
    return tuple(round(v / 1000, 3) for v in b)


def _overlap(a: tuple, b: tuple) -> bool:
    """Positive-area overlap."""
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _joined(a: tuple, b: tuple) -> bool:
    """Same-layer shapes join where they overlap or share an edge of positive length."""
    w, h = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return w >= 0 and h >= 0 and w + h > 0


def _inside(a: tuple, b: tuple) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


class Layout:
    """The top cell's conductors, contacts and labels, and their connectivity."""

    def __init__(self, top: gdstk.Cell):
        self.shapes = [(CONDUCTORS[(p.layer, p.datatype)], _box(p), p) for p in top.polygons
                       if (p.layer, p.datatype) in CONDUCTORS]
        on = lambda lays: [_box(p) for p in top.polygons if (p.layer, p.datatype) in lays]
        diff, poly = on(DIFFS), on((POLY,))
        licons = on((LICON,))
        self.diff_contacts = [c for c in licons if any(_overlap(c, d) for d in diff)]
        self.poly_contacts = [c for c in licons if c not in self.diff_contacts
                              and any(_overlap(c, g) for g in poly)]
        self.labels = [(lb.text, LABELS[(lb.layer, lb.texttype)],
                        tuple(round(v * 1000) for v in lb.origin))
                       for lb in top.labels if (lb.layer, lb.texttype) in LABELS]

    def terminals(self) -> list:
        return ([("diff contact", c) for c in self.diff_contacts]
                + [("poly contact", c) for c in self.poly_contacts]
                + [("label", t, xy) for t, _, xy in self.labels])

    def _touch(self, term, i: int) -> bool:
        layer, b, _ = self.shapes[i]
        if term[0] == "label":
            lay = next(l for t, l, xy in self.labels if (t, xy) == term[1:])
            x, y = term[2]
            return layer == lay and b[0] <= x <= b[2] and b[1] <= y <= b[3]
        return layer == "li1" and _overlap(b, term[1])

    def connect(self, without: frozenset = frozenset()) -> tuple[dict, dict]:
        """({shape index: group}, {terminal: group}) with the shapes of index `without`
        left out; li1 shapes over one licon are joined through it; a terminal that
        touches no conductor is a group of its own."""
        idx = [i for i in range(len(self.shapes)) if i not in without]
        shapes = [self.shapes[i] for i in idx]
        contacts = self.diff_contacts + self.poly_contacts

        def joined(m, n):
            (la, a, _), (lb, b, _) = shapes[m], shapes[n]
            if la == lb:
                return _joined(a, b) or (la == "li1" and any(
                    _overlap(a, c) and _overlap(b, c) for c in contacts))
            return "mcon" in (la, lb) and _overlap(a, b)
        root = dict(zip(idx, groups(len(idx), joined)))
        terms = {}
        for t in self.terminals():
            on = [i for i in idx if self._touch(t, i)]
            terms[t] = root[on[0]] if on else ("alone", t)
        return root, terms

    def pairs(self, without: frozenset = frozenset()) -> set:
        """The pairs of terminals joined by conductors."""
        _, terms = self.connect(without)
        ts = sorted(terms, key=str)
        return {(a, b) for n, a in enumerate(ts) for b in ts[n + 1:] if terms[a] == terms[b]}


def edit(gds: Path, cell: str, fn):
    """Read `gds`, apply fn(top) to its cell `cell`, write it back; fn's result."""
    lib = gdstk.read_gds(str(gds))
    top = {c.name: c for c in lib.cells}[cell]
    got = fn(top)
    lib.write_gds(str(gds))
    return got


def swap_labels(gds: Path, cell: str, a: str, b: str) -> int:
    """Exchange the names of two pins: every label `a` (on li1, met1 or any layer) is
    renamed `b` and every label `b` renamed `a`; no shape moves. Returns the number of
    labels renamed."""
    def fn(top):
        if not {a, b} <= {lb.text for lb in top.labels}:
            raise AssertionError(f"{cell}: no label {a} or no label {b} to swap")
        n = 0
        for lb in top.labels:
            if lb.text in (a, b):
                lb.text = b if lb.text == a else a
                n += 1
        return n
    return edit(gds, cell, fn)


def drop_route(gds: Path, cell: str, net: str) -> list:
    """Remove the in-cell routing of `net` (the net of the labels named `net`): of the
    conductors joined to those labels, every mcon and met1 shape and every li1 shape
    that holds no whole licon, except pin shapes (67/16, 68/16) and the met1 and mcon
    under a met1 pin shape. What stays of the net is its li1 over its diffusion and
    poly contacts, and its pins. Returns the removed boxes (um)."""
    def fn(top):
        lay = Layout(top)
        shapes, terms = lay.connect()
        mine = {g for t, g in terms.items() if t[0] == "label" and t[1] == net}
        if len(mine) != 1:
            raise AssertionError(f"{cell}: the labels {net} lie on {len(mine)} groups")
        group = mine.pop()
        others = {t[1] for t, g in terms.items() if t[0] == "label" and g == group} - {net}
        if others:
            raise AssertionError(f"{cell}: net {net} is joined to {sorted(others)}")
        pins = [b for _, b, p in lay.shapes if (p.layer, p.datatype) == MET1_PIN]
        licons = lay.diff_contacts + lay.poly_contacts
        cut = []
        for i, g in shapes.items():
            layer, b, p = lay.shapes[i]
            if g != group or (p.layer, p.datatype) in (LI1_PIN, MET1_PIN):
                continue
            if layer == "li1" and any(_inside(c, b) for c in licons):
                continue
            if layer != "li1" and any(_inside(b, q) for q in pins):
                continue
            cut.append(i)
        if not cut:
            raise AssertionError(f"{cell}: net {net} has no routing to remove")
        top.remove(*[lay.shapes[i][2] for i in cut])
        return [um(lay.shapes[i][1]) for i in cut]
    return edit(gds, cell, fn)


def _li1_drawn(lay: Layout) -> list:
    return [i for i, (layer, _, p) in enumerate(lay.shapes)
            if layer == "li1" and (p.layer, p.datatype) != LI1_PIN]


def _contacts(lay: Layout) -> list:
    return lay.diff_contacts + lay.poly_contacts


def _boundary(top: gdstk.Cell) -> tuple:
    """The cell's boundary box in nm (areaid.sc, 81/4: checks.arrays.boundary)."""
    return tuple(round(v * 1000) for v in boundary(top))


def cut_li1_jumper(gds: Path, cell: str) -> dict:
    """Remove one li1 jumper: an li1 shape (drawing layer) that holds no whole licon
    (it is no contact's pad or strap) and alone joins two contacts (diffusion or poly)
    at different x: without it, conductors no longer join them. Of several: first
    one that is not a rail (a rail spans the cell's width; a shape that does not is an
    li1 run of the router), then the one that separates the fewest pairs of such
    contacts, then the lowest, then the leftmost. Returns {"box": um, "rail": bool,
    "x": the x centres in um of the contacts it alone joined}."""
    def fn(top):
        lay = Layout(top)
        x0, _, x1, _ = _boundary(top)
        before = lay.pairs()
        best = None
        for i in _li1_drawn(lay):
            b = lay.shapes[i][1]
            if any(_inside(c, b) for c in _contacts(lay)):
                continue
            lost = [(s, t) for s, t in before - lay.pairs(frozenset({i}))
                    if s[0] != "label" and t[0] != "label"
                    and s[1][0] + s[1][2] != t[1][0] + t[1][2]]
            key = (b[0] <= x0 and b[2] >= x1, len(lost), b[1], b[0])
            if lost and (best is None or key < best[0]):
                best = (key, i, lost)
        if best is None:
            raise AssertionError(f"{cell}: no li1 shape alone joins two contacts at "
                                 "different x without holding a licon")
        key, i, lost = best
        top.remove(lay.shapes[i][2])
        return {"box": um(lay.shapes[i][1]), "rail": key[0],
                "x": sorted({(c[0] + c[2]) / 2000 for pair in lost for _, c in pair})}
    return edit(gds, cell, fn)


def cut_li1_over_contact(gds: Path, cell: str) -> tuple:
    """Remove li1 over a diffusion contact and nothing else: the li1 shape (drawing
    layer) that covers a diffusion contact and whose removal separates no two
    terminals (diffusion and poly contacts, labels) that conductors joined before;
    the contact keeps its connection through other li1 over part of it, and loses the
    rest of its li1 enclosure. Of several, the lowest, then the leftmost. Returns its
    box in um."""
    def fn(top):
        lay = Layout(top)
        before = lay.pairs()
        for i in sorted(_li1_drawn(lay), key=lambda i: (lay.shapes[i][1][1],
                                                        lay.shapes[i][1][0])):
            b = lay.shapes[i][1]
            if any(_inside(c, b) for c in lay.diff_contacts) \
                    and before <= lay.pairs(frozenset({i})):
                top.remove(lay.shapes[i][2])
                return um(b)
        raise AssertionError(f"{cell}: every li1 shape over a diffusion contact carries "
                             "a connection")
    return edit(gds, cell, fn)


def _facing(a: tuple, b: tuple) -> tuple:
    """(edge-to-edge distance, length over which the facing edges run side by side)
    of two boxes apart on one axis; (None, 0) if they overlap or lie only corner to
    corner."""
    dx, dy = max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])
    if dx > 0 and dy < 0:
        return dx, min(a[3], b[3]) - max(a[1], b[1])
    if dy > 0 and dx < 0:
        return dy, min(a[2], b[2]) - max(a[0], b[0])
    return None, 0


def spacing_cut(gds: Path, cell: str, layer: tuple, space: float, w: float,
                h: float, gap: float | None = None) -> tuple:
    """Add a w x h um rectangle on `layer` at `gap` (default space/2) from one shape,
    facing it edge to edge along at least 0.05 um (not corner to corner), and at least
    space + 0.05 um from every other shape of that layer, inside the cell boundary
    (0.3 um from its sides). `space` is the layer's spacing rule. Returns its box
    (um)."""
    def fn(top):
        bx0, by0, bx1, by1 = boundary(top)
        polys = [p for p in top.polygons if (p.layer, p.datatype) == layer]
        g = round(space / 2 if gap is None else gap, 3)
        clear = space + 0.05
        for i, target in enumerate(polys):
            (x0, y0), (x1, y1) = target.bounding_box()
            others = polys[:i] + polys[i + 1:]
            cands = []
            for t in range(0, 40):
                d = t * 0.05
                cands += [(x1 + g, y0 + d, x1 + g + w, y0 + d + h),          # right
                          (x0 - g - w, y0 + d, x0 - g, y0 + d + h),          # left
                          (x0 + d, y1 + g, x0 + d + w, y1 + g + h),          # above
                          (x0 + d, y0 - g - h, x0 + d + w, y0 - g)]          # below
            cands = [tuple(round(v, 3) for v in c) for c in cands]
            for c in cands:
                if not (bx0 + 0.3 <= c[0] and c[2] <= bx1 - 0.3 and by0 <= c[1]
                        and c[3] <= by1):
                    continue
                dist, run = _facing(tuple(round(v * 1000) for v in c), _box(target))
                if dist != round(g * 1000) or run < 50:
                    continue
                r = gdstk.rectangle(c[:2], c[2:])
                if gdstk.boolean(gdstk.offset(r, clear), others, "and"):
                    continue
                if gdstk.boolean(r, [target], "and"):
                    continue
                r.layer, r.datatype = layer
                top.add(r)
                return tuple(round(v, 3) for v in c)
        raise AssertionError(f"{cell}: no place for a spacing cut on {layer}")
    return edit(gds, cell, fn)


def remove_pad_licon(gds: Path, cell: str, pin: str) -> tuple:
    """Remove the licon under the li1 pad that carries the li1 label `pin` (its gate
    contact), which must be the pad's only licon. Returns its box (um)."""
    def fn(top):
        lab = next(lb for lb in top.labels if lb.text == pin and (lb.layer, lb.texttype)
                   == (67, 5))
        pad = next(p for p in top.polygons if (p.layer, p.datatype) == (67, 20)
                   and p.contain(lab.origin))
        licons = [p for p in top.polygons if (p.layer, p.datatype) == LICON
                  and gdstk.boolean(p, [pad], "and")]
        if len(licons) != 1:
            raise AssertionError(f"{cell}: the pad of {pin} has {len(licons)} licons, "
                                 "not one")
        top.remove(licons[0])
        return um(_box(licons[0]))
    return edit(gds, cell, fn)
