* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__nor3_1 A B C VGND VNB VPB VPWR Y
Xn3 VGND C Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xp3 s2 C Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.00
Xp2 s1 B s2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.00
Xp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.00
.ENDS
