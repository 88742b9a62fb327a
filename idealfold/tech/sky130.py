"""SKY130 layers and design rules, under the kit's own rule names.

Values are in micrometres, from the kit's rule sources: the Magic tech file
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, DRC section) and the KLayout
deck (libs.tech/klayout/drc/sky130A_mr.drc).  Every spacing the generator
draws is taken from here, never typed inline.
"""
from dataclasses import dataclass

GRID = 0.005  # manufacturing grid (um)


@dataclass(frozen=True)
class Layer:
    name: str          # kit's layer name
    gds: tuple         # (layer, datatype) drawing
    magic: str | None  # Magic layer type written in .mag (None: derived by Magic)
    label: tuple | None = None  # (layer, datatype) for text labels
    pin: tuple | None = None    # (layer, datatype) for pin shapes


LAYERS = {
    "nwell": Layer("nwell", (64, 20), "nwell", (64, 5), (64, 16)),
    "pwell": Layer("pwell", (64, 44), "pwell", (64, 59), (122, 16)),
    "diff": Layer("diff", (65, 20), None),
    "tap": Layer("tap", (65, 44), None),
    "poly": Layer("poly", (66, 20), "poly"),
    "licon1": Layer("licon1", (66, 44), None),
    "npc": Layer("npc", (95, 20), None),
    "li1": Layer("li1", (67, 20), "locali", (67, 5), (67, 16)),
    "mcon": Layer("mcon", (67, 44), "viali"),
    "met1": Layer("met1", (68, 20), "metal1", (68, 5), (68, 16)),
    "nsdm": Layer("nsdm", (93, 44), None),
    "psdm": Layer("psdm", (94, 20), None),
    "areaid_sc": Layer("areaid.sc", (81, 4), None),
    # marks a diffusion as a diode (Magic: diff & nsdm & areaid.diode = ndiode)
    "areaid_diode": Layer("areaid.diode", (81, 23), None),
}

# name: (value um, description).  Names are the kit's rule names.
RULES = {
    "difftap.1": (0.15, "diffusion/tap width"),
    "difftap.2": (0.42, "transistor width (nfet/pfet_01v8)"),
    "difftap.3": (0.27, "diffusion/tap spacing"),
    "difftap.8": (0.18, "nwell enclosure of p-diffusion"),
    "difftap.9": (0.34, "n-diffusion spacing to nwell"),
    "difftap.10": (0.18, "nwell enclosure of n-tap"),
    "difftap.11": (0.13, "p-tap spacing to nwell"),
    "nwell.1": (0.84, "nwell width"),
    "nwell.2a": (1.27, "nwell spacing"),
    "poly.1a": (0.15, "poly width (gate length of 01v8 devices)"),
    "poly.2": (0.21, "poly spacing"),
    "poly.4": (0.075, "poly (non-gate) spacing to diffusion"),
    "poly.7": (0.25, "diffusion extension beyond gate"),
    "poly.8": (0.13, "poly extension beyond gate (endcap)"),
    "licon.1": (0.17, "licon size (exact)"),
    "licon.2": (0.17, "licon spacing"),
    "licon.5a": (0.04, "diffusion enclosure of licon"),
    "licon.5c": (0.06, "diffusion enclosure of licon, one direction"),
    "licon.7": (0.12, "tap enclosure of licon, one direction"),
    "licon.8": (0.05, "poly enclosure of poly licon"),
    "licon.8a": (0.08, "poly enclosure of poly licon, one direction"),
    "licon.11": (0.055, "diffusion licon spacing to gate"),
    "licon.14": (0.19, "poly licon spacing to diffusion"),
    "licon.14p": (0.235, "poly licon spacing to p-diffusion (Magic: pc to pdiff)"),
    "licon.15": (0.10, "npc enclosure of poly licon"),
    "npc.1": (0.27, "npc width"),
    "npc.2": (0.27, "npc spacing"),
    "npc.4": (0.09, "npc spacing to gate"),
    "nsd.5a": (0.125, "implant enclosure of diffusion"),
    "nsd.1": (0.38, "implant width"),
    "li.1": (0.17, "li1 width"),
    "li.3": (0.17, "li1 spacing"),
    "li.5": (0.08, "li1 enclosure of licon, one direction"),
    "li.6": (0.0561, "li1 minimum area (um^2)"),
    "ct.1": (0.17, "mcon size (exact)"),
    "ct.2": (0.19, "mcon spacing"),
    "ct.4": (0.0, "li1 enclosure of mcon"),
    "m1.1": (0.14, "met1 width"),
    "m1.2": (0.14, "met1 spacing"),
    "m1.4": (0.03, "met1 enclosure of mcon"),
    "m1.5": (0.06, "met1 enclosure of mcon, one direction"),
    "m1.6": (0.083, "met1 minimum area (um^2)"),
}


def rule(name: str) -> float:
    """Value of a design rule by its kit name (KeyError if unknown)."""
    return RULES[name][0]


# Device models the generator accepts.
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICE_MODELS = (NFET, PFET)
L_MIN = 0.15
