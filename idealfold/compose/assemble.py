"""Build a composed cell: generate its pieces, place them in one row, join them.

Each piece is generated from its netlist like any cell (cellgen), then used as
a *core*: the same layout without its pins, labels and boundary (the composed
cell has its own), under a name of the composed cell's, so that the GDS keeps
the hierarchy (pieces as instances) and two composed cells never clash on a
cell name.  Pieces abut as standard cells do (their rails, wells and implants
continue; the composed cell's frame covers the whole row once more), in the
order and orientation that shortens the joining wires (order.py).  The nets
that join pieces are routed on li1 and met1 over the pieces by the cell router,
with every piece shape a fixed obstacle; if they do not route, the pieces are
spread apart by a site at a time (ROUTING_GAPS), which opens vertical channels.

A netlist with `* routing: trunks` takes the other path (build_trunked): pieces
wired on li1 only, each in the placement whose ports reach the most met1 tracks,
ordered for the fewest trunks over one x and then changed a piece at a time
until a plan fits, and joined by planned met1 trunks (trunks.py).

Pins of the composed cell are copies of a piece pin of the same net (an input
with a met1 landing where there is one); every other named net that joins
pieces (e.g. the storage nodes S1..S6 of the HLDUT latch) gets an li1 text
label, not a pin, so that extraction keeps its name.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cellgen.builder import BuildOptions, _draw, add_pin, build_cell
from ..cellgen.frame import add_frame, add_power_labels
from ..geometry.shapes import Cell, Instance, Rect
from ..netlist.model import NetlistError, POWER_PORTS
from ..limits import stops_for
from ..placement import fold
from ..placement.candidates import candidates
from ..placement.euler import OrderSearch
from ..placement.split import ranked_splits
from ..routing import Terminal, route_cell
from ..routing.router import RoutingError
from ..tech import template as T
from .netlist import Composed, read_composed
from .order import Block, arrange, density_cost, improve
from .trunks import Pin, TrunkError, plan_trunks, reach, search_plan

ROUTING_GAPS = (0, 1, 2)     # sites between pieces, tried in turn
ROUTED = ("li1", "met1", "mcon")


@dataclass
class Core:
    cell: Cell                    # the piece's devices, contacts and gate pads (unrouted)
    pins: dict                    # piece port -> (li1 rect, met1 rect or None)
    terminals: list               # every li1 contact strap and gate pad, by piece net


def _core(piece, owner: str, routed: bool, land: frozenset = frozenset()) -> Core:
    """The piece as generated (routed: its own wires drawn, only its ports left to
    join) or only placed (folding, Euler order, contacts, gate pads; every wire is
    then drawn by the composed cell).  Either way without pins, labels or boundary,
    and with met1 landings only on the ports of `land` (those that are inputs of the
    composed cell, which a block router must reach from met1)."""
    if routed:
        return _core_of(piece, owner, build_cell(piece, BuildOptions(landings=land)))
    with stops_for(piece):
        pl = candidates(fold(piece, {"n": T.N_MAX, "p": T.P_MAX}))[0]
    full, terminals, pads, m1 = _draw(piece, pl, landings=land)
    pins = {}
    for port in piece.ports:
        if not _signal(port):
            continue
        if port in pads and port in piece.inputs:
            pins[port] = (pads[port], m1.get(port))
            continue
        straps = [t.shape for t in terminals if t.net == port]
        if not straps:
            raise NetlistError(piece.path, piece.line, f"port {port} reaches no gate "
                               "and no diffusion contact")
        pins[port] = (max(straps, key=lambda r: (r.height, -abs(r.x0 - pl.width // 2))),
                      None)
    return Core(_stripped(full, owner, piece.name), pins, terminals)


def _core_of(piece, owner: str, full: Cell) -> Core:
    """A routed piece as a core: its ports' pin shapes are where joining routes land."""
    m1 = {r.net: Rect("met1", r.x0, r.y0, r.x1, r.y1, r.net)
          for r in full.rects if r.layer == "met1.pin"}
    pins = {r.net: (Rect("li1", r.x0, r.y0, r.x1, r.y1, r.net), m1.get(r.net))
            for r in full.rects if r.layer == "li1.pin" and _signal(r.net)}
    # a joining route may land on any li1 or met1 shape of the port's net: the
    # pin rectangle itself may be walled in by the piece's own wires
    terminals = [Terminal(p, li, tuple(r for r in full.rects if r.net == p and
                                       r.layer in ("li1", "met1") and r != li))
                 for p, (li, _) in pins.items()]
    return Core(_stripped(full, owner, piece.name), pins, terminals)


def _stripped(full: Cell, owner: str, name: str) -> Cell:
    """The layout without pins, labels and boundary, named for the composed cell."""
    keep = [r for r in full.rects if "." not in r.layer and r.layer != "areaid_sc"]
    return Cell(f"{owner}_{name}", keep, [], [], full.width, full.height)


def _landed(comp: Composed, piece: str) -> frozenset:
    """The ports of `piece` that some use of it connects to an input of the composed
    cell: they get met1 landings."""
    inputs = set(comp.flat().inputs)
    return frozenset(p for u in comp.uses if u.piece.name == piece
                     for p, n in u.conn.items() if n in inputs and p in u.piece.inputs)


def _signal(port: str) -> bool:
    return port not in POWER_PORTS


def _blocks(comp: Composed, cores: dict) -> list[Block]:
    joining = _joining_nets(comp)
    out = []
    for u in comp.uses:
        c = cores[u.piece.name]
        pins = tuple((u.conn[p], (li.x0 + li.x1) // 2) for p, (li, _) in sorted(c.pins.items())
                     if _signal(p) and u.conn[p] in joining)
        out.append(Block(u.inst, c.cell.width, pins))
    return out


def _joining_nets(comp: Composed) -> set:
    """Signal nets of the composed level that reach two or more piece pins."""
    count: dict = {}
    for u in comp.uses:
        for p, n in u.conn.items():
            if _signal(p):
                count[n] = count.get(n, 0) + 1
    return {n for n, k in count.items() if k > 1}


def _place(comp: Composed, cores: dict, order, flips, gap: int) -> tuple[Cell, list, dict, dict]:
    """The row of instances; returns (cell, fixed shapes with composed nets,
    terminals of every net to route, piece pins by composed net)."""
    x, insts = 0, []
    for i, f in zip(order, flips):
        u = comp.uses[i]
        c = cores[u.piece.name]
        w = c.cell.width
        insts.append((u, Instance(c.cell, x + (w if f else 0), 0, mirror_y=f, name=u.inst)))
        x += w + gap
    width = x - gap
    cell = Cell(comp.name, width=width, height=T.HEIGHT)
    add_frame(cell)
    fixed = [r for r in cell.rects if r.layer in ROUTED]
    terms: dict = {}
    pins: dict = {}

    def placed(inst, r, net):
        return inst.place(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, net))

    for u, inst in insts:
        cell.instances.append(inst)
        core = cores[u.piece.name]
        for r in inst.cell.rects:
            if r.layer in ROUTED:
                fixed.append(placed(inst, r, r.net and comp.net_of(u, r.net)))
        for t in core.terminals:
            net = comp.net_of(u, t.net)
            terms.setdefault(net, []).append(Terminal(
                net, placed(inst, t.shape, net), tuple(placed(inst, r, net) for r in t.also)))
        for p, (li, m1) in core.pins.items():
            net = u.conn[p]
            pins.setdefault(net, []).append(
                Terminal(net, placed(inst, li, net), (placed(inst, m1, net),) if m1 else ()))
    return cell, fixed, terms, pins


def _cores(comp: Composed, routed: bool) -> dict:
    cores: dict = {}
    for u in comp.uses:
        if u.piece.name not in cores:
            try:
                cores[u.piece.name] = _core(u.piece, comp.name, routed,
                                            _landed(comp, u.piece.name))
            except NetlistError as e:
                raise NetlistError(comp.path, u.line,
                                   f"piece {u.piece.name}: {e}") from None
    return cores


def _variants(piece, owner: str) -> list[tuple[list, Core]]:
    """Every placement of a piece (each candidate order at the narrowest row splits)
    that routes on li1 alone, as (how many tracks each port reaches, fewest first;
    core).  Routed net by net; negotiated only if no placement routes so."""
    search = OrderSearch()
    with stops_for(piece):
        ranked = ranked_splits(piece, search=search)
        splits = [(rows, candidates(fold(piece, rows.limits()), search=search))
                  for w, rows in ranked if w == ranked[0][0]]
    out = []
    for negotiate in (False, True):
        for rows, pls in splits:
            for pl in pls:
                try:
                    full = build_cell(piece, BuildOptions(
                        landings=frozenset(), layers=("li1",), split=rows, placement=pl,
                        negotiate=negotiate))
                except NetlistError:
                    continue
                out.append(_scored(piece, owner, full))
        if out:
            return out
    raise NetlistError(piece.path, piece.line, f"{piece.name}: no placement routes "
                       "on li1 alone")


def _scored(piece, owner: str, full: Cell) -> tuple[list, Core]:
    core = _core_of(piece, owner, full)
    fixed = [r for r in core.cell.rects if r.layer in ROUTED]
    score = sorted(len(reach(Pin(p, "", tuple(r for r in fixed if r.net == p and
                                               r.layer == "li1")), fixed, full.width))
                   for p in piece.ports if _signal(p))
    return score, core


def _trunk_cores(comp: Composed) -> dict:
    """Per piece, the placement whose worst-reaching port reaches the most tracks (then
    the next worst, ...; then the narrowest)."""
    cores = {}
    for u in comp.uses:
        if u.piece.name not in cores:
            try:
                vs = _variants(u.piece, comp.name)
            except NetlistError as e:
                raise NetlistError(comp.path, u.line, f"piece {u.piece.name}: {e}") from None
            cores[u.piece.name] = max(vs, key=lambda v: (v[0], -v[1].cell.width))[1]
    return cores


def _trunk_pins(comp: Composed, cell: Cell) -> list[Pin]:
    """Per instance and port on a joining net, the li1 shapes of that port."""
    joining = _joining_nets(comp)
    uses = {u.inst: u for u in comp.uses}
    out = []
    for inst in cell.instances:
        u = uses[inst.name]
        for port, net in u.conn.items():
            if net in joining:
                shapes = tuple(inst.place(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, net))
                               for r in inst.cell.rects if r.net == port and r.layer == "li1")
                if not shapes:
                    raise NetlistError(comp.path, u.line, f"{u.inst}: piece port {port} "
                                       "has no li1 shape for a trunk to land on")
                out.append(Pin(net, inst.name, shapes))
    return out


TRIALS = 200          # arrangements tried for a trunk plan
TRIAL_STEPS = 2000    # search steps of the plan of one trial arrangement


def _trunk_arrangement(comp: Composed, cores: dict) -> tuple[list, list]:
    """The arrangement with the fewest trunks over one x, then changed a piece at a
    time (order.improve) until a quick plan search places every net: the score is
    (nets the search could not place, trunks over one x, wire length)."""
    blocks = _blocks(comp, cores)

    def score(order, flips):
        cell, fixed, _, _ = _place(comp, cores, order, flips, 0)
        plan = search_plan(_trunk_pins(comp, cell), fixed, cell.width, limit=TRIAL_STEPS)
        return (plan.nets - plan.placed,) + density_cost(blocks, order, flips)

    order, flips = arrange(blocks, density_cost)
    return improve(order, flips, score, TRIALS, done=lambda s: s[0] == 0)


def build_trunked(comp: Composed) -> Cell:
    """Pieces wired on li1 only, ordered for the fewest trunks over one x, joined by
    planned met1 trunks (trunks.py); spread apart a site at a time if they do not fit."""
    cores = _trunk_cores(comp)
    order, flips = _trunk_arrangement(comp, cores)
    failure = None
    for gap in ROUTING_GAPS:
        cell, fixed, _, pins = _place(comp, cores, order, flips, gap * T.SITE_W)
        try:
            cell.rects += plan_trunks(_trunk_pins(comp, cell), fixed, cell.width)
        except TrunkError as e:
            failure = f"{e} ({gap} site gaps)"
            continue
        _label(comp, cell, pins)
        add_power_labels(cell)
        return cell
    raise NetlistError(comp.path, comp.line, f"{comp.name}: trunks: {failure}")


def build_composed(path: str | Path, search: list[Path] | None = None) -> Cell:
    comp = read_composed(path, search)
    if comp.trunks:
        return build_trunked(comp)
    failure = None
    # pieces routed as usual (only the joining nets left), else only placed (every
    # wire routed at once); each with the pieces abutted, then spread apart
    for routed in (True, False):
        cores = _cores(comp, routed)
        order, flips = arrange(_blocks(comp, cores))
        for gap in ROUTING_GAPS:
            cell, fixed, terms, pins = _place(comp, cores, order, flips, gap * T.SITE_W)
            routed_terms = [t for n in sorted(terms) for t in terms[n]
                            if n not in POWER_PORTS]
            try:
                cell.rects += route_cell(fixed, routed_terms, cell.width, T.HEIGHT)
            except RoutingError as e:
                failure = e
                continue
            _label(comp, cell, pins)
            add_power_labels(cell)
            return cell
    raise NetlistError(comp.path, comp.line, f"{comp.name}: routing: {failure}")


def _label(comp: Composed, cell: Cell, terms: dict) -> None:
    """Pins for the ports; a text label for every other named net joining pieces."""
    flat = comp.flat()
    outputs = set(flat.outputs)
    for port in comp.ports:
        if not _signal(port):
            continue
        cands = terms[port]
        if port in outputs:       # the strap of a piece that drives it
            t = max(cands, key=lambda t: (not t.also, t.shape.height))
        else:                     # an input with a met1 landing where there is one
            t = max(cands, key=lambda t: (bool(t.also), t.shape.height))
        cell.rects.append(t.shape)
        add_pin(cell, "li1", t.shape, port)
        if t.also and port not in outputs:
            cell.rects.append(t.also[0])
            add_pin(cell, "met1", t.also[0], port)
    for net in sorted(_joining_nets(comp) - set(comp.ports)):
        if "/" in net:
            continue
        t = max(terms[net], key=lambda t: t.shape.height)
        cell.rects.append(t.shape)
        cell.label("li1", (t.shape.x0 + t.shape.x1) // 2, (t.shape.y0 + t.shape.y1) // 2,
                   net, pin=False)
