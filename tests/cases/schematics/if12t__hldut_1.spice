* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* if12t__hldut_1: the HLDUT latch of Figure 3 (section 2.1) of
* A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design (Jiang et al., Electronics 2018).
* Transparent while CLK=1 (TG1-TG4 on, I1/I3/I5 and the C-element off), holds while CLK=0.
* Storage cell: clocked 2P1N inverters I1, I3, I5 (outputs S1, S3, S5; pull-up
* P(CLK)-P(a)-P(b) from VPWR, pull-down N(c)-N(CLKB) from the output to VGND) and
* 1P2N inverters I2, I4, I6 (outputs S2, S4, S6; pull-up P(p), pull-down N(a)-N(b)):
*   I1: a,b = S4,S6 c = S2    I2: p = S1 a,b = S3,S5
*   I3: a,b = S2,S6 c = S4    I4: p = S3 a,b = S1,S5
*   I5: a,b = S2,S4 c = S6    I6: p = S5 a,b = S1,S3
* Clocked inverting 3-input Muller C-element S2,S4,S6 -> Q; TG1/2/3: D<->S1/S3/S5,
* TG4: D<->Q (the fast path); CLKB = inverter(CLK) inside the cell.
* Sizes: the paper's ratios (110 nm, L 0.12 um) scaled by 0.42/0.23 = 1.826 so its
* 230 nm nfet becomes sky130's 0.42 um minimum; L 0.12 -> 0.15.
*   storage cell + TG1-TG3: n 0.42, p 1.38 (ratio gives 1.46; clamped to the widest
*   single pfet finger of the if12t template, -5.5 %)
*   C-element + TG4: n 1.41, p 2.12 (0.77 and 1.16 um x 1.826); the C-element as two
*   parallel stacks of n 0.705, p 1.06 (the layout's one-finger halves: a folded
*   four-high stack would need its inner nodes wired)
*   clock inverter (not sized in the paper): the if12t unit inverter, n 0.50, p 1.26
.SUBCKT if12t__hldut_1 D CLK VGND VNB VPB VPWR Q
XCKI_P CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
XCKI_N CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* I1 (clocked 2P1N): S4, S6 -> pull-up, S2 -> pull-down
XI1_PCLK I1_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI1_PA I1_u2 S4 I1_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI1_PB S1 S6 I1_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI1_N S1 S2 I1_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI1_NCLKB I1_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* I3 (clocked 2P1N): S2, S6 -> pull-up, S4 -> pull-down
XI3_PCLK I3_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI3_PA I3_u2 S2 I3_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI3_PB S3 S6 I3_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI3_N S3 S4 I3_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI3_NCLKB I3_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* I5 (clocked 2P1N): S2, S4 -> pull-up, S6 -> pull-down
XI5_PCLK I5_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI5_PA I5_u2 S2 I5_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI5_PB S5 S4 I5_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI5_N S5 S6 I5_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI5_NCLKB I5_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* I2 (1P2N): S1 -> pull-up, S3, S5 -> pull-down
XI2_P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI2_NA S2 S3 I2_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI2_NB I2_d1 S5 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* I4 (1P2N): S3 -> pull-up, S1, S5 -> pull-down
XI4_P S4 S3 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI4_NA S4 S1 I4_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI4_NB I4_d1 S5 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* I6 (1P2N): S5 -> pull-up, S1, S3 -> pull-down
XI6_P S6 S5 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XI6_NA S6 S1 I6_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XI6_NB I6_d1 S3 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* clocked three-input Muller C-element: S2, S4, S6 -> Q (drives while CLK=0), drawn as
* two equal stacks in parallel (A, B: half widths each, inner nodes not joined; by
* symmetry the same circuit as one stack of the full widths)
XMCEA_PCLK MCEA_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEA_P2 MCEA_u2 S2 MCEA_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEA_P4 MCEA_u3 S4 MCEA_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEA_P6 Q S6 MCEA_u3 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEA_NCLKB MCEA_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEA_N2 MCEA_d2 S2 MCEA_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEA_N4 MCEA_d3 S4 MCEA_d2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEA_N6 Q S6 MCEA_d3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEB_PCLK MCEB_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEB_P2 MCEB_u2 S2 MCEB_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEB_P4 MCEB_u3 S4 MCEB_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEB_P6 Q S6 MCEB_u3 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.06
XMCEB_NCLKB MCEB_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEB_N2 MCEB_d2 S2 MCEB_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEB_N4 MCEB_d3 S4 MCEB_d2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
XMCEB_N6 Q S6 MCEB_d3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.705
* transmission gates (nfet gate CLK, pfet gate CLKB): TG1-TG3 into the storage cell
XTG1_N D CLK S1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XTG1_P D CLKB S1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XTG2_N D CLK S3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XTG2_P D CLKB S3 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
XTG3_N D CLK S5 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XTG3_P D CLKB S5 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
* TG4: the fast path D -> Q
XTG4_N D CLK Q VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41
XTG4_P D CLKB Q VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12
.ENDS
