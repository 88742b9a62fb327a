* if12t__dfxtp_2: positive-edge D flip-flop, Q = D sampled on CLK rising. Composed cell
* (idealfold/compose): pieces from cells/pieces and library cells.
* Master latch transparent while CLK=0, slave while CLK=1; D is buffered by an inverter
* so the master sees a gate load only, Q is driven by an inverter from the slave.
* 2x output inverter (inv_2). 28 transistors.
.subckt if12t__dfxtp_2 CLK D VGND VNB VPB VPWR Q
XCK CLK VGND VNB VPB VPWR CLKN CLKP if12t_p__clkpair
XDI D VGND VNB VPB VPWR DN if12t__inv_1
XM DN CLKN CLKP VGND VNB VPB VPWR M if12t_p__latch
XS M CLKP CLKN VGND VNB VPB VPWR SL if12t_p__latch
XQ SL VGND VNB VPB VPWR Q if12t__inv_2
.ends if12t__dfxtp_2
