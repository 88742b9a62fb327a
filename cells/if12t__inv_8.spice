* if12t__inv_8: inverter, Y = !A, 8x drive (multi-finger)
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__inv_8 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.00 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=10.08 l=0.15
.ends if12t__inv_8
