* tc_dfstp_1: test schematic for the sequential checks (our own, not a kit cell).
* Positive-edge transmission-gate master-slave flip-flop with asynchronous
* active-low set (Q = 1 while SET_B = 0). As tc_dfrtp_1 with NOR gates:
*   s = !SET_B; m2 = NOR(m1, s); s3 = NOR(s2, s); Q = !s1
.subckt tc_dfstp_1 CLK D Q SET_B VGND VNB VPB VPWR
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNC2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS s SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS s SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master
XNTM1 D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM1 D ck m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM2A m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2B m2 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM2A pm2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPM2B m2 s pm2 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNM3 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM3 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTM2 m3 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM2 m3 ckb m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave
XNTS1 m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS1 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS2 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3A s3 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS3B s3 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS3A ps3 s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPS3B s3 s ps3 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNTS2 s3 ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS2 s3 ck s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends tc_dfstp_1
