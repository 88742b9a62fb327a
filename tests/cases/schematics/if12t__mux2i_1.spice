* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
Xsel_pu VPWR S sb VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xsel_pd VGND S sb VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* transmission gate of A0 (on when S=0)
Xtg0_n A0 sb m VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xtg0_p A0 S m VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
* transmission gate of A1 (on when S=1)
Xtg1_n A1 S m VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xtg1_p A1 sb m VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
* output inverter
Xout_pu VPWR m Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xout_pd VGND m Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
