* if12t__inv1p2n_1: 1P2N inverter (Jiang et al., Electronics 2018): pull-up = pfet A,
* pull-down = nfets B,C in series.
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__inv1p2n_1 A B C VGND VNB VPB VPWR Y
XMP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_B Y B n_bc VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMN_C n_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
.ends if12t__inv1p2n_1
