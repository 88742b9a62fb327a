* if12t__nand2_4: Y = !(A&B)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__nand2_4 A B VGND VNB VPB VPWR Y
XMN_A Y A n_ab VNB sky130_fd_pr__nfet_01v8 w=1.52 l=0.15
XMN_B n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=1.52 l=0.15
XMP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.24 l=0.15
XMP_B Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.24 l=0.15
.ends if12t__nand2_4
