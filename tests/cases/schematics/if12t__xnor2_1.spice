* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* Y = !(A ^ B) = !((A | B) & nand), nand = !(A & B)
.SUBCKT if12t__xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2: nand = !(A & B)
Xnd_pa VPWR A nand VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xnd_pb VPWR B nand VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xnd_na nand A sm VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.74
Xnd_nb sm B VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.74
* OAI21: Y = !((A | B) & nand)
Xoa_pa VPWR A pt VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xoa_pb pt B Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=2.52
Xoa_pm VPWR nand Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xoa_nm VGND nand sb VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.74
Xoa_na sb A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.74
Xoa_nb sb B Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.74
.ENDS
