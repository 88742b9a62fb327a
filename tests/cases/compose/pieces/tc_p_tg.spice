* transmission gate piece: A <-> B while CK=1 (CKB=0)
.subckt tc_p_tg A B CK CKB VGND VNB VPB VPWR
XN A CK B VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP A CKB B VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
