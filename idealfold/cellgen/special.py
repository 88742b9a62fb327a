"""Cells without logic: the well tap and the filler."""
from __future__ import annotations

from ..geometry.shapes import Cell
from ..netlist.model import NetlistError, Subckt
from ..tech import template as T
from ..tech.sky130 import rule
from .frame import add_frame, add_power_labels

NW_EXT = 190  # nwell beyond the tap's sides: difftap.10 around the n-tap


def _tap_column(cell: Cell, y0: int, y1: int, net: str, implant: str) -> None:
    x0, x1 = T.HALF - T.CONT // 2, T.HALF + T.CONT // 2      # tap as wide as its licon
    cell.add("tap", x0, y0, x1, y1, net)
    cy = (y0 + y1) // 2 - T.CONT // 2
    assert cy - y0 >= round(rule("licon.7") * 1000)
    cell.add("licon1", x0, cy, x1, cy + T.CONT, net)
    if net == "VGND":
        cell.add("li1", x0, -T.RAIL_LI_HALF, x1, cy + T.CONT + 80, net)
    else:
        cell.add("li1", x0, cy - 80, x1, T.HEIGHT + T.RAIL_LI_HALF, net)


def build_tap(sub: Subckt) -> Cell:
    """tap_1: n-tap in the nwell to VPWR, p-tap in the substrate to VGND."""
    cell = Cell(sub.name, width=T.SITE_W, height=T.HEIGHT)
    add_frame(cell, implants=False)
    cell.add("nwell", -NW_EXT, T.NWELL_Y0, T.SITE_W + NW_EXT, T.HEIGHT, "VPB")
    # Implants stop nsd.2 (0.38) short of the logic cells' implant edge, so that
    # no same-implant corners touch across a tap (nsdm.1/.2, psdm.1/.2).
    # They also stay half of nsd.2 inside the top and bottom edges, so that taps
    # in neighbouring rows may sit diagonally next to each other.
    gap = round(rule("nsd.1") * 1000) + 20
    edge = round(rule("nsd.1") * 1000) // 2
    encl = round(rule("nsd.5a") * 1000)
    cell.add("psdm", 0, edge, T.SITE_W, T.NWELL_Y0 - gap)
    cell.add("nsdm", 0, T.NWELL_Y0 + gap, T.SITE_W, T.HEIGHT - edge)
    _tap_column(cell, edge + encl, edge + encl + 580, "VGND", "psdm")
    _tap_column(cell, T.HEIGHT - edge - encl - 580, T.HEIGHT - edge - encl, "VPWR", "nsdm")
    add_power_labels(cell)
    return cell


def build_fill(sub: Subckt) -> Cell:
    """fill_1: rails, wells and implants only, so rows stay continuous."""
    cell = Cell(sub.name, width=T.SITE_W, height=T.HEIGHT)
    add_frame(cell)
    add_power_labels(cell)
    return cell


def build_special(sub: Subckt) -> Cell:
    if sub.devices:
        raise NetlistError(sub.path, sub.line, f"{sub.name} has devices; not a tap or fill")
    if "__tap" in sub.name:
        return build_tap(sub)
    if "__fill" in sub.name:
        return build_fill(sub)
    raise NetlistError(sub.path, sub.line, f"{sub.name} has no devices and is neither tap nor fill")
