* inverter piece
.subckt tc_p_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends
