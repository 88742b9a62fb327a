* tc_p__foldtg: a transmission gate folded into two fingers a row (D at both ends):
* D cannot be joined on li1 alone, so a trunk-routed cell must reject it.
* sizing: fixed.
.subckt tc_p__foldtg D CLK CLKB VGND VNB VPB VPWR Q
XN D CLK Q VNB sky130_fd_pr__nfet_01v8 w=1.41 l=0.15
XP D CLKB Q VPB sky130_fd_pr__pfet_01v8 w=2.12 l=0.15
.ends tc_p__foldtg
