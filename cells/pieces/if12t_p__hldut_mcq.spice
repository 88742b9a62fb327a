* if12t_p__hldut_mcq: the HLDUT latch's clocked three-input Muller C-element (Jiang et
* al., Electronics 2018, Figure 3) from S2, S4, S6 (A, B, C) to Q, driving while CLK = 0,
* for if12t__hldut_1 (trunk-routed): two equal stacks in parallel, mirrored about their
* shared output contact (P(CLK) - P(A) - P(B) - P(C) from VPWR to Q; N(C) - N(B) - N(A) -
* N(CLKB) from Q to VGND).  No wire inside: every gate and both output contacts are
* ports of their own (A1, A2, ... QN, QP), joined by the composed cell's trunks.
* sizing: fixed. Half the reference schematic's widths (tests/cases/schematics/
* if12t__hldut_1.spice: pfets 2.12 um, nfets 1.41 um) a stack: pfets 1.06 um, nfets
* 0.705 um, one finger each.
.subckt if12t_p__hldut_mcq A1 B1 C1 CLK1 CLKB1 A2 B2 C2 CLK2 CLKB2 VGND VNB VPB VPWR QN QP
XP1CLK p11 CLK1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP1A p12 A1 p11 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP1B p13 B1 p12 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP1C QP C1 p13 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XN1C QN C1 n13 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN1B n13 B1 n12 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN1A n12 A1 n11 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN1CLKB n11 CLKB1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XP2CLK p21 CLK2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP2A p22 A2 p21 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP2B p23 B2 p22 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XP2C QP C2 p23 VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
XN2C QN C2 n23 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN2B n23 B2 n22 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN2A n22 A2 n21 VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
XN2CLKB n21 CLKB2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.705 l=0.15
.ends if12t_p__hldut_mcq
