* if12t__dlygate4sd3_1: hold-fix delay buffer, X = A, four inverting stages:
* unit inverter, two weak stages (each a 3-high nfet stack and a 3-high pfet stack,
* all at the 0.42 um minimum width, l=0.15: the delay comes from the stacks'
* series resistance driving the next weak stage's 6 gates), unit output inverter.
* The kit's cell gets its delay from long-channel devices, which this library does
* not draw. (Deeper stacks, 4 or 5 high, give more delay but take the generator
* 95 to 140 s to place and route; 3-high takes a few seconds.)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__dlygate4sd3_1 A VGND VNB VPB VPWR X
XMN_STG1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_STG1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_STG2_1 N2_N1 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_STG2_2 N2_N2 N1 N2_N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_STG2_3 N2 N1 N2_N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_STG2_1 N2_P1 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_STG2_2 N2_P2 N1 N2_P1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_STG2_3 N2 N1 N2_P2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_STG3_1 N3_N1 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_STG3_2 N3_N2 N2 N3_N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_STG3_3 N3 N2 N3_N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_STG3_1 N3_P1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_STG3_2 N3_P2 N2 N3_P1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_STG3_3 N3 N2 N3_P2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_STG4 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_STG4 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends if12t__dlygate4sd3_1
