* Latch from clocked inverters (C2MOS): a clocked inverter from D, an inverter,
* and a clocked feedback inverter; Q = !D held while CK=0 (CKB = !CK inside).
.subckt tc_c2mos_latch CK D VGND VNB VPB VPWR QB
XCKP CKB CK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XCKN CKB CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XI1P1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI1P2 X CKB p1 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI1N2 X CK n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XI1N1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XI2P QB X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XI2N QB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XI3P1 p3 QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI3P2 X CK p3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI3N2 X CKB n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3N1 n3 QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
