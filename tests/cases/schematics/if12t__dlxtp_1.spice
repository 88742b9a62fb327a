* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* if12t__dlxtp_1: the traditional positive latch of Figure 1 (section 1) of
* A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design.
* gn = inverter(GATE); TG1 D<->n1 (nfet gate GATE, pfet gate gn) is on while GATE=1;
* I1 n1 -> n2, I2 n2 -> n3, TG2 n3<->n1 (nfet gate gn, pfet gate GATE) closes the loop
* while GATE=0; output inverter n2 -> Q (Q = D while GATE=1, held while GATE=0).
* Placeholder widths (the sizer sets the final ones): nfet 0.50, pfet 1.26 um.
.SUBCKT if12t__dlxtp_1 D GATE VGND VNB VPB VPWR Q
XCKI_P gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XCKI_N gn GATE VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
XTG1_N D GATE n1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
XTG1_P D gn n1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XI1_P n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XI1_N n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
XI2_P n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XI2_N n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
XTG2_N n3 gn n1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
XTG2_P n3 GATE n1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XOUT_P Q n2 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XOUT_N Q n2 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
