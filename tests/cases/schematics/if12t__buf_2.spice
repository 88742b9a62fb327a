* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__buf_2 A VGND VNB VPB VPWR X
* output stage
Xout_pu VPWR nb X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xout_pd VGND nb X VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.00
* input stage
Xin_pu VPWR A nb VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xin_pd VGND A nb VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
