* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* clock buffer 1x: both stages of one drive share the balance scale (one pfet width)
.SUBCKT if12t__clkbuf_1 A VGND VNB VPB VPWR X
* output stage
Xo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.08
Xo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* input stage
Xi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.08
Xi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
