"""SPICE .subckt reader for sky130_fd_pr nfet/pfet_01v8 cells.

Accepted cards: `X<name> d g s b <model> w=.. l=.. [nf=..] [m=..]` and the same
with `M<name>`.  Widths and lengths are in um without suffix (the models set
scale=1u); a `u` suffix is accepted.  Total width is w*m; nf only splits it.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech.sky130 import NFET, PFET, L_MIN, GRID
from .model import Device, NetlistError, POWER_PORTS, Subckt

_NUM = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|um)?$", re.I)


def _logical_lines(text: str):
    """Yield (line number, text) with '+' continuations joined and comments dropped."""
    cur, start = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise ValueError((no, "continuation line '+' with nothing to continue"))
            cur += " " + s[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, no
    if cur is not None:
        yield start, cur


def subckt_cards(text: str, path: str = "<string>", heads: str = "xm") -> tuple:
    """(name, ports, [(line number, tokens)]) of the one .subckt in text: its cards
    whose first letter is in heads; any other card is a NetlistError."""
    name, ports, cards = None, [], []
    try:
        lines = list(_logical_lines(text))
    except ValueError as e:
        raise NetlistError(path, e.args[0][0], e.args[0][1]) from None
    for no, line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            name, ports = tok[1], tok[2:]
        elif head == ".ends":
            continue
        elif head[0] in heads:
            cards.append((no, tok))
        else:
            raise NetlistError(path, no, f"unsupported card {tok[0]!r}")
    if name is None:
        raise NetlistError(path, 1, "no .subckt found")
    return name, ports, cards


def _number(path, no, key, text) -> float:
    m = _NUM.match(text)
    if not m:
        raise NetlistError(path, no, f"parameter {key}={text!r} is not a number in um")
    return float(m.group(1))


def parse_subckt(text: str, path: str = "<string>") -> Subckt:
    sub: Subckt | None = None
    ended = False
    try:
        lines = list(_logical_lines(text))
    except ValueError as e:
        no, reason = e.args[0]
        raise NetlistError(path, no, reason) from None
    for no, line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if sub is not None:
                raise NetlistError(path, no, "more than one .subckt in a cell netlist")
            if len(tok) < 2:
                raise NetlistError(path, no, ".subckt without a name")
            sub = Subckt(tok[1], tok[2:], path=path, line=no)
            if len(set(sub.ports)) != len(sub.ports):
                raise NetlistError(path, no, "a port is listed twice")
        elif head == ".ends":
            if sub is None:
                raise NetlistError(path, no, ".ends without .subckt")
            ended = True
        elif head[0] in "xm":
            if sub is None or ended:
                raise NetlistError(path, no, "device card outside .subckt ... .ends")
            sub.devices.append(_device(path, no, tok))
        elif head.startswith("."):
            continue  # other dot cards (.param, .end) carry nothing for layout
        else:
            raise NetlistError(path, no, f"unsupported card {tok[0]!r}: only X/M "
                               f"cards of {NFET} and {PFET}")
    if sub is None:
        raise NetlistError(path, 1, "no .subckt found")
    if not ended:
        raise NetlistError(path, sub.line, f".subckt {sub.name} has no .ends")
    _validate(sub)
    return sub


def _device(path, no, tok) -> Device:
    pos = [t for t in tok[1:] if "=" not in t]
    params = {}
    for t in tok[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not v:
                raise NetlistError(path, no, f"parameter {k!r} has no value")
            params[k.lower()] = v
    if len(pos) != 5:
        raise NetlistError(path, no, f"device {tok[0]} needs 4 terminals and a model, "
                           f"found {len(pos)} positional fields")
    d, g, s, b, model = pos
    if model not in (NFET, PFET):
        raise NetlistError(path, no, f"unknown device model {model!r} (only {NFET}, {PFET})")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(path, no, f"device {tok[0]} has no {key}=")
    w = _number(path, no, "w", params["w"])
    l = _number(path, no, "l", params["l"])
    m = int(_number(path, no, "m", params.get("m", "1")))
    if abs(l - L_MIN) > 1e-9:
        raise NetlistError(path, no, f"device {tok[0]} has l={l}; the generator draws l={L_MIN} only")
    if w < 0.42 - 1e-9:
        raise NetlistError(path, no, f"device {tok[0]} has w={w} below the 0.42 um minimum (difftap.2)")
    total = w * m
    if abs(round(total / GRID) * GRID - total) > 1e-9:
        raise NetlistError(path, no, f"device {tok[0]} width {total} is off the {GRID} um grid")
    return Device(tok[0], "n" if model == NFET else "p", d, g, s, b, round(total, 3), l, no)


def _validate(sub: Subckt) -> None:
    path = sub.path
    for p in POWER_PORTS:
        if p not in sub.ports:
            raise NetlistError(path, sub.line, f".subckt {sub.name} is missing port {p}")
    diff_nets = {t for d in sub.devices for t in (d.drain, d.source)}
    for d in sub.devices:
        want_body = "VNB" if d.kind == "n" else "VPB"
        if d.body != want_body:
            raise NetlistError(path, d.line, f"device {d.name} body is {d.body}, expected {want_body}")
        rail = "VGND" if d.kind == "n" else "VPWR"
        wrong = "VPWR" if d.kind == "n" else "VGND"
        if wrong in (d.drain, d.source):
            raise NetlistError(path, d.line, f"{d.kind}fet {d.name} touches {wrong}; "
                               f"{'n' if d.kind == 'n' else 'p'}fets connect to {rail}")
        if d.gate not in sub.ports and d.gate not in diff_nets:
            raise NetlistError(path, d.line, f"gate of {d.name} on net {d.gate!r} is floating "
                               "(not a port and driven by no device)")
    for p in sub.ports:
        if p not in sub.nets - set() or not any(p in (d.drain, d.gate, d.source, d.body)
                                                  for d in sub.devices):
            if sub.devices and p not in POWER_PORTS:   # rails are drawn in every cell
                raise NetlistError(path, sub.line, f"port {p} connects to no device")


def read_subckt(path: str | Path) -> Subckt:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise NetlistError(str(p), 0, f"cannot read: {e.strerror}") from None
    return parse_subckt(text, str(p))
