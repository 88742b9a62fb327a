* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* delay buffer: inverter, two weak inverters (3 nfets / 3 pfets in series, 0.42 um),
* inverter
.SUBCKT if12t__dlygate4sd3_1 A VGND VNB VPB VPWR X
Xa_p VPWR A na VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xa_n VGND A na VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* first weak inverter na -> b
Xb_p1 VPWR na bp1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xb_p2 bp1 na bp2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xb_p3 bp2 na b VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xb_n1 VGND na bn1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xb_n2 bn1 na bn2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xb_n3 bn2 na b VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* second weak inverter b -> c
Xc_p1 VPWR b cp1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xc_p2 cp1 b cp2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xc_p3 cp2 b c VPB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
Xc_n1 VGND b cn1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xc_n2 cn1 b cn2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xc_n3 cn2 b c VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Xx_p VPWR c X VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xx_n VGND c X VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
