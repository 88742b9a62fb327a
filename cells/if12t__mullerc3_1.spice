* if12t__mullerc3_1: clocked three-input Muller C-element, inverting (Jiang et al., Electronics
* 2018): pfets CLK,A,B,C in series VPWR->Y, nfets CLKB,A,B,C in series VGND->Y.
* With complementary clocks it drives Y = !A while CLK=0, CLKB=1 and A=B=C and is
* high impedance otherwise (the full switch-level table is in idealfold.views).
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__mullerc3_1 A B C CLK CLKB VGND VNB VPB VPWR Y
XMP_CLK p_clk CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=3.42 l=0.15
XMP_A p_a A p_clk VPB sky130_fd_pr__pfet_01v8 w=3.42 l=0.15
XMP_B p_b B p_a VPB sky130_fd_pr__pfet_01v8 w=3.42 l=0.15
XMP_C Y C p_b VPB sky130_fd_pr__pfet_01v8 w=3.42 l=0.15
XMN_CLKB n_clk CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=1.06 l=0.15
XMN_A n_a A n_clk VNB sky130_fd_pr__nfet_01v8 w=1.06 l=0.15
XMN_B n_b B n_a VNB sky130_fd_pr__nfet_01v8 w=1.06 l=0.15
XMN_C Y C n_b VNB sky130_fd_pr__nfet_01v8 w=1.06 l=0.15
.ends if12t__mullerc3_1
