* tc_dfrtp_1: test schematic for the sequential checks (our own, not a kit cell).
* Positive-edge transmission-gate master-slave flip-flop with asynchronous
* active-low reset (Q = 0 while RESET_B = 0).
*   ckb = !CLK, ck = !ckb
*   master: TGm1 D<->m1 on while CLK = 0 (n: ckb, p: ck); m2 = NAND(m1, RESET_B);
*           m3 = !m2; TGm2 m3<->m1 on while CLK = 1 (n: ck, p: ckb)
*   slave:  TGs1 m2<->s1 on while CLK = 1 (n: ck, p: ckb); s2 = !s1;
*           s3 = NAND(s2, RESET_B); TGs2 s3<->s1 on while CLK = 0 (n: ckb, p: ck)
*   Q = !s1
.subckt tc_dfrtp_1 CLK D Q RESET_B VGND VNB VPB VPWR
* clock phases
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNC2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master
XNTM1 D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM1 D ck m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM2A m2 m1 nm2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2B nm2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM2A m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPM2B m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM3 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM3 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTM2 m3 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM2 m3 ckb m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave
XNTS1 m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS1 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS2 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3A s3 s2 ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS3B ns3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS3A s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS3B s3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTS2 s3 ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS2 s3 ck s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends tc_dfrtp_1
