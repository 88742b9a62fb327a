* if12t__nand4_1: Y = !(A&B&C&D)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__nand4_1 A B C D VGND VNB VPB VPWR Y
XMN_A Y A n_ab VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XMN_B n_ab B n_bc VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XMN_C n_bc C n_cd VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XMN_D n_cd D VGND VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XMP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_B Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_C Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_D Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends if12t__nand4_1
