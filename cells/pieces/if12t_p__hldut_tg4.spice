* if12t_p__hldut_tg4: the HLDUT latch's fast path (Jiang et al., Electronics 2018,
* Figure 3): transmission gate TG4 from D to Q while CLK = 1.
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfet 1.16 -> 1.45 um, drawn 1.38 um (the row's widest finger, one column),
* nfet 0.77 -> 0.96 um.
.subckt if12t_p__hldut_tg4 D CLK CLKB VGND VNB VPB VPWR Q
XTG4_N D CLK Q VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
XTG4_P D CLKB Q VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__hldut_tg4
