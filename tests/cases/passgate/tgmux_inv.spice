* Transmission-gate mux with an output inverter and the select inverter inside
* (the netlist that stopped with "cannot route net A1" before negotiation).
.subckt tc_tgmux_inv A0 A1 S VGND VNB VPB VPWR Y
XSP SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XSN SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XN0 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP1 M SB A1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XYP Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XYN Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends
