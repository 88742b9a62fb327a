* if12t__xnor2_1: Y = !(A^B); two stages: M = !(A&B) (NAND2), Y = !((A|B)&M) (OAI21).
* The OAI21 pull-down has M next to VGND and A||B next to Y: every diffusion net then has
* an even number of devices in the p row and two odd ones in the n row, so one gate
* order walks both rows without a diffusion break (A||B next to VGND: 9 sites, a break).
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__xnor2_1 A B VGND VNB VPB VPWR Y
XMN1_A n_and A n_1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1_B n_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1_A n_and A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP1_B n_and B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN2_M n_2 n_and VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2_A Y A n_2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2_B Y B n_2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2_A p_2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XMP2_B Y B p_2 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XMP2_M Y n_and VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends if12t__xnor2_1
