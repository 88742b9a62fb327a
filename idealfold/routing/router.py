"""A grid maze router (A*) on li1 and met1 with negotiated congestion, checked
against real geometry.

Grid: x every 0.23 um (gate and contact columns), y every 0.085 um.  A move adds
real shapes (wire, or mcon with its met1 and li1 landings); it is legal when
those shapes keep li.3 / m1.2 / ct.2 to every shape of another net (and ct.2
between mcons of its own net), so finished routes are DRC-correct by
construction, not by a track model.

Nets are routed one after another, every earlier route a hard obstacle (the
channel order of _classify).  A net that finds no way around the earlier routes
(typical of pass-gate cells, whose signals cross between the rows through
diffusion) is routed again with the other nets' routes made passable at a
price, and the nets its new route conflicts with are ripped up and queued to
be routed again (rip-up and reroute); the price of crossing a net grows with
the number of times that net has been ripped up.  If that does not settle
within RIPUP_LIMIT rip-ups a net, every net is negotiated (PathFinder,
McMurchie and Ebeling 1995): each round all nets are routed again with others
passable at a present price that grows each round, and the grid nodes where two
nets still conflict get dearer for everyone (history); the few conflicts that
negotiation leaves are ripped up once more.  Shapes of the cell itself
(contacts, gates, rails, pins) always stay hard obstacles.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass

from ..geometry.shapes import Rect
from .cleanup import close_notches
from ..tech.sky130 import rule
from ..tech import template as T

LI, M1 = "li1", "met1"
X_STEP, Y_STEP = T.HALF, 85
LI_HALF = round(rule("li.1") * 1000) // 2            # 85
M1_HALF = round(rule("m1.1") * 1000) // 2            # 70
MCON_HALF = round(rule("ct.1") * 1000) // 2          # 85
# met1 pad over mcon: ct.1 + 2 * m1.5 square (also meets m1.4 and m1.6 area)
M1_PAD_HALF = MCON_HALF + round(rule("m1.5") * 1000)  # 145
SPACING = {LI: round(rule("li.3") * 1000), M1: round(rule("m1.2") * 1000),
           "mcon": round(rule("ct.2") * 1000)}
COST = {LI: 2, M1: 1, "via": 500}
# rip-up and reroute: crossing a routed net costs RIPUP_PRICE (a 2.5 um li1
# detour) times (1 + the times that net was ripped up) squared
RIPUP_PRICE = 10000
RIPUP_LIMIT = 8
FINAL_RIPUP_LIMIT = 8    # after negotiation
# negotiated congestion (PathFinder), for what rip-up cannot settle
NEG_PRESENT = 300
NEG_GROWTH = 1.5
NEG_HISTORY = 400
NEG_ROUNDS = 40
NEG_STALL = 6

class RoutingError(RuntimeError):
    def __init__(self, msg, partial=None):
        super().__init__(msg)
        self.partial = partial or []  # shapes routed before the failure (debugging)


@dataclass
class Terminal:
    net: str
    shape: Rect                 # li1 (or met1) shape the route may land on
    also: tuple = ()            # other shapes of the same pin it may land on instead


def _conflicts(shape: Rect, o: Rect, net: str) -> bool:
    """Does `o` break the spacing rule against `shape` drawn for `net`?"""
    if o.net == net and (shape.layer != "mcon" or o.bbox == shape.bbox):
        return False  # own net: merges (mcons of one net are the same cut or keep ct.2)
    sp = SPACING[shape.layer]
    dx = max(o.x0 - shape.x1, shape.x0 - o.x1, 0)
    if dx >= sp:
        return False
    dy = max(o.y0 - shape.y1, shape.y0 - o.y1, 0)
    return dy < sp and dx * dx + dy * dy < sp * sp   # Euclidean, as Rect.distance


BIN = 920  # x bucket of the routed-shape index (nm)


class _Obstacles:
    """Fixed shapes (checked once per shape and cached) plus the routed shapes,
    indexed by x bucket."""

    def __init__(self, rects, cache: dict | None = None):
        self.fixed: dict[tuple[str, int], list[Rect]] = {}
        for r in rects:
            if r.layer in SPACING:
                for b in self._bins(r):
                    self.fixed.setdefault((r.layer, b), []).append(r)
        self.routed: dict[tuple[str, int], list[Rect]] = {}
        self.cache = {} if cache is None else cache
        self.layers = None        # wiring layers allowed (None: li1 and met1)

    @staticmethod
    def _bins(r: Rect, margin: int = 0):
        return range((r.x0 - margin) // BIN, (r.x1 + margin) // BIN + 1)

    def add(self, rects):
        for r in rects:
            for b in self._bins(r):
                self.routed.setdefault((r.layer, b), []).append(r)

    def remove(self, rects):
        for r in rects:
            for b in self._bins(r):
                bucket = self.routed[(r.layer, b)]
                for i, o in enumerate(bucket):
                    if o is r:
                        del bucket[i]
                        break

    def _fixed_ok(self, shape: Rect, net: str) -> bool:
        key = (shape.layer, shape.bbox, net)
        ok = self.cache.get(key)
        if ok is None:
            sp = SPACING[shape.layer]
            ok = not any(_conflicts(shape, o, net) for b in self._bins(shape, sp)
                         for o in self.fixed.get((shape.layer, b), ()))
            self.cache[key] = ok
        return ok

    def others(self, shape: Rect, net: str):
        """Routed shapes that break spacing to `shape` drawn for `net`."""
        sp = SPACING[shape.layer]
        seen = set()
        for b in self._bins(shape, sp):
            for o in self.routed.get((shape.layer, b), ()):
                if id(o) not in seen and (o.net != net or shape.layer == "mcon") \
                        and _conflicts(shape, o, net):
                    seen.add(id(o))
                    yield o

    def move_cost(self, a, b, net: str, price) -> float | None:
        """None if the move a -> b is illegal (see cost); else the price of the
        routed shapes of other nets it comes too close to."""
        total = 0
        for sh in _move_shapes(a, b, net):
            c = self.cost(sh, net, price)
            if c is None:
                return None
            total += c
        return total

    def cost(self, shape: Rect, net: str, price) -> float | None:
        """None if `shape` is illegal whatever the other routes do (a fixed shape, or
        an own-net mcon too close), or if it conflicts with a routed shape while
        `price` is None; else the sum of price(other net) over the routed shapes
        it conflicts with."""
        if not self._fixed_ok(shape, net):
            return None
        total = 0
        for o in self.others(shape, net):
            if o.net == net or price is None:
                return None
            total += price(o.net)
        return total


def _wire(layer, x0, y0, x1, y1, net):
    h = LI_HALF if layer == LI else M1_HALF
    return Rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h, net)


def _via(x, y, net):
    return [Rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF, net),
            Rect(M1, x - M1_PAD_HALF, y - M1_PAD_HALF, x + M1_PAD_HALF, y + M1_PAD_HALF, net),
            Rect(LI, x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF, net)]


def _terminal_nodes(t: Terminal, xs, ys):
    out = set()
    for s in (t.shape, *t.also):
        layer = s.layer.split(".")[0]
        h = LI_HALF if layer == LI else M1_HALF
        out |= {(layer, x, y) for x in xs if s.x0 + h <= x <= s.x1 - h
                for y in ys if s.y0 + h <= y <= s.y1 - h}
    return out


def _move_shapes(a, b, net):
    (la, xa, ya), (lb, xb, yb) = a, b
    if la != lb:
        return _via(xa, ya, net)
    return [_wire(la, xa, ya, xb, yb, net)]


def _astar(sources, targets, obst: _Obstacles, net, xs, ys, y_pref=None, price=None,
           history=None, watch_vias: bool = False):
    """Cheapest path from the tree `sources` to any node of `targets`.  With
    price None every conflict with another net's route is forbidden; otherwise a
    conflicting shape costs price(that net)."""
    xi = {x: i for i, x in enumerate(xs)}
    yi = {y: i for i, y in enumerate(ys)}
    # admissible: the distance to the box of the targets (a box per layer and x)
    boxes = {}
    for _, x, y in targets:
        lo, hi = boxes.get(x, (y, y))
        boxes[x] = (min(lo, y), max(hi, y))
    boxes = list(boxes.items())

    def h(n):
        x, y = n[1], n[2]
        return min(abs(x - bx) + (lo - y if y < lo else y - hi if y > hi else 0)
                   for bx, (lo, hi) in boxes)

    counter = itertools.count()
    openq = [(h(s), next(counter), 0, s) for s in sorted(sources)]
    heapq.heapify(openq)
    came = {s: None for s in sources}
    gbest = {s: 0 for s in sources}
    cache = {}
    while openq:
        _, _, g, n = heapq.heappop(openq)
        if g > gbest.get(n, 1 << 60):
            continue
        if n in targets:
            path = [n]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        layer, x, y = n
        i, j = xi[x], yi[y]
        nbrs = []
        if i > 0:
            nbrs.append((layer, xs[i - 1], y))
        if i + 1 < len(xs):
            nbrs.append((layer, xs[i + 1], y))
        if j > 0:
            nbrs.append((layer, x, ys[j - 1]))
        if j + 1 < len(ys):
            nbrs.append((layer, x, ys[j + 1]))
        if obst.layers is None or (M1 if layer == LI else LI) in obst.layers:
            nbrs.append((M1 if layer == LI else LI, x, y))
        for m in nbrs:
            key = (n, m) if n < m else (m, n)
            extra = cache.get(key, -1)
            if extra == -1:
                extra = obst.move_cost(n, m, net, price)
                cache[key] = extra
            if extra is None or (watch_vias and m[0] != layer and _via_near(came, n, x, y)):
                continue
            if m[0] != layer:
                step = COST["via"]
            else:
                step = COST[layer] * (abs(m[1] - x) + abs(m[2] - y))
                if y_pref is not None and m[1] != x:   # steer horizontal runs to a band
                    step += abs(m[2] - y_pref) // 2
            g2 = g + step + extra + (history.get(m, 0) if history else 0)
            if g2 < gbest.get(m, 1 << 60):
                gbest[m] = g2
                came[m] = n
                heapq.heappush(openq, (g2 + h(m), next(counter), g2, m))
    return None


VIA_PITCH = 2 * MCON_HALF + SPACING["mcon"]      # mcon centres of one path: ct.1 + ct.2


def _via_near(came, n, x, y, steps: int = 8) -> bool:
    """Does the best path to n have a via, other than at (x, y), closer than
    VIA_PITCH to (x, y)?"""
    a = n
    for _ in range(steps):
        b = came.get(a)
        if b is None:
            return False
        if a[0] != b[0] and (a[1], a[2]) != (x, y) and \
                max(abs(a[1] - x), abs(a[2] - y)) < VIA_PITCH:
            return True
        a = b
    return False


def _close_vias(path) -> list:
    """(x, y) of each via of `path` closer than VIA_PITCH to an earlier via of it:
    the obstacles hold only earlier paths, so A* cannot see the mcons of the path it
    is building, and two of them must keep ct.2."""
    vias, bad = [], []
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            if any(max(abs(a[1] - x), abs(a[2] - y)) < VIA_PITCH and (a[1], a[2]) != (x, y)
                   for x, y in vias):
                bad.append((a[1], a[2]))
            vias.append((a[1], a[2]))
    return bad


def _path_shapes(path, net) -> list[Rect]:
    """Shapes of a path, straight runs on one layer merged into one wire."""
    shapes, i = [], 0
    while i < len(path) - 1:
        a, b = path[i], path[i + 1]
        if a[0] != b[0]:
            shapes += _via(a[1], a[2], net)
            i += 1
            continue
        j = i + 1
        horiz = a[2] == b[2]
        while j + 1 < len(path) and path[j + 1][0] == a[0] and \
                ((path[j + 1][2] == a[2]) if horiz else (path[j + 1][1] == a[1])):
            j += 1
        shapes.append(_wire(a[0], a[1], a[2], path[j][1], path[j][2], net))
        i = j
    return shapes


@dataclass
class _Route:
    shapes: list      # merged wires and vias, as drawn


def _route_net(net, terms, obst, xs, ys, y_pref=None, price=None, history=None):
    node_sets = [_terminal_nodes(t, xs, ys) for t in terms]
    for t, ns in zip(terms, node_sets):
        if not ns:
            raise RoutingError(f"terminal of {net} at {t.shape.bbox} has no grid node")
    tree = set(node_sets[0])
    pending = list(range(1, len(terms)))
    route = _Route([])
    while pending:
        targets = set().union(*(node_sets[k] for k in pending))
        path = _astar(tree, targets, obst, net, xs, ys, y_pref, price, history)
        if path and _close_vias(path):  # two of its own mcons too close: search again,
            path = _astar(tree, targets, obst, net, xs, ys, y_pref, price, history,
                          watch_vias=True)  # each via checked against the path so far
        if path is None:
            obst.remove(route.shapes)
            return None
        shapes = _path_shapes(path, net)
        obst.add(shapes)
        route.shapes += shapes
        tree |= set(path)
        end = path[-1]
        for k in list(pending):
            if end in node_sets[k]:
                tree |= node_sets[k]
                pending.remove(k)
    return route


def _classify(terms: list[Terminal]) -> tuple[int, int, int | None]:
    """(class, span, preferred height): row-local nets first, inner before outer."""
    regions = set()
    for t in terms:
        cy = (t.shape.y0 + t.shape.y1) // 2
        regions.add("n" if cy < T.PAD_LO - T.PAD_H // 2 else
                    "p" if cy > T.PAD_HI + T.PAD_H // 2 else "g")
    xs = [(t.shape.x0 + t.shape.x1) // 2 for t in terms]
    span = max(xs) - min(xs)
    if regions == {"n"}:
        return 0, span, 0
    if regions == {"p"}:
        return 0, span, T.HEIGHT
    if regions == {"g"}:
        return 1, span, (T.PAD_LO + T.PAD_HI) // 2
    return 2, span, None


def _negotiate(nets, order, info, obst, xs, ys, routes) -> list:
    """PathFinder: every round each net is ripped up and routed again with other
    nets passable at the present price; where two nets still conflict, every grid
    node of the region holding both shapes gets dearer for all (history).  Stops
    when no conflict is left or the count has not fallen for NEG_STALL rounds;
    returns the nets still in conflict (routes are updated in place)."""
    pres, history = NEG_PRESENT, {}
    best, stall, left = None, 0, list(order)
    for _ in range(NEG_ROUNDS):
        for net in order:
            if net in routes:
                obst.remove(routes.pop(net).shapes)
            r = _route_net(net, nets[net], obst, xs, ys, info[net][2], lambda o: pres, history)
            if r is None:
                raise RoutingError(f"cannot route net {net}: its terminals are walled in "
                                   "by the cell's own shapes")
            routes[net] = r
        conflicts = [(sh, o) for n in order for sh in routes[n].shapes
                     for o in obst.others(sh, n) if o.net != n and n < o.net]
        left = sorted({a.net for a, _ in conflicts} | {b.net for _, b in conflicts})
        if not conflicts:
            return []
        best, stall = (len(conflicts), 0) if best is None or len(conflicts) < best \
            else (best, stall + 1)
        if stall >= NEG_STALL:
            break
        for a, b in conflicts:
            x0, x1 = min(a.x0, b.x0), max(a.x1, b.x1)
            y0, y1 = min(a.y0, b.y0), max(a.y1, b.y1)
            layer = a.layer if a.layer != "mcon" else M1
            for x in xs:
                if x0 <= x <= x1:
                    for y in ys:
                        if y0 <= y <= y1:
                            history[(layer, x, y)] = history.get((layer, x, y), 0) + NEG_HISTORY
        pres = int(pres * NEG_GROWTH)
    return left


def _ripup(queue, nets, info, obst, xs, ys, routes, negotiate: bool,
           limit: int = RIPUP_LIMIT) -> str | None:
    """Route the queued nets one by one around the routed ones; a blocked net is
    routed across others at a price and rips them up (`limit` times each at most).
    Returns None when all are routed, else why not."""
    ripped = {n: 0 for n in nets}

    def price(other):
        return RIPUP_PRICE * (1 + ripped[other]) ** 2

    while queue:
        net = queue.pop(0)
        r = _route_net(net, nets[net], obst, xs, ys, info[net][2])
        if r is None:
            if not negotiate:
                return f"cannot route net {net} around the others"
            r = _route_net(net, nets[net], obst, xs, ys, info[net][2], price)
            if r is None:
                return f"cannot route net {net}: its terminals are walled in by the cell's own shapes"
            victims = sorted({o.net for sh in r.shapes for o in obst.others(sh, net)} - {net})
            for v in victims:
                ripped[v] += 1
                if ripped[v] > limit:
                    routes[net] = r
                    return (f"cannot route net {net} without ripping up {v} more than "
                            f"{limit} times")
                obst.remove(routes.pop(v).shapes)
                queue.append(v)
        routes[net] = r
    return None


def route_cell(fixed: list[Rect], terminals: list[Terminal], width: int, height: int,
               negotiate: bool = True, layers: tuple | None = None) -> list[Rect]:
    """Route every net with two or more terminals; returns the added shapes.

    Order: the channel order (nets confined to one diffusion row, innermost
    first and pulled toward their rail, then nets on gate pads only, then nets
    that cross between the rows).  A net blocked by earlier routes rips them up;
    if that does not settle, all nets are negotiated and the few conflicts that
    negotiation leaves are ripped up once more (see the module docstring).  With
    `negotiate` False a blocked net raises RoutingError at once.  `layers`: the
    wiring layers allowed (default li1 and met1; ("li1",) leaves met1 free, e.g. for
    the met1 trunks of a composed cell)."""
    xs = list(range(X_STEP, width - X_STEP + 1, X_STEP))
    ys = list(range(Y_STEP * 2, height - Y_STEP * 2 + 1, Y_STEP))
    nets: dict[str, list[Terminal]] = {}
    for t in terminals:
        nets.setdefault(t.net, []).append(t)
    todo = [n for n in nets if len(nets[n]) > 1]
    if not todo:
        return []
    nets = {n: nets[n] for n in todo}
    info = {n: _classify(nets[n]) for n in todo}
    order = sorted(todo, key=lambda n: (info[n][0], info[n][1], n))
    obst = _Obstacles(fixed)
    obst.layers = layers
    routes: dict[str, _Route] = {}

    def partial():
        return [sh for x in routes.values() for sh in x.shapes]

    why = _ripup(list(order), nets, info, obst, xs, ys, routes, negotiate)
    if why and negotiate:
        left = _negotiate(nets, order, info, obst, xs, ys, routes)
        for n in left:
            obst.remove(routes.pop(n).shapes)
        why = _ripup(list(left), nets, info, obst, xs, ys, routes, True, FINAL_RIPUP_LIMIT)
        if why:
            why += f" (after negotiation left {left} in conflict)"
    if why:
        raise RoutingError(why, partial())
    out = [sh for n in order for sh in routes[n].shapes]
    return out + close_notches(list(fixed) + out, SPACING)
