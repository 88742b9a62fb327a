* One transmission gate: its nfet and pfet share a split column.
.subckt tc_tg A B CLK CLKB VGND VNB VPB VPWR
XN A CLK B VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP A CLKB B VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
