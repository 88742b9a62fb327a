* if12t__oai211_1: Y = !((A1|A2)&B1&C1)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__oai211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN_C1 Y C1 n_c VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XMN_B1 n_c B1 n_b VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XMN_A1 n_b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XMN_A2 n_b A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XMP_A1 p_a A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP_A2 Y A2 p_a VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP_B1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_C1 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends if12t__oai211_1
