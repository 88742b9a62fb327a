* if12t_p__latch: one latch stage, transparent while EN=1 (ENB=0), Q = D; holds while
* EN=0. Clocked-inverter (C2MOS) input D -> S, static inverter S -> Q, clocked-inverter
* feedback Q -> S enabled while EN=0: the input and the feedback are never on together,
* so the loop has no contention. The clock devices sit next to S. 10 transistors;
* widths by the sizer's rule (2-high stacks: nfet 1.65 x 0.50, pfet 2 x 1.26).
* A flip-flop uses two: master (EN=CLKN) and slave (EN=CLKP).
.subckt if12t_p__latch D EN ENB VGND VNB VPB VPWR Q
* input clocked inverter, on while EN=1
XMN_IN_D NI D VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_IN_EN S EN NI VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_IN_D PI D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_IN_EN S ENB PI VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
* static inverter S -> Q
XMN_Q Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_Q Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* feedback clocked inverter Q -> S, on while EN=0
XMN_FB_Q NF Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_FB_EN S ENB NF VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_FB_Q PF Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_FB_EN S EN PF VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__latch
