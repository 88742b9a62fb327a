* tc_dlxtp_1: test schematic for the sequential checks (our own, not a kit cell).
* Positive transmission-gate latch as in Figure 1 (section 1) of
* A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design: Q = D while GATE = 1,
* held while GATE = 0. gn = !GATE; TG1 D<->n1 (n: GATE, p: gn); I1 n1 -> n2;
* I2 n2 -> n3; TG2 n3<->n1 (n: gn, p: GATE); output inverter n2 -> Q.
.subckt tc_dlxtp_1 D GATE Q VGND VNB VPB VPWR
* clock inverter
XNG gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* TG1
XNT1 D GATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 D gn n1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* I1
XN1 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* I2 (feedback)
XN2 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* TG2
XNT2 n3 gn n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 n3 GATE n1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter
XNO Q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends tc_dlxtp_1
