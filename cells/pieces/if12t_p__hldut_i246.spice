* if12t_p__hldut_i246: the three 1P2N inverters I2, I4, I6 of the HLDUT storage cell
* (Jiang et al., Electronics 2018, Figure 3): Sx driven by P(p) up and N(a)-N(b) down:
* S2 <- (S1; S3, S5), S4 <- (S3; S1, S5), S6 <- (S5; S1, S3).
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfets 0.80 -> 1.00 um;
* nfets 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_i246 S1 S3 S5 VGND VNB VPB VPWR S2 S4 S6
XI2_P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI2_NA S2 S3 n21 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2_NB n21 S5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4_P S4 S3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI4_NA S4 S1 n41 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4_NB n41 S5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI6_P S6 S5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XI6_NA S6 S1 n61 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI6_NB n61 S3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_i246
