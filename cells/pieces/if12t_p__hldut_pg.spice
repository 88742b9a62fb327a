* if12t_p__hldut_pg: transmission gate TG1-TG3 of the HLDUT latch (Jiang et al.,
* Electronics 2018, Figure 3), for if12t__hldut_1 (trunk-routed): D <-> Y while CLK = 1.
* sizing: fixed. The reference schematic's widths (tests/cases/schematics/
* if12t__hldut_1.spice): pfet 1.38 um, nfet 0.42 um.
.subckt if12t_p__hldut_pg D CLK CLKB VGND VNB VPB VPWR Y
XN D CLK Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP D CLKB Y VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__hldut_pg
