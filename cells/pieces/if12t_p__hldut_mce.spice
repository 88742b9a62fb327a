* if12t_p__hldut_mce: the HLDUT latch's output stage (Jiang et al., Electronics 2018,
* Figure 3): the clocked three-input Muller C-element from S2, S4, S6 (A, B, C) to Q,
* enabled while CLK = 0.
*   C-element: P(CLK) - P(A) - P(B) - P(C) from VPWR to Q; N(C) - N(B) - N(A) - N(CLKB)
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfets 1.16 -> 1.45 um, drawn 1.38 um (the row's widest finger: at 1.45 um each pfet of the four-high stack would fold into two fingers, 11 sites instead of 7),
* nfets 0.77 -> 0.96 um.
.subckt if12t_p__hldut_mce A B C CLK CLKB VGND VNB VPB VPWR Q
XM_PCLK pm1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XM_PA pm2 A pm1 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XM_PB pm3 B pm2 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XM_PC Q C pm3 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XM_NC Q C nm3 VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
XM_NB nm3 B nm2 VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
XM_NA nm2 A nm1 VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
XM_NCLKB nm1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
.ends if12t_p__hldut_mce
