* if12t__edfxtp_1: positive-edge D flip-flop with data enable: on CLK rising, Q = D if
* DE=1, else Q keeps its value. Composed cell (idealfold/compose): an
* inverting 2:1 mux (D when DE=1, Q fed back when DE=0) feeds the dfxtp master-slave
* pair; Q is the slave's output inverted. 36 transistors.
.subckt if12t__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
XCK CLK VGND VNB VPB VPWR CLKN CLKP if12t_p__clkpair
XMX Q D DE VGND VNB VPB VPWR DN if12t_p__mux2i
XM DN CLKN CLKP VGND VNB VPB VPWR M if12t_p__latch
XS M CLKP CLKN VGND VNB VPB VPWR SL if12t_p__latch
XQ SL VGND VNB VPB VPWR Q if12t__inv_1
.ends if12t__edfxtp_1
