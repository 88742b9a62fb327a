* trial: NAND5, stack depth 5, 10 devices
.subckt lim__nand5 A B C D E Y VGND VNB VPB VPWR
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XND n3 D n4 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNE n4 E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPE Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends lim__nand5
