* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* X = A ^ B = !((A & B) | nor), nor = !(A | B)
.SUBCKT if12t__xor2_1 A B VGND VNB VPB VPWR X
* NOR2: nor = !(A | B)
Xnr_pa VPWR A pm VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xnr_pb pm B nor VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xnr_na nor A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.43
Xnr_nb nor B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.43
* AOI21: X = !((A & B) | nor)
Xao_pn VPWR nor pt VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xao_pa pt A X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xao_pb pt B X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.68
Xao_na X A sn VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.70
Xao_nb sn B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.70
Xao_nn X nor VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.43
.ENDS
