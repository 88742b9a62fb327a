* if12t__dfrtp_2: positive-edge D flip-flop with asynchronous active-low reset:
* RESET_B=0 forces Q=0 at once, in either clock phase, and wins over CLK and D.
* Composed cell (idealfold/compose). Master and slave are
* if12t_p__latchr stages whose NAND2 forces their output to 1 while RESET_B=0;
* Q is the slave's output inverted, D enters inverted, so Q = D in normal operation.
* 2x output inverter (inv_2). 32 transistors.
.subckt if12t__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
XCK CLK VGND VNB VPB VPWR CLKN CLKP if12t_p__clkpair
XDI D VGND VNB VPB VPWR DN if12t__inv_1
XM DN CLKN CLKP RESET_B VGND VNB VPB VPWR M if12t_p__latchr
XS M CLKP CLKN RESET_B VGND VNB VPB VPWR SL if12t_p__latchr
XQ SL VGND VNB VPB VPWR Q if12t__inv_2
.ends if12t__dfrtp_2
