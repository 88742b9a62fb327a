* A netlist in the shape Magic's ext2spice writes for a parasitic extraction
* (a test input written as a file): device cards with ad/as/pd/ps, parasitic C cards,
* internal nets named only inside the .subckt, a port order of Magic's choosing,
* and a closing .end.  The devices are those of the dlxtp_1 schematic.
.subckt pexlike VGND VNB VPB VPWR D GATE Q
X0 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
X2 D GATE n1 VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
X3 D gn n1 VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X5 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
X6 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X7 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
X8 n3 gn n1 VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
X9 n3 GATE n1 VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X10 Q n2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.35 pd=3.1 as=0.35 ps=3.1 w=1.26 l=0.15
X11 Q n2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.14 ps=1.6 w=0.5 l=0.15
C0 n1 VGND 0.42f
C1 n2 VGND 0.61f
C2 n3 VGND 0.38f
C3 n1 n2 0.05f
.ends
.end
