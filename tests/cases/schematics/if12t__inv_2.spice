* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__inv_2 A VGND VNB VPB VPWR Y
Xpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xpd VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.00
.ENDS
