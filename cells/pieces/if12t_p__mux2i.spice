* if12t_p__mux2i: inverting 2:1 multiplexer, Y = !(S ? A1 : A0): an inverter for SN and
* two clocked-inverter branches (A1 on while S=1, A0 on while S=0). The enable stage of
* edfxtp (A1 = D, A0 = Q fed back, S = DE). 10 transistors; widths by the sizer's rule.
.subckt if12t_p__mux2i A0 A1 S VGND VNB VPB VPWR Y
XMN_SN SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP_SN SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* A1 branch, on while S=1
XMN_A1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_A1_S Y S N1 VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_A1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_A1_S Y SN P1 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
* A0 branch, on while S=0
XMN_A0 N0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMN_A0_S Y SN N0 VNB sky130_fd_pr__nfet_01v8 w=0.83 l=0.15
XMP_A0 P0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
XMP_A0_S Y S P0 VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__mux2i
