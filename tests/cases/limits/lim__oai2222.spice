* trial: OAI2222, 16 devices, n stack depth 4
.subckt lim__oai2222 A1 A2 B1 B2 C1 C2 D1 D2 Y VGND VNB VPB VPWR
XNA1 na A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB1 nb B1 na VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB2 nb B2 na VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC1 nc C1 nb VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC2 nc C2 nb VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND1 Y D1 nc VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND2 Y D2 nc VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPA1 Y A1 pA VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPA2 pA A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPB1 Y B1 pB VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPB2 pB B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPC1 Y C1 pC VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPC2 pC C2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPD1 Y D1 pD VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPD2 pD D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends lim__oai2222
