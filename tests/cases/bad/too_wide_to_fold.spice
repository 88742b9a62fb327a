* bad input: a device that cannot be folded into the row (fingers would fall below 0.42 um)
.subckt bad_nand A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=400 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
