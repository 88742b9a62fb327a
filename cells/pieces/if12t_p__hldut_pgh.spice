* if12t_p__hldut_pgh: one half of the HLDUT latch's fast path TG4 (Jiang et al.,
* Electronics 2018, Figure 3), for if12t__hldut_1 (trunk-routed): two halves in parallel
* pass D to Q while CLK = 1.
* sizing: fixed. Half the reference schematic's TG4 widths (pfet 2.12 um, nfet 1.41 um):
* pfet 1.06 um, nfet 0.705 um, one finger each (LVS merges the parallel halves).
.subckt if12t_p__hldut_pgh D CLK CLKB VGND VNB VPB VPWR Q
XN D CLK Q VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XP D CLKB Q VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
.ends if12t_p__hldut_pgh
