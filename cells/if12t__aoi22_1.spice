* if12t__aoi22_1: Y = !((A1&A2)|(B1&B2))
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__aoi22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN_A1 Y A1 n_a VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMN_A2 n_a A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMN_B1 Y B1 n_b VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMN_B2 n_b B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMP_A1 p_a A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMP_A2 p_a A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMP_B1 Y B1 p_a VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMP_B2 Y B2 p_a VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
.ends if12t__aoi22_1
