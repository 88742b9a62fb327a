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

from ..cellgen.builder import add_pin, build_cell
from ..cellgen.frame import add_frame, add_power_labels
from ..geometry.shapes import Cell, Instance, Rect
from ..netlist.model import NetlistError, POWER_PORTS
from ..routing import Terminal, route_cell
from ..routing.router import RoutingError
from ..tech import template as T
from .netlist import Composed, read_composed
from .order import Block, arrange

ROUTING_GAPS = (0, 1, 2)     # sites between pieces, tried in turn
ROUTED = ("li1", "met1", "mcon")


@dataclass
class Core:
    cell: Cell                    # the piece without pins, labels and boundary
    pins: dict                    # piece port -> (li1 rect, met1 rect or None)


def _core(piece, owner: str) -> Core:
    full = build_cell(piece)
    pins: dict = {}
    for r in full.rects:
        base, _, purpose = r.layer.partition(".")
        if purpose == "pin" and base in ("li1", "met1") and _signal(r.net):
            li, m1 = pins.get(r.net, (None, None))
            pins[r.net] = (Rect("li1", r.x0, r.y0, r.x1, r.y1, r.net) if base == "li1" else li,
                           Rect("met1", r.x0, r.y0, r.x1, r.y1, r.net) if base == "met1" else m1)
    keep = [r for r in full.rects if "." not in r.layer and r.layer != "areaid_sc"]
    core = Cell(f"{owner}_{piece.name}", keep, [], [], full.width, full.height)
    return Core(core, pins)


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


def _place(comp: Composed, cores: dict, order, flips, gap: int) -> tuple[Cell, list, dict]:
    """The row of instances; returns (cell, fixed shapes with composed nets, terminals by net)."""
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
    for u, inst in insts:
        cell.instances.append(inst)
        for r in inst.cell.flat_rects():
            if r.layer in ROUTED:
                fixed.append(inst.place(Rect(r.layer, r.x0, r.y0, r.x1, r.y1,
                                             r.net and comp.net_of(u, r.net))))
        for p, (li, m1) in cores[u.piece.name].pins.items():
            net = u.conn[p]
            terms.setdefault(net, []).append(Terminal(
                net, inst.place(Rect("li1", li.x0, li.y0, li.x1, li.y1, net)),
                m1 and inst.place(Rect("met1", m1.x0, m1.y0, m1.x1, m1.y1, net))))
    return cell, fixed, terms


def build_composed(path: str | Path, search: list[Path] | None = None) -> Cell:
    comp = read_composed(path, search)
    cores: dict = {}
    for u in comp.uses:
        if u.piece.name not in cores:
            try:
                cores[u.piece.name] = _core(u.piece, comp.name)
            except NetlistError as e:
                raise NetlistError(comp.path, u.line, f"piece {u.piece.name}: {e}") from None
    order, flips = arrange(_blocks(comp, cores))
    joining = _joining_nets(comp)
    failure = None
    for gap in ROUTING_GAPS:
        cell, fixed, terms = _place(comp, cores, order, flips, gap * T.SITE_W)
        routed_terms = [t for n in sorted(joining) for t in terms[n]]
        try:
            cell.rects += route_cell(fixed, routed_terms, cell.width, T.HEIGHT)
            break
        except RoutingError as e:
            failure = e
    else:
        raise NetlistError(comp.path, comp.line, f"{comp.name}: joining the pieces: {failure}")
    _label(comp, cell, terms)
    add_power_labels(cell)
    return cell


def _label(comp: Composed, cell: Cell, terms: dict) -> None:
    """Pins for the ports; a text label for every other named net joining pieces."""
    flat = comp.flat()
    outputs = set(flat.outputs)
    for port in comp.ports:
        if not _signal(port):
            continue
        cands = terms[port]
        if port in outputs:       # the strap of a piece that drives it
            t = max(cands, key=lambda t: (t.also is None, t.shape.height))
        else:                     # an input with a met1 landing where there is one
            t = max(cands, key=lambda t: (t.also is not None, t.shape.height))
        cell.rects.append(t.shape)
        add_pin(cell, "li1", t.shape, port)
        if t.also is not None and port not in outputs:
            cell.rects.append(t.also)
            add_pin(cell, "met1", t.also, port)
    for net in sorted(_joining_nets(comp) - set(comp.ports)):
        if "/" in net:
            continue
        t = max(terms[net], key=lambda t: t.shape.height)
        cell.rects.append(t.shape)
        cell.label("li1", (t.shape.x0 + t.shape.x1) // 2, (t.shape.y0 + t.shape.y1) // 2,
                   net, pin=False)
