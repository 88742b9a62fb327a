* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* clock inverter 1x, balanced rise and fall
.SUBCKT if12t__clkinv_1 A VGND VNB VPB VPWR Y
Xup VPWR A Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xdn VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
