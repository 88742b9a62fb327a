* if12t_p__hldut_2p1nc: clocked 2P1N inverter of the HLDUT storage cell (I1, I3, I5 of
* Jiang et al., Electronics 2018, Figure 3): pull-up P(CLK) - P(A) - P(B) from VPWR to Y,
* pull-down N(C) - N(CLKB); driving only while CLK = 0 and A = B = C.
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfets 0.80 -> 1.00 um;
* nfets 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_2p1nc A B C CLK CLKB VGND VNB VPB VPWR Y
XPCLK p1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XPA p2 A p1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XPB Y B p2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNC Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCLKB n1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_2p1nc
