* if12t_p__latchr: latch stage with an asynchronous active-low force: as
* if12t_p__latch (transparent while EN=1, Q = D), but the static gate S -> Q is a
* NAND2 with RB, so RB=0 forces Q=1 whatever the clock. The clocked inverters then
* drive S = !Q = 0 in either phase (the input stage of the next latch sees Q=1 too),
* so nothing fights the force. Used for reset (Q of the flip-flop taken inverted) and
* set (taken non-inverted). 12 transistors; widths by the sizer's rule.
.subckt if12t_p__latchr D EN ENB RB VGND VNB VPB VPWR Q
* input clocked inverter, on while EN=1
XMN_IN_D NI D VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_IN_EN S EN NI VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_IN_D PI D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_IN_EN S ENB PI VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
* NAND2 (S, RB) -> Q
XMN_Q_S Q S NQ VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_Q_RB NQ RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_Q_S Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP_Q_RB Q RB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* feedback clocked inverter Q -> S, on while EN=0
XMN_FB_Q NF Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_FB_EN S ENB NF VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_FB_Q PF Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_FB_EN S EN PF VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__latchr
