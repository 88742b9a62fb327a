* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__inv_4 A VGND VNB VPB VPWR Y
Xpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=5.04
Xpd VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=2.00
.ENDS
