"""Cells without logic transistors: the well tap, the fillers and the antenna diode."""
from __future__ import annotations

import re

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


def _sites(sub: Subckt) -> int:
    m = re.search(r"_(\d+)$", sub.name)
    if not m or int(m.group(1)) < 1:
        raise NetlistError(sub.path, sub.line, f"{sub.name}: no width suffix _N (sites)")
    return int(m.group(1))


def build_fill(sub: Subckt) -> Cell:
    """fill_N: N sites of rails, wells and implants only, so rows stay continuous."""
    cell = Cell(sub.name, width=_sites(sub) * T.SITE_W, height=T.HEIGHT)
    add_frame(cell)
    add_power_labels(cell)
    return cell


# The antenna diode's n+ diffusion, in the lower (p-substrate) half: right of the
# VNB pin box (x = 0.145..0.315 um at mid-height of the p half, which must not
# sit on the diode), half of difftap.3 from the right edge, N_Y0 up to difftap.9
# below the nwell.
DIODE_X0 = T.HALF + 85 + 85                  # 0.40: clear of the VNB pin box
DIODE_Y1 = T.NWELL_Y0 - round(rule("difftap.9") * 1000)


def build_diode(sub: Subckt) -> Cell:
    """diode_2: an n+ diffusion diode to the substrate (the kit's antenna diode device,
    sky130_fd_pr__diode_pw2nd_05v5: diff & nsdm & areaid.diode outside the nwell),
    cathode on pin DIODE (li1 strap with an mcon and a met1 pad for the router),
    anode the substrate VNB. 2 sites."""
    if sub.ports != ["DIODE", "VGND", "VNB", "VPB", "VPWR"]:
        raise NetlistError(sub.path, sub.line,
                           f"{sub.name}: ports must be DIODE VGND VNB VPB VPWR")
    w = _sites(sub) * T.SITE_W
    cell = Cell(sub.name, width=w, height=T.HEIGHT)
    add_frame(cell)
    half_gap = round(rule("difftap.3") * 1000) // 2                      # 0.135
    x0, x1 = DIODE_X0, w - half_gap
    y0, y1 = T.N_Y0, DIODE_Y1
    cell.add("diff", x0, y0, x1, y1, "DIODE")
    cell.add("areaid_diode", x0, y0, x1, y1)
    # one column of licons, centred in x, licon.5c from the ends, licon.2 apart
    cx = (x0 + x1) // 2 // 5 * 5
    end = round(rule("licon.5c") * 1000)
    pitch = T.CONT + round(rule("licon.2") * 1000)
    n = (y1 - y0 - 2 * end - T.CONT) // pitch + 1
    cy0 = y0 + ((y1 - y0) - (T.CONT + (n - 1) * pitch)) // 2 // 5 * 5
    for k in range(n):
        cy = cy0 + k * pitch
        cell.add("licon1", cx - T.CONT // 2, cy, cx + T.CONT // 2, cy + T.CONT, "DIODE")
    li_end = round(rule("li.5") * 1000)
    strap = cell.add("li1", cx - T.CONT // 2, cy0 - li_end, cx + T.CONT // 2,
                     cy0 + (n - 1) * pitch + T.CONT + li_end, "DIODE")
    # router landing as on a logic cell's input: mcon + 0.29 x 0.33 um met1 pad
    my = (strap.y0 + strap.y1) // 2 // 5 * 5
    cell.add("mcon", cx - 85, my - 85, cx + 85, my + 85, "DIODE")
    pad = cell.add("met1", cx - 145, my - 165, cx + 145, my + 165, "DIODE")
    for layer, shape in (("li1", strap), ("met1", pad)):
        cell.add(layer + ".pin", shape.x0, shape.y0, shape.x1, shape.y1, "DIODE")
        cell.label(layer, (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2, "DIODE")
    add_power_labels(cell)
    return cell


def build_special(sub: Subckt) -> Cell:
    if sub.devices:
        raise NetlistError(sub.path, sub.line,
                           f"{sub.name} has devices; not a tap, fill or diode")
    if "__tap" in sub.name:
        return build_tap(sub)
    if "__fill" in sub.name:
        return build_fill(sub)
    if "__diode" in sub.name:
        return build_diode(sub)
    raise NetlistError(sub.path, sub.line,
                       f"{sub.name} has no devices and is neither tap, fill nor diode")
