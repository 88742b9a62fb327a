* if12t__dfstp_1: positive-edge D flip-flop with asynchronous active-low set:
* SET_B=0 forces Q=1 at once, in either clock phase, and wins over CLK and D.
* Composed cell (idealfold/compose). Master and slave are
* if12t_p__latchr stages whose NAND2 forces their output to 1 while SET_B=0;
* D enters directly (gate load only) and Q is the slave's output through two
* inverters, so Q = D in normal operation and Q = 1 when set. 32 transistors.
.subckt if12t__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
XCK CLK VGND VNB VPB VPWR CLKN CLKP if12t_p__clkpair
XM D CLKN CLKP SET_B VGND VNB VPB VPWR M if12t_p__latchr
XS M CLKP CLKN SET_B VGND VNB VPB VPWR SL if12t_p__latchr
XQN SL VGND VNB VPB VPWR QN if12t__inv_1
XQ QN VGND VNB VPB VPWR Q if12t__inv_1
.ends if12t__dfstp_1
