"""Assemble one logic cell from its netlist."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..geometry.shapes import Cell, Rect
from ..limits import stops_for
from ..netlist.model import NetlistError, Subckt
from ..placement import fold
from ..placement.candidates import candidates
from ..placement.euler import OrderSearch
from ..placement.split import iter_splits
from ..placement.columns import Placement
from ..routing import Terminal, route_cell
from ..routing.router import RoutingError
from ..tech import template as T
from ..tech.rows import DEFAULT, Rows
from ..tech.sky130 import rule
from .frame import add_frame, add_power_labels

RAILS = {"n": "VGND", "p": "VPWR"}


@dataclass
class BuildOptions:
    """How a cell is built: the defaults build a library cell; a composed cell builds
    its pieces with its own landings, split and placement. Every option gives a
    correct cell: the generator has no fault option (the damage tests edit copies of
    built cells, tests/planted.py)."""
    landings: bool | frozenset = True          # met1 landings on input pins: all, none,
                                               # or these (a piece of a composed cell:
                                               # the composed cell's inputs only)
    split: Rows | None = None                  # row split; None: the narrowest that routes
    layers: tuple | None = None                # wiring layers (None: li1 and met1)
    placement: Placement | None = None         # only this placement (with split)
    negotiate: bool = True                     # False: net-by-net routing only (fast)


def _row_y(kind: str, w: int) -> tuple[int, int]:
    return (T.N_Y0, T.N_Y0 + w) if kind == "n" else (T.P_Y1 - w, T.P_Y1)


def _needed(pl: Placement, sub: Subckt) -> list:
    """The diffusion contacts that carry a connection: to a rail, a port, a gate,
    or another contact of the net.  An inner node of a series stack (one shared
    diffusion, nothing else on its net) needs no contact at all."""
    count: dict = {}
    for c in pl.contacts:
        count[c.net] = count.get(c.net, 0) + 1
    wired = set(sub.ports) | {d.gate for d in sub.devices}
    return [c for c in pl.contacts if c.net in wired or count[c.net] > 1]


def _contacts(cell: Cell, pl: Placement, terminals: list[Terminal], sub: Subckt,
              rows: Rows) -> None:
    pitch = T.CONT + 170  # licon.1 + licon.2
    for c in _needed(pl, sub):
        y0, y1 = _row_y(c.kind, c.w)
        lo, hi = y0 + 60, y1 - 60             # licon.5c enclosure along the column
        # keep the li1 strap li.3 clear of the poly-contact pads in the band
        if c.kind == "n":
            hi = min(hi, rows.pad_lo - T.PAD_H // 2 - 170 - 80)
        else:
            lo = max(lo, rows.pad_hi + T.PAD_H // 2 + 170 + 80)
        n = max(1, (hi - lo - T.CONT) // pitch + 1)
        span = T.CONT + (n - 1) * pitch
        start = lo + ((hi - lo - span) // 2) // 5 * 5
        for k in range(n):
            cy = start + k * pitch
            cell.add("licon1", c.x - 85, cy, c.x + 85, cy + T.CONT, c.net)
        sy0, sy1 = start - 80, start + span + 80     # li.5 enclosure along the column
        if c.net == RAILS[c.kind]:
            if c.kind == "n":
                sy0 = -T.RAIL_LI_HALF
            else:
                sy1 = T.HEIGHT + T.RAIL_LI_HALF
            cell.add("li1", c.x - 85, sy0, c.x + 85, sy1, c.net)
        else:
            strap = cell.add("li1", c.x - 85, sy0, c.x + 85, sy1, c.net)
            terminals.append(Terminal(c.net, strap))


@dataclass
class _Pad:
    """One gate contact: a poly bar over the columns of a gate group (or one half
    of a split column) at pad row y, its licon at column x `at`."""
    net: str
    y: int
    cols: list
    half: str | None = None     # 'n' / 'p' for a half of a split column
    trim: list = field(default_factory=lambda: [0, 0])   # bar ends pulled in (nm)

    @property
    def span(self):
        return (self.cols[0].x - T.PAD_W // 2 + self.trim[0],
                self.cols[-1].x + T.PAD_W // 2 - self.trim[1])


POLY_SP = T.nm(rule("poly.2"))


def _pad_plan(cols, rows: Rows = DEFAULT) -> list[_Pad]:
    """Gate pads: runs of same-gate columns share one pad; pads alternate between
    the two pad rows; a split column has its n half's pad low and its p half's
    high.  A pad beside a split column's pad in the same row is pulled in at
    that end (its licon moves with it) to keep poly.2."""
    pads: list[_Pad] = []
    row = 0
    for c in cols:
        if c.split:
            pads.append(_Pad(c.gate_of("n"), rows.pad_lo, [c], "n"))
            pads.append(_Pad(c.gate_of("p"), rows.pad_hi, [c], "p"))
            continue
        prev = next((p for p in reversed(pads) if p.half is None), None)
        last = pads[-1] if pads else None
        if last is prev and prev is not None and prev.net == c.gate \
                and c.x - prev.cols[-1].x == T.SITE_W:
            prev.cols.append(c)
            continue
        pads.append(_Pad(c.gate, rows.pad_lo if row % 2 == 0 else rows.pad_hi, [c]))
        row += 1
    for a in pads:
        for b in pads:
            if a is b or a.y != b.y or a.span[1] > b.span[0]:
                continue
            short = POLY_SP - (b.span[0] - a.span[1])
            if short <= 0:
                continue
            if a.half is None and b.half is None:
                raise AssertionError(f"gate pads of {a.net} and {b.net} too close")
            mover, end = (a, 1) if a.half is None else (b, 0)
            if mover.trim[end]:
                raise AssertionError(f"gate pad of {mover.net} squeezed from both sides")
            mover.trim[end] = short
    return pads


def _gates(cell: Cell, pl: Placement, terminals: list[Terminal], pins: dict,
           rows: Rows) -> None:
    for pad in _pad_plan(pl.columns, rows):
        py, net = pad.y, pad.net
        for c in pad.cols:
            y0 = T.N_Y0 - 130 if c.n is not None and pad.half != "p" else py - T.PAD_H // 2
            y1 = T.P_Y1 + 130 if c.p is not None and pad.half != "n" else py + T.PAD_H // 2
            cell.add("poly", c.x - T.GATE_L // 2, y0, c.x + T.GATE_L // 2, y1, net)
        x0, x1 = pad.span
        cell.add("poly", x0, py - T.PAD_H // 2, x1, py + T.PAD_H // 2, net)
        col = pad.cols[(len(pad.cols) - 1) // 2].x
        cx = min(max(col, x0 + T.PAD_W // 2), x1 - T.PAD_W // 2)  # licon.8 in a trimmed bar
        cell.add("licon1", cx - 85, py - 85, cx + 85, py + 85, net)
        # the li1 pad also covers the column, so that a route lands on the grid
        li = cell.add("li1", min(cx, col) - 85, py - T.PAD_H // 2, max(cx, col) + 85,
                      py + T.PAD_H // 2, net)
        terminals.append(Terminal(net, li))
        pins.setdefault(net, li)


def _diffusion(cell: Cell, pl: Placement) -> None:
    for d in pl.diffs:
        y0, y1 = _row_y(d.kind, d.w)
        cell.add("diff", d.x0, y0, d.x1, y1)


def _draw(sub: Subckt, pl: Placement, landings: bool | frozenset = True,
          rows: Rows = DEFAULT):
    """Frame, diffusion, contacts and gates of one placement (before routing)."""
    cell = Cell(sub.name, width=pl.width, height=T.HEIGHT)
    add_frame(cell, with_npc=True, npc=rows.npc)
    _diffusion(cell, pl)
    terminals: list[Terminal] = []
    pins: dict[str, Rect] = {}
    _contacts(cell, pl, terminals, sub, rows)
    _gates(cell, pl, terminals, pins, rows)
    land = set(sub.inputs) if landings is True else set(landings or ())
    return cell, terminals, pins, _pin_access(cell, pins, land)


def _pin_access(cell: Cell, pins: dict, inputs: set) -> dict:
    """Every input pin (of `inputs`) on a gate pad also gets an mcon and a met1 pad
    (0.29 x 0.33 um) over its li1 pad, so that a block router reaches it from met1/met2
    without an escape on li1.  Returns {net: met1 pad}."""
    landings = {}
    for net, pad in pins.items():
        if net in inputs:
            cx, cy = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
            cell.add("mcon", cx - 85, cy - 85, cx + 85, cy + 85, net)
            landings[net] = cell.add("met1", cx - 145, pad.y0, cx + 145, pad.y1, net)
    return landings


def build_cell(sub: Subckt, opts: BuildOptions | None = None) -> Cell:
    opts = opts or BuildOptions()
    if not sub.devices:
        raise NetlistError(sub.path, sub.line, f"{sub.name} has no devices; "
                           "tap and fill cells have their own generators")
    with stops_for(sub):
        pl, cell, terminals, pins, landings = _placed_and_routed(sub, opts)
    # outputs, and inputs without a gate pad (pass-gate data inputs): the tallest
    # li1 strap of the net, nearest the middle of the cell
    for port in sub.outputs + [p for p in sub.inputs if p not in pins]:
        straps = [t.shape for t in terminals if t.net == port]
        if not straps:
            raise NetlistError(sub.path, sub.line, f"port {port} reaches no gate and no "
                               "diffusion contact")
        pins[port] = max(straps, key=lambda r: (r.height, -abs(r.x0 - pl.width // 2)))
    for net, shape in pins.items():
        if net in sub.ports:
            add_pin(cell, "li1", shape, net)
            if net in landings:
                add_pin(cell, "met1", landings[net], net)
    # internal nets keep their netlist names in the extraction (text, not a pin)
    for net in sorted({t.net for t in terminals} - set(sub.ports)):
        r = max((t.shape for t in terminals if t.net == net), key=lambda r: r.height)
        cell.label("li1", (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2, net, pin=False)
    add_power_labels(cell)
    return cell


def _placed_and_routed(sub: Subckt, opts: BuildOptions) -> tuple:
    """The first placement that routes: the row splits narrowest first
    (placement.split, each placed only when reached); for each, every placement
    routed net by net first (cheap), negotiation only if none routes so.  One
    gate-order search for the netlist (placement.euler.OrderSearch: its states
    counted against ORDER_STATES)."""
    failure = None
    search = OrderSearch()
    splits = (r for _, r in iter_splits(sub, search=search)) if opts.split is None \
        else [opts.split]
    tries = ((rows, pl, neg) for rows in splits for neg in (False, True)[:1 + opts.negotiate]
             for pl in _limited(_placements(sub, rows, opts.placement, search),
                                neg and rows != DEFAULT))
    for rows, pl, negotiate in tries:
        cell, terminals, pins, landings = _draw(sub, pl, opts.landings, rows)
        try:
            cell.rects += route_cell(cell.rects, terminals, pl.width, T.HEIGHT, negotiate,
                                     opts.layers)
            return pl, cell, terminals, pins, landings
        except RoutingError as e:
            failure = e if negotiate or failure is None else failure
    raise NetlistError(sub.path, sub.line, f"{sub.name}: {failure}")


NEGOTIATE_MOVED = 1   # placements negotiated for a moved split (negotiation is slow)


def _placements(sub: Subckt, rows: Rows, only: Placement | None,
                search: OrderSearch | None = None) -> list:
    return [only] if only is not None else candidates(fold(sub, rows.limits()), search=search)


def _limited(pls: list, moved: bool) -> list:
    return pls[:NEGOTIATE_MOVED] if moved else pls


def add_pin(cell: Cell, layer: str, shape: Rect, name: str) -> None:
    cell.add(layer + ".pin", shape.x0, shape.y0, shape.x1, shape.y1, name)
    cell.label(layer, (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2, name)
