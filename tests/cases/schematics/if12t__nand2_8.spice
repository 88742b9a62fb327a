* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__nand2_8 A B VGND VNB VPB VPWR Y
Xp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=10.08
Xp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=10.08
Xn2 VGND B s1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=4.30
Xn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=4.30
.ENDS
