* trial: the 28-device mirror adder without its output inverters (24 devices), outputs CON, SON
.subckt lim__fa24 A B CI CON SON VGND VNB VPB VPWR
XN1 CON A n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN3 CON CI n2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP3 CON CI p1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP4 CON A p2 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN6 SON CON n3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN7 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN8 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN9 n3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN10 SON A n4 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN11 n4 B n5 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN12 n5 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP6 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP7 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP8 p3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP9 SON CON p3 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP10 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP11 p5 B p4 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP12 SON CI p5 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends lim__fa24
