* trial: NOR5, stack depth 5, 10 devices
.subckt lim__nor5 A B C D E Y VGND VNB VPB VPWR
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNE Y E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPC p2 C p3 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPD p3 D p4 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPE p4 E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends lim__nor5
