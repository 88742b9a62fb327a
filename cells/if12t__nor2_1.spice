* if12t__nor2_1: Y = !(A|B)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__nor2_1 A B VGND VNB VPB VPWR Y
XMN_A Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_B Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A p_ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMP_B Y B p_ab VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
.ends if12t__nor2_1
