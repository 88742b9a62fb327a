"""Planned met1 trunks for the nets that join the pieces of a composed cell.

A channel router for one row whose pieces keep their own wiring on li1: every
joining net runs on a horizontal met1 trunk (or two, see below) spanning its
pins, and each piece pin reaches its trunk by an mcon (a "drop") where the track
crosses one of the pin's li1 shapes, or after a short li1 stub drawn up or down
the pin's column to the track, or an elbow (a bar from the pin's shape to a
column up to 0.46 um aside, then up or down it) - stubs and elbows only where
they keep li.3 to every other net.

Tracks (track_ys): met1 between the rails, at the 0.34 um pitch from the middle
of the gate pad band (so that a track crosses each row of gate pads), evenly
spread below it; a drop's met1 pad (mcon + m1.4 across, m1.5 along the trunk)
keeps m1.2 from the rails on the outer tracks and from a neighbouring trunk.

Options of a net: one trunk on a track every pin reaches; a dogleg (the pins
left of a connector pin on one track, those right of it on another, the
connector dropping on both: its own li1 joins the trunks); or two trunks side by
side (pins on the track they reach, a shared pin on both).  Each pin takes its
drop straight over its own li1 where it can, nearest the middle of its trunk's
pins.  A backtracking search with forward checking (the net with the fewest
options that fit the placed ones goes next) gives every net one option so that
no two break li.3, ct.2 or m1.2 against each other; this also keeps two trunks
of one track apart (left-edge / interval colouring with the vertical
constraints of the drops).  Every option is checked against the pieces' own
shapes when it is made, so the result is DRC-correct by construction.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from ..geometry.shapes import Rect
from ..routing.cleanup import close_notches
from ..routing.router import RoutingError, SPACING, _conflicts
from ..tech import template as T
from ..tech.sky130 import rule
from .order import most_over_one_x


def _nm(name: str) -> int:
    return round(rule(name) * 1000)


MCON_HALF = _nm("ct.1") // 2                        # 85
LI_HALF = _nm("li.1") // 2                          # 85
TRUNK_HALF = _nm("m1.1") // 2                       # 70
PAD_HALF_X = MCON_HALF + _nm("m1.5")                # 145: m1.5 along the trunk
PAD_HALF_Y = MCON_HALF + _nm("m1.4")                # 115: m1.4 across it
X_STEP = T.HALF // 2                                # drop columns: 0.115 um
ELBOW = 2 * T.HALF                                  # an elbow reaches 0.46 um aside
SEARCH_LIMIT = 200000                               # backtracking steps


class TrunkError(RoutingError):
    """The joining nets do not fit on the tracks (the message says why)."""


@dataclass(frozen=True)
class Pin:
    """One piece pin of a joining net: the li1 shapes of that net in one instance."""
    net: str
    owner: str
    shapes: tuple

    @property
    def x(self) -> int:
        return sum((s.x0 + s.x1) // 2 for s in self.shapes) // len(self.shapes)


@dataclass(frozen=True)
class Option:
    """A net on one track or two: its trunks, and per pin an mcon, a met1 pad, maybe
    an li1 stub."""
    net: str
    tracks: tuple
    shapes: tuple
    length: int

    @cached_property
    def bbox(self) -> tuple:
        return (min(r.x0 for r in self.shapes), min(r.y0 for r in self.shapes),
                max(r.x1 for r in self.shapes), max(r.y1 for r in self.shapes))

    @cached_property
    def layers(self) -> dict:
        out: dict = {}
        for r in self.shapes:
            out.setdefault(r.layer, []).append(r)
        return out


def track_ys(height: int = T.HEIGHT) -> list[int]:
    """Track centres: from the middle of the gate pad band up and down at the track
    pitch, and below the lower pad row evenly spread down to the lowest track."""
    lo = T.RAIL_M1_HALF + _nm("m1.2") + PAD_HALF_Y           # 0.495: a pad clears VGND
    hi = height - lo
    mid = (T.PAD_LO + T.PAD_HI) // 2
    ys = list(range(mid - T.TRACK, hi + 1, T.TRACK))          # pad_lo row and upward
    # a pad beside a neighbour's trunk: pad half + m1.2 + trunk half
    pitch = PAD_HALF_Y + _nm("m1.2") + TRUNK_HALF             # 0.325
    n = (ys[0] - lo) // pitch
    step = (ys[0] - lo) // n // 5 * 5
    return [ys[0] - k * step for k in range(n, 0, -1)] + ys


def _drop(net: str, x: int, y: int, shape: Rect) -> list[Rect]:
    """mcon, met1 pad and (if the shape does not cover the mcon) an li1 stub in the
    column from the shape to the mcon."""
    out = [Rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF, net),
           Rect("met1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y, net)]
    if not (shape.y0 <= y - MCON_HALF and y + MCON_HALF <= shape.y1):
        out.append(Rect("li1", x - LI_HALF, min(shape.y0, y - MCON_HALF),
                        x + LI_HALF, max(shape.y1, y + MCON_HALF), net))
    return out


class _Fixed:
    """The pieces' shapes (and rails) on li1, mcon and met1, indexed by x bucket."""
    BIN = 920

    def __init__(self, rects):
        self.by: dict = {}
        for r in rects:
            if r.layer in SPACING:
                for b in range(r.x0 // self.BIN, r.x1 // self.BIN + 1):
                    self.by.setdefault((r.layer, b), []).append(r)

    def clear(self, shape: Rect, net: str) -> bool:
        sp = SPACING[shape.layer]
        for b in range((shape.x0 - sp) // self.BIN, (shape.x1 + sp) // self.BIN + 1):
            for o in self.by.get((shape.layer, b), ()):
                if _conflicts(shape, o, net):
                    return False
        return True


def _elbow(net: str, x: int, y: int, shape: Rect) -> list[Rect]:
    """A drop in a column beside `shape`: an li1 bar from the shape to the column (at
    the shape's end nearer the track), then up or down the column as _drop does."""
    y0, y1 = (shape.y0, shape.y0 + 2 * LI_HALF) if y < shape.y0 else \
        (shape.y1 - 2 * LI_HALF, shape.y1)
    bar = Rect("li1", min(shape.x0, x - LI_HALF), y0, max(shape.x1, x + LI_HALF), y1, net)
    return [bar] + _drop(net, x, y, bar)


def _candidates(pin: Pin, y: int, fixed: _Fixed, width: int) -> list[tuple[int, list]]:
    """(x, shapes) of every legal drop of `pin` on the track at y: over one of its
    li1 shapes, else in a column up to ELBOW beside one (an elbow of li1)."""
    out, seen = [], set()
    tries = []
    for s in pin.shapes:
        if s.layer != "li1" or s.width < 2 * LI_HALF or s.height < 2 * LI_HALF:
            continue
        x = -(-(s.x0 + MCON_HALF) // X_STEP) * X_STEP
        while x + MCON_HALF <= s.x1:
            tries.append((x, _drop, s))
            x += X_STEP
    for s in pin.shapes:
        if s.layer != "li1" or s.width < 2 * LI_HALF or s.height < 2 * LI_HALF:
            continue
        for x in range((s.x0 - ELBOW) // T.HALF * T.HALF, s.x1 + ELBOW + 1, T.HALF):
            if x - MCON_HALF < s.x0 - ELBOW or x + MCON_HALF > s.x1 + ELBOW or \
                    s.x0 <= x - MCON_HALF and x + MCON_HALF <= s.x1:
                continue
            tries.append((x, _elbow, s))
    for x, how, s in tries:
        if x not in seen and PAD_HALF_X <= x <= width - PAD_HALF_X:
            shapes = how(pin.net, x, y, s)
            if all(fixed.clear(r, pin.net) for r in shapes):
                seen.add(x)
                out.append((x, shapes))
    return out


def reach(pin: Pin, fixed_rects: list[Rect], width: int,
          tracks: list[int] | None = None) -> set[int]:
    """Indices of the tracks `pin` can drop on, among `fixed_rects` alone."""
    fixed = _Fixed(fixed_rects)
    tracks = track_ys() if tracks is None else tracks
    return {k for k, y in enumerate(tracks) if _candidates(pin, y, fixed, width)}


def _trunk(net: str, y: int, group: list, cands: list) -> tuple:
    """(shapes, length) of one trunk at y joining `group` (pins' drop lists on that
    track), each pin at its drop nearest the group's middle."""
    firsts = sorted(c[0][0] for c in cands)
    mid = firsts[len(firsts) // 2]
    # a drop straight over the pin's own li1 first (an elbow or a stub takes room
    # that a neighbouring pin may need), then the one nearest the middle
    drops = [min(c, key=lambda d: (len(d[1]), abs(d[0] - mid), d[0])) for c in cands]
    xs = [x for x, _ in drops]
    x0, x1 = min(xs) - PAD_HALF_X, max(xs) + PAD_HALF_X
    trunk = Rect("met1", x0, y - TRUNK_HALF, x1, y + TRUNK_HALF, net)
    return (trunk,) + tuple(r for _, sh in drops for r in sh), x1 - x0


def _options(net: str, pins: list[Pin], tracks, fixed: _Fixed, width: int) -> list[Option]:
    """Every track where every pin has a drop (one trunk); every dogleg (the pins
    left of a connector pin on one track, those right of it on another, the
    connector dropping on both: its own li1 joins the two trunks); every pair of
    trunks side by side (see below)."""
    cands = [[_candidates(p, y, fixed, width) for y in tracks] for p in pins]
    reach = [{k for k, c in enumerate(cs) if c} for cs in cands]
    out = []

    def add(ks: tuple, groups: list):
        shapes, length = (), 0
        for k, g in zip(ks, groups):
            sh, n = _trunk(net, tracks[k], g, [cands[i][k] for i in g])
            if not fixed.clear(sh[0], net):
                return
            shapes, length = shapes + sh, length + n
        if _own_vias_apart(shapes):
            out.append(Option(net, ks, shapes, length))

    by_x = sorted(range(len(pins)), key=lambda i: pins[i].x)
    for k in range(len(tracks)):
        if all(k in r for r in reach):
            add((k,), [by_x])
    for j in range(1, len(by_x) - 1):
        c, left, right = by_x[j], by_x[:j], by_x[j + 1:]
        for k1 in set.intersection(*(reach[i] for i in left + [c])):
            for k2 in set.intersection(*(reach[i] for i in right + [c])) - {k1}:
                add((k1, k2), [left + [c], [c] + right])
    # side by side: the pins that reach only one of two tracks on that track, the
    # rest on the nearer trunk, one of them on both
    for k1 in range(len(tracks)):
        for k2 in range(k1 + 1, len(tracks)):
            one = [i for i in by_x if reach[i] & {k1, k2} == {k1}]
            two = [i for i in by_x if reach[i] & {k1, k2} == {k2}]
            both = [i for i in by_x if {k1, k2} <= reach[i]]
            if one and two and both and len(one) + len(two) + len(both) == len(pins):
                c = min(both, key=lambda i: _gap(pins, one, pins[i].x) +
                        _gap(pins, two, pins[i].x))
                g1, g2 = one + [c], two + [c]
                for i in both:
                    if i != c:
                        (g1 if _gap(pins, g1, pins[i].x) <= _gap(pins, g2, pins[i].x)
                         else g2).append(i)
                add((k1, k2), [sorted(g1, key=lambda i: pins[i].x),
                               sorted(g2, key=lambda i: pins[i].x)])
    return out


def _gap(pins, group, x) -> int:
    """How far the trunk of `group` must grow to reach x."""
    xs = [pins[i].x for i in group]
    return max(0, min(xs) - x, x - max(xs))


def _compatible(a: Option, b: Option) -> bool:
    """Do two nets' options keep li.3, ct.2 and m1.2 to each other?"""
    sp = max(SPACING.values())
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = a.bbox, b.bbox
    if ax1 + sp <= bx0 or bx1 + sp <= ax0 or ay1 + sp <= by0 or by1 + sp <= ay0:
        return True
    for layer, shapes in a.layers.items():
        others = b.layers.get(layer, ())
        sp = SPACING[layer]
        for ra in shapes:
            for rb in others:
                if rb.x0 - ra.x1 >= sp or ra.x0 - rb.x1 >= sp or \
                        rb.y0 - ra.y1 >= sp or ra.y0 - rb.y1 >= sp:
                    continue
                if _conflicts(ra, rb, a.net):
                    return False
    return True


def _own_vias_apart(shapes) -> bool:
    cuts = [r for r in shapes if r.layer == "mcon"]
    return not any(_conflicts(c, d, c.net) for i, c in enumerate(cuts) for d in cuts[i + 1:])


def density(pins: list[Pin]) -> int:
    """Most trunks (pin spans of the nets) over one x."""
    spans: dict = {}
    for p in pins:
        lo, hi = spans.get(p.net, (p.x, p.x))
        spans[p.net] = (min(lo, p.x), max(hi, p.x))
    return most_over_one_x(spans.values())


def plan_trunks(pins: list[Pin], fixed_rects: list[Rect], width: int,
                tracks: list[int] | None = None) -> list[Rect]:
    """Shapes (trunks, mcons, met1 pads, li1 stubs, notch fills) that join every net
    with pins in two or more instances.  TrunkError if they do not fit."""
    plan = search_plan(pins, fixed_rects, width, tracks)
    if plan.why:
        raise TrunkError(plan.why)
    out = [r for o in plan.chosen for r in o.shapes]
    return out + close_notches(list(fixed_rects) + out, SPACING)


@dataclass
class Plan:
    chosen: list          # an Option per net (all of them when why is empty)
    placed: int           # most nets the search placed together
    nets: int
    why: str = ""         # why the plan failed ("" when it did not)


def search_plan(pins: list[Pin], fixed_rects: list[Rect], width: int,
                tracks: list[int] | None = None, limit: int = SEARCH_LIMIT) -> Plan:
    """The backtracking search of plan_trunks, reporting how far it got."""
    tracks = track_ys() if tracks is None else tracks
    nets: dict[str, list[Pin]] = {}
    for p in pins:
        nets.setdefault(p.net, []).append(p)
    nets = {n: ps for n, ps in nets.items() if len({p.owner for p in ps}) > 1}
    if not nets:
        return Plan([], 0, 0)
    need = density([p for ps in nets.values() for p in ps])
    if need > len(tracks):
        return Plan([], 0, len(nets), f"{len(nets)} joining nets, {need} of them over one "
                    f"x, but only {len(tracks)} met1 tracks")
    fixed = _Fixed(fixed_rects)
    opts = {n: _options(n, ps, tracks, fixed, width) for n, ps in nets.items()}
    bare = sorted(n for n, o in opts.items() if not o)
    if bare:
        return Plan([], 0, len(nets), f"no track or dogleg reaches every pin of "
                    f"{', '.join(bare)} ({len(tracks)} tracks, density {need})")
    order = sorted(nets, key=lambda n: (len(opts[n]), -len(nets[n]), n))
    for n in order:
        opts[n].sort(key=lambda o: (o.length, o.tracks))
    chosen: dict[str, Option] = {}
    memo: dict = {}

    def fits(o: Option, c: Option) -> bool:
        key = (id(o), id(c))
        if key not in memo:
            memo[key] = _compatible(o, c)
        return memo[key]

    steps = [0]
    deepest = [[]]

    def search(live: dict) -> bool:
        """live: per net not yet placed, its options that fit every placed one; the
        net with the fewest goes next (forward checking)."""
        if not live:
            return True
        steps[0] += 1
        if steps[0] > limit:
            return False
        net = min(live, key=lambda n: (len(live[n]), order.index(n)))
        for o in live[net]:
            rest = {n: [x for x in os_ if fits(x, o)] for n, os_ in live.items() if n != net}
            if any(not os_ for os_ in rest.values()):
                continue
            chosen[net] = o
            if len(chosen) > len(deepest[0]):
                deepest[0] = list(chosen)
            if search(rest):
                return True
            del chosen[net]
        return False

    if search({n: opts[n] for n in order}):
        return Plan([chosen[n] for n in order], len(order), len(order))
    placed = deepest[0]
    left = [n for n in order if n not in placed]
    return Plan([], len(placed), len(nets),
                f"no track plan for {len(nets)} nets on {len(tracks)} tracks (density "
                f"{need}): at most {len(placed)} placed together, {', '.join(left)} left "
                f"over ({steps[0]} steps); options per net: "
                + ", ".join(f"{n} {len(opts[n])}" for n in order))
