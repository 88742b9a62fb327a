* if12t_p__hldut_i135: the three clocked 2P1N inverters I1, I3, I5 of the HLDUT storage
* cell (Jiang et al., Electronics 2018, Figure 3): Sx driven by P(CLK)-P(a)-P(b) up and
* N(c)-N(CLKB) down: S1 <- (S4, S6; S2), S3 <- (S2, S6; S4), S5 <- (S2, S4; S6).
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfets 0.80 -> 1.00 um;
* nfets 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_i135 CLK CLKB S2 S4 S6 VGND VNB VPB VPWR S1 S3 S5
XI1_PCLK p11 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_PA p12 S4 p11 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_PB S1 S6 p12 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI1_NC S1 S2 n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_NCLKB n11 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3_PCLK p31 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI3_PA p32 S2 p31 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI3_PB S3 S6 p32 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI3_NC S3 S4 n31 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3_NCLKB n31 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI5_PCLK p51 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI5_PA p52 S2 p51 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI5_PB S5 S4 p52 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI5_NC S5 S6 n51 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI5_NCLKB n51 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_i135
