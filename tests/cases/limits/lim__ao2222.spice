* trial: AO2222: AOI2222 plus an output inverter, 18 devices
.subckt lim__ao2222 A1 A2 B1 B2 C1 C2 D1 D2 X VGND VNB VPB VPWR
XNA1 yb A1 nA VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNA2 nA A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB1 yb B1 nB VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB2 nB B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC1 yb C1 nC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC2 nC C2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND1 yb D1 nD VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND2 nD D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPA1 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPA2 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPB1 pb B1 pa VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPB2 pb B2 pa VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPC1 pc C1 pb VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPC2 pc C2 pb VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPD1 yb D1 pc VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPD2 yb D2 pc VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNO X yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO X yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends lim__ao2222
