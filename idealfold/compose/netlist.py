"""A composed cell's netlist: X instances of pieces instead of transistors.

    .subckt if12t__hldut_1 D CLK VGND VNB VPB VPWR Q
    XCK CLK VGND VNB VPB VPWR CLKB if12t_p__inv
    ...
    .ends

Each piece is a flat transistor netlist found by its subckt name in the
pieces folder (cells/pieces/<name>.spice) or among the library cells
(cells/<name>.spice); a piece is generated like any cell.  Connections are by
position, in the order of the piece's .subckt line.

A header comment `* routing: trunks` asks for the trunk plan (trunks.py): pieces
wired on li1 only, every joining net one met1 trunk.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist.model import Device, NetlistError, POWER_PORTS, Subckt
from ..netlist.reader import _logical_lines, read_subckt


@dataclass
class PieceUse:
    inst: str             # instance name in the composed netlist (XI1)
    piece: Subckt         # the piece's own netlist
    conn: dict            # piece port -> composed net
    line: int


@dataclass
class Composed:
    name: str
    ports: list
    uses: list = field(default_factory=list)
    path: str = "<string>"
    line: int = 0
    trunks: bool = False  # `* routing: trunks`: joining nets on planned met1 trunks

    def net_of(self, use: PieceUse, piece_net: str) -> str:
        """The composed net of a piece's net (internal nets get the instance prefix)."""
        return use.conn.get(piece_net, f"{use.inst}/{piece_net}")

    def flat(self) -> Subckt:
        """All transistors of all pieces, as one netlist of the composed cell."""
        sub = Subckt(self.name, list(self.ports), path=self.path, line=self.line)
        for u in self.uses:
            for d in u.piece.devices:
                sub.devices.append(Device(f"{u.inst}/{d.name}", d.kind, self.net_of(u, d.drain),
                                          self.net_of(u, d.gate), self.net_of(u, d.source),
                                          self.net_of(u, d.body), d.w, d.l, u.line))
        return sub

    @property
    def nets(self) -> set:
        """Nets of the composed level: ports and the nets joining pieces."""
        return {n for u in self.uses for n in u.conn.values()}


TRUNKS = re.compile(r"^\*\s*routing:\s*trunks\b", re.M)


def _is_device_card(tok: list) -> bool:
    """A transistor card: it has parameters (w=, l=) or names a kit device model."""
    return any("=" in t or t.startswith("sky130_fd_pr__") for t in tok)


def is_composed(path: str | Path) -> bool:
    """Does the netlist instantiate pieces (X cards that are not transistors)?"""
    try:
        lines = list(_logical_lines(Path(path).read_text()))
    except (OSError, ValueError):
        return False
    return any(line.split()[0][0] in "xX" and not _is_device_card(line.split())
               for _, line in lines)


def piece_path(name: str, search: list[Path]) -> Path | None:
    for d in search:
        p = Path(d) / f"{name}.spice"
        if p.is_file():
            return p
    return None


def read_composed(path: str | Path, search: list[Path] | None = None) -> Composed:
    """Read a composed netlist; pieces are looked up in `search` (default: the
    pieces/ folder beside the netlist, then the netlist's own folder)."""
    path = Path(path)
    search = search or [path.parent / "pieces", path.parent]
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(str(path), 0, f"cannot read: {e.strerror}") from None
    comp, pieces, ended = None, {}, False
    for no, line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if comp is not None:
                raise NetlistError(str(path), no, "more than one .subckt in a cell netlist")
            comp = Composed(tok[1], tok[2:], path=str(path), line=no)
        elif head == ".ends":
            ended = True
        elif head[0] == "x":
            if comp is None or ended:
                raise NetlistError(str(path), no, "instance card outside .subckt ... .ends")
            if _is_device_card(tok):
                raise NetlistError(str(path), no, "a composed cell holds piece instances "
                                   "only, not transistors")
            name, nets = tok[-1], tok[1:-1]
            if name not in pieces:
                found = piece_path(name, search)
                if found is None:
                    raise NetlistError(str(path), no, f"piece {name} not found in "
                                       + ", ".join(str(d) for d in search))
                pieces[name] = read_subckt(found)
            piece = pieces[name]
            if len(nets) != len(piece.ports):
                raise NetlistError(str(path), no, f"{tok[0]}: {len(nets)} connections for "
                                   f"piece {name} with {len(piece.ports)} ports {piece.ports}")
            if any(u.inst == tok[0] for u in comp.uses):
                raise NetlistError(str(path), no, f"instance {tok[0]} twice")
            conn = dict(zip(piece.ports, nets))
            for p in POWER_PORTS:
                if conn[p] != p:
                    raise NetlistError(str(path), no, f"{tok[0]}: piece port {p} must connect "
                                       f"to {p}, not {conn[p]}")
            comp.uses.append(PieceUse(tok[0], piece, conn, no))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(str(path), no, f"unsupported card {tok[0]!r}")
    if comp is None:
        raise NetlistError(str(path), 1, "no .subckt found")
    comp.trunks = bool(TRUNKS.search(text))
    if not ended:
        raise NetlistError(str(path), comp.line, f".subckt {comp.name} has no .ends")
    if not comp.uses:
        raise NetlistError(str(path), comp.line, f"{comp.name} instantiates no piece")
    for p in POWER_PORTS:
        if p not in comp.ports:
            raise NetlistError(str(path), comp.line, f".subckt {comp.name} is missing port {p}")
    used = comp.nets
    for p in comp.ports:
        if p not in used:
            raise NetlistError(str(path), comp.line, f"port {p} connects to no piece")
    return comp
