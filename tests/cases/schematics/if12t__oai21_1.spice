* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !((A1 | A2) & B1)
.SUBCKT if12t__oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
Xpb1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xna2 VGND A2 mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xna1 VGND A1 mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xnb1 mid B1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
.ENDS
