* if12t_p__clkpair: clock inverter pair of the flip-flops: CLKN = !CLK, CLKP = CLK
* (the local clock phases every latch stage receives). 4 transistors, unit inverters.
.subckt if12t_p__clkpair CLK VGND VNB VPB VPWR CLKN CLKP
XMN_CKN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_CKN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN_CKP CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_CKP CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends if12t_p__clkpair
