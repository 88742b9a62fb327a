* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* clocked 3-input Muller C-element: VPWR-CLK-A-B-C-Y (pfets), VGND-CLKB-A-B-C-Y (nfets)
.SUBCKT if12t__mullerc3_1 A B C CLK CLKB VGND VNB VPB VPWR Y
Xn4 s3 C Y VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.06
Xn3 s2 B s3 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.06
Xn2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.06
Xn1 VGND CLKB s1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w=1.06
Xp4 u3 C Y VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.42
Xp3 u2 B u3 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.42
Xp2 u1 A u2 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.42
Xp1 VPWR CLK u1 VPB sky130_fd_pr__pfet_01v8 l=0.15 w=3.42
.ENDS
