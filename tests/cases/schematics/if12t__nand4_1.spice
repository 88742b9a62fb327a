* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__nand4_1 A B C D VGND VNB VPB VPWR Y
Xp4 VPWR D Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xp3 VPWR C Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xn4 VGND D s3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.12
Xn3 s3 C s2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.12
Xn2 s2 B s1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.12
Xn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.12
.ENDS
