* tc_edfxtp_1: test schematic for the sequential checks (our own, not a kit cell).
* Positive-edge transmission-gate master-slave flip-flop with data enable:
* Q takes D on a rising CLK edge when DE = 1 and keeps its value when DE = 0.
*   deb = !DE; dm = DE ? D : s2 (TGa D<->dm n: DE p: deb; TGb s2<->dm n: deb p: DE)
*   master: TGm1 dm<->m1 (CLK = 0); m2 = !m1; m3 = !m2; TGm2 m3<->m1 (CLK = 1)
*   slave:  TGs1 m2<->s1 (CLK = 1); s2 = !s1; s3 = !s2; TGs2 s3<->s1 (CLK = 0); Q = !s1
.subckt tc_edfxtp_1 CLK D DE Q VGND VNB VPB VPWR
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNC2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE deb DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTA D DE dm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTA D deb dm VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTB s2 deb dm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTB s2 DE dm VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master
XNTM1 dm ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM1 dm ck m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM2 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM2 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM3 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM3 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTM2 m3 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTM2 m3 ckb m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave
XNTS1 m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS1 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS2 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3 s3 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS3 s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTS2 s3 ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTS2 s3 ck s1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends tc_edfxtp_1
