* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* 1P2N inverter: one pfet (A), two series nfets (B at Y, C at VGND)
.SUBCKT if12t__inv1p2n_1 A B C VGND VNB VPB VPWR Y
Xnc VGND C mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.72
Xnb mid B Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.72
Xp VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
.ENDS
