* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !((A1 & A2) | B1 | C1)
.SUBCKT if12t__aoi211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
Xpc1 m2 C1 Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.70
Xpb1 m1 B1 m2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.70
Xpa2 VPWR A2 m1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.70
Xpa1 VPWR A1 m1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.70
Xnc1 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xnb1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xna2 VGND A2 sa VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xna1 sa A1 Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ENDS
