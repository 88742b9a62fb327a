* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* if12t__hldutsq_1: the HLDUT latch of Figure 3 (section 2.1) of
* A Novel High-Performance Low-Cost Double-Upset Tolerant Latch Design (if12t__hldut_1, unchanged, same sizes)
* plus our own additions so that Q holds STATICALLY through every single and double
* upset (hldut_1 leaves, after a "type 2" double upset on a stored 1, the one intact
* pair of storage nodes and Q floating; leakage then turns the whole storage cell and Q
* wrong within microseconds).
*
* 1. Pair keepers (8 devices a pair, k = 1, 3, 5; odd node Sk, even node Sk+1):
*    Sk   is held at 1 by P(Sk+1)-P(SkB) from Ik's clocked node Ik_u1 (shares Ik's
*         P(CLK): off while transparent, so writes never fight it);  SkB = inv(Sk)
*    Sk+1 is held at 0 by N(Sk)-N(Sk+1B) to VGND;                     Sk+1B = inv(Sk+1)
*    Each keeper conducts only if its own node ALREADY holds the kept value (the
*    inverter of the node itself) AND its partner agrees: a strike on the partner alone,
*    or on a keeper's inverter output alone, can never switch a keeper on against the
*    node's state, so every single upset still recovers exactly as in hldut_1.  They
*    hold only the "1-pattern" (odd 1, even 0) of a pair: that is the pattern of the
*    intact pair after a type-2 double upset on a stored 1; a stored 0 needs no keeper
*    (its intact pairs hold themselves, I1/I2-style, and the struck pair cannot
*    disturb them).
* 2. Q keeper (12 devices, below): holds Q only while the C-element is blocked.
* Keeper devices and inverters: minimum size, n 0.42, p 0.42 um.
.SUBCKT if12t__hldutsq_1 D CLK VGND VNB VPB VPWR Q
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
* clocked three-input Muller C-element: S2, S4, S6 -> Q (drives while CLK=0)
XMCE_PCLK MCE_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12
XMCE_P2 MCE_u2 S2 MCE_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12
XMCE_P4 MCE_u3 S4 MCE_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12
XMCE_P6 Q S6 MCE_u3 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.12
XMCE_NCLKB MCE_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41
XMCE_N2 MCE_d2 S2 MCE_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41
XMCE_N4 MCE_d3 S4 MCE_d2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41
XMCE_N6 Q S6 MCE_d3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.41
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
* pair keeper S1/S2
XK1_INVP S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK1_INVN S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK1_PE K1_u S2 I1_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK1_PS S1 S1B K1_u VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK2_INVP S2B S2 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK2_INVN S2B S2 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK2_NO S2 S1 K2_d VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK2_NS K2_d S2B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* pair keeper S3/S4
XK3_INVP S3B S3 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK3_INVN S3B S3 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK3_PE K3_u S4 I3_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK3_PS S3 S3B K3_u VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK4_INVP S4B S4 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK4_INVN S4B S4 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK4_NO S4 S3 K4_d VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK4_NS K4_d S4B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* pair keeper S5/S6
XK5_INVP S5B S5 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK5_INVN S5B S5 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK5_PE K5_u S6 I5_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK5_PS S5 S5B K5_u VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK6_INVP S6B S6 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XK6_INVN S6B S6 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK6_NO S6 S5 K6_d VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XK6_NS K6_d S6B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* Q keeper (12 devices, its own piece): QB = inv(Q); Q is pulled to 1 through
* P(CLK)-[P(S2)|P(S4)|P(S6)]-P(QB) and to 0 through N(CLKB)-[N(S2)|N(S4)|N(S6)]-N(QB).
* The parallel devices switch the keeper's pull-up off exactly when the C-element
* pulls Q down (S2=S4=S6=1) and its pull-down off exactly when the C-element pulls Q
* up (S2=S4=S6=0): the keeper never fights the C-element, it only holds Q while the
* C-element is blocked (its inputs disagree).  Off while transparent (CLK=1).
XQK_INVP QB Q VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_INVN QB Q VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XQK_PCLK QK_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_P2 QK_u2 S2 QK_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_P4 QK_u2 S4 QK_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_P6 QK_u2 S6 QK_u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_P Q QB QK_u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XQK_NCLKB QK_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XQK_N2 QK_d2 S2 QK_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XQK_N4 QK_d2 S4 QK_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XQK_N6 QK_d2 S6 QK_d1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XQK_N Q QB QK_d2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ENDS
