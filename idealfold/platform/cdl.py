"""The library's CDL for ORFS (CDL_FILE: `write_cdl -masters`, `make lvs`).

One subckt per cell, from the LVS schematics (written as files of their own) in
tests/cases/schematics (flat, transistor level: the same netlists netgen signs
each cell off against), with a `*.PININFO` line (direction from the cell
netlist: I, O, or B for supplies) and CDL device cards: `M` cards with unit
suffixes (W=0.5u L=0.15u) for the fets, a `D` card for the antenna diode
(area in p = um^2, perimeter in u). Cells are those of cells/*.spice (the composed
flip-flops too); a cell without a schematic is an error.

    python3 -m idealfold.platform cdl [-o platform/cdl/if12t.cdl] [--check]
"""
from __future__ import annotations

from pathlib import Path

from ..writers.atomic import atomic_write

REPO = Path(__file__).resolve().parents[2]
SCHEMATICS = REPO / "tests" / "cases" / "schematics"
CELLS = REPO / "cells"
OUT = REPO / "platform" / "cdl" / "if12t.cdl"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


class CdlError(ValueError):
    pass


def _cards(path: Path) -> tuple[str, list, list]:
    """(name, ports, [(line number, tokens)]) of a one-subckt schematic."""
    from ..netlist.model import NetlistError
    from ..netlist.reader import subckt_cards
    try:
        return subckt_cards(path.read_text(), str(path), heads="xmd")
    except NetlistError as e:
        raise CdlError(str(e)) from None


def _params(path, no, tok) -> tuple[list, dict]:
    pos = [t for t in tok[1:] if "=" not in t]
    kv = {}
    for t in tok[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            try:
                kv[k.lower()] = float(v)
            except ValueError:
                raise CdlError(f"{path}:{no}: {k}={v!r} is not a number") from None
    return pos, kv


def subckt_cdl(path: Path, directions: dict) -> str:
    name, ports, cards = _cards(path)
    pin = " ".join(f"{p}:{'B' if p in SUPPLIES else directions.get(p, 'I')}" for p in ports)
    out = [f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {pin}"]
    for no, tok in cards:
        pos, kv = _params(path, no, tok)
        model = pos[-1]
        if model in FETS and len(pos) == 5 and "w" in kv and "l" in kv:
            d, g, s, b = pos[:4]
            out.append(f"M{tok[0][1:]} {d} {g} {s} {b} {model} W={kv['w']:g}u L={kv['l']:g}u")
        elif model == DIODE and len(pos) == 3 and "area" in kv and "perim" in kv:
            # the schematic holds Magic's extracted units (1e12 per um^2, 1e6 per um)
            a, c = pos[:2]
            out.append(f"D{tok[0][1:]} {a} {c} {model} area={kv['area'] / 1e12:g}p "
                       f"pj={kv['perim'] / 1e6:g}u")
        else:
            raise CdlError(f"{path}:{no}: not a {'/'.join(FETS)} card with w= l= "
                           f"nor a {DIODE} card with area= perim=")
    out.append(f".ENDS {name}")
    return "\n".join(out)


def cell_names() -> list:
    return sorted(p.stem for p in CELLS.glob("if12t__*.spice"))


def _directions(cell: str) -> dict:
    """{port: 'I'|'O'} from the cell netlist (a composed cell's flattened)."""
    from ..views.function import load
    sub = load(CELLS / f"{cell}.spice")
    return {**{p: "I" for p in sub.inputs}, **{p: "O" for p in sub.outputs}}


def cdl_text(schematics: Path = SCHEMATICS) -> str:
    head = ["* if12t standard cells: CDL for ORFS (CDL_FILE), written by",
            "* `python3 -m idealfold.platform cdl` from tests/cases/schematics; do not edit.",
            ""]
    body = []
    for cell in cell_names():
        sch = Path(schematics) / f"{cell}.spice"
        if not sch.is_file():
            raise CdlError(f"no LVS schematic {sch} for {cell}")
        body.append(subckt_cdl(sch, _directions(cell)))
    return "\n".join(head) + "\n\n".join(body) + "\n"


def write_cdl(out: Path = OUT) -> Path:
    text = cdl_text()
    with atomic_write(out) as tmp:
        tmp.write_text(text)
    return Path(out)
