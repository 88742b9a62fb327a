* LVS reference of tests/cases/trunks/tc__fanout.spice, written as a file of its own (flat).
.subckt tc__fanout A VGND VNB VPB VPWR Y Z
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XN3 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XP3 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XN4 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XP4 Z n1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
.ends tc__fanout
