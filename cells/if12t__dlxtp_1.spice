* if12t__dlxtp_1: positive latch, the traditional latch of Jiang et al. (Electronics
* 2018, Figure 1) with its clock inverter inside: GN = !GATE; TG1 passes D to the
* storage node N1 while GATE=1; inverter I1 drives N2 = !N1, inverter I2 drives
* N3 = N1, and TG2 closes the loop N3 -> N1 while GATE=0; the output inverter drives
* Q = !N2. Transparent (Q = D) when GATE=1, holds when GATE=0.
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__dlxtp_1 D GATE VGND VNB VPB VPWR Q
XMP_GN GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_GN GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMN_TG1 D GATE N1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_TG1 D GN N1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_I1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_I1 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_I2 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_I2 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMN_TG2 N3 GN N1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_TG2 N3 GATE N1 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_Q Q N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_Q Q N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends if12t__dlxtp_1
