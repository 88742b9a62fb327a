"""Assemble one logic cell from its netlist."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..geometry.shapes import Cell, Rect
from ..netlist.model import NetlistError, Subckt
from ..placement import fold
from ..placement.candidates import candidates
from ..placement.columns import Placement
from ..routing import Terminal, route_cell
from ..routing.router import RoutingError
from ..tech import template as T
from .frame import add_frame, add_power_labels

RAILS = {"n": "VGND", "p": "VPWR"}


@dataclass
class BuildOptions:
    """Variants used by the damage tests; the defaults build the real cell."""
    swap_pins: tuple[str, str] | None = None   # exchange two input pin labels/pads
    drop_route_of: str | None = None           # leave one net's in-cell routing out
    cut_jumper: str | None = None              # remove one li1 jumper of this net;
                                               # "auto": of the first net that has one
    extra: dict = field(default_factory=dict)


def _row_y(kind: str, w: int) -> tuple[int, int]:
    return (T.N_Y0, T.N_Y0 + w) if kind == "n" else (T.P_Y1 - w, T.P_Y1)


def _contacts(cell: Cell, pl: Placement, terminals: list[Terminal]) -> None:
    pitch = T.CONT + 170  # licon.1 + licon.2
    for c in pl.contacts:
        y0, y1 = _row_y(c.kind, c.w)
        lo, hi = y0 + 60, y1 - 60             # licon.5c enclosure along the column
        # keep the li1 strap li.3 clear of the poly-contact pads in the band
        if c.kind == "n":
            hi = min(hi, T.PAD_LO - T.PAD_H // 2 - 170 - 80)
        else:
            lo = max(lo, T.PAD_HI + T.PAD_H // 2 + 170 + 80)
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


def _gates(cell: Cell, pl: Placement, terminals: list[Terminal], pins: dict) -> None:
    cols = pl.columns
    groups: list[list] = []
    for c in cols:
        if groups and groups[-1][-1].gate == c.gate and c.x - groups[-1][-1].x == T.SITE_W:
            groups[-1].append(c)
        else:
            groups.append([c])
    for gi, grp in enumerate(groups):
        py = T.PAD_LO if gi % 2 == 0 else T.PAD_HI
        net = grp[0].gate
        for c in grp:
            y0 = T.N_Y0 - 130 if c.n is not None else py - T.PAD_H // 2
            y1 = T.P_Y1 + 130 if c.p is not None else py + T.PAD_H // 2
            cell.add("poly", c.x - T.GATE_L // 2, y0, c.x + T.GATE_L // 2, y1, net)
        x0, x1 = grp[0].x, grp[-1].x
        cell.add("poly", x0 - T.PAD_W // 2, py - T.PAD_H // 2, x1 + T.PAD_W // 2,
                 py + T.PAD_H // 2, net)
        cx = grp[(len(grp) - 1) // 2].x
        cell.add("licon1", cx - 85, py - 85, cx + 85, py + 85, net)
        pad = cell.add("li1", cx - 85, py - T.PAD_H // 2, cx + 85, py + T.PAD_H // 2, net)
        terminals.append(Terminal(net, pad))
        pins.setdefault(net, pad)


def _diffusion(cell: Cell, pl: Placement) -> None:
    for d in pl.diffs:
        y0, y1 = _row_y(d.kind, d.w)
        cell.add("diff", d.x0, y0, d.x1, y1)


def _draw(sub: Subckt, pl: Placement):
    """Frame, diffusion, contacts and gates of one placement (before routing)."""
    cell = Cell(sub.name, width=pl.width, height=T.HEIGHT)
    add_frame(cell, with_npc=True)
    _diffusion(cell, pl)
    terminals: list[Terminal] = []
    pins: dict[str, Rect] = {}
    _contacts(cell, pl, terminals)
    _gates(cell, pl, terminals, pins)
    _pin_access(cell, sub, pins)
    return cell, terminals, pins


def _pin_access(cell: Cell, sub: Subckt, pins: dict) -> None:
    """Every input pin also gets an mcon and a met1 pad (0.29 x 0.33 um) over its li1
    pad, so that a block router reaches it from met1/met2 without an escape on li1."""
    for net, pad in pins.items():
        if net in sub.inputs:
            cx, cy = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
            cell.add("mcon", cx - 85, cy - 85, cx + 85, cy + 85, net)
            cell.add("met1", cx - 145, pad.y0, cx + 145, pad.y1, net)


def build_cell(sub: Subckt, opts: BuildOptions | None = None) -> Cell:
    opts = opts or BuildOptions()
    if not sub.devices:
        raise NetlistError(sub.path, sub.line, f"{sub.name} has no devices; "
                           "tap and fill cells have their own generators")
    fingers = fold(sub, {"n": T.N_MAX, "p": T.P_MAX})
    failure = None
    for pl in candidates(fingers):
        cell, terminals, pins = _draw(sub, pl)
        routed_terms = [t for t in terminals if t.net != opts.drop_route_of]
        try:
            routed = route_cell(cell.rects, routed_terms, pl.width, T.HEIGHT)
            if opts.cut_jumper:
                routed = _cut_jumper(sub, routed, opts.cut_jumper)
            cell.rects += routed
            break
        except RoutingError as e:
            failure = failure or e
    else:
        if opts.extra.get("debug"):
            cell.rects += failure.partial
            return cell
        raise NetlistError(sub.path, sub.line, f"{sub.name}: {failure}") from None
    # output pins: the li1 strap of the net nearest the middle of the cell
    for port in sub.outputs:
        straps = [t.shape for t in terminals if t.net == port]
        if not straps:
            raise NetlistError(sub.path, sub.line, f"output {port} reaches no diffusion contact")
        pins[port] = max(straps, key=lambda r: (r.height, -abs(r.x0 - pl.width // 2)))
    missing = [p for p in sub.inputs if p not in pins]
    if missing:
        raise NetlistError(sub.path, sub.line, f"input port(s) {missing} drive no gate")
    names = {p: p for p in pins}
    if opts.swap_pins:
        a, b = opts.swap_pins
        names[a], names[b] = b, a
    for net, shape in pins.items():
        if net in sub.ports:
            add_pin(cell, "li1", shape, names[net])
            if net in sub.inputs:
                m1 = [r for r in cell.on("met1") if r.net == net and r.x0 <= shape.x0
                      and r.x1 >= shape.x1 and r.y0 == shape.y0 and r.y1 == shape.y1]
                add_pin(cell, "met1", m1[0], names[net])
    add_power_labels(cell)
    return cell


def _cut_jumper(sub: Subckt, routed: list, which: str) -> list:
    """Damage variant: drop one li1 jumper (a routed li1 run, not just the landing
    under an mcon) of net `which`, or of the first net that has one ("auto")."""
    vias = {(r.x0, r.y0, r.x1, r.y1) for r in routed if r.layer == "mcon"}
    runs = [r for r in routed if r.layer == "li1" and r.net
            and (r.x0, r.y0, r.x1, r.y1) not in vias]
    nets = sorted({r.net for r in runs})
    net = nets[0] if which == "auto" and nets else which
    mine = [r for r in runs if r.net == net]
    if not mine:
        raise NetlistError(sub.path, sub.line, f"cut_jumper: net {which!r} has no li1 "
                           f"jumper (nets with one: {nets})")
    cut = max(mine, key=lambda r: (r.x1 - r.x0) * (r.y1 - r.y0))
    return [r for r in routed if r is not cut]


def add_pin(cell: Cell, layer: str, shape: Rect, name: str) -> None:
    cell.add(layer + ".pin", shape.x0, shape.y0, shape.x1, shape.y1, name)
    cell.label(layer, (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2, name)
