* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__nand3_1 A B C VGND VNB VPB VPWR Y
Xp3 VPWR C Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xn3 VGND C s2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.93
Xn2 s2 B s1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.93
Xn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.93
.ENDS
