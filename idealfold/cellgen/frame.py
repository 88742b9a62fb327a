"""The template frame every cell carries: boundary, rails, wells, implants."""
from __future__ import annotations

from ..geometry.shapes import Cell
from ..tech import template as T


def add_frame(cell: Cell, with_npc: bool = False, implants: bool = True,
              npc: tuple[int, int] = (T.NPC_Y0, T.NPC_Y1)) -> None:
    """npc: its band (rows.Rows.npc); it spans the cell, so neighbours' bands merge."""
    w, h = cell.width, cell.height
    cell.add("areaid_sc", 0, 0, w, h)
    cell.add("met1", 0, -T.RAIL_M1_HALF, w, T.RAIL_M1_HALF, "VGND")
    cell.add("met1", 0, h - T.RAIL_M1_HALF, w, h + T.RAIL_M1_HALF, "VPWR")
    cell.add("li1", 0, -T.RAIL_LI_HALF, w, T.RAIL_LI_HALF, "VGND")
    cell.add("li1", 0, h - T.RAIL_LI_HALF, w, h + T.RAIL_LI_HALF, "VPWR")
    for x in range(T.HALF, w, T.SITE_W):
        for y, net in ((0, "VGND"), (h, "VPWR")):
            cell.add("mcon", x - 85, y - 85, x + 85, y + 85, net)
    cell.add("nwell", 0, T.NWELL_Y0, w, h, "VPB")
    cell.add("pwell", 0, 0, w, T.NWELL_Y0, "VNB")
    if implants:
        cell.add("nsdm", 0, 0, w, T.NWELL_Y0)
        cell.add("psdm", 0, T.NWELL_Y0, w, h)
    if with_npc:
        cell.add("npc", 0, npc[0], w, npc[1])


def add_power_labels(cell: Cell) -> None:
    w, h = cell.width, cell.height
    for net, y in (("VGND", 0), ("VPWR", h)):
        cell.add("met1.pin", 0, y - T.RAIL_M1_HALF, w, y + T.RAIL_M1_HALF, net)
        cell.label("met1", w // 2, y, net)
    # Body pins as Magic extracts them: a text over a pin box, VPB on the nwell
    # (64/5 over 64/16) and VNB on the substrate (64/59 over 122/16).
    for net, layer, y in (("VPB", "nwell", (T.NWELL_Y0 + h) // 2), ("VNB", "pwell", T.NWELL_Y0 // 2)):
        x = T.HALF
        cell.add(layer + ".pin", x - 85, y - 85, x + 85, y + 85, net)
        cell.label(layer, x, y, net)
