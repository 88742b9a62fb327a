* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !((A1 | A2) & (B1 | B2))
.SUBCKT if12t__oai22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
Xpb2 sb B2 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.28
Xpb1 VPWR B1 sb VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.28
Xpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.28
Xpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.28
Xnb2 VGND B2 mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xnb1 VGND B1 mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xna2 mid A2 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xna1 mid A1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
.ENDS
