* if12t__inv2p1n_1: 2P1N inverter (Jiang et al., Electronics 2018): pull-up = pfets A,B in series,
* pull-down = nfet C.  Y=1 if A=B=0 and C=0; Y=0 if C=1 and not (A=B=0); z if
* neither; x (contention) if A=B=0 and C=1.
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__inv2p1n_1 A B C VGND VNB VPB VPWR Y
XMP_A p_ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMP_B Y B p_ab VPB sky130_fd_pr__pfet_01v8 w=1.72 l=0.15
XMN_C Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t__inv2p1n_1
