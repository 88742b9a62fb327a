* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !((A1 & A2) | B1)
.SUBCKT if12t__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
Xpb1 mid B1 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.29
Xpa2 VPWR A2 mid VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.29
Xpa1 VPWR A1 mid VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.29
Xnb1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xna2 VGND A2 sa VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xna1 sa A1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ENDS
