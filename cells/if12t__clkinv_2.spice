* if12t__clkinv_2: clock inverter, Y = !A, 2x drive, pull-up/pull-down balanced by
* the sizer for equal rise and fall (low edge skew)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__clkinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.93 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
.ends if12t__clkinv_2
