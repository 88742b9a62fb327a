* bad input: the subckt is never closed
.subckt bad_inv A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
