"""The if12t cell template: 12 tracks of 0.34 um, 4.08 um tall, 0.46 um site.

All numbers are derived from the rules in sky130.py where they follow from
them; the few free choices (diffusion margins, nwell edge) are named here.
Coordinates are integer nm, y = 0 at the VGND rail centre.
"""
from .sky130 import rule


def nm(v: float) -> int:
    return round(v * 1000)


SITE_NAME = "if12t_site"
SITE_W = nm(0.46)
TRACK = nm(0.34)
HEIGHT = 12 * TRACK                    # 4.08 um
HALF = SITE_W // 2                     # 0.23 um: contact/gate column pitch

RAIL_M1_HALF = nm(0.24)                # met1 rails 0.48 wide on the cell edges
RAIL_LI_HALF = nm(0.085)               # li1 rails 0.17 wide

GATE_L = nm(rule("poly.1a"))
CONT = nm(rule("licon.1"))
# contact centre to gate centre: half gate + licon.11 + half licon = 0.215 <= 0.23
assert GATE_L // 2 + nm(rule("licon.11")) + CONT // 2 <= HALF

# Diffusion rows: n from the bottom, p from the top (free choice: 0.28 um margin,
# set by the li1 strap keeping li.3 from the li1 rail, and poly.2 across a
# mirrored row).
N_Y0 = nm(0.28)
P_Y1 = HEIGHT - nm(0.28)
# Two staggered rows of poly contacts between the diffusion rows.  Adjacent
# gates are 0.46 apart; their poly pads (0.27 wide) would be 0.19 apart < poly.2,
# so neighbours sit in different rows, 0.33 + poly.2 apart.
PAD_W = CONT + 2 * nm(rule("licon.8"))        # 0.27 poly pad width (x)
PAD_H = CONT + 2 * nm(rule("licon.8a"))       # 0.33 poly pad height (y)
PAD_DY = PAD_H + nm(rule("poly.2"))           # 0.54 between pad rows
N_MAX = nm(1.00)                               # widest n finger
PAD_LO = N_Y0 + N_MAX + nm(rule("licon.14")) + CONT // 2
PAD_HI = PAD_LO + PAD_DY
P_MIN_Y0 = PAD_HI + CONT // 2 + nm(rule("licon.14p"))
P_MAX = P_Y1 - P_MIN_Y0                        # widest p finger
NWELL_Y0 = nm(1.90)
assert N_Y0 + N_MAX + nm(rule("difftap.9")) <= NWELL_Y0
assert NWELL_Y0 + nm(rule("difftap.8")) <= P_MIN_Y0
NPC_Y0 = PAD_LO - CONT // 2 - nm(rule("licon.15"))
NPC_Y1 = PAD_HI + CONT // 2 + nm(rule("licon.15"))
assert NPC_Y0 - (N_Y0 + N_MAX) >= nm(rule("npc.4"))

# Diffusion around contacts and gates
DIFF_END = HALF + CONT // 2 + nm(rule("licon.5a"))   # gate centre to chain end: 0.355
SD_EXT = GATE_L // 2 + nm(rule("poly.7"))           # gate centre to a step: 0.325
EDGE_GATE = 3 * HALF                                 # first gate at 0.69 um
# the chain end must keep half of difftap.3 to the cell edge
assert EDGE_GATE - DIFF_END >= nm(rule("difftap.3")) / 2

# Per-cell row split (tech/rows.py): the pad band slides between the rows, the
# wells and implants stay put.  Band height from the n row's top to the p row's
# bottom (the same licon.14 / licon.14p stand-offs as above), and the height the
# two rows share.
BAND = PAD_LO - (N_Y0 + N_MAX) + PAD_DY + (P_MIN_Y0 - PAD_HI)    # 1.135
DIFF_SPAN = P_Y1 - N_Y0 - BAND                                    # 2.385
# with NWELL_Y0 fixed: the n row keeps difftap.9 below it, the p row difftap.8 above
N_MAX_HI = NWELL_Y0 - nm(rule("difftap.9")) - N_Y0                # 1.28
P_MAX_HI = P_Y1 - NWELL_Y0 - nm(rule("difftap.8"))                # 1.72
N_MAX_LO = DIFF_SPAN - P_MAX_HI                                   # 0.665
assert N_MAX_LO <= N_MAX <= N_MAX_HI and P_MAX == DIFF_SPAN - N_MAX
