* if12t_p__hldut_1p2n: 1P2N inverter of the HLDUT storage cell (I2, I4, I6 of Jiang et
* al., Electronics 2018, Figure 3): pull-up P(A), pull-down N(B) - N(C).
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): pfet 0.80 -> 1.00 um;
* nfets 0.23 -> 0.29 um, raised to sky130's 0.42 um minimum (difftap.2).
.subckt if12t_p__hldut_1p2n A B C VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNB Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_1p2n
