* if12t__clkbuf_1: clock buffer, X = A; two inverter stages, output stage 1x drive,
* pull-up/pull-down balanced by the sizer for equal rise and fall (low edge skew)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__clkbuf_1 A VGND VNB VPB VPWR X
XMN_STG1 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_STG1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMN_STG2 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_STG2 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends if12t__clkbuf_1
