* if12t_p__hldut_stage: one third of the HLDUT storage cell (Jiang et al., Electronics
* 2018, Figure 3), used three times: the clocked 2P1N inverter I(2k-1) driving the odd
* node SO, the transmission gate TG(k) from D to SO, and the 1P2N inverter I(2k)
* driving the even node SE. With SO = S1, SE = S2: PA, PB = S4, S6; NA, NB = S3, S5.
*   I(2k-1): pull-up P(CLK) - P(PA) - P(PB) from VPWR to SO; pull-down N(SE) - N(CLKB)
*   TG(k):   D <-> SO while CLK = 1 (nfet gate CLK, pfet gate CLKB)
*   I(2k):   pull-up P(SO); pull-down N(NA) - N(NB)
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfets 0.80 -> 1.00 um;
* nfets 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_stage D CLK CLKB PA PB NA NB VGND VNB VPB VPWR SO SE
XI1_PCLK pa1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_PA pa2 PA pa1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_PB SO PB pa2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_NC SO SE na1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_NCLKB na1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG_N D CLK SO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG_P D CLKB SO VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI2_P SE SO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI2_NA SE NA nb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2_NB nb1 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_stage
