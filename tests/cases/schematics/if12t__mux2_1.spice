* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
.SUBCKT if12t__mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
Xsel_pu VPWR S sb VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.05
Xsel_pd VGND S sb VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* transmission gates: A0 when S=0, A1 when S=1
Xtg0_n m sb A0 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xtg0_p m S A0 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.05
Xtg1_n m S A1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xtg1_p m sb A1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.05
* two output inverters
Xi1_pu VPWR m mb VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.05
Xi1_pd VGND m mb VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xi2_pu VPWR mb X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.05
Xi2_pd VGND mb X VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
