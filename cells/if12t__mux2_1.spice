* if12t__mux2_1: 2:1 multiplexer, X = S ? A1 : A0; an inverter makes SB, two
* transmission gates pass A0 (S=0) or A1 (S=1) to node M, two inverters drive X.
* A0 and A1 touch only diffusion: they are inputs because no rail reaches them.
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMP_SB SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN_SB SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMN_T0 A0 SB M VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_T0 A0 S M VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN_T1 A1 S M VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_T1 A1 SB M VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP_MB MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN_MB MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_X X MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN_X X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends if12t__mux2_1
