* if12t_p__hldut_civ: a clocked 2P1N inverter and a 1P2N inverter of the HLDUT storage
* cell side by side (I1 + I2, I3 + I4 or I5 + I6 of Jiang et al., Electronics 2018,
* Figure 3), for if12t__hldut_1 (trunk-routed): they share the power contacts.
* Y driven by P(CLK) - P(A) - P(B) from VPWR and N(C) - N(CLKB) to VGND (2P1N);
* Z driven by P(E) from VPWR and N(F) - N(G) to VGND (1P2N).
* sizing: fixed. The reference schematic's widths (tests/cases/schematics/
* if12t__hldut_1.spice): pfets 1.38 um (the row's widest finger), nfets 0.42 um.
.subckt if12t_p__hldut_civ A B C CLK CLKB E F G VGND VNB VPB VPWR Y Z
XPCLK p1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XPA p2 A p1 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XPB Y B p2 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XNC Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNCLKB n1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE Z E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XNF Z F n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNG n2 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends if12t_p__hldut_civ
