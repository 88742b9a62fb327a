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
from ..placement import fold
from ..placement.candidates import candidates
from ..routing import Terminal, route_cell
from ..routing.router import RoutingError
from ..tech import template as T
from .netlist import Composed, read_composed
from .order import Block, arrange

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
        full = build_cell(piece, BuildOptions(landings=land))
        m1 = {r.net: Rect("met1", r.x0, r.y0, r.x1, r.y1, r.net)
              for r in full.rects if r.layer == "met1.pin"}
        pins = {r.net: (Rect("li1", r.x0, r.y0, r.x1, r.y1, r.net), m1.get(r.net))
                for r in full.rects if r.layer == "li1.pin" and _signal(r.net)}
        # a joining route may land on any li1 or met1 shape of the port's net: the
        # pin rectangle itself may be walled in by the piece's own wires
        terminals = [Terminal(p, li, tuple(r for r in full.rects if r.net == p and
                                           r.layer in ("li1", "met1") and r != li))
                     for p, (li, _) in pins.items()]
    else:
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
    keep = [r for r in full.rects if "." not in r.layer and r.layer != "areaid_sc"]
    core = Cell(f"{owner}_{piece.name}", keep, [], [], full.width, full.height)
    return Core(core, pins, terminals)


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


def build_composed(path: str | Path, search: list[Path] | None = None) -> Cell:
    comp = read_composed(path, search)
    failure = None
    # pieces routed as usual (only the joining nets left), else only placed (every
    # wire routed at once); each with the pieces abutted, then spread apart
    for routed in (True, False):
        cores: dict = {}
        for u in comp.uses:
            if u.piece.name not in cores:
                try:
                    cores[u.piece.name] = _core(u.piece, comp.name, routed,
                                                _landed(comp, u.piece.name))
                except NetlistError as e:
                    raise NetlistError(comp.path, u.line,
                                       f"piece {u.piece.name}: {e}") from None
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
