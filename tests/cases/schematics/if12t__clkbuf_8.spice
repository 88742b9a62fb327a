* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* clock buffer 8x: unit-ratio input stage, balanced output stage
.SUBCKT if12t__clkbuf_8 A VGND VNB VPB VPWR X
* output stage
Xo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=7.14
Xo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 l=0.15 w=4.00
* input stage
Xi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 l=0.15 w=5.04
Xi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 l=0.15 w=2.00
.ENDS
