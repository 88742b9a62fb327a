* if12t__conb_1: constant tie cell: HI = 1, LO = 0. Cross-coupled tie: the pfet pulling HI
* to VPWR is gated by LO and the nfet pulling LO to VGND is gated by HI, so no
* gate is wired to a rail (the kit uses poly resistors instead).
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__conb_1 VGND VNB VPB VPWR HI LO
XMP_HI HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_LO LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends if12t__conb_1
