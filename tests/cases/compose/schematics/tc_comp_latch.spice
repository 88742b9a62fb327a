* LVS schematic of tc_comp_latch, written as a file of its own (flat)
.subckt tc_comp_latch D GATE VGND VNB VPB VPWR Q
XCKP GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XCKN GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XT1N D GATE N1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XT1P D GN N1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XI1P N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XI1N N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XI2P N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XI2N N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XT2N N3 GN N1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XT2P N3 GATE N1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XQP Q N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XQN Q N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends
