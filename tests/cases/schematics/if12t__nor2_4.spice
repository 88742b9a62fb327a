* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__nor2_4 A B VGND VNB VPB VPWR Y
Xn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.18
Xn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.18
Xp2 s1 B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=5.16
Xp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=5.16
.ENDS
