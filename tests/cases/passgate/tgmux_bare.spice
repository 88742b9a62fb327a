* Bare transmission-gate 2:1 mux with both select phases as pins: Z = S ? A1 : A0
* when SB = !S. No rail reaches any pin: A0, A1, Z are all inputs by the
* switch-level rule; the layout must still route and pass DRC and LVS.
.subckt tc_tgmux_bare A0 A1 S SB VGND VNB VPB VPWR Z
XN0 A0 SB Z VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP0 A0 S Z VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN1 A1 S Z VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XP1 A1 SB Z VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
