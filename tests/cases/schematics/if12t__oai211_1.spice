* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !((A1 | A2) & B1 & C1)
.SUBCKT if12t__oai211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
Xpc1 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
Xpb1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
Xpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xna2 VGND A2 m1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.69
Xna1 VGND A1 m1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.69
Xnb1 m1 B1 m2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.69
Xnc1 m2 C1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.69
.ENDS
