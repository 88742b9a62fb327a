* if12t__hldut_1: the HLDUT double-upset-tolerant latch of Jiang et al. (Electronics
* 2018, Figure 3), Q = D while CLK = 1 (TG1-TG4 on), holds while CLK = 0 (the clocked
* inverters I1, I3, I5 and the C-element drive). Composed cell (idealfold/compose) of
* pieces from cells/pieces, each wired on li1 only; every net joining pieces runs on
* planned met1 trunks (idealfold/compose/trunks.py).
* Storage cell: clocked 2P1N inverters I1, I3, I5 (S1, S3, S5), each beside a 1P2N
* inverter I2, I4, I6 (S2, S4, S6); TG1-TG3 D -> S1, S3, S5; TG4 D -> Q as two halves in
* parallel; the clocked C-element S2, S4, S6 -> Q as two mirrored stacks; CLKB = !CLK
* made inside by a unit inverter. 52 transistors (the paper's 44, TG4 and the C-element
* each drawn as two halves).
* routing: trunks
.subckt if12t__hldut_1 D CLK VGND VNB VPB VPWR Q
XCK CLK VGND VNB VPB VPWR CLKB if12t__inv_1
XS1 S4 S6 S2 CLK CLKB S1 S3 S5 VGND VNB VPB VPWR S1 S2 if12t_p__hldut_civ
XS3 S2 S6 S4 CLK CLKB S3 S1 S5 VGND VNB VPB VPWR S3 S4 if12t_p__hldut_civ
XS5 S2 S4 S6 CLK CLKB S5 S1 S3 VGND VNB VPB VPWR S5 S6 if12t_p__hldut_civ
XTG1 D CLK CLKB VGND VNB VPB VPWR S1 if12t_p__hldut_pg
XTG2 D CLK CLKB VGND VNB VPB VPWR S3 if12t_p__hldut_pg
XTG3 D CLK CLKB VGND VNB VPB VPWR S5 if12t_p__hldut_pg
XTG4A D CLK CLKB VGND VNB VPB VPWR Q if12t_p__hldut_pgh
XTG4B D CLK CLKB VGND VNB VPB VPWR Q if12t_p__hldut_pgh
XMCE S2 S4 S6 CLK CLKB S2 S4 S6 CLK CLKB VGND VNB VPB VPWR Q Q if12t_p__hldut_mcq
.ends if12t__hldut_1
