* if12t_p__hldut_tg: transmission gate TG1-TG3 of the HLDUT latch (Jiang et al.,
* Electronics 2018, Figure 3): D <-> Y while CLK = 1.
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfet 0.80 -> 1.00 um;
* nfet 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_tg D CLK CLKB VGND VNB VPB VPWR Y
XN D CLK Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP D CLKB Y VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends if12t_p__hldut_tg
