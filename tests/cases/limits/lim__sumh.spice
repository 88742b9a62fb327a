* trial: the sum half of the 28-device mirror full adder of tests/cases/outside/c-fa28 (16 devices), CN an input
.subckt lim__sumh A B CI CN SUM VGND VNB VPB VPWR
XN6 sn CN n3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN7 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN8 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN9 n3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN10 sn A n4 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN11 n4 B n5 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN12 n5 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP6 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP7 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP8 p3 CI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP9 sn CN p3 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP10 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP11 p5 B p4 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP12 sn CI p5 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN14 SUM sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP14 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends lim__sumh
