* if12t__xor2_1: X = A^B; two stages: N = !(A|B) (NOR2), X = !((A&B)|N) (AOI21).
* The AOI21 pull-up has N next to VPWR and A||B next to X: every diffusion net then has
* an even number of devices in the n row and two odd ones in the p row, so one gate
* order walks both rows without a diffusion break (A||B next to VPWR: 9 sites, a break).
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__xor2_1 A B VGND VNB VPB VPWR X
XMN1_A n_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN1_B n_or B VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMP1_A p_1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP1_B n_or B p_1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_A X A n_2 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2_B n_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2_N X n_or VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMP2_N p_2 n_or VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP2_A X A p_2 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP2_B X B p_2 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends if12t__xor2_1
