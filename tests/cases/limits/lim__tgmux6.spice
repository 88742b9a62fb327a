* trial: 6 transmission gates onto Y with separate selects: 12 devices, 19 signal ports
.subckt lim__tgmux6 D0 S0 SB0 D1 S1 SB1 D2 S2 SB2 D3 S3 SB3 D4 S4 SB4 D5 S5 SB5 Y VGND VNB VPB VPWR
XN0 D0 S0 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 D0 SB0 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 D1 S1 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 D1 SB1 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 D2 S2 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 D2 SB2 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 D3 S3 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D3 SB3 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4 D4 S4 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 D4 SB4 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN5 D5 S5 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 D5 SB5 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends lim__tgmux6
