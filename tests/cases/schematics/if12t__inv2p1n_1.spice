* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* 2P1N inverter: two series pfets (A at VPWR, B at Y), one nfet (C)
.SUBCKT if12t__inv2p1n_1 A B C VGND VNB VPB VPWR Y
Xn VGND C Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xpb mid B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.72
Xpa VPWR A mid VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.72
.ENDS
